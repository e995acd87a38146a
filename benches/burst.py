import argparse
import os
import sys

import numpy as np

F_RF = 12e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
STATES = 8
STEERED_STATE = 5
POINTS_PER_PERIOD = 64
EDGE_GUARD = 0.1e-9
CURRENT_MATCH = 0.02
RECORD = "burst.txt"
COLUMNS = ("time", "rfout", "sample", "beam0", "beam1", "beam2", "vdd", "vcc", "ivdd", "ivcc",
           "emf1", "emf2", "emf3", "emf4")


class MeasurementError(ValueError):
    pass


# RECORD
def read_record(path, names):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames.

    A node voltage may stand in the header as name or as v(name).
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    where = {}
    for name in names:
        found = [index for index, word in enumerate(header) if word.lower() in (name, f"v({name})")]
        if len(found) != 1:
            raise MeasurementError(f"{path} has {len(found)} columns named {name}, in the header {' '.join(header)}")
        where[name] = found[0]
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} rows")
    short = [number for number, row in enumerate(rows, 2) if len(row) != len(header)]
    if short:
        raise MeasurementError(f"{path} line {short[0]} does not hold {len(header)} values")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds text that is not a number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    time = data[:, where["time"]]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"time runs backwards in {path}")

    # Steps shorter than the printed digits give repeated times, which interpolation cannot take.
    kept = np.concatenate(([True], np.diff(time) > 0))
    return {name: data[kept, where[name]] for name in names}


# WINDOWS
def crossings(time, signal, level):
    """Interpolated times where signal crosses level."""
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def find_windows(time, sample, beam_bits, level):
    """(start, end, state) of every sample pulse, with the state that beam holds throughout it."""
    if sample[0] > level:
        raise MeasurementError("sample is already high when the record starts")
    times = crossings(time, sample, level)
    if len(times) % 2:
        raise MeasurementError(f"sample is still high when the record ends at {time[-1] * 1e9:.3f} ns")

    windows = []
    for start, end in zip(times[0::2], times[1::2]):
        # beam moves on the clock edge where sample falls, so its edges are kept out of the check
        inside = (time > start + EDGE_GUARD) & (time < end - EDGE_GUARD)
        if not np.any(inside):
            raise MeasurementError(f"the sample pulse at {start * 1e9:.3f} ns holds no time point")
        state = 0
        for bit, values in enumerate(beam_bits):
            high = values[inside] > level
            if np.any(high != high[0]):
                raise MeasurementError(f"beam bit {bit} changes inside the sample pulse at {start * 1e9:.3f} ns")
            state |= int(high[0]) << bit
        windows.append((start, end, state))
    return windows


def check_windows(windows):
    states = [state for _, _, state in windows]
    if len(windows) < STATES:
        raise MeasurementError(f"found {len(windows)} sample windows, fewer than {STATES} (states {states})")
    repeated = sorted({state for state in states if states.count(state) > 1})
    if repeated:
        missing = sorted(set(range(STATES)) - set(states))
        raise MeasurementError(f"states {repeated} appear more than once and {missing} not at all (states {states})")


# TONE AND POWER
def tone(time, signal, start, end, frequency=F_RF):
    """Complex peak amplitude at frequency over the whole periods that fit, centred in [start, end]."""
    periods = int(np.floor((end - start) * frequency * (1 + 1e-9)))
    if periods < 1:
        raise MeasurementError(f"the window at {start * 1e9:.3f} ns is shorter than one period")
    first = 0.5 * (start + end) - 0.5 * periods / frequency
    count = periods * POINTS_PER_PERIOD
    grid = first + np.arange(count) / (POINTS_PER_PERIOD * frequency)
    values = np.interp(grid, time, signal)
    return 2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def window_mean(time, values, windows):
    """Time average of values over the union of the windows."""
    total = duration = 0.0
    for start, end, _ in windows:
        inside = (time > start) & (time < end)
        grid = np.concatenate(([start], time[inside], [end]))
        points = np.interp(grid, time, values)
        total += np.sum(0.5 * (points[1:] + points[:-1]) * np.diff(grid))
        duration += end - start
    return total / duration


def state_gains(record, windows):
    """Gain in dB of each state: power into the load over the available power of the four sources."""
    time = record["time"]
    gains = {}
    for start, end, state in windows:
        output = abs(tone(time, record["rfout"], start, end)) ** 2 / (2 * LOAD_OHMS)
        available = sum(abs(tone(time, record[f"emf{k}"], start, end)) ** 2 / (8 * SOURCE_OHMS) for k in range(1, 5))
        if available <= 0 or output <= 0:
            raise MeasurementError(f"no 12 GHz signal in the window of state {state}")
        gains[state] = 10 * np.log10(output / available)
    return gains


def selectivity(gains, steered=STEERED_STATE):
    return gains[steered] - max(gain for state, gain in gains.items() if state != steered)


# WAKE AHEAD OF THE FIRST STATE
def first_window_ratio(time, current, windows):
    """Mean vcc current in the first window in time over that in the last."""
    first = window_mean(time, current, windows[:1])
    last = window_mean(time, current, windows[-1:])
    if last <= 0:
        raise MeasurementError(f"the LNA draws {last * 1e3:.4g} mA from vcc in the last window")
    return first / last


def check_wake(ratio):
    if abs(ratio - 1) > CURRENT_MATCH:
        raise MeasurementError(f"the vcc current in the first window is {ratio:.4f} times that in the last, "
                               f"outside 1 +- {CURRENT_MATCH}, so the LNA has not settled by the first state")


def measure(folder):
    record = read_record(os.path.join(folder, RECORD), COLUMNS)
    level = 0.5 * float(np.median(record["vdd"]))
    bits = [record[f"beam{bit}"] for bit in range(3)]
    windows = find_windows(record["time"], record["sample"], bits, level)
    check_windows(windows)
    gains = state_gains(record, windows)

    # ngspice gives a source's current into its positive node, so the drawn current is its negative.
    supply = -(record["vcc"] * record["ivcc"] + record["vdd"] * record["ivdd"])
    power = window_mean(record["time"], supply, windows)
    ratio = first_window_ratio(record["time"], -record["ivcc"], windows)
    return gains, selectivity(gains), power, ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description="Selectivity and power of the burst bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help=f"folder that holds {RECORD}")
    arguments = parser.parse_args(argv)
    try:
        gains, selected, power, ratio = measure(arguments.folder)
    except MeasurementError as error:
        print(f"error: burst: {error}", file=sys.stderr)
        return 1
    for state in sorted(gains):
        print(f"gain_state{state}_db = {gains[state]:.4f}")
    print(f"selectivity_db = {selected:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"first_window_current_ratio = {ratio:.5f}")
    try:
        check_wake(ratio)
    except MeasurementError as error:
        print(f"error: burst: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
