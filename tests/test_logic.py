from pathlib import Path

import pytest

from benches import logic
from benches.logic import LogicError

CASES = Path(__file__).parent / "cases"
SEQUENCE = ("checks", "failures")
RESET = ("reset_samples", "unknown_outputs")


def case(name):
    return (CASES / name).read_text()


def test_passing_sequence():
    assert logic.figures(case("logic_sequence_pass.txt"), SEQUENCE) == {"checks": 1105, "failures": 0}


def test_failing_sequence_counts_its_failures():
    assert logic.figures(case("logic_sequence_fail.txt"), SEQUENCE) == {"checks": 1106, "failures": 3}


def test_unknown_outputs_counted():
    assert logic.figures(case("logic_reset_unknown.txt"), RESET) == {"reset_samples": 66, "unknown_outputs": 2}


def test_output_cut_short_fails():
    with pytest.raises(LogicError, match="failures"):
        logic.figures(case("logic_sequence_cut.txt"), SEQUENCE)


@pytest.mark.parametrize("text, reason", [
    ("checks = 10\nfailures = none\n", "not a count"),
    ("checks = 10\nfailures = -1\n", "not a count"),
    ("checks = 10\nfailures = 0\nfailures = 0\n", "twice"),
    ("checks = 0\nfailures = 0\n", "checked nothing"),
    ("FAIL at 1.000 ns: READY\nchecks = 10\nfailures = 0\n", "FAIL lines"),
    ("checks = 10\nfailures = 2\nFAIL at 1.000 ns: READY\n", "FAIL lines"),
    ("", "printed no"),
])
def test_garbled_output_fails(text, reason):
    with pytest.raises(LogicError, match=reason):
        logic.figures(text, SEQUENCE)


def test_unknown_lines_must_agree():
    text = case("logic_reset_unknown.txt").replace("unknown_outputs = 2", "unknown_outputs = 0")
    with pytest.raises(LogicError, match="UNKNOWN lines"):
        logic.figures(text, RESET)


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicError, match="no such file"):
        logic.compile_testbench("ready_tb", [tmp_path / "absent.sv"], tmp_path / "absent.vvp")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module ready_tb;\n  wire a = ;\nendmodule\n")
    with pytest.raises(LogicError, match="iverilog failed"):
        logic.compile_testbench("ready_tb", [broken], tmp_path / "broken.vvp")


def test_testbench_that_stops_silently_fails(tmp_path):
    silent = tmp_path / "silent.sv"
    silent.write_text("module ready_tb;\n  initial #1 $finish;\nendmodule\n")
    image = tmp_path / "silent.vvp"
    logic.compile_testbench("ready_tb", [silent], image)
    with pytest.raises(LogicError, match="printed no"):
        logic.figures(logic.simulate(image, tmp_path / "silent.log"), SEQUENCE)
