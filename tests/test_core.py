import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import core  # noqa: E402
import phase  # noqa: E402

SCRIPT = ROOT / "benches" / "core.py"
UPSIDE_DOWN = (-1, 1, -1, 1)  # slices 1 and 3


def beam_lines(amplitude=0.05, skip=None):
    """Four coherent element transfers of equal size into 50 ohm at every state's angle, one amplitude or one per state."""
    amplitudes = amplitude if isinstance(amplitude, (list, tuple)) else [amplitude] * 8
    lines = []
    for state in range(8):
        psi = math.radians(phase.state_psi(state))
        for drive in range(5):
            if (state, drive) == skip:
                continue
            elements = range(4) if drive == 0 else [drive - 1]
            voltage = sum(amplitudes[state] * cmath.exp(1j * (0.4 + k * psi)) * cmath.exp(-1j * k * psi)
                          for k in elements)
            current = voltage / 50
            lines.append(f"BEAM {state} {drive} {voltage.real:.9g} {voltage.imag:.9g} {current.real:.9g} {current.imag:.9g}")
    return lines


def slice_lines(errors=None, skip=None):
    """Equal slices at every code and flip; errors[(code, flip, element)] = (deg, dB) moves one element."""
    errors = errors or {}
    lines = []
    for code in core.CODES:
        for flip in core.FLIPS:
            common = 0.17 * cmath.exp(1j * math.radians(20 + 3 * code + 180 * flip))
            for element in range(1, 5):
                if (code, flip, element) == skip:
                    continue
                degrees, decibels = errors.get((code, flip, element), (0, 0))
                transfer = UPSIDE_DOWN[element - 1] * common * 10 ** (decibels / 20) * cmath.exp(1j * math.radians(degrees))
                lines.append(f"SLICE {code} {flip} {element} {transfer.real:.9g} {transfer.imag:.9g}")
    return lines


def run(folder, lines):
    if lines is not None:
        (folder / "run.log").write_text("ngspice chatter\n" + "\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_equal_slices_and_known_loss(tmp_path):
    # four coherent 0.05 V transfers into 50 ohm give 0.4 mW of the 10 mW available: 13.98 dB
    code, figures = run(tmp_path, beam_lines() + slice_lines())
    assert code == 0
    assert figures["loss_db"] == pytest.approx(10 * math.log10(10e-3 / 0.4e-3), abs=1e-3)
    assert figures["pair_phase_spread_deg"] == pytest.approx(0, abs=1e-4)
    assert figures["pair_gain_spread_db"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_beam_state_in_both_orders(tmp_path, order):
    # the weakest state comes first, then last, and the best state and the mean both read lower
    amplitudes = [0.02, 0.07, 0.05, 0.06, 0.045, 0.065, 0.055, 0.04][::order]
    code, figures = run(tmp_path, beam_lines(amplitudes) + slice_lines())
    assert code == 0
    assert figures["loss_db"] == pytest.approx(10 * math.log10(10e-3 / (0.5 * (4 * 0.02) ** 2 / 50)), abs=1e-3)


def test_worst_beam_state_in_the_middle(tmp_path):
    amplitudes = [0.05, 0.06, 0.055, 0.045, 0.03, 0.07, 0.065, 0.04]
    code, figures = run(tmp_path, beam_lines(amplitudes) + slice_lines())
    assert code == 0
    assert figures["loss_db"] == pytest.approx(10 * math.log10(10e-3 / (0.5 * (4 * 0.03) ** 2 / 50)), abs=1e-3)


@pytest.mark.parametrize("element", [1, 2, 3, 4])
def test_known_spread_on_each_element(tmp_path, element):
    code, figures = run(tmp_path, beam_lines() + slice_lines({(16, 1, element): (1.5, -0.12)}))
    assert code == 0
    assert figures["pair_phase_spread_deg"] == pytest.approx(1.5, abs=1e-3)
    assert figures["pair_gain_spread_db"] == pytest.approx(0.12, abs=1e-4)


def test_signed_pair_figures():
    # slice 1 leads slice 4 by 2 degrees and is 0.1 dB louder; slice 3 leads slice 2 by 1 degree
    transfers = [-cmath.rect(10 ** (0.1 / 20), math.radians(2)), 1, -cmath.rect(1, math.radians(1)), 1]
    phases, gains = core.pair_spreads(transfers)
    assert phases == pytest.approx([2, -1], abs=1e-9)
    assert gains == pytest.approx([0.1, 0], abs=1e-9)


def test_mirror_pair_without_its_180_degrees_reads_180(tmp_path):
    phases, _ = core.pair_spreads([1, 1, 1, 1])
    assert np.abs(phases) == pytest.approx([180, 180])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_codes_in_both_orders(tmp_path, order):
    errors = dict(zip([(0, 0, 1), (31, 1, 3)][::order], [(0.7, 0.05), (-2.5, -0.3)]))
    code, figures = run(tmp_path, beam_lines() + slice_lines(errors))
    assert code == 0
    assert figures["pair_phase_spread_deg"] == pytest.approx(2.5, abs=1e-3)
    assert figures["pair_gain_spread_db"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_pairs_in_both_orders(tmp_path, order):
    errors = dict(zip([(16, 0, 4), (16, 0, 2)][::order], [(-0.4, 0.2), (0.9, -0.06)]))
    code, figures = run(tmp_path, beam_lines() + slice_lines(errors))
    assert code == 0
    assert figures["pair_phase_spread_deg"] == pytest.approx(0.9, abs=1e-3)
    assert figures["pair_gain_spread_db"] == pytest.approx(0.2, abs=1e-4)


def test_missing_element_fails(tmp_path):
    code, figures = run(tmp_path, beam_lines() + slice_lines(skip=(31, 0, 2)))
    assert code != 0 and not figures


def test_missing_beam_state_fails(tmp_path):
    code, figures = run(tmp_path, beam_lines(skip=(6, 0)) + slice_lines())
    assert code != 0 and not figures


def test_garbled_slice_line_fails(tmp_path):
    garbled = (ROOT / "tests" / "cases" / "core_slices_garbled.txt").read_text().splitlines()
    lines = [line for line in slice_lines() if not line.startswith("SLICE 16 0 ")]
    code, figures = run(tmp_path, beam_lines() + lines + garbled)
    assert code != 0 and not figures


def test_silent_element_fails(tmp_path):
    lines = [line if not line.startswith("SLICE 0 1 3 ") else "SLICE 0 1 3 0 0" for line in slice_lines()]
    code, figures = run(tmp_path, beam_lines() + lines)
    assert code != 0 and not figures


def test_missing_log_fails(tmp_path):
    code, figures = run(tmp_path, None)
    assert code != 0 and not figures
