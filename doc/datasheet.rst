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
     - floor reference with start-up and a 1:1 floor mirror, transconductor, cascoded 22:8
       PMOS mirror, two VBN diodes, enable boost and its timers, the bias detector (bias_ok) and
       the power-down switches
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
towards zero. K_VCO at each corner's 440 MHz point lies between about 350 MHz/V (ss_hot) and
700 MHz/V (ff_hot), taken over the 0.2 V step of the curve bench that holds 440 MHz
(build/curves/CORNER, 2026-12-25), and the PLL's loop must allow for that range. Interpolated
along the same curves, the band of 400 to 480 MHz lies between about 0.64 V (ff_cold) and
1.17 V (ss_hot) at the five corners.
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

The figures below come from the last CI run on a clean clone on 2026-12-25 (``signoff run
signoff/ring_vco.toml``). The revisions after it changed documents only.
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
     - 188.6 (ss_hot) to 319.3 MHz (ff_cold)
     - extracted
     - tune
   * - frequency_high
     - f(1.4 V) ≥ 480 MHz
     - 519.1 (ss_hot) to 877.5 MHz (ff_cold)
     - extracted
     - tune
   * - frequency_top (project)
     - CKOUT at VTUNE = VDD ≥ 480 MHz
     - 533.6 (ss_hot) to 925.4 MHz (ff_cold)
     - extracted
     - whole
   * - function_typical
     - 400 to 480 MHz at VTUNE 0.8 V, tt
     - 402.3 MHz, 0.6 % above the lower limit
     - extracted
     - whole
   * - function_corners
     - divide ratio 1.99 to 2.01, VTUNE at 0 V and at VDD
     - 2.00 at every corner
     - extracted
     - whole
   * - pushing
     - ≤ 3 %/V at 440 MHz, 1.62 to 1.98 V
     - **3.67 %/V at ss_cold, not met**, and 2.34 (tt) to 2.97 %/V (ss_hot) at the other corners
     - extracted
     - push
   * - pushing_mismatch
     - ≤ 3 %/V, 5 samples at tt
     - 2.29 to 2.67 %/V
     - extracted
     - push
   * - pushing_stretch
     - ≤ 1 %/V, stretch
     - 2.34 to 3.67 %/V, missed at every corner
     - extracted
     - push
   * - pushing_dynamic (project)
     - ≤ 3 %/V, worst period within 30 ns of a 100 mV step
     - **29.5 (ss_hot) to 56.1 %/V (ss_cold), not met**
     - extracted
     - step
   * - loop_phase_margin
     - ≥ 55° at VTUNE 0.2, 0.8 and 1.4 V
     - 76.8° (ss_cold) to 80.6° (ss_hot)
     - extracted
     - loop
   * - startup_time
     - ≤ 50 ns, both initial states
     - 9.3 (ff_cold) to 29.8 ns (ff_hot)
     - extracted
     - start
   * - startup_mode
     - 35° to 55° between stages
     - 46.2° to 46.5°
     - extracted
     - start
   * - floor_swing (project)
     - ≥ 0.6 of 2 (VDD - VBP) at VTUNE 0 and 0.2 V
     - 0.734 (ff_hot) to 0.824 (ss_hot)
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
     - 46.3 to 51.7 %
     - extracted
     - duty
   * - phase_noise
     - ≤ -88 dBc/Hz at 1 MHz from 440 MHz
     - -93.6 (ss_cold) to -88.9 dBc/Hz (ff_hot), an estimate ("Phase noise" below)
     - model, from .noise of one delay cell and of the bias
     - pnoise
   * - power
     - ≤ 4 mW at 440 MHz, tt, buffer included
     - 2.51 mW, vco_ready included
     - extracted
     - power
   * - tail_resistance
     - hand r_id within 25 % of simulation
     - 6.3 (ff_cold) to **30.8 % (ff_hot), not met** ("Tail resistance" below)
     - schematic tail at the extracted ring's bias
     - rid
   * - model_agreement
     - model within 5 % of the transistors over VTUNE 0.2 to 1.4 V, tt
     - 0.89 %, at VTUNE 1.2 V
     - model against extracted
     - model
   * - logic_bench
     - 0 failed checks
     - 0 of 1097 checks failed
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
     - +0.200 ns (slow, 1.648 ns period) and +0.628 ns (fast, 1.043 ns)
     - routed vco_ready
     - flow
   * - flow_hold_slack
     - ≥ 0 ns at the slow and fast corners, 5 % derate
     - +0.658 ns (slow) and +0.199 ns (fast)
     - routed vco_ready
     - flow
   * - ready_gate_level (project)
     - 0 failed checks on the routed netlist
     - 0 of 1097 checks failed
     - gate level, zero delay
     - flow
   * - ready_gate_reset (project)
     - 0 outputs unknown after reset on the routed netlist
     - 0
     - gate level
     - flow

