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
each corner and gives the phase-noise estimate. Static pushing at ss_cold, pushing through
fast supply steps, the phase-noise estimate at three corners and the hand r_id at ff_hot are
not met. `signoff/pending` lists every unmet row.

## Results

Figures from `.ci/run` on a clean clone on 2026-12-25 (`signoff run signoff/ring_vco.toml`),
with the extracted vco_core, at the five corners of the configuration. Mismatch rows run their
fixed-seed samples at tt unless the row names another corner.

| Row | Limit | Worst result | Corner |
|---|---|---|---|
| function_typical | 400 to 480 MHz at VTUNE 0.8 V | 425.7 MHz | tt |
| function_corners | divide ratio 1.99 to 2.01 | 2.00 | every corner |
| frequency_low | f(0.2 V) ≤ 400 MHz | 356.7 MHz | ff_cold |
| frequency_high | f(1.4 V) ≥ 480 MHz | 538.5 MHz | ss_hot |
| frequency_top (own row) | CKOUT at VTUNE = VDD ≥ 480 MHz | 553.3 MHz | ss_hot |
| pushing | ≤ 3 %/V | **4.17 %/V, not met** (2.36 to 2.82 %/V elsewhere) | ss_cold |
| pushing_mismatch | ≤ 3 %/V | 2.21 to 2.57 %/V over 5 samples | tt |
| pushing_stretch | ≤ 1 %/V | 2.36 to 4.17 %/V, missed | every corner |
| pushing_dynamic (own row) | ≤ 3 %/V | **30.3 to 53.0 %/V, not met** | ss_cold |
| loop_phase_margin | ≥ 55° | 78.2° | ss_cold |
| startup_time | ≤ 50 ns | 37.7 ns (6.3 to 16.4 ns elsewhere) | ff_hot |
| startup_mode | 35° to 55° | 46.2° to 46.5° | every corner |
| floor_swing (own row) | ≥ 0.6 of 2 (VDD - VBP) | 0.735 | ff_hot |
| bias_ok_early (own row) | 0 ns | 0 ns | every corner |
| duty_cycle | 45 to 55 % | 49.0 % | ss_cold |
| duty_cycle_mismatch | 45 to 55 % | 47.4 to 50.6 % over 10 samples | tt |
| duty_cycle_mismatch_ff_hot (own row) | 45 to 55 % | 46.7 to 51.7 % over 10 samples | ff_hot |
| power | ≤ 4 mW at 440 MHz | 1.93 mW | tt |
| tail_resistance | hand r_id within 25 % | 0.14 % | ff_cold |
| phase_noise, model_agreement, logic and flow rows | | not built yet | |

The same CI run holds four crossings of the ranges in `signoff/crossings.toml` (floor swing 0.70
to 0.73, start-up 13.2 to 47.5 ns, all met) and the drawn core in `signoff/vco_core.toml` (DRC,
LVS, the core's own swing row and a planted layout fault, all passed). The drawn core's wiring,
about 22 fF a ring node, needs about 1.4 times the tail current that the schematic needed, and
at ss_cold and 1.62 V that leaves the tails too little drain voltage. doc/failures.rst gives the
attempts made on pushing, dynamic pushing and the start-up margin.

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
