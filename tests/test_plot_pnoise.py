import pytest

from benches.plot_pnoise import read_terms


def write(tmp_path, cell, bias, total):
    log = tmp_path / "command.log"
    log.write_text(f"f_mhz = 439.934\npn_cell_dbc = {cell}\npn_bias_dbc = {bias}\npn_1mhz_dbc = {total}\ncpu_s = 50.8\n")
    return log


def test_terms_known(tmp_path):
    found = read_terms(write(tmp_path, -94.91, -93.64, -91.22))
    assert found == {"pn_cell_dbc": -94.91, "pn_bias_dbc": -93.64, "pn_1mhz_dbc": -91.22}


@pytest.mark.parametrize("cell, bias", [(-94.91, -93.64), (-93.64, -94.91)])
def test_equal_sum_in_either_order(tmp_path, cell, bias):
    assert read_terms(write(tmp_path, cell, bias, -91.22))["pn_1mhz_dbc"] == -91.22


@pytest.mark.parametrize("total", [-88.22, -94.22, 91.22])
def test_sum_that_is_not_the_power_sum_fails(tmp_path, total):
    # 3 dB off, as if one term were counted twice, or the sign lost
    with pytest.raises(SystemExit):
        read_terms(write(tmp_path, -94.91, -93.64, total))


def test_missing_term_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("pn_cell_dbc = -94.91\npn_1mhz_dbc = -91.22\n")
    with pytest.raises(SystemExit):
        read_terms(log)


def test_garbled_term_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_terms(write(tmp_path, -94.91, "nan dB", -91.22))
