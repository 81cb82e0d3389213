fleck-ring datasheet
====================

fleck-ring is a four-stage differential ring VCO for the PLL of a sub-GHz ISM radio, on the
SKY130 1.8 V devices. It tunes 400 to 480 MHz at every corner of process, supply (1.62 to
1.98 V) and temperature (-40 to 85 °C), drives the divider with a rail-to-rail clock and flags
when that clock is valid. It is built to hold its frequency while a digital baseband shares its
supply.

Design
------

::

               ┌─────────┐  VBN   ┌──────────────────┐ OUTP, OUTN ┌────────────┐  CKOUT
    VTUNE ────►│ vco_v2i ├───────►│ vco_core         ├───────────►│ vco_buffer ├────┬───► divider
    EN ───────►│         │        │ four delay cells │            └────────────┘    │
               └────┬────┘        │ and the replica  │                              ▼
                    │             └──┬────────────▲──┘                        ┌───────────┐
                    │             REP│            │VBP                        │ vco_ready ├──► READY
                    │             ┌──▼────────────┴──┐                        └─────▲─────┘
                    │             │     vco_ota      │                              │
                    │             └──────────────────┘                              │
                    └─────────────────────────── bias_ok ───────────────────────────┘

Each delay cell is a source-coupled lvt NMOS pair with symmetric lvt PMOS loads, a diode beside
an equal current source at VBP, over a source-degenerated tail. The pairs sit in isolated
p-wells tied to their own common source. A replica half-cell and a 5T OTA hold VBP so that the
low level of the swing equals VBP, which keeps each load's current-voltage curve symmetric.
vco_v2i turns VTUNE into the tail current of every stage through a degenerated transconductor,
adds it to a floor current referenced to an lvt PMOS threshold and mirrors the sum 22:8 into two
diode copies of the tail, which make VBN. A two-phase differential-to-CMOS buffer taps stage 4
and drives CKOUT. vco_ready counts CKOUT once the bias is up and raises READY. EN reaches
every block.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Contents
   * - vco_tail
     - nfet_01v8, W/L = 32/1 µm, over about 1 kΩ of res_high_po, used by every cell, the
       replica and the VBN diode
   * - vco_delay
     - nfet_01v8_lvt pair (12/0.15 µm) in its own p-well, pfet_01v8_lvt loads (12/0.45 µm),
       vco_tail
   * - vco_replica
     - one load and one input device with its gate at VDD, on the cell's well and tail
   * - vco_core
     - four vco_delay with the crossing at the wrap, vco_replica, buffer dummies on stages 1
       to 3 and the power-down kick, drawn in Magic (doc/layout.rst)
   * - vco_ota
     - 5T OTA biased from the floor reference, and the clamp that holds VBP at REP during
       start-up
   * - vco_v2i
     - floor reference with start-up and a 1:1 floor mirror under a cascode of its own,
       degenerated transconductor under its cascode, cascoded 22:8 PMOS mirror of 2 µm devices,
       two VBN diodes, enable boost and its timers, the bias detector (bias_ok) and the
       power-down switches
   * - vco_buffer
     - two converters and a cross-coupled pair, rail-to-rail CKOUT, off while EN is low
   * - vco_ready
     - synchroniser, divide-by-2 and 5-bit counter on CKOUT, cleared by EN or bias_ok low

Every node of the ring slews through the load swing with about half the tail current. The
swing grows with the current, so the frequency rises a little less than in proportion to it::

    I_tail = 11/16 (I_floor + I_gm(VTUNE)),   f = I_tail / (8 C (VDD - VBP)),
    VDD - VBP = |Vt| + sqrt(I_tail / beta)

C is the capacitance of one ring node, and ``|Vt|`` and beta belong to the loads. I_gm is zero
below the transconductor's threshold, near 0.45 V at tt, where the floor alone sets the
frequency. At the top a cascode on the transconductor's drain bounds I_gm, which keeps the
ring's headroom with VTUNE at VDD. The curve is therefore bent, and on the floor K_VCO falls
towards zero. Taken as secants over the 0.2 V step of the curve bench that holds each corner's
440 MHz point, K_VCO lies between about 470 MHz/V (ss_hot) and 780 MHz/V (ff_hot)
(build/curves/CORNER, 2026-12-26). At ss_hot the curve bends just above the 440 MHz point,
inside that step, so the local K_VCO there is lower than the secant. From 440 to 480 MHz the
ss_hot curve rises by only about 300 MHz/V on average, with 440 MHz at VTUNE 0.964 V in the push
bench and 480 MHz at 1.096 V in the duty bench of the CI run of 2026-12-26
(build/signoff/ring_vco/spec/push/ss_hot and duty/ss_hot). No run of the project measures
df/dVTUNE at the point itself. The PLL's loop must therefore allow for a K_VCO below
470 MHz/V at ss_hot as well as the 780 MHz/V of ff_hot. K_VCO rose by about a quarter when the
transconductor's resistor went from 3.1 to 2.5 kΩ, which gives xgm its drain room at ss_hot
(doc/failures.rst). Over the five corners the band of 400 to 480 MHz lies between about 0.58 V
(ff_cold, interpolated along the same curves) and the 1.096 V of ss_hot.
model/ring_vco.py fits this law at each corner to block simulations made at that corner.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 24 54

   * - Port
     - Direction
     - Range
     - Notes
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Shared with the digital baseband.
   * - VSS
     - ground
     -
     -
   * - VTUNE
     - analog in
     - 0.2 to 1.4 V in lock, 0 V to VDD in acquisition
     - Gate load only, fed from the loop filter.
   * - EN
     - digital in
     - 1.8 V CMOS
     - High enables. Low powers the IP down and kicks stage 1.
   * - CKOUT
     - digital out
     - rail to rail
     - Drives the divider's first flip-flop. Low while EN is low.
   * - READY
     - digital out
     - rail to rail
     - Rises on the 34th CKOUT rising edge that vco_ready sees after EN and bias_ok are both
       high (2 edges through the reset synchroniser, then 32 counted), once CKOUT has run 32
       cycles with the bias up. Falls at once, without a clock, when EN or bias_ok falls, and
       is low after power-up with EN already high. The receiver must synchronise it to its own
       clock.

