# fleck-ring

fleck-ring is a differential ring VCO for the PLL of a sub-GHz ISM radio in SKY130. It tunes
400 to 480 MHz on the 1.8 V devices and is built to hold its frequency while a digital
baseband shakes the shared supply. The ring has four replica-biased symmetric-load stages. A
V-to-I converter on VTUNE sets the tail current of every stage above a threshold-referenced
floor, a replica half-cell and a five-transistor OTA set the loads' gate voltage, and a
differential-to-CMOS buffer drives the divider.

Supply rejection rests on the source-degenerated tail, sized from its Norton drain resistance
r_id = r0 (1 + R_ts / r's) + R_ts with r's = 1 / (gm + gmb) (The MOSFET: Device Equations,
the Norton drain circuit). The pairs sit in isolated p-wells tied to their common source, so
their drain junctions do not follow VDD.

```
 VTUNE ──► vco_v2i ──VBN──────────────┬──────────────► tails of all cells
           (floor reference, boost,   │
            transconductor, EN)       ▼
                                 ┌─ vco_core ─────────────────────────────┐
                                 │  replica ──REP──► vco_ota ──VBP──┐      │
                                 │     ▲                  ▲         │      │
                                 │     └─── VBP ──────────┴─────────┤      │
                                 │  d1 ─► d2 ─► d3 ─► d4 ─┐ (crossed)      │
                                 │  ▲─────────────────────┘          ├──► OUTP/OUTN
                                 └─────────────────────────────────────────┘
                                                              vco_buffer ──► CKOUT ──► divider
```

## Status

Every block is a hand-written transistor netlist in `cells/`. vco_core is drawn in Magic by
`layout/vco_core.tcl` from the kit's device generators, and every bench simulates its extracted
netlist (capacitance only). The V-to-I, OTA and buffer are simulated from their schematics with
junction areas and estimated wire loads. vco_ready (`rtl/vco_ready.sv`) raises READY once CKOUT
has run 32 cycles with the bias up. It is checked in Icarus, taken through the kit's stock
OpenROAD flow, and run inside the whole circuit as a Verilator model through ngspice's
d_cosim. The Python model (`model/ring_vco.py`) takes its parameters from block simulations at
each corner and gives the phase-noise estimate, which meets its limit at every corner.

Static pushing and the hand r_id now meet the specification at every corner. The V-to-I's
floor, cascode bias and mirror were given room at 1.62 V, and the push bench prints VBN's slope
against VDD and the tails' Vds - Vdsat in the common-source dip beside the pushing. Not met and
listed in `signoff/pending`: pushing through fast supply steps, VBN's slope of at most 1 mV/V
(met at ff_cold only), one of the five mismatch samples at ss_cold, and static pushing at four
cold crossings at 1.62 V. `doc/datasheet.rst` gives every figure and `doc/failures.rst` the
attempts.

## Results

Figures from `.ci/run` on a clean clone on 2026-12-26 (`signoff run signoff/ring_vco.toml`),
with the extracted vco_core, at the five corners of the configuration. The last run took
1299 s (21.7 minutes) for the whole of CI on 8 cores, on a revision that differs from this one
in documents only. Two earlier runs of the same circuits took 1206 and 1093 s and gave the same
worst figures. Mismatch rows run their fixed-seed samples at tt unless the row names another
corner.

| Row | Limit | Worst result | Corner |
|---|---|---|---|
| function_typical | 400 to 480 MHz at VTUNE 0.8 V | 442.2 MHz | tt |
| function_corners | divide ratio 1.99 to 2.01 | 2.00 | every corner |
| frequency_low | f(0.2 V) ≤ 400 MHz | 349.6 MHz | ff_cold |
| frequency_high | f(1.4 V) ≥ 480 MHz | 514.7 MHz | ss_hot |
| frequency_top (own row) | CKOUT at VTUNE = VDD ≥ 480 MHz | 524.7 MHz | ss_hot |
| pushing | ≤ 3 %/V | 2.70 %/V (1.98 to 2.55 %/V elsewhere) | ss_cold |
| pushing_mismatch | ≤ 3 %/V | 1.89 to 2.26 %/V over 5 samples | tt |
| pushing_mismatch_ss_cold (own row) | ≤ 3 %/V | **5.27 %/V in sample 3, not met** (2.13 to 2.72 %/V in the others) | ss_cold |
| pushing_stretch | ≤ 1 %/V | 1.98 to 2.70 %/V, missed | every corner |
| bias_supply_slope (own row) | VBN ≤ 1 mV/V | **2.50 mV/V, not met** (0.98 at ff_cold, 1.03 to 1.60 elsewhere) | ss_hot |
| pushing_dynamic (own row) | ≤ 3 %/V | **28.5 to 36.1 %/V, not met** | ff_cold |
| loop_phase_margin | ≥ 55° | 76.1° | ss_cold |
| startup_time | ≤ 50 ns | 33.2 ns (10.6 to 19.2 ns elsewhere) | tt |
| startup_mode | 35° to 55° | 46.2° to 46.5° | every corner |
| floor_swing (own row) | ≥ 0.6 of 2 (VDD - VBP) | 0.737 | ff_hot |
| bias_ok_early (own row) | 0 ns | 0 ns | every corner |
| ready_reset (own row) | 0 ns of READY high after bias_ok low | 0 ns | every corner |
| ready_after_enable (own row) | 33 to 35 CKOUT edges | 34 | every corner |
| duty_cycle | 45 to 55 % | 48.9 % | ss_cold |
| duty_cycle_mismatch | 45 to 55 % | 47.5 to 51.3 % over 10 samples | tt |
| duty_cycle_mismatch_ff_hot (own row) | 45 to 55 % | 46.4 to 51.7 % over 10 samples | ff_hot |
| phase_noise | ≤ -88 dBc/Hz at 1 MHz from 440 MHz | -88.43 dBc/Hz (estimate) | ff_hot |
| power | ≤ 4 mW at 440 MHz | 2.59 mW | tt |
| tail_resistance | hand r_id within 25 % | 13.3 % (4.1 to 8.5 % elsewhere) | ss_cold |
| model_agreement | ≤ 5 % over VTUNE 0.2 to 1.4 V | 0.77 % | tt |
| logic_bench, logic_reset | 0 failed checks, 0 unknown outputs | 0 and 0 | RTL |
| flow_violations | 0 | 0 | routed |
| flow_setup_slack | ≥ 0 ns | +0.128 ns | slow |
| flow_hold_slack | ≥ 0 ns | +0.198 ns | fast |
| ready_gate_level, ready_gate_reset (own rows) | 0 failed checks, 0 unknown outputs | 0 and 0 | routed netlist |

The same CI run holds eight crossings of the ranges in `signoff/crossings.toml`. Start-up
(10.6 to 37.7 ns), floor swing (0.693 to 0.827) and mode are met at all eight. Static pushing
misses 3 %/V at the four cold crossings at 1.62 V that the file holds for it: 8.22 (sf, low
passives), 3.36 (fs, low), 3.28 (ss, low) and 3.04 %/V (fs, high). `make crossings-push`
runs all 16 crossings at 1.62 V, and the other twelve meet the row. The drawn core in
`signoff/vco_core.toml` (DRC, LVS, the core's own swing row and a planted layout fault) passes.
Planted faults in `tests/faults` are each caught by the check they name in the configurations:
a missing start-up device (startup_time), OUTP and OUTN loaded as for a route ten times too long
(model_agreement), an unsynchronised reset release in vco_ready (logic_bench) and the
replica's p-well wired to VSS in the drawn core (LVS).

![Tuning curves](doc/tuning.png)

The tuning curves come from the curve bench at each corner, run on the extracted core on
2026-12-26 and drawn by `benches/plot_curves.py` (`make curves` does both).

## Use

`signoff` is a tool this project needs. It must be installed on the machine, together with
ngspice, Magic, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make main` | builds the core and the logic, then the whole circuit at tt: frequency, swing, power and READY |
| `make test` | the unit tests of the project's measurements |
| `make bench BENCH=push CORNER=ss_cold` | one bench at one corner |
| `make signoff` | every row at every corner, as CI runs it |
| `make split` | the pushing split with and without the pair's drain junctions |
| `make curves` | the tuning curves at the five corners, drawn into doc/tuning.png |
| `make crossings-push` | static pushing at the 16 crossings of process, temperature and passives at 1.62 V (`signoff/sweeps/crossings_push.toml`), two runs at a time, table in build/crossings_push/table.md (not part of CI) |
| `make push-mismatch` | static pushing over the five fixed-seed mismatch samples at ss_hot and ff_cold, table in build/push_mismatch/table.md (not part of CI) |
| `make datasheet` | the datasheet's plots and its power-down table, one run a bench and corner (not part of CI) |
| `make layout` | vco_core from `layout/vco_core.tcl` into build/layout |
| `make logic` | vco_ready as a Verilator model for d_cosim into build/logic |
| `make build` | both of the above, which every bench needs |

`.ci/run` installs what it needs, runs `make test`, builds the core and the logic with `make
build`, and then runs `signoff run` on the three configurations in `signoff/` side by side,
ring_vco on every core and the other two on two cores each. It prints each configuration's log,
each bench's wall-clock time and the pending list.

## Files

| Folder | Contents |
|---|---|
| cells | one block a file: vco_tail, vco_delay, vco_replica, vco_core, vco_ota, vco_v2i, vco_buffer, ring_vco, and vco_ready's d_cosim wrapper |
| rtl | vco_ready, synthesisable SystemVerilog |
| model | the Python model and the behavioural Verilog view of ring_vco |
| flow | the stock OpenROAD flow's configuration and constraints for vco_ready |
| benches | ngspice decks and command benches, one a figure |
| ringvco | waveform measurements and the one-session search used by the command benches |
| layout | the Magic script that draws vco_core, and its plot script |
| signoff | the sign-off configurations (ring_vco, crossings, vco_core), the crossing sweep in signoff/sweeps (not part of CI), the copy of the locked limits and the pending list |
| tests | unit tests, test inputs in tests/cases and planted faults in tests/faults |
| doc | datasheet, design review and design failures |
