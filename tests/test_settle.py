import itertools
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402

F_RF = 12e9
STEP = 4e-12
CHANGE = 5e-9
END = 30e-9


def phase_step(tau, step_deg=90.0, final_deg=40.0, amplitude=0.02):
    """rfout whose phase starts step_deg away from its final value and decays to it with tau after CHANGE."""
    time = np.arange(0.0, END, STEP)
    decay = np.where(time < CHANGE, 1.0, np.exp(-(time - CHANGE) / tau))
    phase = np.radians(final_deg + step_deg * decay)
    return time, 0.3 + amplitude * np.cos(2 * np.pi * F_RF * time + phase)


def write(path, time, rfout):
    np.savetxt(path, np.column_stack([time, rfout]), fmt="%.10e", header="time v(rfout)", comments=" ")
    return path.name


def expected(tau, step_deg=90.0):
    return tau * np.log(abs(step_deg) / settle.TOLERANCE_DEG)


@pytest.mark.parametrize("tau, step_deg", [(1.5e-9, 90.0), (1.5e-9, -90.0), (0.8e-9, 150.0), (3e-9, 20.0)])
def test_exponential_step(tau, step_deg):
    time, rfout = phase_step(tau, step_deg)
    assert settle.settling_time(time, rfout, CHANGE) == pytest.approx(expected(tau, step_deg), abs=0.05e-9)


def test_small_step_settles_at_once():
    time, rfout = phase_step(1e-9, step_deg=1.5)
    assert settle.settling_time(time, rfout, CHANGE) == 0.0


@pytest.mark.parametrize("order", list(itertools.permutations([0.5e-9, 1.5e-9, 1.0e-9, 0.8e-9]))[::5])
def test_slowest_of_four(tmp_path, capsys, monkeypatch, order):
    names = [write(tmp_path / f"steer_element{k}.txt", *phase_step(tau)) for k, tau in enumerate(order, 1)]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["--change-ns", "5", *names]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["settle_ns"]) == pytest.approx(expected(1.5e-9) * 1e9, abs=0.05)
    for k, tau in enumerate(order, 1):
        assert float(lines[f"settle_element{k}_ns"]) == pytest.approx(expected(tau) * 1e9, abs=0.05)


def test_record_that_never_settles_fails(tmp_path, monkeypatch):
    for k, tau in enumerate([1e-9, 1e-9, 20e-9, 1e-9], 1):
        write(tmp_path / f"steer_element{k}.txt", *phase_step(tau))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(settle.MeasurementError):
        settle.settling_time(*phase_step(20e-9), CHANGE)
    assert settle.main(["--change-ns", "5"]) != 0


def test_settling_close_to_the_end_fails():
    with pytest.raises(settle.MeasurementError, match="still"):
        settle.settling_time(*phase_step(3.5e-9), CHANGE)


def test_no_signal_fails():
    time = np.arange(0.0, END, STEP)
    with pytest.raises(settle.MeasurementError, match="no 12 GHz"):
        settle.settling_time(time, np.full_like(time, 0.3), CHANGE)


def test_change_outside_record_fails():
    with pytest.raises(settle.MeasurementError, match="outside"):
        settle.settling_time(*phase_step(1e-9), 40e-9)


def test_garbled_missing_and_short_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for k in range(1, 5):
        write(tmp_path / f"steer_element{k}.txt", *phase_step(1e-9))
    assert settle.main(["--change-ns", "5"]) == 0
    (tmp_path / "steer_element2.txt").write_text((CASES / "logic_settle_garbled.txt").read_text())
    assert settle.main(["--change-ns", "5"]) != 0
    (tmp_path / "steer_element2.txt").unlink()
    assert settle.main(["--change-ns", "5"]) != 0
    assert settle.main(["--change-ns", "5", "steer_element1.txt", "steer_element3.txt", "steer_element4.txt"]) != 0