VBN, VBP, REP and bias_ok are internal test nets.

Results
-------

The figures below come from the last CI run on a clean clone on 2026-12-26 (``signoff run
signoff/ring_vco.toml``, 1299 s for the whole of CI on 8 cores), which gave the same worst
figures as the two runs of the same circuits before it. The revisions after it changed documents
only.
vco_core was simulated from its extracted layout (capacitance only) and the V-to-I, OTA and
buffer from their schematics with junction areas and estimated wire loads, which the View
column calls "extracted". Each figure spans the five corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot) unless the row names fewer, with the corners at its ends. Rows marked "project" are the
project's own rows in ``signoff/ring_vco.toml``, the others are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 20 24 30 14 12

   * - Row
     - Limit
     - Result
     - View
     - Bench
   * - frequency_low
     - f(0.2 V) ≤ 400 MHz
     - 206.2 (ss_hot) to 349.6 MHz (ff_cold)
     - extracted
     - tune
   * - frequency_high
     - f(1.4 V) ≥ 480 MHz
     - 514.7 (ss_hot) to 900.5 MHz (ff_cold)
     - extracted
     - tune
   * - frequency_top (project)
     - CKOUT at VTUNE = VDD ≥ 480 MHz
     - 524.7 (ss_hot) to 933.6 MHz (ff_cold)
     - extracted
     - whole
   * - function_typical
     - 400 to 480 MHz at VTUNE 0.8 V, tt
     - 442.2 MHz
     - extracted
     - whole
   * - function_corners
     - divide ratio 1.99 to 2.01, VTUNE at 0 V and at VDD
     - 2.00 at every corner
     - extracted
     - whole
   * - pushing
     - ≤ 3 %/V at 440 MHz, 1.62 to 1.98 V
     - 1.98 (tt) to 2.70 %/V (ss_cold)
     - extracted
     - push
   * - pushing_mismatch
     - ≤ 3 %/V, 5 samples at tt
     - 1.89 to 2.26 %/V
     - extracted
     - push
   * - pushing_stretch
     - ≤ 1 %/V, stretch
     - 1.98 to 2.70 %/V, missed at every corner
     - extracted
     - push
   * - pushing_mismatch_ss_cold (project)
     - ≤ 3 %/V, 5 samples at ss_cold
     - 2.13 to 2.72 %/V in four samples, **5.27 %/V in sample 3, not met**
     - extracted
     - push
   * - bias_supply_slope (project)
     - VBN moves ≤ 1 mV/V at the 440 MHz point, 1.62 to 1.98 V
     - 0.98 mV/V at ff_cold, **1.03 (tt) to 2.50 mV/V (ss_hot), not met** at the other corners
     - extracted
     - push
   * - pushing_dynamic (project)
     - ≤ 3 %/V, worst period within 30 ns of a 100 mV step
     - **28.5 (ss_hot) to 36.1 %/V (ff_cold), not met**
     - extracted
     - step
   * - loop_phase_margin
     - ≥ 55° at VTUNE 0.2, 0.8 and 1.4 V
     - 76.1° (ss_cold) to 81.0° (ss_hot)
     - extracted
     - loop
   * - startup_time
     - ≤ 50 ns, both initial states
     - 10.6 (ff_cold) to 33.2 ns (tt)
     - extracted
     - start
   * - startup_mode
     - 35° to 55° between stages
     - 46.2° to 46.5°
     - extracted
     - start
   * - floor_swing (project)
     - ≥ 0.6 of 2 (VDD - VBP) at VTUNE 0 and 0.2 V
     - 0.737 (ff_hot) to 0.824 (ss_hot)
     - extracted
     - start
   * - bias_ok_early (project)
     - 0 ns of bias_ok high with VBN below 90 %
     - 0 ns at every corner
     - extracted
     - start
   * - ready_reset (project)
     - 0 ns of READY high once bias_ok has been low for 1 ns
     - 0 ns at every corner
     - extracted, logic in d_cosim
     - start
   * - ready_after_enable (project)
     - 33 to 35 CKOUT edges from bias_ok to READY
     - 34 at every corner, with VTUNE at 0.8 V and at VDD
     - extracted, logic in d_cosim
     - whole
   * - duty_cycle
     - 45 to 55 % at 480 MHz
     - 48.9 (ss_cold) to 49.9 % (ff_hot)
     - extracted
     - duty
   * - duty_cycle_mismatch
     - 45 to 55 %, 10 samples at tt
     - 47.5 to 51.3 %
     - extracted
     - duty
   * - duty_cycle_mismatch_ff_hot (project)
     - 45 to 55 %, 10 samples at ff_hot
     - 46.4 to 51.7 %
     - extracted
     - duty
   * - phase_noise
     - ≤ -88 dBc/Hz at 1 MHz from 440 MHz
     - -93.2 (ss_cold) to -88.4 dBc/Hz (ff_hot), an estimate ("Phase noise" below)
     - model, from .noise of one delay cell and of the bias
     - pnoise
   * - power
     - ≤ 4 mW at 440 MHz, tt, buffer included
     - 2.59 mW, vco_ready included
     - extracted
     - power
   * - tail_resistance
     - hand r_id within 25 % of simulation
     - 4.1 (ff_hot) to 13.3 % (ss_cold) ("Tail resistance" below)
     - schematic tail at the extracted ring's bias
     - rid
   * - model_agreement
     - model within 5 % of the transistors over VTUNE 0.2 to 1.4 V, tt
     - 0.77 %
     - model against extracted
     - model
   * - logic_bench
     - 0 failed checks
     - 0 of 1095 checks failed
     - RTL in Icarus
     - logic
   * - logic_reset
     - 0 outputs unknown after reset
     - 0 of 66 samples unknown
     - RTL in Icarus
     - logic
   * - flow_violations
     - 0 routing and antenna violations
     - 0 routing, 0 antenna
     - routed vco_ready
     - flow
   * - flow_setup_slack
     - ≥ 0 ns at the slow and fast corners, 5 % derate
     - +0.128 ns (slow, 1.558 ns period) and +0.616 ns (fast, 1.020 ns)
     - routed vco_ready
     - flow
   * - flow_hold_slack
     - ≥ 0 ns at the slow and fast corners, 5 % derate
     - +0.656 ns (slow) and +0.198 ns (fast)
     - routed vco_ready
     - flow
   * - ready_gate_level (project)
     - 0 failed checks on the routed netlist
     - 0 of 1095 checks failed
     - gate level, zero delay
     - flow
   * - ready_gate_reset (project)
     - 0 outputs unknown after reset on the routed netlist
     - 0
     - gate level
     - flow

