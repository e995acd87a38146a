#!/usr/bin/env python3
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wake import RecordError, read_record  # noqa: E402

F_RF = 12e9
R_LOAD = 50.0
SAMPLES_PER_PERIOD = 16
MEASURE_NS = 1.0
LINEAR_SPREAD_DB = 0.3
COMPRESSION_DB = 1.0


def levels(folder):
    """{level in dBm: record} from the files p1db_0.txt, p1db_1.txt, ..., one run at one available power each."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "p1db_*.txt"))):
        columns = read_record(path, ["time", "out", "pin"])
        power = columns["pin"]
        if np.ptp(power) > 0.01:
            raise RecordError(f"{path}: the available power moves within one run")
        if columns["time"][-1] - columns["time"][0] < MEASURE_NS * 1e-9:
            raise RecordError(f"{path}: shorter than the measuring window")
        level = round(float(power[0]), 2)
        if level in found:
            raise RecordError(f"a power level of {level} dBm appears twice")
        found[level] = columns
    if len(found) < 3:
        raise RecordError(f"{len(found)} power levels; three or more are needed")
    return found


def amplitude(time, values, stop):
    """Fundamental amplitude over the last MEASURE_NS of whole periods before stop."""
    periods = int(np.floor(MEASURE_NS * 1e-9 * F_RF + 1e-9))
    grid = stop - np.arange(periods * SAMPLES_PER_PERIOD)[::-1] / (F_RF * SAMPLES_PER_PERIOD)
    part = np.interp(grid, time, values)
    phase = 2 * np.pi * F_RF * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(basis, part, rcond=None)[0]
    return float(np.hypot(fit[1], fit[2]))


def input_p1db(records):
    table = []
    for level, columns in records.items():
        out = amplitude(columns["time"], columns["out"], columns["time"][-1])
        if out <= 0:
            raise RecordError(f"no output at {level} dBm")
        table.append((level, 10 * np.log10(out ** 2 / (2 * R_LOAD) / 1e-3) - level))
    table.sort()
    power = np.array([level for level, _ in table])
    gain = np.array([value for _, value in table])
    if abs(gain[1] - gain[0]) > LINEAR_SPREAD_DB:
        raise RecordError(f"the two lowest steps differ by {abs(gain[1] - gain[0]):.2f} dB, so neither is small-signal")
    target = gain[0] - COMPRESSION_DB
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise RecordError(f"no compression of {COMPRESSION_DB} dB up to {power[-1]:.1f} dBm")
    i = below[0]
    share = (gain[i - 1] - target) / (gain[i - 1] - gain[i])
    return {"gain_db": float(gain[0]), "ip1db_dbm": float(power[i - 1] + share * (power[i] - power[i - 1]))}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = input_p1db(levels(folder))
    except RecordError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    print(f"p1db: small-signal gain {figures['gain_db']:.2f} dB")
    print(f"ip1db_dbm = {figures['ip1db_dbm']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
