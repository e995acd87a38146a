import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phase  # noqa: E402

STATES = 8
DRIVES = 5  # 0: all four coherent, k: element k alone
SOURCE_OHMS = 50.0
AVAILABLE_W = 4 / (8 * SOURCE_OHMS)  # four sources of 1 V open circuit


def read_records(path, label, keys, values):
    """{key tuple: values} from lines 'label key... value...'; a garbled, non-finite or repeated line fails."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        if len(words) != 1 + keys + values:
            raise ValueError(f"garbled line: {line!r}")
        key = tuple(int(float(word)) for word in words[1:1 + keys])
        numbers = [float(word) for word in words[1 + keys:]]
        if not all(map(math.isfinite, numbers)) or key in found:
            raise ValueError(f"bad or repeated line: {line!r}")
        found[key] = numbers
    return found


def read(path):
    """{(state, drive): (v, i)} at the LNA input; every state and drive must be there exactly once."""
    found = {key: (complex(values[0], values[1]), complex(values[2], values[3]))
             for key, values in read_records(path, "BEAM", 2, 4).items()}
    missing = [(s, d) for s in range(STATES) for d in range(DRIVES) if (s, d) not in found]
    if missing:
        raise ValueError(f"no result for state/drive {missing[:4]}")
    return found


def figures(records, psis):
    """Loss (dB) per state, and the element phases (deg) per state from the single drives."""
    losses, phases = [], []
    for state in range(STATES):
        voltage, current = records[state, 0]
        power = 0.5 * (voltage * current.conjugate()).real
        if power <= 0:
            raise ValueError(f"state {state}: no power reaches the LNA input")
        losses.append(-10 * math.log10(power / AVAILABLE_W))
        # element k's source itself lags by k*psi, which the transfer must not include
        lag = np.exp(-1j * np.radians(psis[state]) * np.arange(DRIVES - 1))
        phases.append(phase.element_phases([records[state, drive][0] for drive in range(1, DRIVES)] / lag))
    return np.array(losses), np.array(phases)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    records = read(folder / "run.log")
    psis = phase.state_psis()
    losses, phases = figures(records, psis)
    slopes, slope_rms, pair_rms = phase.figures(phases, psis)
    pairs = phase.pair_errors(phases, psis)
    for state in range(STATES):
        print(f"state {state}: loss {losses[state]:.2f} dB, element phases "
              + " ".join(f"{value:+7.1f}" for value in phase.wrap(phases[state]))
              + ", pair errors " + " ".join(f"{value:+6.1f}" for value in pairs[state]))
    print(f"loss_db = {losses.max():.4f}")
    print(f"phase_rms_deg = {pair_rms:.4f}")
    print(f"slope_rms_deg = {slope_rms:.4f}")


if __name__ == "__main__":
    main()