Pushing through fast supply steps, VBN's supply slope at four corners and static pushing in one
of the five mismatch samples at ss_cold are not met and stand in ``signoff/pending``, with four
cold crossings of ``signoff/crossings.toml`` ("Crossings of the ranges" below). At 1.62 V the
floor reference's sink and the V-to-I's current sources run only 0.1 to 0.2 V above
saturation, and their output conductance still moves the current into VBN by about 0.1 % for
each 0.18 V of supply. Static pushing at the five corners is met, with VBN's share about
0.37 %/V for each mV/V of VBN. Through a supply step the core's own first cycle, in which the
pairs recharge their common-source nodes, already moves the period by 2.4 to 4.1 %/V with
ideal bias. doc/failures.rst gives the attempts.

VTUNE 0.8 V gives 442.2 MHz at tt, so the PLL locks 440 MHz at 0.796 V there, and at 0.65 (ff)
to 0.96 V (ss) at the other corners (pnoise bench, which searches the 440 MHz point at each
corner). Every corner's 440 MHz lies inside 0.2 to 1.4 V with at least 0.44 V to spare.

The flow times vco_ready at 642.0 MHz (ss_100C_1v60) for the slow corner and 980.0 MHz
(ff_n40C_1v95) for the fast one, 5 % above the core's highest CKOUT at ss_cold and ff_cold
(610.99 and 933.64 MHz, frequency_top in the same CI run).

Power at 440 MHz and tt is shared as 1.10 mW in the V-to-I and floor, 0.82 mW in the ring and
replica, 0.01 mW in the OTA, 0.65 mW in the buffer and 0.004 mW in vco_ready (power bench). The
V-to-I runs at twice the current that the tails need, so that its noise falls 3 dB against the
tail current ("Phase noise" below). The drawn core (DRC, LVS, its own swing row and a planted
layout fault) is judged in ``signoff/vco_core.toml``, whose results are in doc/layout.rst.

Tail resistance
~~~~~~~~~~~~~~~

