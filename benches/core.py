import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import beam  # noqa: E402
import phase  # noqa: E402

CODES = (0, 16, 31)  # both ends and mid-code
FLIPS = (0, 1)
ELEMENTS = 4
MIRROR_PAIRS = ((1, 4), (2, 3))


def read_slices(path):
    """{(code, flip): the four element transfers}; every code, flip and element must be there exactly once."""
    found = {key: complex(*values) for key, values in beam.read_records(path, "SLICE", 3, 2).items()}
    expected = [(code, flip, element) for code in CODES for flip in FLIPS for element in range(1, ELEMENTS + 1)]
    missing = [key for key in expected if key not in found]
    if missing:
        raise ValueError(f"no transfer for code/flip/element {missing[:4]}")
    if len(found) != len(expected):
        raise ValueError(f"unexpected code/flip/element {sorted(set(found) - set(expected))[:4]}")
    return {(code, flip): np.array([found[code, flip, element] for element in range(1, ELEMENTS + 1)])
            for code in CODES for flip in FLIPS}


def pair_spreads(transfers):
    """Phase (deg) and gain (dB) of each mirror pair's first element against its second."""
    transfers = np.asarray(transfers, dtype=complex)
    if transfers.shape != (ELEMENTS,) or not np.all(np.isfinite(transfers)) or np.any(transfers == 0):
        raise ValueError(f"need {ELEMENTS} finite, non-zero element transfers, got {transfers.tolist()}")

    # Slices 1 and 3 sit upside down in the stack, so a pair of equal slices has a ratio of -1.
    ratios = np.array([-transfers[first - 1] / transfers[second - 1] for first, second in MIRROR_PAIRS])
    return np.degrees(np.angle(ratios)), 20 * np.log10(np.abs(ratios))


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"

    # LOSS OF THE BEAM STATES
    losses, _ = beam.figures(beam.read(log), phase.state_psis())
    for state, loss in enumerate(losses):
        print(f"state {state}: loss {loss:.2f} dB")

    # MIRROR PAIRS WITH EQUAL CODES
    worst_phase = worst_gain = 0.0
    for (code, flip), transfers in read_slices(log).items():
        phases, gains = pair_spreads(transfers)
        print(f"code {code:2d} flip {flip}: pairs 1-4 and 2-3 differ by {phases[0]:+.3f} and {phases[1]:+.3f} deg, "
              f"{gains[0]:+.4f} and {gains[1]:+.4f} dB")
        worst_phase = max(worst_phase, *np.abs(phases))
        worst_gain = max(worst_gain, *np.abs(gains))

    print(f"loss_db = {losses.max():.4f}")
    print(f"pair_phase_spread_deg = {worst_phase:.4f}")
    print(f"pair_gain_spread_db = {worst_gain:.4f}")


if __name__ == "__main__":
    main()
