fleck-ring datasheet
====================

fleck-ring is a four-stage differential ring VCO for the PLL of a sub-GHz ISM radio, on the
SKY130 1.8 V devices. Each stage is a source-coupled lvt NMOS pair with symmetric lvt PMOS loads
(a diode beside an equal current source at VBP) and a source-degenerated tail. A replica
half-cell and a 5T OTA hold VBP so that the low level of the swing equals VBP. VTUNE drives a
degenerated transconductor whose current adds to a threshold-referenced floor and is mirrored
11:8 into a diode copy of the tail, which makes VBN for every stage. A two-phase
differential-to-CMOS buffer drives CKOUT.

vco_core is drawn in Magic (doc/layout.rst) and every figure below comes from its extracted
netlist (capacitance only), with the other blocks on their schematics. Corner figures come from
the CI run on a clean clone on 2026-12-25 (``signoff run signoff/ring_vco.toml``), the crossings
from ``signoff sim`` runs of the same circuit on that day (build/x2), and the tuning curves from
the curve bench at the five corners on that day.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Notes
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - shared with the digital baseband
   * - VSS
     - ground
     -
     -
   * - VTUNE
     - analog in
     - 0.2 to 1.4 V in lock, 0 V to VDD in acquisition
     - gate load only, fed from the loop filter
   * - EN
     - digital in
     - 1.8 V CMOS
     - high enables; low powers down and kicks stage 1
   * - CKOUT
     - digital out
     - rail to rail
     - drives the divider's first flip-flop; low while EN is low

READY and the vco_ready logic are not built yet. VBN, VBP, REP and bias_ok are test nets.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Bench
   * - Frequency at tt
     - VTUNE 0.2 / 0.8 / 1.4 V
     - 268 / 426 / 687 MHz
     - tune, whole
   * - Frequency at VTUNE 0.2 V
     - five corners
     - 211 (ss_hot) to 357 MHz (ff_cold)
     - tune
   * - Frequency at VTUNE 1.4 V
     - five corners
     - 538 (ss_hot) to 909 MHz (ff_cold)
     - tune
   * - CKOUT at VTUNE = VDD
     - five corners
     - 553 (ss_hot) to 959 MHz (ff_cold)
     - whole
   * - Supply pushing
     - 440 MHz, 1.62 to 1.98 V
     - 2.36 (tt) to 4.17 %/V (ss_cold, not met); 2.21 to 2.57 %/V over 5 samples at tt
     - push
   * - Pushing by a 100 mV supply step
     - 440 MHz, 0.2 ns edges, worst period within 30 ns
     - 30.3 (ss_hot) to 53.0 %/V (ss_cold), not met
     - step
   * - Replica-loop phase margin
     - VTUNE 0.2, 0.8, 1.4 V
     - 78.2° (ss_cold) to 80.0° (ss_hot)
     - loop
   * - Start-up to full swing
     - from EN, both initial states, a supply ramp and EN low pulses of 2, 5 and 10 ns
     - 6.3 (ff_cold) to 37.7 ns (ff_hot)
     - start
   * - Floor swing
     - VTUNE 0 and 0.2 V, against 2 (VDD - VBP)
     - 0.735 (ff_hot) to 0.822 (ss_hot)
     - start
   * - BIAS_OK high before VBN is at 90 %
     - every start-up case
     - 0 ns
     - start
   * - Duty cycle of CKOUT
     - 480 MHz
     - 49.0 to 49.9 %; 47.4 to 50.6 % over 10 samples at tt, 46.7 to 51.7 % at ff_hot
     - duty
   * - Power
     - 440 MHz, tt, buffer included
     - 1.93 mW
     - power
   * - Tail I·r_id
     - ring's tail drain voltage, VTUNE 0.8 V
     - 34 V at tt
     - rid

Power at 440 MHz and tt is shared as 0.45 mW in the V-to-I and floor, 0.82 mW in the ring and
replica, 0.02 mW in the OTA and 0.64 mW in the buffer.

The tuning curve is strongly bent. The transconductor has no effect below about 0.45 V at tt,
so the floor sets the bottom of the range, and the gain is highest near the middle of the band.
Taken over the 0.2 V steps of the curve bench, K_VCO near each corner's 440 MHz point lies
between about 460 MHz/V (ss_cold and ss_hot) and 700 MHz/V (ff_hot), which the PLL's loop design must
allow for.

.. image:: tuning.png

Start-up and power-down
-----------------------

Every EN rise gets the whole start-up sequence, also after a low pulse of a few nanoseconds,
because both boost timers are emptied within 1 ns of EN falling. BIAS_OK stays low while EN is
low and until VBN is within 90 % of its settled value, so the vco_ready logic can release its
reset on it. At ff_hot VBN undershoots its settled value by about 8 % after the boost, and the
ring's swing at the floor needs up to 37.7 ns to settle within 90 % of its final value, against
6 to 16 ns at the other corners. The ring runs throughout.

