import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import beam  # noqa: E402
import phase  # noqa: E402


def write_log(folder, transfers, load_ohms=50.0, skip=None):
    """BEAM lines for transfers[state][element] into a load; drive 0 sums the sources at the state's angle."""
    lines = ["ngspice chatter", "loss_db = 99"]
    for state in range(8):
        psi = math.radians(phase.state_psi(state))
        for drive in range(5):
            if (state, drive) == skip:
                continue
            if drive == 0:
                voltage = sum(transfers[state][k] * cmath.exp(-1j * k * psi) for k in range(4))
            else:
                k = drive - 1
                voltage = transfers[state][k] * cmath.exp(-1j * k * psi)
            current = voltage / load_ohms
            lines.append(f"BEAM {state} {drive} {voltage.real:.9g} {voltage.imag:.9g} {current.real:.9g} {current.imag:.9g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def ideal(state, amplitude=0.05, error=(0, 0, 0, 0)):
    psi = phase.state_psi(state)
    return [amplitude * cmath.exp(1j * math.radians(30 + k * psi + error[k])) for k in range(4)]


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches/beam.py")], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_perfect_array_loss_and_phase(tmp_path):
    # four coherent 0.05 V transfers into 50 ohm give 0.5 * 0.2^2 / 50 = 0.4 mW of 10 mW: 13.98 dB
    write_log(tmp_path, [ideal(s) for s in range(8)])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["loss_db"] == pytest.approx(10 * math.log10(10e-3 / 0.4e-3), abs=1e-3)
    assert figures["phase_rms_deg"] == pytest.approx(0, abs=1e-4)
    assert figures["slope_rms_deg"] == pytest.approx(0, abs=1e-4)


def test_worst_state_loss_in_either_order(tmp_path):
    for weak in (0, 7):
        transfers = [ideal(s, 0.025 if s == weak else 0.05) for s in range(8)]
        write_log(tmp_path, transfers)
        code, figures = run(tmp_path)
        assert code == 0
        assert figures["loss_db"] == pytest.approx(10 * math.log10(10e-3 / 0.1e-3), abs=1e-3)


def test_symmetric_error_shows_in_pairs_not_slope(tmp_path):
    # +15, 0, 0, +15 degrees in every state: pair errors -15, 0, +15, RMS sqrt(150) = 12.25
    write_log(tmp_path, [ideal(s, error=(15, 0, 0, 15)) for s in range(8)])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["phase_rms_deg"] == pytest.approx(math.sqrt(150), abs=1e-3)
    assert figures["slope_rms_deg"] == pytest.approx(0, abs=1e-4)


def test_progressive_error_sign(tmp_path):
    # element k lags by 2k degrees more than it should: every pair error is -2
    write_log(tmp_path, [ideal(s, error=(0, -2, -4, -6)) for s in range(8)])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["phase_rms_deg"] == pytest.approx(2, abs=1e-3)
    records = beam.read(tmp_path / "run.log")
    _, phases = beam.figures(records, phase.state_psis())
    assert np.allclose(phase.pair_errors(phases, phase.state_psis()), -2, atol=1e-4)


def test_missing_drive_fails(tmp_path):
    write_log(tmp_path, [ideal(s) for s in range(8)], skip=(5, 3))
    code, figures = run(tmp_path)
    assert code != 0 and "loss_db" not in figures


def test_garbled_line_fails(tmp_path):
    write_log(tmp_path, [ideal(s) for s in range(8)])
    with open(tmp_path / "run.log", "a") as stream:
        stream.write("BEAM 3 2 0.1 nan 0.1\n")
    code, figures = run(tmp_path)
    assert code != 0 and "loss_db" not in figures


def test_missing_log_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0 and not figures
