import pytest

from benches.plot_curves import model_curve, read_curve, run_log

MODEL_LOG = """f_02_mhz = 268.328
model_f_02_mhz = 270.203
f_error_worst_vtune_v = 1.2
model_f_14_mhz = 685.184
model_f_08_mhz = 425.126
"""


def write_model(root, corner, text=MODEL_LOG):
    folder = root / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_model_lines_only(tmp_path):
    write_model(tmp_path / "h5_model_tt", "tt")
    points = model_curve(str(tmp_path / "h5_model_{corner}"), "tt", [0.2, 0.8, 1.4])
    assert points == [(0.2, 270.203), (0.8, 425.126), (1.4, 685.184)]


def test_model_at_other_levels_fails(tmp_path):
    write_model(tmp_path / "h5_model_tt", "tt")
    with pytest.raises(SystemExit):
        model_curve(str(tmp_path / "h5_model_{corner}"), "tt", [0.2, 0.6, 1.4])


def test_garbled_model_line_fails(tmp_path):
    write_model(tmp_path, "ss_cold", MODEL_LOG.replace("425.126", "4x5"))
    with pytest.raises(SystemExit):
        read_curve(run_log(str(tmp_path), "model", "ss_cold"), "model_f_")


def test_run_folder_layouts(tmp_path):
    (tmp_path / "curves" / "ff_hot").mkdir(parents=True)
    assert run_log(str(tmp_path / "curves"), "curve", "ff_hot") == tmp_path / "curves/ff_hot/spec/curve/ff_hot/command.log"
    assert run_log(str(tmp_path / "m5"), "push", "tt") == tmp_path / "m5/spec/push/tt/command.log"
    assert run_log(str(tmp_path / "p_{corner}"), "push", "ss_hot") == tmp_path / "p_ss_hot/spec/push/ss_hot/command.log"