Crossings of the ranges
-----------------------

The four blocks' shortest benches were run at fourteen crossings of the specification's ranges
(``signoff sim`` of a scratch configuration with these corners, build/x2, on the extracted
core). Every row was met at every crossing. The four crossings marked with an asterisk stopped
the first cut's ring or had the least margin since, and ``signoff/crossings.toml`` holds them
in CI.

=================================== ========= ========= ======== ======== ======= ======
Crossing                            f(0.2 V)  f(1.4 V)  Floor    Start-up PM      Duty
=================================== ========= ========= ======== ======== ======= ======
ss, -40 °C, 1.98 V                    300 MHz   684 MHz     0.81   9.5 ns  79.2°  49.5 %
ff, 85 °C, 1.62 V *                   236 MHz   682 MHz     0.73  38.0 ns  79.8°  49.9 %
ss, -40 °C, 1.62 V, low R and C       340 MHz   710 MHz     0.82  14.2 ns  73.6°  49.0 %
ss, 85 °C, 1.62 V, low R and C        279 MHz   660 MHz     0.82  33.6 ns  78.9°  49.8 %
ff, 85 °C, 1.98 V, high R and C *     212 MHz   633 MHz     0.73  42.8 ns  80.0°  49.9 %
ff, -40 °C, 1.98 V, high R and C      270 MHz   732 MHz     0.77  35.4 ns  79.5°  49.5 %
sf, -40 °C, 1.62 V                    269 MHz   608 MHz     0.82  15.1 ns  77.1°  48.6 %
sf, -40 °C, 1.98 V                    281 MHz   632 MHz     0.82   8.4 ns  79.5°  49.3 %
sf, 85 °C, 1.62 V                     234 MHz   558 MHz     0.82  32.8 ns  79.6°  49.5 %
sf, 85 °C, 1.98 V                     236 MHz   568 MHz     0.82   9.7 ns  79.4°  49.7 %
fs, -40 °C, 1.62 V                    305 MHz   807 MHz     0.79  11.6 ns  78.8°  49.5 %
fs, -40 °C, 1.98 V                    310 MHz   832 MHz     0.79   7.6 ns  78.6°  49.7 %
fs, 85 °C, 1.62 V *                   223 MHz   690 MHz     0.70  13.2 ns  81.3°  50.1 %
fs, 85 °C, 1.98 V *                   227 MHz   703 MHz     0.70  47.5 ns  81.1°  50.1 %
=================================== ========= ========= ======== ======== ======= ======

The floor column is the settled swing at VTUNE 0 and 0.2 V against 2 (VDD - VBP), start-up is
the worst case of the start bench, PM is the replica loop's phase margin and duty is CKOUT's
duty cycle at 480 MHz.

Changes from the original form
------------------------------

The replica-biased symmetric-load ring was first built on longer channels and a higher supply,
where regular-threshold loads and a plain tail device leave enough headroom. At 1.62 V several
parts had to change:

- The loads are lvt PMOS. The regular pfet_01v8 has a threshold near 1.08 V at ss_cold, which
  leaves the pair and the tail no room at 1.62 V.
- The pairs sit in isolated p-wells tied to their common source. This removes their body
  effect, which returns about 0.1 V of headroom, and their drain junctions see OUT - CS, which
  does not follow VDD.
- There is no room for a cascode above the tail, so the tail is degenerated with res_high_po
  and sized from its Norton drain resistance. In this process a long tail did not pay, because
  its drain capacitance on the common-source node, which follows VDD and moves at twice the
  ring frequency, pushed the frequency more than its drain resistance held it. The tail is a
  W/L = 32/1 µm device over about 1 kΩ, short enough to keep its drain out of triode at ss_cold
  and 1.62 V with the drawn core's currents (doc/failures.rst).
- The tuning current rides on a floor current referenced to an lvt PMOS threshold, so the
  floor frequency stays between about 211 and 357 MHz over the five corners instead of moving
  with the swing.
- An enable boost charges VBN, the OTA is biased from the floor reference, and VBP is held at
  the replica by a clamp for about twice the boost, so the ring reaches full swing within
  38 ns of EN at every corner.

Tail resistance
---------------

The hand value uses the kit's gm, gmb and gds at the ring's own tail operating point and the
resistor's value, in r_id = r0 (1 + R_ts / r's) + R_ts with r's = 1 / (gm + gmb) (The MOSFET:
Device Equations, the Norton drain circuit). At tt, VTUNE 0.8 V, the tail carries 87.5 µA at
Vds = 0.94 V with gm = 1110 µS, gmb = 247 µS and gds = 5.97 µS, and R_ts is about 0.97 kΩ. The
hand value is 388.4 kΩ and the AC drain measurement 388.9 kΩ (``rid``, tt, in the CI run).
