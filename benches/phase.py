import math

import numpy as np

STATES = 8
ELEMENTS = 4

# Element k (0 to 3) receives the wave with phase -k*psi, so a correct shifter applies +k*psi and
# the transfer of element k ideally has phase c + k*psi. Every error below is measured against that.


class PhaseError(ValueError):
    pass


def wrap(degrees):
    """Angles folded into [-180, 180)."""
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def state_psi(state):
    """Progressive phase in degrees of state 0 to 7, which are evenly spaced in sin(theta) over +-45 degrees."""
    return 180.0 * (2 * state - 7) / 7 * math.sin(math.radians(45))


def state_psis():
    return np.array([state_psi(state) for state in range(STATES)])


def element_phases(transfers):
    """Phase in degrees of each element's complex transfer, taken with the other elements silent."""
    transfers = np.asarray(transfers, dtype=complex)
    if transfers.shape != (ELEMENTS,):
        raise PhaseError(f"need {ELEMENTS} element transfers, got shape {transfers.shape}")
    if not np.all(np.isfinite(transfers)) or np.any(transfers == 0):
        raise PhaseError("an element transfer is zero or not finite, so it has no phase")
    return np.degrees(np.angle(transfers))


def residuals(phases, psi):
    """Element phase less k*psi, centred on its circular mean and wrapped."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (ELEMENTS,) or not np.all(np.isfinite(phases)):
        raise PhaseError(f"need {ELEMENTS} finite element phases, got {phases.tolist()}")
    remainder = phases - psi * np.arange(ELEMENTS)

    # Remove the common phase before wrapping, so that a cluster near +-180 degrees is not split.
    centre = np.degrees(np.angle(np.sum(np.exp(1j * np.radians(remainder)))))
    return wrap(remainder - centre)


def slope_error(phases, psi):
    """Slope in degrees per element of the least-squares line through the residuals."""
    index = np.arange(ELEMENTS) - (ELEMENTS - 1) / 2
    return float(np.sum(index * residuals(phases, psi)) / np.sum(index ** 2))


def pair_errors(phases, psi):
    """Wrapped phase step of every adjacent pair (1-2, 2-3, 3-4) less psi.

    phases holds one row of four per state and psi one value per row, or a single row and value.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim not in (1, 2) or phases.shape[-1] != ELEMENTS or not np.all(np.isfinite(phases)):
        raise PhaseError(f"need rows of {ELEMENTS} finite element phases, got shape {phases.shape}")
    psi = np.asarray(psi, dtype=float)
    if psi.shape != phases.shape[:-1]:
        raise PhaseError(f"need one psi per row of phases, got shape {psi.shape}")
    return wrap(np.diff(phases, axis=-1) - psi[..., np.newaxis])


def rms(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise PhaseError("no values to take an RMS of")
    return float(np.sqrt(np.mean(values ** 2)))


def figures(phases, psis):
    """Slope error of each state, their RMS, and the RMS of every pair error over all states."""
    phases = np.asarray(phases, dtype=float)
    psis = np.asarray(psis, dtype=float)
    if phases.ndim != 2 or psis.shape != phases.shape[:1]:
        raise PhaseError(f"need one psi per state, got phases {phases.shape} and psi {psis.shape}")
    slopes = np.array([slope_error(row, psi) for row, psi in zip(phases, psis)])
    return slopes, rms(slopes), rms(pair_errors(phases, psis))
