import pytest

from benches.plot_push import read_push, relative


def test_percent_from_the_middle_supply():
    change = relative({1.98: 441.0, 1.62: 438.0, 1.80: 440.0})
    assert list(change) == [1.62, 1.80, 1.98]
    assert change[1.62] == pytest.approx(-0.4545, abs=1e-4)
    assert change[1.80] == 0.0
    assert change[1.98] == pytest.approx(0.2273, abs=1e-4)


def test_log_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("f_162_mhz = 440.0000\nf_180_mhz = 443.3000\nf_198_mhz = 444.6800\npushing_pct_per_v = 4.1664\n")
    assert read_push(log) == {1.62: 440.0, 1.80: 443.3, 1.98: 444.68}


@pytest.mark.parametrize("text", ["f_162_mhz = 440\nf_198_mhz = 441\n",
                                  "f_162_mhz = 440\nf_180_mhz = 4x0\nf_198_mhz = 441\n",
                                  "f_162_mhz = 440\nf_180_mhz = 0\nf_198_mhz = 441\n"])
def test_missing_or_garbled_supply_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(SystemExit):
        read_push(log)