The rid bench holds a vco_tail at the gate and drain voltages that the running ring's tails
average at VTUNE 0.8 V, measures its drain resistance at 1 kHz and sets the hand value beside
it, from r_id = r0 (1 + R_ts / r's) + R_ts with r's = 1 / (gm + gmb) (The MOSFET: Device
Equations, the Norton drain circuit). The hand value takes only the bias point (I, Vgs, Vds and
Vs) from the simulator:

- The threshold is vth0 of the kit's nfet_01v8 card (the bin of the 8/1 µm finger) with the
  corner's shift, its body effect at the source voltage and its temperature terms.
- gm follows the inversion-coefficient interpolation of the EKV model (Enz and Vittoz,
  Charge-based MOS Transistor Modeling, gm/ID against IC), with the specific current from the
  card's mobility at the channel's field and its oxide, and gmb = (n - 1) gm.
- r0 = (V_A + V_DS) / I_D, with V_A per µm read from an Early table that the early bench
  measured once at tt over the tail's own drain range, carried to the tail's bias.
- R_ts comes from the resistor's card at the corner.

The tail runs in moderate inversion at every corner (IC 4.7 to 7.9), because a tail in strong
inversion would need about 0.19 V of Vdsat, which the common-source dip at 1.62 V and -40 °C
does not leave.

==================== ======= ======= ======= ======= =======
Corner               tt      ss_cold ss_hot  ff_cold ff_hot
==================== ======= ======= ======= ======= =======
Tail current (µA)    91.8    93.8    77.4    112.4   88.8
Tail Vds (V)         0.93    0.60    0.76    1.09    1.26
Overdrive (V)        0.134   0.107   0.152   0.115   0.158
IC                   5.9     6.8     4.7     7.9     5.2
gm, hand (µS)        955     1196    734     1346    809
gm, kit (µS)         1143    1330    921     1513    1022
Hand r_id (kΩ)       351.0   252.2   375.5   296.2   407.0
AC r_id (kΩ)         379.1   290.9   399.9   323.8   424.2
Error (%)            7.4     13.3    6.1     8.5     4.1
I·r_id (V)           34.8    27.3    31.0    36.4    37.6
==================== ======= ======= ======= ======= =======

These come from the rid bench in the CI run of 2026-12-26. The hand threshold lies within
0.03 mV of the simulator's at every corner. The hand value lies below the simulation
everywhere, and the cause is gm: the EKV law gives 10 to 20 % less than BSIM4 at these inversion
coefficients, and the degeneration passes about half of that into r_id. The square-law hand
value before it missed 25 % at ff_hot (30.8 %, doc/failures.rst).

Phase noise
~~~~~~~~~~~

ngspice has no periodic noise analysis, so phase_noise is an estimate built by
model/ring_vco.py from two .noise runs at fixed operating points, each at the corner's own
440 MHz point (pnoise bench):

- Delay cell. One vco_delay, loaded like stage 2 of the extracted core and held at the
  crossing point of the running ring, gives its rms differential output noise from 1 MHz up.
  Over the slope of the ring's crossing this is the jitter of one transition, eight transitions
  a period add in power, and white period jitter that accumulates gives L(Δf) = f0³ σ_T² / Δf².
- Bias. VBN drives every tail, so its noise moves all eight tails together. The noise density
  of VBN at 1 MHz from .noise of the V-to-I and floor, through the tails' Gm and the ring's
  measured df/dI_tail, gives S_f, and L(Δf) = S_f / (2 Δf²).

The two add in power. The bench also checks that a lone res_high_po makes its 4kTR in .noise
(ratio 1.000 at every corner), so the poly resistors' noise is counted.

========== ========== ============= ============= ========== ===========
Corner     I_tail     VBN noise     Delay cell    Bias       Sum
           (µA)       (nV/√Hz)      (dBc/Hz)      (dBc/Hz)   (dBc/Hz)
========== ========== ============= ============= ========== ===========
tt         90.8       17.2          -94.91        -92.94     -90.80
ss_cold    119.7      16.1          -97.78        -95.08     -93.21
ss_hot     100.2      19.8          -94.70        -93.64     -91.13
ff_cold    83.2       14.7          -95.64        -92.05     -90.48
ff_hot     65.2       18.8          -92.08        -90.88     **-88.43**
========== ========== ============= ============= ========== ===========

These come from the pnoise bench in the CI run of 2026-12-26. The figure is met at every corner,
with 0.43 dB to spare at ff_hot, where the tail current for 440 MHz is smallest. The bias term
rose by 0.6 to 0.8 dB against the CI run of 2026-12-25, when the floor left triode and the
transconductor's resistor went from 3.1 to 2.5 kΩ for the supply rejection at 1.62 V. The bias term is
as large as the delay cell's or larger at every corner. Scratch .noise runs before the present
V-to-I put half of VBN's noise in the floor reference's diode. The V-to-I now runs at twice the
current that the tails need, with a 22:8 mirror into two VBN diodes, so that each noise current
falls 3 dB against the tail current (doc/failures.rst gives the three attempts). The estimate leaves out the noise of
the replica loop on VBP and the buffer's jitter, and it assumes white noise at 1 MHz, where
flicker noise was 10 to 20 % of VBN's density at tt in the runs that doc/failures.rst names.
A PLL's noise budget should allow a few dB above these figures until silicon has been
measured.

Crossings of the ranges
-----------------------

Static pushing was run at every crossing that the specification's ranges allow at 1.62 V:
every process of the kit at -40 and 85 °C, with the resistors and capacitors once with the
devices and once against them (``make crossings-push``, signoff/sweeps/crossings_push.toml,
build/crossings_push, 2026-12-26, on the design of this revision). With the devices means high
passives beside slow NMOS and low ones beside fast NMOS; in this kit sf has the fast NMOS.

=========================== ====== ============== ============= ========= =============
Crossing                    VTUNE  Pushing, low   Pushing       VBN       Tail Vds -
                            (V)    and high (%/V) (%/V)         (mV/V)    Vdsat (V)
=========================== ====== ============== ============= ========= =============
ss, -40 °C, high R and C    0.947  2.70, 1.50     2.70          1.60      0.117
ss, -40 °C, low R and C *   0.779  3.28, 1.73     **3.28**      2.89      0.148
ss, 85 °C, high R and C     0.964  2.55, 1.95     2.55          2.50      0.305
ss, 85 °C, low R and C      0.799  2.23, 1.77     2.23          1.12      0.334
ff, -40 °C, low R and C     0.656  2.28, 2.07     2.28          0.98      0.461
ff, -40 °C, high R and C    0.791  1.97, 1.75     1.97          1.01      0.438
ff, 85 °C, low R and C      0.676  2.31, 2.28     2.31          1.04      0.674
ff, 85 °C, high R and C     0.789  2.18, 2.08     2.18          1.56      0.654
sf, -40 °C, low R and C *   0.776  8.22, 0.90     **8.22**      20.84     0.187
sf, -40 °C, high R and C    0.947  1.37, 0.59     1.37          6.69      0.151
sf, 85 °C, low R and C      0.766  1.45, 1.35     1.45          1.17      0.381
sf, 85 °C, high R and C     0.982  2.19, 1.94     2.19          4.22      0.350
fs, -40 °C, high R and C *  0.836  3.04, 2.54     **3.04**      1.05      0.374
fs, -40 °C, low R and C *   0.710  3.36, 2.78     **3.36**      1.06      0.396
fs, 85 °C, high R and C     0.850  2.64, 2.90     2.90          2.92      0.580
fs, 85 °C, low R and C      0.745  2.64, 2.48     2.64          1.26      0.600
=========================== ====== ============== ============= ========= =============

The four crossings marked with an asterisk miss 3 %/V, and ``signoff/crossings.toml`` holds them
with the pushing row, so CI shows them (the same figures in the CI run of 2026-12-26). At ss
and sf with low passives the floor reference's sink has only about 0.1 V at 1.62 V and -40 °C,
the floor falls with the supply and VBN moves 2.9 and 20.8 mV/V. sf with high passives pushes
little because there VBN's fall and the ring's own rise nearly cancel. At fs the ring itself
pushes 3.0 to 3.4 %/V with VBN within 1.1 mV/V. doc/failures.rst gives the attempts.

``signoff/crossings.toml`` also holds start-up at its eight crossings. In the CI run of
2026-12-26 the start-up time was 12.5 to 37.7 ns (the longest at sf, -40 °C, 1.62 V, low
passives), the floor swing 0.693 (fs, 85 °C, 1.62 V) to 0.827 and the mode 46.0° to 46.4°.

The shortest benches of the four blocks were also run at fourteen crossings of the ranges on
the design of the CI run of 2026-12-25, before the V-to-I changes of this revision
(``signoff sim`` of a scratch copy of ``signoff/ring_vco.toml`` with these corners added, one run
a bench and crossing, build/x14). Every row was met at every crossing then. That table has not
been run again on this revision except where ``signoff/crossings.toml`` holds the crossing.

=================================== ========= ========= ======== ======== ======= ======
Crossing                            f(0.2 V)  f(1.4 V)  Floor    Start-up PM      Duty
=================================== ========= ========= ======== ======== ======= ======
ss, -40 °C, 1.98 V                    253 MHz   644 MHz     0.81  12.1 ns  80.0°  49.5 %
ff, 85 °C, 1.62 V *                   223 MHz   671 MHz     0.73  12.7 ns  80.0°  49.8 %
ss, -40 °C, 1.62 V, low R and C       289 MHz   682 MHz     0.82  17.8 ns  76.1°  48.9 %
ss, 85 °C, 1.62 V, low R and C        251 MHz   638 MHz     0.82  31.6 ns  79.5°  49.8 %
ff, 85 °C, 1.98 V, high R and C *     200 MHz   623 MHz     0.73  11.5 ns  80.2°  49.9 %
ff, -40 °C, 1.98 V, high R and C      241 MHz   705 MHz     0.77  36.3 ns  79.9°  49.5 %
sf, -40 °C, 1.62 V                    239 MHz   581 MHz     0.82  21.1 ns  77.3°  48.6 %
sf, -40 °C, 1.98 V                    249 MHz   601 MHz     0.82  11.6 ns  79.9°  49.3 %
sf, 85 °C, 1.62 V                     218 MHz   544 MHz     0.82  27.4 ns  79.9°  49.5 %
sf, 85 °C, 1.98 V                     220 MHz   552 MHz     0.82  11.6 ns  79.7°  49.7 %
fs, -40 °C, 1.62 V                    259 MHz   774 MHz     0.79  14.5 ns  79.2°  49.5 %
fs, -40 °C, 1.98 V                    264 MHz   796 MHz     0.79  11.0 ns  79.0°  49.7 %
fs, 85 °C, 1.62 V *                   204 MHz   674 MHz     0.69  13.8 ns  81.9°  50.1 %
fs, 85 °C, 1.98 V *                   208 MHz   687 MHz     0.69  11.2 ns  81.7°  50.1 %
=================================== ========= ========= ======== ======== ======= ======

The floor column is the settled swing at VTUNE 0 and 0.2 V against 2 (VDD - VBP), start-up is
the worst case of the start bench, PM is the replica loop's phase margin and duty is CKOUT's
duty cycle at 480 MHz.

Mismatch
--------

Mismatch rows run fixed-seed samples at tt unless the row names another corner. In the CI run
of 2026-12-26:

- Static pushing over 5 samples spread from 1.89 to 2.26 %/V at tt, and from 2.13 to 2.72 %/V
  at ss_cold in four samples, with **5.27 %/V in sample 3**, so pushing_mismatch_ss_cold is not
  met. Sample 3's tails keep 0.091 V above saturation in the common-source dip at 1.62 V,
  against 0.117 V nominal, and VBN moves no more than in the other samples.
- CKOUT's duty cycle at 480 MHz over 10 samples spread from 47.5 to 51.3 % at tt and from 46.4
  to 51.7 % at ff_hot, where the ring's swing is smallest.

The same five samples at ss_hot and ff_cold (``make push-mismatch``, build/push_mismatch,
2026-12-26) gave:

- ss_hot 2.30 to 2.50 %/V, with sample 3 at 3.15 %/V, above 3 %/V at a corner whose nominal
  figure (2.55 %/V) is met. There sample 3's VBN moves 3.24 mV/V against 2.50 mV/V nominal.
- ff_cold 2.19 to 2.56 %/V.

On the design of the CI run of 2026-12-25 the same samples gave 3.48 to 6.41 %/V at ss_cold,
2.77 to 3.44 %/V at ss_hot and 2.72 to 3.09 %/V at ff_cold. A PLL that needs 3 %/V over
process, temperature and mismatch together does not get it from this revision at the slow
corners, and sample 3 shows that the tails' drain room at 1.62 V is where it is lost.

Plots
-----

``make datasheet`` makes every plot below except the layout plot. It runs the benches with
``signoff sim``, one run a bench and corner, and draws them with the ``benches/plot_*.py``
scripts. It is not part of CI. The plots shown here were drawn on 2026-12-26 from the runs that
each caption names: ``signoff sim`` runs in build/curves and build/datasheet as ``make
datasheet`` makes them, and for pushing, phase noise, start-up and the supply step the CI run's
own folders.

.. figure:: tuning_model.png

   CKOUT frequency against VTUNE at each corner's own supply on the extracted core (curve bench,
   build/curves/CORNER), with the model's frequency at the same tuning voltages (model bench,
   build/datasheet/model/CORNER), at the five corners. The grey band is 400 to 480 MHz.

