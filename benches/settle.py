import argparse
import os
import sys

import numpy as np

from burst import MeasurementError, read_record

F_RF = 12e9
ELEMENTS = 4
TOLERANCE_DEG = 2.0
POINTS_PER_PERIOD = 64
SLIDING_PERIODS = 4     # 0.33 ns, short against the 3 ns gate time constant
FINAL_PERIODS = 12      # 1 ns at the end of the record


def uniform(time, signal):
    """The record on a grid of POINTS_PER_PERIOD points per period, from its first to its last time."""
    step = 1.0 / (POINTS_PER_PERIOD * F_RF)
    grid = time[0] + step * np.arange(int(np.floor((time[-1] - time[0]) / step)) + 1)
    return grid, np.interp(grid, time, signal)


def sliding_phasor(grid, values, periods):
    """Complex amplitude at F_RF over the whole periods centred on each grid point (nan where they do not fit)."""
    length = periods * POINTS_PER_PERIOD
    products = values * np.exp(-2j * np.pi * F_RF * grid)
    sums = np.concatenate(([0], np.cumsum(products)))
    phasor = np.full(len(grid), np.nan, dtype=complex)
    half = length // 2
    centres = np.arange(half, len(grid) - (length - half) + 1)
    phasor[centres] = 2.0 * (sums[centres + length - half] - sums[centres - half]) / length
    return phasor


def tail_phasor(grid, values, periods):
    """Complex amplitude at F_RF over the last whole periods of the record."""
    start = len(grid) - periods * POINTS_PER_PERIOD
    if start < 0:
        raise MeasurementError("the record is shorter than the final periods")
    return 2.0 * np.mean(values[start:] * np.exp(-2j * np.pi * F_RF * grid[start:]))


def settling_time(time, signal, change):
    """Seconds from change to the last instant where the phase is more than TOLERANCE_DEG off its final value."""
    if not time[0] < change < time[-1]:
        raise MeasurementError(f"the change at {change * 1e9:.3f} ns lies outside the record")
    grid, values = uniform(time, signal)
    final = tail_phasor(grid, values, FINAL_PERIODS)
    phasor = sliding_phasor(grid, values, SLIDING_PERIODS)
    if not abs(final) > max(0.01 * np.nanmax(np.abs(phasor)), 1e-6 * np.max(np.abs(values))):
        raise MeasurementError("the record holds no 12 GHz signal at its end")

    error = np.degrees(np.angle(phasor / final))
    valid = np.isfinite(error) & (grid >= change)
    outside = np.flatnonzero(valid & (np.abs(error) > TOLERANCE_DEG))
    if outside.size == 0:
        return 0.0
    last = grid[outside[-1]]

    # A slow tail drags the final phase along with it, so the record must stay settled at least as
    # long as the phase took to settle before the final periods are trusted.
    final_start = grid[len(grid) - FINAL_PERIODS * POINTS_PER_PERIOD]
    if final_start - last < last - change:
        raise MeasurementError(f"the phase is still {abs(error[outside[-1]]):.1f} degrees off at {last * 1e9:.3f} ns, "
                               f"too close to the end of the record to call it settled")
    return last - change


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase settling of rfout after a beam-state change, per element")
    parser.add_argument("--change-ns", type=float, required=True, help="time of the state change in the records")
    parser.add_argument("records", nargs="*", default=[f"steer_element{k}.txt" for k in range(1, ELEMENTS + 1)],
                        help="one record per element driven alone, relative to SIGNOFF_DIR or the current folder")
    arguments = parser.parse_args(argv)
    if len(arguments.records) != ELEMENTS:
        print(f"error: settle: need {ELEMENTS} records, got {len(arguments.records)}", file=sys.stderr)
        return 1

    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = []
    try:
        for name in arguments.records:
            record = read_record(os.path.join(folder, name), ("time", "rfout"))
            times.append(settling_time(record["time"], record["rfout"], arguments.change_ns * 1e-9))
    except MeasurementError as error:
        print(f"error: settle: {name}: {error}", file=sys.stderr)
        return 1
    for element, seconds in enumerate(times, 1):
        print(f"settle_element{element}_ns = {seconds * 1e9:.4f}")
    print(f"settle_ns = {max(times) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
