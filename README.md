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
each corner and gives the phase-noise estimate, which meets its limit at every corner. Static
pushing at ss_cold, pushing through fast supply steps and the hand r_id at ff_hot are not met.
`signoff/pending` lists every unmet row, and `doc/datasheet.rst` gives every figure.

## Results

Figures from `.ci/run` on a clean clone on 2026-12-25 (`signoff run signoff/ring_vco.toml`),
with the extracted vco_core, at the five corners of the configuration. Mismatch rows run their
fixed-seed samples at tt unless the row names another corner.

| Row | Limit | Worst result | Corner |
|---|---|---|---|
| function_typical | 400 to 480 MHz at VTUNE 0.8 V | 402.3 MHz (440 MHz at 0.864 V) | tt |
| function_corners | divide ratio 1.99 to 2.01 | 2.00 | every corner |
| frequency_low | f(0.2 V) ≤ 400 MHz | 319.3 MHz | ff_cold |
| frequency_high | f(1.4 V) ≥ 480 MHz | 519.1 MHz | ss_hot |
| frequency_top (own row) | CKOUT at VTUNE = VDD ≥ 480 MHz | 533.6 MHz | ss_hot |
| pushing | ≤ 3 %/V | **3.67 %/V, not met** (2.34 to 2.97 %/V elsewhere) | ss_cold |
| pushing_mismatch | ≤ 3 %/V | 2.29 to 2.67 %/V over 5 samples | tt |
| pushing_stretch | ≤ 1 %/V | 2.34 to 3.67 %/V, missed | every corner |
| pushing_dynamic (own row) | ≤ 3 %/V | **29.5 to 56.1 %/V, not met** | ss_cold |
| loop_phase_margin | ≥ 55° | 76.8° | ss_cold |
| startup_time | ≤ 50 ns | 29.8 ns (9.3 to 18.0 ns elsewhere) | ff_hot |
| startup_mode | 35° to 55° | 46.2° to 46.5° | every corner |
| floor_swing (own row) | ≥ 0.6 of 2 (VDD - VBP) | 0.734 | ff_hot |
| bias_ok_early (own row) | 0 ns | 0 ns | every corner |
| ready_reset (own row) | 0 ns of READY high after bias_ok low | 0 ns | every corner |
| ready_after_enable (own row) | 33 to 35 CKOUT edges | 34 | every corner |
| duty_cycle | 45 to 55 % | 48.9 % | ss_cold |
| duty_cycle_mismatch | 45 to 55 % | 47.5 to 51.3 % over 10 samples | tt |
| duty_cycle_mismatch_ff_hot (own row) | 45 to 55 % | 46.3 to 51.7 % over 10 samples | ff_hot |
| phase_noise | ≤ -88 dBc/Hz at 1 MHz from 440 MHz | -88.86 dBc/Hz (estimate) | ff_hot |
| power | ≤ 4 mW at 440 MHz | 2.51 mW | tt |
| tail_resistance | hand r_id within 25 % | **30.8 %, not met** (6.3 to 22.6 % elsewhere) | ff_hot |
| model_agreement | ≤ 5 % over VTUNE 0.2 to 1.4 V | 0.89 % | tt |
| logic_bench, logic_reset | 0 failed checks, 0 unknown outputs | 0 and 0 | RTL |
| flow_violations | 0 | 0 | routed |
| flow_setup_slack | ≥ 0 ns | +0.200 ns | slow |
| flow_hold_slack | ≥ 0 ns | +0.199 ns | fast |
| ready_gate_level, ready_gate_reset (own rows) | 0 failed checks, 0 unknown outputs | 0 and 0 | routed netlist |

The same CI run holds four crossings of the ranges in `signoff/crossings.toml` (floor swing
0.687 to 0.731, start-up 11.2 to 13.9 ns, all met) and the drawn core in `signoff/vco_core.toml` (DRC, LVS, the core's own swing
row and a planted layout fault, all passed). Planted faults in `tests/faults` are each caught
by the check they name in the configurations: a missing start-up device (startup_time), OUTP
and OUTN loaded as for a route ten times too long (model_agreement), an unsynchronised reset
release in vco_ready (logic_bench) and the replica's p-well wired to VSS in the drawn core
(LVS). The drawn core's wiring, about 22 fF a
ring node, needs about 1.4 times the tail current that the schematic needed, and at ss_cold
and 1.62 V that leaves the tails too little drain voltage. doc/failures.rst gives the attempts
made on pushing, dynamic pushing, the start-up margin, the phase noise and the hand r_id.

![Tuning curves](doc/tuning.png)

The tuning curves come from the curve bench at each corner, run on the extracted core on
2026-12-25 and drawn by `benches/plot_curves.py` (`make curves` does both).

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
| `make datasheet` | the datasheet's plots and its power-down table, one run a bench and corner (not part of CI) |
| `make layout` | vco_core from `layout/vco_core.tcl` into build/layout |
| `make logic` | vco_ready as a Verilator model for d_cosim into build/logic |
| `make build` | both of the above, which every bench needs |

`.ci/run` installs what it needs, runs `make test`, builds the core and the logic with `make build`, and then
runs `signoff run` on each configuration in `signoff/`. It prints each bench's wall-clock time
and the pending list.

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
| signoff | the sign-off configurations (ring_vco, crossings, vco_core), the copy of the locked limits and the pending list |
| tests | unit tests, test inputs in tests/cases and planted faults in tests/faults |
| doc | datasheet, design review and design failures |