Static pushing at ss_cold, pushing through fast supply steps and the hand r_id at ff_hot are not
met and stand in ``signoff/pending``. At ss_cold and 1.62 V the drawn ring needs about 140 µA a
stage for 440 MHz, and the common-source dip then leaves the tails too little drain voltage.
Through a supply step the core's own first cycle, in which the pairs recharge their
common-source nodes, already moves the period by 2.4 to 4.1 %/V with ideal bias.
doc/failures.rst gives the attempts on both, and "Tail resistance" below the hand analysis.

VTUNE 0.8 V gives 402.3 MHz at tt, so the PLL locks 440 MHz at 0.864 V there, and at 0.71 (ff)
to 1.05 V (ss) at the other corners (pnoise bench, which searches the 440 MHz point at each
corner). Every corner's 440 MHz lies inside 0.2 to 1.4 V with about 0.35 V to spare.

The flow times vco_ready at 606.8 MHz (ss_100C_1v60) for the slow corner and 959.0 MHz
(ff_n40C_1v95) for the fast one. These were the core's highest CKOUT at ss_cold and ff_cold
before the V-to-I ran at twice its current. The present circuit tops out at 578.4 and
925.4 MHz, so the timing holds 4.9 and 3.6 % above the fastest clock that the core can give.

Power at 440 MHz and tt is shared as 1.03 mW in the V-to-I and floor, 0.82 mW in the ring and
replica, 0.01 mW in the OTA, 0.65 mW in the buffer and 0.004 mW in vco_ready (power bench). The
V-to-I runs at twice the current that the tails need, so that its noise falls 3 dB against the
tail current ("Phase noise" below). The drawn core (DRC, LVS, its own swing row and a planted
layout fault) is judged in ``signoff/vco_core.toml``, whose results are in doc/layout.rst.

Tail resistance
~~~~~~~~~~~~~~~

