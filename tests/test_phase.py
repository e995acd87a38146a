import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import phase  # noqa: E402

PSI = 127.3


def test_wrap():
    assert phase.wrap([0, 179, 181, -181, 360, 540]).tolist() == pytest.approx([0, 179, -179, 179, 0, -180])


def test_state_psi_matches_outer_states():
    assert phase.state_psi(0) == pytest.approx(-127.28, abs=0.01)
    assert phase.state_psi(5) == pytest.approx(54.55, abs=0.01)
    assert phase.state_psi(7) == pytest.approx(127.28, abs=0.01)


@pytest.mark.parametrize("phases, expected", [([0, 161, 240, 401], 0.9), ([0, 185, 264, 449], 15.3)])
def test_fitted_error_of_printed_phases(phases, expected):
    assert phase.slope_error(phases, PSI) == pytest.approx(expected, abs=0.05)
    assert phase.slope_error([-value for value in phases], -PSI) == pytest.approx(-expected, abs=0.05)


def test_fitted_error_ignores_common_phase_and_printing_range():
    phases = np.array([0, 185, 264, 449]) + 170
    printed = phase.wrap(phases)
    assert phase.slope_error(printed, PSI) == pytest.approx(15.3, abs=0.05)


def test_three_elements_fail():
    with pytest.raises(phase.PhaseError):
        phase.slope_error([0, 161, 240], PSI)
    with pytest.raises(phase.PhaseError):
        phase.pair_errors([0, 161, 240], PSI)
    with pytest.raises(phase.PhaseError):
        phase.pair_errors(np.zeros((8, 3)), phase.state_psis())
    with pytest.raises(phase.PhaseError):
        phase.element_phases([1, 1j, -1])


def test_pair_errors_catch_what_the_fit_hides():
    errors = np.array([15.0, 0.0, 0.0, 15.0])
    psis = phase.state_psis()
    phases = phase.wrap(np.outer(psis, np.arange(4)) + errors + 40)
    for state in range(8):
        assert phase.pair_errors(phases[state], psis[state]).tolist() == pytest.approx([-15, 0, 15], abs=1e-9)
    assert np.allclose(phase.pair_errors(phases, psis), [[-15, 0, 15]] * 8, atol=1e-9)
    slopes, slope_rms, pair_rms = phase.figures(phases, psis)
    assert slope_rms == pytest.approx(0.0, abs=1e-9)
    assert pair_rms == pytest.approx(12.247, abs=0.01)


def test_slope_rms_over_states():
    # States alternate between a +3 and a -1 degree per element tilt: RMS sqrt((9 + 1) / 2).
    psis = phase.state_psis()
    tilts = np.array([3.0 if state % 2 else -1.0 for state in range(8)])
    phases = np.outer(psis + tilts, np.arange(4))
    slopes, slope_rms, _ = phase.figures(phases, psis)
    assert slopes.tolist() == pytest.approx(tilts.tolist(), abs=1e-9)
    assert slope_rms == pytest.approx(np.sqrt(5.0), abs=1e-9)


def test_element_phases_from_transfers():
    transfers = [2.0, 1j, -0.5, -3j]
    assert phase.element_phases(transfers).tolist() == pytest.approx([0, 90, 180, -90])
    with pytest.raises(phase.PhaseError):
        phase.element_phases([1, 0, 1, 1])