The lower panel is the model's error against the curve bench at each point. The
model_agreement row judges it at tt only, where the worst is 0.77 % at VTUNE 0.2 V. At the other
corners the worst errors are 2.13 % (ss_cold, 1.4 V), 1.49 % (ss_hot, 0.2 V), 0.60 % (ff_cold,
1.4 V) and 2.69 % (ff_hot, 0.2 V), where the floor current of the fitted law is least exact
(model bench, build/datasheet/model/CORNER, 2026-12-26).

.. figure:: pushing.png

   Frequency at 1.62, 1.80 and 1.98 V against its value at 1.80 V, with VTUNE held where the
   ring runs at 440 MHz at the corner's own supply (push bench of the CI run of 2026-12-26,
   build/signoff/ring_vco/spec/push/CORNER in the CI clone). The dotted lines are slopes of
   ±3 %/V.

The push bench also prints VBN at each supply and the least Vds - Vdsat of the four tails over
the record at 1.62 V, from a copy of the tail whose drain follows each stage's common source.
In the same CI run:

========== ========= ================ ================ =============== ==============
Corner     VTUNE     Pushing, low and VBN, low and      Tail Vds at     Vds - Vdsat
           (V)       high (%/V)       high (mV/V)      1.62 V (V)      at 1.62 V (V)
