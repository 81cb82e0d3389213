import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCHES = ROOT / "benches/logic"
RTL = (ROOT / "rtl/vco_ready.sv",)
MODEL = ROOT / "model/ring_vco.v"

# testbench top, its files beside the design, and the figures it prints
SEQUENCE = ("ready_tb", (TESTBENCHES / "ready_tb.sv", MODEL), ("checks", "failures"))
RESET = ("reset_tb", (TESTBENCHES / "reset_tb.sv",), ("reset_samples", "unknown_outputs"))


class LogicError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def compile_testbench(top, sources, image, defines=()):
    """Compile a testbench with Icarus into image."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source}: no such file")
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *defines, *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not Path(image).is_file():
        raise LogicError(f"iverilog failed on {top} with exit {result.returncode}:\n{result.stderr.strip()}")


def simulate(image, log):
    """Run a compiled testbench in vvp, keep its output in log and return it."""
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp {image} exited with {result.returncode}; see {log}")
    return result.stdout


def figures(text, names):
    """The named counts that a testbench printed as 'name = N', each exactly once.

    The failure count must agree with the FAIL lines and the unknown count with the UNKNOWN
    lines, so output that was cut short or mixed up cannot pass.
    """
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} = {value!r} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"the testbench printed no {', '.join(missing)}")

    lines = text.splitlines()
    for name, tag in (("failures", "FAIL"), ("unknown_outputs", "UNKNOWN")):
        if name in found and found[name] != sum(line.startswith(tag) for line in lines):
            raise LogicError(f"{name} = {found[name]} against {sum(line.startswith(tag) for line in lines)} {tag} lines")
    for name in ("checks", "reset_samples"):
        if name in found and found[name] == 0:
            raise LogicError(f"{name} = 0: the testbench checked nothing")
    return found


def run_testbenches(folder, design, defines=(), prefix=""):
    """Both testbenches around design (RTL or a netlist with its cell models), with their figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    for top, sources, names in (SEQUENCE, RESET):
        image = folder / f"{prefix}{top}.vvp"
        compile_testbench(top, [*sources, *design], image, defines)
        results.update(figures(simulate(image, folder / f"{prefix}{top}.log"), names))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("SIGNOFF_DIR is not set; run this bench through signoff")
    results = run_testbenches(folder, RTL)
    for name in ("checks", "failures", "reset_samples", "unknown_outputs"):
        print(f"{name} = {results[name]}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