The rid bench holds a vco_tail at the gate and drain voltages that the running ring's tails
average at VTUNE 0.8 V, measures its drain resistance at 1 kHz and sets the hand value beside
it, from r_id = r0 (1 + R_ts / r's) + R_ts with r's = 1 / (gm + gmb) (The MOSFET: Device
Equations, the Norton drain circuit). The hand value takes the bias and the threshold from the
operating point and no small-signal parameter from the simulator. gm is the square law's 2 I /
(Vgs - Vth), gmb follows from the body factor of the kit's nfet_01v8 card, r0 = (V_A + V_DS) /
I_D with V_A = 12.58 V per µm of channel from the early bench, and R_ts is the resistor's sheet
value at the corner over its squares.

==================== ======= ======= ======= ======= =======
Corner               tt      ss_cold ss_hot  ff_cold ff_hot
==================== ======= ======= ======= ======= =======
Tail current (µA)    81.7    81.8    68.9    99.8    81.0
Tail Vds (V)         0.95    0.61    0.77    1.11    1.27
Overdrive (V)        0.125   0.098   0.143   0.106   0.150
Hand r_id (kΩ)       339.1   392.6   362.1   318.9   306.4
AC r_id (kΩ)         402.7   320.2   432.1   340.1   442.8
Error (%)            15.8    22.6    16.2    6.3     **30.8**
I·r_id (V)           32.9    26.2    29.8    34.0    35.9
==================== ======= ======= ======= ======= =======

These come from the rid bench in the CI run of 2026-12-25. The hand value misses the 25 % of
tail_resistance at ff_hot, and the row stands in ``signoff/pending``. There the tail runs at
0.15 V of overdrive, and the square law's 2 I / Vov gives 708 µS against the kit's 964 µS, while
r0 from the Early voltage gives 170 kΩ against 220 kΩ. At ss_cold the two errors part the other
way (1100 against 1220 µS, 160 against 123 kΩ) and the hand value lies above the measurement.
The CI run before the hand value was rebuilt gave 0.14 % at worst, with a hand value built from
the simulator's own gm, gmb and gds.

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
tt         90.8       15.8          -94.91        -93.64     -91.22
ss_cold    119.7      14.9          -97.78        -95.72     -93.62
ss_hot     100.2      17.7          -94.70        -94.64     -91.66
ff_cold    83.2       13.7          -95.64        -92.68     -90.90
ff_hot     65.2       17.1          -92.08        -91.67     **-88.86**
========== ========== ============= ============= ========== ===========

These come from the pnoise bench in the CI run of 2026-12-25. The figure is met at every corner,
with 0.86 dB to spare at ff_hot, where the tail current for 440 MHz is smallest. The bias term is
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

The four blocks' shortest benches were run at fourteen crossings of the specification's ranges
(``signoff sim`` of a scratch copy of ``signoff/ring_vco.toml`` with these corners added, one run
a bench and crossing, build/x14, 2026-12-25, on the extracted core of this revision). Every row
was met at every crossing. The four crossings marked with an asterisk stopped the first cut's
ring or had the least margin since, and ``signoff/crossings.toml`` holds them in CI.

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
of 2026-12-25:

- Static pushing over 5 samples at tt spread from 2.29 to 2.67 %/V.
- CKOUT's duty cycle at 480 MHz over 10 samples spread from 47.5 to 51.3 % at tt and from 46.3
  to 51.7 % at ff_hot, where the ring's swing is smallest.

The same five samples at the other corners (``signoff sim signoff/ring_vco.toml push --corner
CORNER --samples 5``, build/m6/CORNER, 2026-12-25) gave these spreads of static pushing:

- ss_cold 3.48 to 6.41 %/V, where the nominal figure is not met either.
- ss_hot 2.77 to 3.44 %/V, with three samples above 3 %/V at a corner whose nominal figure
  (2.97 %/V) is met.
- ff_cold 2.72 to 3.09 %/V, with two samples above 3 %/V.
- ff_hot 2.61 to 2.65 %/V.

The specification holds pushing_mismatch at tt only, where it is met, but a PLL that needs
3 %/V over process, temperature and mismatch together does not get it from this revision.

Plots
-----

``make datasheet`` makes every plot below except the layout plot. It runs the benches with
``signoff sim``, one run a bench and corner, and draws them with the ``benches/plot_*.py``
scripts. It is not part of CI. The plots shown here were drawn on 2026-12-25 from the runs that
each caption names: ``signoff sim`` runs in build/curves and build/datasheet as ``make
datasheet`` makes them, and for the start-up and the supply step the CI run's own folders.

.. figure:: tuning_model.png

   CKOUT frequency against VTUNE at each corner's own supply on the extracted core (curve bench,
   build/curves/CORNER), with the model's frequency at the same tuning voltages (model bench,
   build/datasheet/model/CORNER), at the five corners. The grey band is 400 to 480 MHz.

The lower panel is the model's error against the curve bench at each point. The
model_agreement row judges it at tt only, where the worst is 0.89 % at VTUNE 1.2 V. At the other
corners the worst errors are 1.17 % (ss_cold, 1.4 V), 1.57 % (ss_hot, 0.2 V), 0.43 % (ff_cold,
0.4 V) and 2.63 % (ff_hot, 0.2 V), where the floor current of the fitted law is least exact.

.. figure:: pushing.png

   Frequency at 1.62, 1.80 and 1.98 V against its value at 1.80 V, with VTUNE held where the
   ring runs at 440 MHz at the corner's own supply (push bench, build/datasheet/push/CORNER).
   The dotted lines are slopes of ±3 %/V.

The low-supply slope is the larger one at every corner. ss_cold moves 3.67 %/V between 1.62
and 1.80 V and 1.77 %/V above, and the other corners lie between 1.90 and 2.97 %/V. These are
the figures of the CI run to the printed digits.