========== ========= ================ ================ =============== ==============
tt         0.797     1.98, 1.67       1.03, 0.88       0.536           0.394
ss_cold    0.947     **2.70**, 1.50   1.60, 1.07       0.247           0.117
ss_hot     0.964     2.55, 1.95       **2.50**, 2.13   0.480           0.305
ff_cold    0.652     2.28, 2.07       0.98, 0.83       0.572           0.463
ff_hot     0.671     2.31, 2.28       1.04, 0.96       0.820           0.676
========== ========= ================ ================ =============== ==============

The low-supply slope is the larger one at every corner. About 0.37 %/V of pushing comes with
each mV/V of VBN, so with VBN held ideal ss_cold would push about 2.1 %/V. The rest is the
ring's own, set mostly by the tails' drain resistance in the common-source dip, where ss_cold
keeps 0.117 V above saturation.

.. figure:: pnoise.png

   The phase-noise estimate at 1 MHz from 440 MHz at each corner: the delay cell's term, the
   bias path's term and their power sum, against the -88 dBc/Hz of phase_noise (pnoise bench
   of the CI run of 2026-12-26, build/signoff/ring_vco/spec/pnoise/CORNER in the CI clone).

The pnoise bench gives the estimate at 1 MHz only, so there is no plot against offset. Both
terms fall as 1/Δf² in the model, 20 dB a decade.

