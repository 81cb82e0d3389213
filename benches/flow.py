import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches.logic import LogicError, run_testbenches, tool

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
CONSTRAINTS = ROOT / "flow/constraint.sdc"
DESIGN = "vco_ready"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

# One corner is loaded at a time, because with both in one session a divided clock's latency
# mixes them.
JUDGE = """read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {parasitics}
set ::timing_corner {corner}
read_sdc {constraints}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_parasitic_annotation
set floating 0
foreach pin [get_pins -hierarchical -filter "direction == output" *] {{
    if {{[get_nets -quiet -of_objects $pin] in {{"" NULL}}}} {{
        incr floating
    }}
}}
puts "floating_outputs $floating"
report_checks -path_delay max -digits 4 -group_path_count 5
report_checks -path_delay min -digits 4 -group_path_count 5
puts "period [get_property [get_clocks ckout] period]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

ANTENNA = """read_db {database}
puts "antenna_nets [check_antennas]"
"""


class FlowError(Exception):
    pass


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set")
    path = Path(root, KIT, *parts)
    if not path.exists():
        raise FlowError(f"{path}: no such file")
    return path


def run(command, log, cwd):
    """Run a tool with its output in log; a non-zero exit fails the bench."""
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}; see {log}")
    return Path(log).read_text()


def run_flow(work):
    """The kit's stock OpenROAD flow from RTL to the final layout; returns its results folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    command = [tool("make"), "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    run(command, work / "flow.log", work)
    return work / "results/sky130hd" / DESIGN / "base"


def router_violations(log_text, report_text):
    """Violations left by the detailed router: the last count in its log, which must agree with its report."""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != int(counts[-1]):
        raise FlowError(f"the router's report lists {listed} violations and its log {counts[-1]}")
    if listed == 0 and report_text.strip():
        raise FlowError("the router's report holds text but no violation")
    return listed


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas on the final database."""
    returned = re.findall(r"^antenna_nets (\d+)$", text, re.MULTILINE)
    logged = re.findall(r"Found (\d+) net violations", text)
    if len(returned) != 1 or len(logged) != 1:
        raise FlowError("check_antennas gave no single count")
    if returned != logged:
        raise FlowError(f"check_antennas returned {returned[0]} and logged {logged[0]}")
    return int(returned[0])


def corner_timing(text):
    """Clock period and worst setup and hold slack of one corner's report, in ns."""
    values = {}
    for name, pattern in (("period", r"^period (\S+)$"), ("setup", r"^worst slack max (\S+)$"), ("hold", r"^worst slack min (\S+)$")):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing report gives {len(found)} values for {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FlowError(f"the timing report gives {name} as {found[0]!r}") from None
        if not math.isfinite(values[name]):
            raise FlowError(f"{name} is {found[0]}: no path was timed")
    # Outputs left open, such as the tree's dummy loads and a tie cell's unused side, have no parasitics.
    unannotated = re.findall(r"Found (\d+) unannotated drivers", text)
    floating = re.findall(r"^floating_outputs (\d+)$", text, re.MULTILINE)
    if len(unannotated) != 1 or len(floating) != 1 or unannotated != floating:
        raise FlowError(f"the parasitics miss connected drivers ({unannotated} unannotated, {floating} open)")
    if values["period"] <= 0:
        raise FlowError(f"clock period {values['period']} ns")
    return values


def worst(by_corner, name):
    """The smallest of one slack over the corners."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return min(timing[name] for timing in by_corner.values())


def judge_corner(corner, results, folder):
    script = folder / f"timing_{corner}.tcl"
    script.write_text(JUDGE.format(liberty=kit_path("lib", LIBERTY[corner]), netlist=results / "6_final.v", design=DESIGN,
                                   parasitics=results / "6_final.spef", corner=corner, constraints=CONSTRAINTS))
    return corner_timing(run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], folder / f"timing_{corner}.log", folder))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(folder).resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    results = run_flow(work)
    wall = time.monotonic() - start
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # ROUTING AND ANTENNAS
    logs = work / "logs/sky130hd" / DESIGN / "base"
    reports = work / "reports/sky130hd" / DESIGN / "base"
    for path in (logs / "5_2_route.log", reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise FlowError(f"{path}: no such file")
    drc = router_violations((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text())
    script = folder / "antenna.tcl"
    script.write_text(ANTENNA.format(database=results / "6_final.odb"))
    antenna = antenna_violations(run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], folder / "antenna.log", folder))

    # TIMING
    timing = {corner: judge_corner(corner, results, folder) for corner in LIBERTY}
    if timing["slow"]["period"] == timing["fast"]["period"]:
        raise FlowError("both corners were timed at one period; the constraints did not take timing_corner")

    # GATE LEVEL
    models = [kit_path("verilog/primitives.v"), kit_path("verilog/sky130_fd_sc_hd.v")]
    gate = run_testbenches(folder / "gate", [results / "6_final.v", *models], ("-DFUNCTIONAL", "-DUNIT_DELAY="), "gate_")

    print(f"wall_time_s = {wall:.1f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    for corner, values in timing.items():
        print(f"period_{corner}_ns = {values['period']:.4f}")
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(f"setup_slack_ns = {worst(timing, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(timing, 'hold'):.4f}")
    print(f"gate_checks = {gate['checks']}")
    print(f"gate_failures = {gate['failures']}")
    print(f"gate_unknown_outputs = {gate['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, LogicError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
