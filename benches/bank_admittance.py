#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 12e9
CODES = 32
MID = 16
COLUMNS = 12  # frequency, code, then real and imaginary parts of yfloat ypp ynp ynn ypn


def read(path):
    """Rows of the deck's wrdata file, one per code, in code order."""
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] == "frequency":
            continue
        if len(words) != COLUMNS:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {COLUMNS}")
        values = [float(word) for word in words]
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        if abs(values[0] - FREQUENCY) > 1e-6 * FREQUENCY:
            raise ValueError(f"{path}:{number}: frequency {values[0]:g} Hz, expected {FREQUENCY:g}")
        code = values[1]
        if code != round(code) or not 0 <= code < CODES:
            raise ValueError(f"{path}:{number}: code {code:g} is not one of 0 to {CODES - 1}")
        if int(code) in rows:
            raise ValueError(f"{path}:{number}: code {int(code)} appears twice")
        rows[int(code)] = values[2:]
    if len(rows) != CODES:
        missing = sorted(set(range(CODES)) - set(rows))
        raise ValueError(f"{path}: codes {missing} are missing")
    table = np.array([rows[code] for code in range(CODES)])
    return {name: table[:, 2 * i] + 1j * table[:, 2 * i + 1] for i, name in enumerate(["yfloat", "ypp", "ynp", "ynn", "ypn"])}


def figures(admittance):
    omega = 2 * math.pi * FREQUENCY
    susceptance = admittance["yfloat"].imag
    conductance = admittance["yfloat"].real
    if np.any(conductance <= 0):
        raise ValueError("a code has no loss, so the data are not from a passive bank")
    quality = susceptance / conductance
    steps = np.diff(susceptance)
    cgnd_p = (admittance["ypp"] + admittance["ypn"]).imag / omega
    cgnd_n = (admittance["ynn"] + admittance["ynp"]).imag / omega
    return {
        "range_ms": min(susceptance[MID] - susceptance[0], susceptance[CODES - 1] - susceptance[MID]) * 1e3,
        "lsb_ms": (susceptance[CODES - 1] - susceptance[0]) / (CODES - 1) * 1e3,
        "step_min_ms": steps.min() * 1e3,
        "step_max_ms": steps.max() * 1e3,
        "q_min": quality[1:].min(),  # code 0 has no switch on
        "c_mid_ff": susceptance[MID] / omega * 1e15,
        "bank_ratio": susceptance[CODES - 1] / susceptance[0],
        "cgnd_p_ff": cgnd_p.max() * 1e15,
        "cgnd_n_ff": cgnd_n.max() * 1e15,
        "cgnd_p_mid_ff": cgnd_p[MID] * 1e15,
        "cgnd_n_mid_ff": cgnd_n[MID] * 1e15,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(read(folder / "bank_admittance.txt"))
    except (OSError, ValueError) as problem:
        print(f"bank_admittance.py: {problem}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