.. figure:: startup.png

   Start-up at tt with VTUNE at 0.2 V from both initial states: stage 4's differential output,
   VBN and VBP, EN and bias_ok (start bench of the CI run of 2026-12-26, records
   start_0.2_down.txt and start_0.2_inverted.txt of build/signoff/ring_vco/spec/start/tt).

The ring reaches full swing 14.4 ns after EN from power-down and 14.2 ns from every stage
inverted, and both settle into the same mode, 46.3° between stages. The boost first pulls the
mirror's input down through the 2 µm devices' capacitance, so VBN rises only after about 10 ns,
and then carries VBN above its settled level, so the swing overshoots before VBN and VBP settle,
35.7 to 35.9 and 33.8 to 34.3 ns after EN. bias_ok rises with VBN already above 90 % of its
settled value. The slowest case at tt is the supply ramp with EN high, 33.2 ns.

.. figure:: step.png

   VDD stepped up by 100 mV with 0.2 ns edges and back at tt, VTUNE held at 440 MHz, and the
   error of every ring period against the settled period at the supply in force (step bench of
   the CI run of 2026-12-26, build/signoff/ring_vco/spec/step/tt). The dotted lines are 3 %/V of
   the step.

The worst period is 3.15 % short 0.42 ns after the step up and 2.54 % long 1.06 ns after the
step down, 31.5 %/V of the step against the 3 %/V of the pushing_dynamic row. The cause has not
been split on the drawn core.

.. figure:: vco_core_layout.png

   vco_core as drawn by ``make layout`` (doc/layout.rst).

Power-down
----------

EN low pulls VBN to VSS, stops the transconductor and the floor reference, pulls VBP to VDD and
CKOUT low, drops bias_ok and so READY, and the kick holds stage 1 in a defined unbalanced state.
The off bench holds EN low from the start with VTUNE at 0.8 V and averages the IP's supply
current over the last 100 ns of a 300 ns record. It meters the V-to-I, core, OTA and buffer on a
copy of their top level beside the whole circuit. vco_ready counts in the whole figure only.

========= =========== ============ ========== ========= ============ ===============
Corner    Whole (µA)  V-to-I (µA)  Core (µA)  OTA (µA)  Buffer (µA)  s1p - s1n (mV)
========= =========== ============ ========== ========= ============ ===============
tt        0.374       0.045        0.326      < 0.001   0.003        214
ss_cold   0.039       < 0.001      0.039      < 0.001   < 0.001      223
ss_hot    0.392       0.190        0.196      < 0.001   0.006        184
ff_cold   0.499       0.002        0.496      < 0.001   < 0.001      231
ff_hot    7.858       6.360        0.907      < 0.001   0.590        105
========= =========== ============ ========== ========= ============ ===============

These figures come from ``signoff sim signoff/ring_vco.toml off --corner CORNER --samples 0`` on
2026-12-26 (build/datasheet/off/CORNER, as ``make datasheet`` runs it). The metered blocks add
up to within 0.05 % of the whole at every corner, and the current moved by less than 0.001 %
between the two halves of the averaging window. Below ff_hot the core draws nearly all of it,
through the kick that holds s1n 0.18 to 0.23 V below s1p. At ff_hot, where the lvt threshold is
lowest, the V-to-I leaks 6.4 µA and the buffer 0.6 µA, and the whole comes to 7.9 µA, above the
1 µA that the design aimed at. The V-to-I's share grew with its devices: they doubled when it
went to twice its current, and again when the mirror went to 2 µm and the floor reference's
xfol to 640 µm. The specification sets no power-down limit. In every case
VBN sat below 0.15 mV, VBP at VDD, and CKOUT and READY below 0.1 mV.

Behaviour at bad inputs
-----------------------

The whole bench also runs the circuit with VTUNE at 0 V and at VDD, outside the 0.2 to 1.4 V
of lock but within reach of a PLL in acquisition. At 0 V the ring runs on its floor current. At
VDD the cascode of the transconductor bounds the tail current and the ring keeps running.
CKOUT clocks the kit divide-by-2 at a ratio of 2.00 at both rails and every corner, and with
VTUNE at VDD it runs at 524.7 (ss_hot) to 933.6 MHz (ff_cold), above the band (CI run of
2026-12-26).