.. figure:: pnoise.png

   The phase-noise estimate at 1 MHz from 440 MHz at each corner: the delay cell's term, the
   bias path's term and their power sum, against the -88 dBc/Hz of phase_noise (pnoise bench,
   build/datasheet/pnoise/CORNER).

The pnoise bench gives the estimate at 1 MHz only, so there is no plot against offset. Both
terms fall as 1/Δf² in the model, 20 dB a decade.

.. figure:: startup.png

   Start-up at tt with VTUNE at 0.2 V from both initial states: stage 4's differential output,
   VBN and VBP, EN and bias_ok (start bench of the CI run of 2026-12-25, records
   start_0.2_down.txt and start_0.2_inverted.txt of build/signoff/ring_vco/spec/start/tt).

The ring reaches full swing 12.9 ns after EN from power-down and 12.7 ns from every stage
inverted, and both settle into the same mode, 46.4° between stages. The boost carries VBN above
its settled level for a few ns, so the swing overshoots before VBN and VBP settle, 20.1 and
27.7 to 27.9 ns after EN. bias_ok rises at the end of the boost, with VBN already above 90 % of
its settled value.

.. figure:: step.png

   VDD stepped up by 100 mV with 0.2 ns edges and back at tt, VTUNE held at 440 MHz, and the
   error of every ring period against the settled period at the supply in force (step bench of
   the CI run of 2026-12-25, build/signoff/ring_vco/spec/step/tt). The dotted lines are 3 %/V of
   the step.

The worst period is 3.43 % short 0.46 ns after the step up and 3.26 % long 1.24 ns after the
step down, 34.3 %/V of the step against the 3 %/V of the pushing_dynamic row. Every period that
begins more than 5 ns after either edge is within 0.3 %. The cause has not been split on the
drawn core.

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
tt        0.353       0.025        0.326      < 0.001   0.003        214
ss_cold   0.039       < 0.001      0.039      < 0.001   < 0.001      223
ss_hot    0.306       0.105        0.196      < 0.001   0.006        184
ff_cold   0.498       0.001        0.496      < 0.001   < 0.001      231
ff_hot    6.114       4.616        0.907      < 0.001   0.590        105
========= =========== ============ ========== ========= ============ ===============

These figures come from ``signoff sim signoff/ring_vco.toml off --corner CORNER --samples 0`` on
2026-12-25 (build/datasheet/off/CORNER, as ``make datasheet`` runs it). The metered blocks add
up to within 0.05 % of the whole at every corner, and the current moved by less than 0.001 %
between the two halves of the averaging window. Below ff_hot the core draws nearly all of it,
through the kick that holds s1n 0.18 to 0.23 V below s1p. At ff_hot, where the lvt threshold is
lowest, the V-to-I leaks 4.6 µA and the buffer 0.6 µA, and the whole comes to 6.1 µA, above the
1 µA that the design aimed at. The V-to-I's share grew with its devices, which are twice as wide
since it runs at twice its current. The specification sets no power-down limit. In every case
VBN sat below 0.15 mV, VBP at VDD, and CKOUT and READY below 0.1 mV.

Behaviour at bad inputs
-----------------------

The whole bench also runs the circuit with VTUNE at 0 V and at VDD, outside the 0.2 to 1.4 V
of lock but within reach of a PLL in acquisition. At 0 V the ring runs on its floor current. At
VDD the cascode of the transconductor bounds the tail current and the ring keeps running.
CKOUT clocks the kit divide-by-2 at a ratio of 2.00 at both rails and every corner, and with
VTUNE at VDD it runs at 533.6 (ss_hot) to 925.4 MHz (ff_cold), above the band (CI run of
2026-12-25).

The start bench covers the rest:

- EN low pulses of 2, 5 and 10 ns with the ring running. Both boost timers are emptied within
  1 ns of EN falling, so every EN rise gets the whole start-up. At tt the ring was back at full
  swing 5.9, 7.9 and 9.4 ns after EN returned (start bench of the CI run of 2026-12-25).
  bias_ok and READY fall with EN, and READY rises again only after its 34 edges.
- VDD and EN rising together over 10 ns from 0 V. bias_ok is held low until the boost timer has
  run, so vco_ready stays in reset while the supply comes up. At tt the ring reached full swing
  11.2 ns after VDD reached 95 % of its final value (the same run).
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
