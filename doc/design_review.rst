Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements
and the plan. They worked concrete cases through it (headroom, range, stability and start-up at
the worst corner, the logic's sequences, CPU time) and reported only faults they could show. A
second reading of the plan added two more cases (R1 and R2). A review of the first cut's
netlists and waveforms, and of its drawn core, added R3 to R9, a review of the model, the logic
and the hand analysis added R10 to R14, a reading of the first CI run of the whole added R15 and
R16, the work on pushing at 1.62 V, the hand r_id and CI time added R17 to R22, and a reading of
the datasheet added R23. Every fix below is in the design, its benches or the datasheet. The
last column names the bench, test or run that covers the case; "open" means that the part it
needs is not built yet and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the true law ``f ≈ I/(8C(|Vt| + Vov))`` a design centred at tt misses 480 MHz at
       ss_cold and runs above 400 MHz at ff_hot with a constant floor current.
     - serious
     - ss_cold binds frequency_high and ff_hot binds frequency_low. The floor current is
       threshold-referenced (lvt Vsg over a poly resistor), so it tracks the load swing.
     - ``tune`` at every corner, ss_cold and ff_hot included; ``cell`` prints d ln f / d ln I
       at every corner
   * - DR2
     - Pushing counted with d ln f / d ln I = 0.5 and the V-to-I terms once; the sum is
       2.5 %/V at tt.
     - serious
     - Shares budgeted with the measured exponent; the transconductor drain and the mirror
       output are cascoded.
     - ``push`` at every corner, tt and ss_cold included
   * - DR3
     - The pair's drain junctions to the substrate loosen as VDD rises, 0.9 to 2.4 %/V.
     - serious
     - The pair sits in isolated p-wells tied to its common source, so its drain junctions see
       Vout - Vcs.
     - ``push``; ``make split`` repeats it with the pair's ad and pd at zero
   * - DR4
     - The old tail gives I·r_id ≈ 10 V, and a hand value taken from the simulator's own gm,
       gmb and gds at an arbitrary bias agrees with any tail.
     - serious
     - A res_high_po-degenerated tail with at least 0.2 V of Vds, its hand r_id taken at the
       ring's own tail drain voltage. The first tail (L = 4 µm) pushed 4 %/V through its drain
       capacitance and was replaced by W/L = 16/2.5 µm over 1.8 kΩ (doc/failures.rst).
     - ``rid`` biases the tail at the running ring's drain voltage and prints I·r_id beside its
       error
   * - DR5
     - VBN carries six long tail gates and the OTA slews too slowly, so start-up takes 70 to
       110 ns.
     - serious
     - An enable boost charges VBN, the OTA is biased from the floor reference, and VBP is
       released from a clamp near its working level.
     - ``start`` at VTUNE 0, 0.2 and 1.4 V at every corner, printing when VBN and VBP settle
   * - DR6
     - A ring that never starts passes a "within 10 % of the settled swing" test as 0 ns, and a
       failed .meas keeps the previous case's value.
     - serious
     - Full swing is 90 % of the swing settled over the last 20 ns, and that swing must be at
       least 60 % of 2 (VDD - VBP) and 0.2 V, with ten crossings in the last 40 ns. The plan's 90 % of
       2 (VDD - VBP) is never reached, because the outputs peak some tens of mV below VDD.
       Every case prints its own value and starts from a failing one.
     - ``tests/test_measure.py`` (flat waveform must fail); the planted fault
       ``no_startup_device``, which fails startup_time at every corner. It counts as caught
       only once startup_time passes at ff_hot, and stands in ``signoff/pending`` until then.
   * - DR7
     - "The larger of the two slopes" reads +0.76 %/V for a curve whose second slope is
       -10.1 %/V.
     - serious
     - The figure is max(abs(s1), abs(s2)); the signed slopes are printed beside it.
     - ``tests/test_measure.py`` (both orders, doubled error, missing frequency)
   * - DR8
     - READY is never reset at power-up with EN already high, and a clear through the CKOUT
       synchroniser never acts once CKOUT stops.
     - serious
     - Reset is not EN or not bias_ok, asserted at once and released through two CKOUT flops.
     - ``logic`` (logic_bench: EN high from time zero, EN falling as CKOUT stops, CKOUT that
       stops and restarts; logic_reset in Icarus), ``start`` (project row ready_reset, the
       supply ramp with EN high and the EN pulses included) and ``whole`` (project row
       ready_after_enable). In the CI run of 2026-12-25 logic_bench failed 0 of 1097 checks,
       logic_reset found 0 unknown outputs in 66 samples, and ready_reset gave 0 ns at every
       corner (closed).
   * - DR9
     - The logic cannot close a 1.0 ns period at the slow corner.
     - serious
     - The first flop divides CKOUT by two. Each timing corner is held to the core's top
       frequency at that process.
     - ``flow`` (flow_setup_slack and flow_hold_slack at 606.8 MHz on ss_100C_1v60 and
       959.0 MHz on ff_n40C_1v95 with a 5 % derate, each corner timed alone; project rows
       ready_gate_level and ready_gate_reset run the routed netlist through the same Icarus
       benches without delays). In the CI run of 2026-12-25 the routed block had 0
       violations, setup slack +0.200 ns (slow) and +0.628 ns (fast), hold slack +0.658 ns
       (slow) and +0.199 ns (fast), and its gate netlist failed 0 of 1097 checks (closed). The
       present core tops out at 578.4 and 925.4 MHz, below the two clocks.
   * - DR10
     - Power allocations add up to 2.6 mW against a 2.5 mW target.
     - minor
     - Target 3.0 mW with a new allocation.
     - ``power`` prints each block's share
   * - DR11
     - About 74 runs of up to 3 minutes, each search reloading the models.
     - minor
     - Searches run in one ngspice session with alterparam and reset.
     - CI prints each bench's time
   * - DR12
     - The OTA tail is in triode at ss_cold with VBP at 0.82 V.
     - minor
     - A wide low-overdrive OTA tail biased from the floor reference.
     - ``loop`` prints the OTA tail's Vds - Vdsat
   * - R1
     - At ff_hot with VTUNE at VDD the ring can run above 1 GHz. A buffer that passes one ring
       cycle in three gives a CKOUT below the band that the divider follows faithfully, so a
       divide-ratio test on CKOUT alone passes while the PLL latches at the top rail.
     - serious
     - The divide ratio is stage 4's frequency over the divider's, at both VTUNE rails, and
       the worse one is the figure. CKOUT with VTUNE at VDD must be at least 480 MHz.
     - ``whole`` (div_ratio from both rails) and the project row frequency_top;
       ``tests/test_whole.py``
   * - R2
     - Frequency and pushing are held on the extracted core, but the plan has no configuration
       of kind analog for vco_core, so a schematic core, or a layout with an LVS error, would
       pass those rows.
     - serious
     - vco_core gets a configuration of kind analog with DRC, LVS and extraction once it is
       drawn, and tune and push simulate that run's extracted netlist and fail without it.
     - ``signoff/vco_core.toml`` (DRC in Magic and KLayout, LVS, the core_swing row and the
       planted fault replica_well_to_vss); vco_core's layout key in ``signoff/ring_vco.toml``
   * - R3
     - At VTUNE 0 and 0.2 V the loads got VDD - VBP of about 0.21 V at ff_hot, and the ring ran
       with 48 % of 2 (VDD - VBP), stopped at fs, 85 °C and 1.98 V, and collapsed at ff_hot
       with high passives.
     - serious
     - Loads at 12/0.45 µm, floor device 25 % wider, transconductor resistor 6.3 kΩ, a weaker
       pc pull-down and a second timer that holds the VBP clamp twice as long as BOOST.
     - project row floor_swing (``start``, every corner) and ``signoff/crossings.toml``
   * - R4
     - The crossings of the ranges (supply ends against process, passives against devices,
       sf and fs) had not been run, and two of them stopped the ring.
     - serious
     - The four blocks' shortest benches were run at fourteen crossings. The crossings that
       stopped the first cut, and the one with the least floor swing now, are corners of
       ``signoff/crossings.toml``.
     - ``signoff/crossings.toml`` in CI; the other crossings in the datasheet with their run
   * - R5
     - A 100 mV supply step with 0.2 ns edges moved the period by about 20 %/V of the step,
       and the frequency took 20 ns to recover, while static pushing was 1 to 2 %/V.
     - serious
     - Open. Bias bypasses referred to the rails and a floor reference held to VDD were tried
       three times. The core alone still moves 2.4 to 4.1 %/V with ideal bias, so the fix lies
       in the common-source node.
     - project row pushing_dynamic (``step``, every corner), pending
   * - R6
     - CKOUT's duty cycle spread over 44.7 to 57.9 % in ten mismatch samples at ff_hot, a
       corner that CI did not judge.
     - minor
     - More swing at the floor (R3).
     - project row duty_cycle_mismatch_ff_hot (``duty``, ten samples at ff_hot)
   * - R7
     - An EN low pulse of 2 to 14 ns did not reset the boost timer, so the next EN rise got no
       boost and the ring took up to 89 ns to restart.
     - serious
     - Both timer capacitors are emptied by an NMOS on enb within 1 ns of EN falling.
     - ``start`` cases with 2, 5 and 10 ns EN pulses, judged by startup_time
   * - R8
     - With EN low, det floated to below VSS, and BIAS_OK read high within 1 ns of EN returning
       while VBN was still below 0.16 V.
     - serious
     - A PMOS on EN holds det at VDD in power-down.
     - project row bias_ok_early (``start``, every case and corner)
   * - R9
     - The extracted core carries about 22 fF of wiring a ring node against the 5 fF planned,
       runs a third slower, and needs about 1.4 times the tail current. At ss_cold and 1.62 V
       that current leaves the tails too little drain voltage.
     - serious
     - The V-to-I feeds VBN 11:8 and the tail is 32/1 µm over about 1 kΩ. Static pushing at
       ss_cold was 3.67 %/V in the CI run of 2026-12-25 (4.17 %/V before the V-to-I ran at twice
       its current). With the V-to-I's room at 1.62 V (R17) it is 2.70 %/V in the CI run of
       2026-12-26.
     - ``tune``, ``push`` and ``whole`` on the extracted core

   * - R10
     - The hand r_id of the tail_resistance row took gm, gmb and gds from the simulator at the
       same point, so it agreed by construction (0.13 %) and could not show a wrong hand model.
     - serious
     - The hand value takes only the bias from the simulator, and its gm, gmb, r0 and R_ts come
       from the kit card and a measured Early table (R21). It agrees within 4.1 to 13.3 % in
       the CI run of 2026-12-26.
     - ``rid`` at every corner, beside ``early`` for the Early voltage
   * - R11
     - An Icarus image in d_cosim runs once a process, so every transient after a reset lost
       the logic and READY stayed low.
     - serious
     - vco_ready runs in the whole circuit as a Verilator model (``make logic``).
     - ``whole`` (READY in the mid-band and VTUNE = VDD cases), command benches' searches
   * - R12
     - An input bridge with a gap between its two levels passes through the unknown state, and a
       four-state simulator counts every CKOUT edge twice.
     - serious
     - The bridge switches at one level, VDD/2.
     - ``whole`` (ready_after_enable, every corner)
   * - R13
     - All tails share VBN, so the V-to-I's noise moves every stage together, and the plan had
       no budget for it.
     - serious
     - The phase-noise estimate carries the bias path as its own term beside the delay cell's.
       The V-to-I runs at twice the tails' current, with a 22:8 mirror into two VBN diodes, so
       that its noise currents fall 3 dB against the tail current.
     - ``pnoise`` at every corner: -93.62 (ss_cold) to -88.86 dBc/Hz (ff_hot) in the CI run of
       2026-12-25, met at every corner
   * - R14
     - A generated clock on the divider's own output stops the flow's clock-tree builder, and a
       counter on CKOUT with a clock enable misses setup at the slow corner.
     - serious
     - The counter clock comes from an AND gate after the divider, where the constraints
       define it. The divider is held high until the synchroniser releases, so the removal
       check on the counter's reset is cut with a stated reason.
     - ``flow``
   * - R15
     - d_cosim holds every output change for 1 ns unless its delay is set, so READY reached
       the pin more than a CKOUT period late at 925 MHz, and the whole bench counted 35 edges
       at ff_cold with VTUNE at VDD.
     - minor
     - The d_cosim model sets delay=1p. The kit buffers around it carry the input and output
       delays.
     - ``whole`` at ff_cold (build/w_ff_cold in a copy of the CI clone: 34 edges in both
       cases). In the CI run after the change, ready_after_enable counted 34 edges at every
       corner.
   * - R16
     - CI on a clean clone took 1856 s on 8 cores, over its 30 minutes. The start bench
       stepped at 10 ps, and its planted fault runs it again at five corners on two cores.
     - minor
     - The start bench steps at 20 ps, with the same figures at tt and ff_cold.
     - CI prints each bench's time. The CI run on a clean clone after the change took 1439 s.
   * - R17
     - At 1.62 V and ss_cold VBN fell 4.4 mV/V, which added about 1.6 %/V to the pushing. The
       cascode-bias source xpcn, the floor under its nb cascode, the floor reference's sink and
       the output mirror's cascode all ran out of room.
     - serious
     - A long xpcn into a weak-inversion stack, a floor cascode from vcn, a wider xfol and a
       mirror at L = 2 µm (doc/failures.rst, "VBN follows the supply at 1.62 V"). VBN's slope
       is printed beside the pushing and is its own row (bias_supply_slope, at most 1 mV/V). It
       is met at ff_cold only and pending elsewhere, 2.50 mV/V at worst (ss_hot) in the CI run
       of 2026-12-26, because the reference's sink keeps too little room.
     - ``push`` at every corner: pushing and bias_supply_slope
   * - R18
     - The tails' drain room in the common-source dip at 1.62 V and -40 °C was not printed by any
       bench, so a tail at the edge of triode could not be seen.
     - minor
     - ``push`` copies a tail onto each stage's common source and prints the least Vds - Vdsat
       of the four tails over the record at 1.62 V (tail_room_v). ss_cold keeps 0.117 V, the
       other corners 0.31 to 0.68 V (CI run of 2026-12-26).
     - ``push`` at every corner (tail_room_v, tail_vds_min_v)
   * - R19
     - ``push`` had never run at a crossing of the ranges. On the design of 2026-12-25 six cold
       crossings at 1.62 V missed 3 %/V, up to 15.95 %/V (sf, low passives).
     - serious
     - ``make crossings-push`` runs all 16 crossings at 1.62 V. With the V-to-I changes four
       still miss (sf with low passives 8.22, fs with low 3.36, ss with low 3.28, fs with high
       3.04 %/V). They are corners of ``signoff/crossings.toml`` with the pushing row and stand
       in ``signoff/pending``.
     - ``make crossings-push`` (build/x5); pushing in ``signoff/crossings.toml``
   * - R20
     - Pushing under mismatch (DR19) was run at tt only, and five samples outside CI gave up
       to 6.41 %/V at ss_cold, 3.44 %/V at ss_hot and 3.09 %/V at ff_cold.
     - serious
     - The project row pushing_mismatch_ss_cold holds the five fixed-seed samples at ss_cold,
       and ``make push-mismatch`` records them at ss_hot and ff_cold for the datasheet. With the
       V-to-I's room (R17) four samples at ss_cold give 2.13 to 2.72 %/V, and sample 3, whose
       tails keep 0.091 V above saturation in the dip, gives 5.27 %/V (CI run of 2026-12-26).
       The row is pending.
     - pushing_mismatch_ss_cold in ``signoff/ring_vco.toml``; ``make push-mismatch``
   * - R21
     - A tail kept in strong inversion has no room at 1.62 V and -40 °C (DR20), and the hand r_id
       with a square-law gm and one Early voltage lay 30.8 % from the simulation at ff_hot.
     - minor
     - The hand value takes only the bias from the simulator: the threshold from the kit card
       with its body effect and temperature terms, gm from the EKV interpolation with I_spec
       from the card's mobility and oxide, gmb = (n - 1) gm, and r0 from an Early table
       measured once at tt.
     - ``rid`` at every corner (tail_resistance), ``early`` for the table
   * - R22
     - CI on a clean clone took 24 to 29 minutes on 8 cores, over its 22, before the mismatch
       pushing at ss_cold and the pushing crossings added their runs. Every VTUNE search took
       three or four 50 ns transients at 5 ps, and the configurations ran one after another.
     - minor
     - Searches start at the corner's tuning point and end after one or two 30 ns transients,
       ``duty`` steps at 20 ps, ``whole``, ``tune``, ``step`` and the model at 10 ps and
       ``start`` at 30 ps, each checked at tt and ff_cold against the bench before. CI runs the
       three configurations side by side.
     - CI prints each bench's time. The CI runs on a clean clone after the change, with every
       row of this table, took 1206, 1093 and 1299 s.
   * - R23
     - The datasheet gave 0.2 V secants as K_VCO at 440 MHz, but ss_hot bends above that point.
     - minor
     - Called secants, with the ss_hot slope from 440 to 480 MHz.
     - ``push`` and ``duty`` at ss_hot in the CI run

Recorded runs
-------------

These runs are not part of CI unless the entry says so. They were made with ``signoff sim``
on 2026-12-25, the first three on the first cut's schematic and the rest on the extracted core,
of an earlier revision where the entry says so.

- DR1, ``cell`` at each corner: d ln f / d ln I_tail between 30 and 65 µA is 0.79 (tt),
  0.85 (ss_cold), 0.79 (ss_hot), 0.80 (ff_cold) and 0.68 (ff_hot). The plan assumed about 0.9.
- DR2 and DR3, ``make split``: with the pair's ad and pd at zero the tt pushing moves from
  1.09 to 1.03 %/V, so the junction term is 0.06 %/V. At ss_cold the low-supply slope moves
  from -1.18 to -3.45 %/V, so there the junctions partly offset the fall in frequency with
  VDD that the rest of the ring gives.
- Crossings of the ranges: at ff_hot with VDD at 1.62 V, ``tune`` gives 328 and 830 MHz and
  ``whole`` keeps a divide ratio of 2.00 at both VTUNE rails, while ``start`` fails there as it
  does at 1.98 V. At ss_cold with VDD at 1.98 V, ``tune`` gives 273 and 614 MHz. Passives
  against transistors (a resistor corner opposite to the devices' corner) were not run.
- R3 and R4, crossings: on the first cut the ring stopped at fs, 85 °C, 1.98 V and at ff, 85 °C
  with high passives. With the repairs, ``start``, ``tune``, ``loop`` and ``duty`` at fourteen
  crossings on the extracted core of this revision met every row (build/x14; the table is in
  the datasheet). The start-up was slowest at ff, -40 °C, 1.98 V with high passives (36.3 ns)
  and the floor swing least at fs, 85 °C (0.69).
- R8, a bias that never comes up: with the floor reference's start-up device removed
  (tests/faults/no_startup_device.patch, on a copy), ``start`` at tt of an earlier revision
  gave 107.4 ns and bias_ok_early 11.2 ns, so the bias_ok row also sees a bias that never
  comes up. In the CI run of 2026-12-25 the same fault gave startup_time 99.5 to 104.5 ns at
  the five corners.
- R9, pushing at ss_cold: scratch runs on the extracted netlist with the tail's length and
  resistor varied, listed in doc/failures.rst.