The start bench covers the rest:

- EN low pulses of 2, 5 and 10 ns with the ring running. Both boost timers are emptied within
  1 ns of EN falling, so every EN rise gets the whole start-up. At tt the ring was back at full
  swing 6.7, 7.1 and 7.5 ns after EN returned (start bench of the CI run of 2026-12-26).
  bias_ok and READY fall with EN, and READY rises again only after its 34 edges.
- VDD and EN rising together over 10 ns from 0 V. bias_ok is held low until the boost timer has
  run, so vco_ready stays in reset while the supply comes up. At tt the ring reached full swing
  33.2 ns after VDD reached 95 % of its final value (the same run), the slowest case there:
  the boost must first pull the mirror's input down from VDD.
- EN rising with VTUNE at 0 V, 0.2 V and 1.4 V, from power-down and from every stage inverted.

Every one of these cases counts in startup_time, bias_ok_early and ready_reset at every
corner.

Views of the IP
---------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - View
     - File
     - Contents and use
   * - Transistor netlists
     - cells/\*.spice
     - One block a file, hand-written, with junction areas on every device. The reference for
       every simulation and for LVS.
   * - Layout
     - layout/vco_core.tcl
     - The Magic script that draws vco_core from the kit's device generators into build/layout.
       The other blocks are not drawn yet.
   * - Logic
     - rtl/vco_ready.sv
     - vco_ready in SystemVerilog, taken through the stock OpenROAD flow (flow/) and run in the
       transistor benches through d_cosim (cells/vco_ready.spice, cells/vco_ready_cosim.sv).
   * - Behavioural Verilog
     - model/ring_vco.v
     - ring_vco for system simulation. CKOUT follows the tt tuning curve of the extracted core,
       held flat beyond both rails, bias_ok rises a fixed time after EN (STARTUP_NS, 40 ns by
       default), and vco_ready is the RTL itself. It has no supply, corner or noise dependence.
   * - Python model
     - model/ring_vco.py
     - f(VTUNE), K_VCO, supply pushing and the phase-noise estimate, fitted at one corner to
       block simulations at that corner (benches/model.py, benches/pnoise.py).

Changes from the original form
------------------------------

The replica-biased symmetric-load ring was first built on longer channels and a higher supply.
There the loads' gate voltage was the control voltage and the replica loop set the tail bias,
and regular-threshold loads and a plain tail device left enough headroom. At 1.62 V and on the
1.8 V devices of this process several parts had to change.

- The loads are lvt PMOS. The regular pfet_01v8 has a threshold near 1.08 V at ss_cold, which
  leaves the pair and the tail no room at 1.62 V. The lvt threshold spreads from 0.62 V at
  ss_cold to 0.15 V at ff_hot (0.09 V at fs and 85 °C), and one tuning band must span it. At the
  fast, hot end the floor leaves the loads only five to seven thermal voltages of VDD - VBP,
  where the stage gain falls towards √2 and the first cut's ring stopped. The loads were
  lengthened to 0.45 µm to raise their threshold, and the floor_swing row holds the swing at
  the floor to at least 60 % of 2 (VDD - VBP) at every corner and crossing.
- The pairs sit in isolated p-wells tied to their common source, inside one deep n-well. This
  removes their body effect, which returns about 0.1 V of headroom to the tail, and their drain
  junctions see OUT - CS, which does not follow VDD. A split run at tt put the pair's junction
  term at 0.06 %/V of pushing (``make split``).
- There is no room for a cascode above the tail at 1.62 V, so the tail is degenerated with
  res_high_po and sized from its Norton drain resistance. In this process a long tail did not
  pay, because its drain capacitance on the common-source node, which follows VDD and moves at
  twice the ring frequency, pushed the frequency more than its drain resistance held it. The
  first tail (64/4 µm) pushed 4.2 %/V at tt. The tail is now 32/1 µm over about 1 kΩ, short
  enough to keep its drain out of triode at ss_cold and 1.62 V with the drawn core's currents.
- VTUNE drives a V-to-I converter into the tails instead of setting the loads' gates. With the
  lvt loads, VBP sits near 0.82 V at ss_cold but only about 0.25 V below VDD at ff_hot, above
  the 1.4 V top of the tuning range, so no one range of a control voltage on the loads would
  serve every corner. The V-to-I leaves VTUNE a gate load referred to VSS, and its cascode
  bounds the current so that the ring keeps its headroom and runs above 480 MHz with VTUNE at
  VDD.
- A floor current keeps the ring running with VTUNE at 0 V. It is referenced to an lvt PMOS
  threshold across a res_high_po resistor, so it follows the loads' threshold and with it the
  swing, and the frequency at VTUNE 0.2 V stays between 188.6 (ss_hot) and 319.3 MHz (ff_cold)
  over the five corners.
- An enable boost charges VBN, which carries the gates of seven tails, the OTA is biased from the
  floor reference, and VBP is held at the replica by a clamp for about twice the boost, so the
  ring reaches full swing within 30 ns of EN at every corner.
