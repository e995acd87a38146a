import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossed_corners  # noqa: E402


def test_rows_of_a_run():
    text = """cascade ff_hot_low: gain_db=10.5
row cascade_gain, met on the schematic: 10.5 dB (at least 3) at ff_hot_low
row lna_stability, missed on the schematic: 0.93 (at least 1) at ff_hot_low
row crossover_on_resistance, met: 3.75 ohm (at most 8) at ss_cold_high
Not a sign-off."""
    assert crossed_corners.parse(text, "cascade", "ff_hot_low") == [
        ("cascade_gain", 10.5, "dB", "at least 3", True), ("lna_stability", 0.93, "", "at least 1", False)]


def test_a_row_not_measured_fails():
    text = "row cascade_gain, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice failed"
    with pytest.raises(RuntimeError):
        crossed_corners.parse(text, "cascade", "ff_hot_low")


def test_every_crossed_corner_is_read():
    names = crossed_corners.corners()
    assert len(names) == len(set(names)) >= 4
    assert not {"tt", "ss_cold", "ss_hot", "ff_cold"} & set(names)


def test_bank_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("range_ms = 66.9\nlsb_ms = 4.47\nq_min = 16.9\nc_mid_ff = 1268\nbank_ratio = 3.72\n")
    assert crossed_corners.bank_figures(log) == {"range_ms": 66.9, "lsb_ms": 4.47, "bank_ratio": 3.72, "q_min": 16.9}
    log.write_text("range_ms = 66.9\nlsb_ms = 4.47\nbank_ratio = 3.72\n")
    with pytest.raises(RuntimeError):
        crossed_corners.bank_figures(log)
    with pytest.raises(FileNotFoundError):
        crossed_corners.bank_figures(tmp_path / "missing.log")
