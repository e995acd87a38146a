import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "wake.py"
F_RF = 12e9
EDGE = 10e-9


def envelope_step(on_at, level=0.1, sleep=1e-4):
    return lambda t: np.where(t < on_at, sleep, level)


def write_record(folder, envelope, sleep_current=0.2e-6, stop=150e-9, enable_rises=True):
    time = np.arange(0, stop, 2e-12)
    out = envelope(time) * np.sin(2 * np.pi * F_RF * time + 0.3)
    supply = np.where(time < EDGE + 5e-9, sleep_current, 5.2e-3)
    enable = np.clip((time - EDGE) / 100e-12 + 0.5, 0, 1) * 1.2 if enable_rises else np.zeros_like(time)
    rows = np.column_stack([time, out, supply, enable])
    np.savetxt(folder / "wake.txt", rows, fmt="%.9e", header="time out supply enable", comments=" ")


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_step_known_answer(tmp_path):
    write_record(tmp_path, envelope_step(EDGE + 30e-9))
    code, figures = run(tmp_path)
    assert code == 0
    # a 6-period window is within 1 dB once 89% of it lies after the step
    assert 30.3 < figures["wake_ns"] < 30.7
    assert figures["sleep_drop_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["sleep_ua"] == pytest.approx(0.2, abs=0.01)


def test_exponential_known_answer(tmp_path):
    tau = 8e-9
    write_record(tmp_path, lambda t: np.where(t < EDGE, 1e-4, 0.1 * (1 - 0.9 * np.exp(-(t - EDGE) / tau))))
    code, figures = run(tmp_path)
    assert code == 0
    # 0.9 exp(-x / tau) = 1 - 10^(-1/20) at x = 16.9 ns, plus half a window of lag
    assert 16.9 < figures["wake_ns"] < 17.4


@pytest.mark.parametrize("first,second", [(1.3, 0.75), (0.75, 1.3)])
def test_last_excursion_wins_in_both_orders(tmp_path, first, second):
    def envelope(t):
        level = np.where(t < EDGE + 5e-9, 1e-4, 0.1)
        level = np.where((t >= EDGE + 20e-9) & (t < EDGE + 25e-9), 0.1 * first, level)
        return np.where((t >= EDGE + 40e-9) & (t < EDGE + 45e-9), 0.1 * second, level)

    write_record(tmp_path, envelope)
    code, figures = run(tmp_path)
    assert code == 0
    assert 45.0 < figures["wake_ns"] < 45.7


@pytest.mark.parametrize("current", [10e-6, -10e-6])
def test_sleep_current_above_limit_fails(tmp_path, current):
    write_record(tmp_path, envelope_step(EDGE + 30e-9), sleep_current=current)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures["sleep_ua"] == pytest.approx(10.0, abs=0.1)


def test_small_sleep_drop_fails(tmp_path):
    write_record(tmp_path, envelope_step(EDGE + 30e-9, sleep=0.1 * 10 ** (-15 / 20)))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures["sleep_drop_db"] == pytest.approx(15.0, abs=0.1)


def test_gain_still_moving_fails(tmp_path):
    write_record(tmp_path, lambda t: np.where(t < EDGE, 1e-4, 0.1 * (t - EDGE) / 140e-9))
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_enable_that_never_rises_fails(tmp_path):
    write_record(tmp_path, envelope_step(EDGE + 30e-9), enable_rises=False)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_missing_record_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_record_fails(tmp_path):
    (tmp_path / "wake.txt").write_text((ROOT / "tests" / "cases" / "lna_wake_garbled.txt").read_text())
    code, figures = run(tmp_path)
    assert code != 0 and not figures
