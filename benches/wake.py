#!/usr/bin/env python3
import os
import sys

import numpy as np

F_RF = 12e9
SAMPLES_PER_PERIOD = 16
WINDOW_PERIODS = 6
FINAL_NS = 10.0
SETTLE_DB = 1.0
FINAL_SPREAD_DB = 0.2
SLEEP_LIMIT_UA = 5.0
DROP_LIMIT_DB = 20.0


class RecordError(Exception):
    pass


def read_record(path, wanted):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}")
    if names[:1] != ["time"] or any(name not in names for name in wanted):
        raise RecordError(f"{path}: columns {names}, expected {wanted}")
    if rows.shape[1] != len(names) or rows.shape[0] < 100 or not np.all(np.isfinite(rows)):
        raise RecordError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} values do not make a record")
    columns = {name: rows[:, names.index(name)] for name in wanted}
    if np.any(np.diff(columns["time"]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return columns


def uniform(time, values):
    step = 1.0 / (F_RF * SAMPLES_PER_PERIOD)
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def amplitude(grid, values, start, stop):
    """Fundamental amplitude over the whole periods that fit in [start, stop], taken back from stop."""
    periods = int(np.floor((stop - start) * F_RF + 1e-9))
    if periods < 1:
        raise RecordError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns holds no whole period")
    last = np.searchsorted(grid, stop, side="right")
    count = periods * SAMPLES_PER_PERIOD
    if last - count < 0:
        raise RecordError("window reaches before the record")
    time, part = grid[last - count:last], values[last - count:last]
    phase = 2 * np.pi * F_RF * time
    basis = np.column_stack([np.ones_like(time), np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(basis, part, rcond=None)[0]
    return float(np.hypot(fit[1], fit[2]))


def enable_edge(time, enable):
    middle = 0.5 * (enable.max() + enable.min())
    if enable.max() - enable.min() < 0.5:
        raise RecordError("the enable never switches")
    above = enable > middle
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if above[0] or rising.size != 1:
        raise RecordError("the enable must start low and rise exactly once")
    i = rising[0]
    return float(time[i] + (middle - enable[i]) * (time[i + 1] - time[i]) / (enable[i + 1] - enable[i]))


def measure(columns):
    time = columns["time"]
    edge = enable_edge(time, columns["enable"])
    grid, out = uniform(time, columns["out"])
    end = grid[-1]
    period = 1.0 / F_RF

    # SLEEP
    sleep_start = time[0] + 0.25 * (edge - time[0])
    sleep_stop = edge - 0.1e-9
    if sleep_stop - sleep_start < 10 * period:
        raise RecordError("less than ten periods of sleep before the enable edge")
    sleep_amplitude = amplitude(grid, out, sleep_start, sleep_stop)
    _, supply = uniform(time, columns["supply"])
    inside = (grid >= sleep_start) & (grid <= sleep_stop)
    sleep_current = abs(float(np.mean(supply[inside])))

    # FINAL GAIN
    if end - edge < 2 * FINAL_NS * 1e-9:
        raise RecordError("the record after the enable edge is too short for a final window")
    final = amplitude(grid, out, end - FINAL_NS * 1e-9, end)
    first_half = amplitude(grid, out, end - FINAL_NS * 1e-9, end - 0.5 * FINAL_NS * 1e-9)
    second_half = amplitude(grid, out, end - 0.5 * FINAL_NS * 1e-9, end)
    if final <= 0 or abs(20 * np.log10(second_half / first_half)) > FINAL_SPREAD_DB:
        raise RecordError("the gain is still moving at the end of the record")

    # SETTLING
    window = WINDOW_PERIODS * period
    stops = np.arange(edge + window, end + 0.5 * period, period)
    deviation = np.array([20 * np.log10(max(amplitude(grid, out, stop - window, stop), 1e-30) / final) for stop in stops])
    outside = np.nonzero(np.abs(deviation) > SETTLE_DB)[0]
    settled = stops[outside[-1] + 1] if outside.size else stops[0]

    return {
        "wake_ns": (settled - edge) * 1e9,
        "sleep_ua": sleep_current * 1e6,
        "sleep_drop_db": 20 * np.log10(final / max(sleep_amplitude, 1e-30)),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(read_record(os.path.join(folder, "wake.txt"), ["time", "out", "supply", "enable"]))
    except RecordError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    failed = []
    if figures["sleep_ua"] > SLEEP_LIMIT_UA:
        failed.append(f"sleep current {figures['sleep_ua']:.3g} uA is above {SLEEP_LIMIT_UA} uA")
    if figures["sleep_drop_db"] < DROP_LIMIT_DB:
        failed.append(f"sleep gain drop {figures['sleep_drop_db']:.3g} dB is below {DROP_LIMIT_DB} dB")
    for message in failed:
        print(f"wake: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
