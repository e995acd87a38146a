import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import beam  # noqa: E402
import noise_sweep  # noqa: E402
import wake  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
STATES = 8
SIGNOFF_RUN = ROOT / "build/signoff/pewsteer/spec"
LOSS_LIMIT_DB = 7.0
GAIN_LIMIT_DB = 3.0
NF_LIMIT_DB = 12.5
SIZE = (7, 3.5)  # inches at 100 dpi


# RUN RECORDS
def bench_folder(runs, bench, corner):
    """BENCH/CORNER under the first run folder that holds it."""
    for run in runs:
        folder = Path(run) / bench / corner
        if folder.is_dir():
            return folder
    raise FileNotFoundError(f"no {bench}/{corner} under {', '.join(str(run) for run in runs)}")


def netlist_kind(folders):
    """How the runs in folders simulated the core, read from the cells each one was given."""
    kinds = set()
    for folder in folders:
        text = (Path(folder) / "cells.spice").read_text()
        if re.search(r"(?m)^\* shifter_array, extracted", text):
            kinds.add("extracted core, schematic LNA")
        elif re.search(r'(?m)^\.include "[^"]*/build/pex/shifter_array\.spice"$', text):
            kinds.add("extracted core with its wiring estimates, schematic LNA")
        elif re.search(r"(?im)^\.subckt shifter_array\b", text):
            kinds.add("schematic")
        else:
            raise ValueError(f"{folder}/cells.spice holds no shifter_array")
    if len(kinds) != 1:
        raise ValueError(f"the runs mix netlists: {sorted(kinds)}")
    return kinds.pop()


def read_losses(path):
    """Passive loss (dB) of each state from the beam bench's 'state S: loss X dB' lines."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("state "):
            continue
        match = re.fullmatch(r"state (\d+): loss (\S+) dB, .*", line)
        if not match:
            raise ValueError(f"garbled line: {line!r}")
        state, value = int(match[1]), float(match[2])
        if state in found or not math.isfinite(value):
            raise ValueError(f"bad or repeated line: {line!r}")
        found[state] = value
    return states_array(found, path)


def read_gains(path):
    """Cascade gain (dB) of each state from the cascade bench's 'CASCADE S GAIN' lines."""
    found = {key[0]: values[0] for key, values in beam.read_records(path, "CASCADE", 1, 1).items()}
    return states_array(found, path)


def states_array(found, path):
    if sorted(found) != list(range(STATES)):
        raise ValueError(f"{path}: states {sorted(found)}, expected 0 to {STATES - 1}")
    return np.array([found[state] for state in range(STATES)])


def state_figures(runs):
    folders = {(bench, corner): bench_folder(runs, bench, corner)
               for bench in ("beam", "cascade") for corner in CORNERS}
    losses = {corner: read_losses(folders["beam", corner] / "post.log") for corner in CORNERS}
    gains = {corner: read_gains(folders["cascade", corner] / "run.log") for corner in CORNERS}
    return losses, gains, netlist_kind(folders.values())


def wake_curves(columns):
    """Time from the enable edge (ns), output amplitude less final (dB) and vcc current (mA).

    The amplitude is fitted over the same sliding window as the wake bench and placed at the window's
    end, so a curve crosses -1 dB where the bench reads its wake time."""
    time = columns["time"]
    edge = wake.enable_edge(time, columns["enable"])
    grid, out = wake.uniform(time, columns["out"])
    period = 1.0 / wake.F_RF
    window = wake.WINDOW_PERIODS * period
    final = wake.amplitude(grid, out, grid[-1] - wake.FINAL_NS * 1e-9, grid[-1])
    if final <= 0:
        raise wake.RecordError("no output in the final window")
    # stops on the wake bench's own grid, whole periods from the edge
    first = edge + window - np.floor((edge - grid[0]) / period) * period
    stops = np.arange(first, grid[-1] + 0.5 * period, period)
    relative = np.array([20 * np.log10(max(wake.amplitude(grid, out, stop - window, stop), 1e-30) / final)
                         for stop in stops])

    # vcc current averaged over each RF period, which takes out the 12 GHz ripple
    _, supply = wake.uniform(time, columns["supply"])
    count = wake.SAMPLES_PER_PERIOD
    current = np.convolve(supply, np.ones(count) / count, mode="valid")
    return {"amplitude_ns": (stops - edge) * 1e9, "amplitude_db": relative,
            "current_ns": (grid[count - 1:] - edge) * 1e9, "current_ma": current * 1e3}


def wake_records(runs):
    folders = {corner: bench_folder(runs, "wake", corner) for corner in CORNERS}
    records = {}
    for corner, folder in folders.items():
        columns = wake.read_record(folder / "wake.txt", ["time", "out", "supply", "enable"])
        records[corner] = (wake_curves(columns), wake.measure(columns)["wake_ns"])
    return records, netlist_kind(folders.values())


def run_label(runs):
    names = []
    for run in runs:
        run = Path(run).resolve()
        names.append(str(run.relative_to(ROOT)) if run.is_relative_to(ROOT) else str(run))
    return ", ".join(names)


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt


def plot_states(runs, path):
    losses, gains, kind = state_figures(runs)
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=100)
    states = np.arange(STATES)
    for corner in CORNERS:
        left.plot(states, losses[corner], marker="o", markersize=3, label=corner)
        right.plot(states, gains[corner], marker="o", markersize=3, label=corner)
    left.axhline(LOSS_LIMIT_DB, color="red", linestyle="--", linewidth=1, label="limit 7 dB")
    right.axhline(GAIN_LIMIT_DB, color="red", linestyle="--", linewidth=1, label="limit 3 dB")
    left.set_ylim(0, LOSS_LIMIT_DB + 1)
    right.set_ylim(0, max(max(values.max() for values in gains.values()) + 2, GAIN_LIMIT_DB + 2))
    left.set_ylabel("passive loss at 12 GHz (dB)")
    right.set_ylabel("cascade gain at 12 GHz (dB)")
    left.set_title("Beam bench, at most 7 dB")
    right.set_title("Cascade bench, at least 3 dB")
    for axes in (left, right):
        axes.set_xlabel("beam state")
        axes.set_xticks(states)
        axes.grid(alpha=0.3)
    left.legend(loc="lower right", ncol=2)
    figure.suptitle(f"Beam states at every corner, {kind}, run {run_label(runs)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_noise(csv_path, path):
    sweeps = noise_sweep.read_csv(csv_path)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner, sweep in sweeps.items():
        state = noise_sweep.worst_state(sweep)
        ghz = sorted(sweep[state])
        axes.plot(ghz, [sweep[state][value] for value in ghz], marker="o", markersize=3,
                  label=f"{corner}, state {state}: {sweep[state][noise_sweep.CENTRE_GHZ]:.2f} dB at 12 GHz")
    axes.axhline(NF_LIMIT_DB, color="red", linestyle="--", linewidth=1, label="limit at 12 GHz, 12.5 dB")
    axes.axvline(noise_sweep.CENTRE_GHZ, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(noise_sweep.START_GHZ, noise_sweep.STOP_GHZ)
    axes.set_ylim(0, NF_LIMIT_DB + 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("cascade noise figure (dB)")
    axes.set_title("Noise figure of the worst state at 12 GHz, sources at 290 K, extracted core, schematic LNA,"
                   f"\nfrom make noise-sweep ({run_label([csv_path])})")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_wake(runs, path):
    records, kind = wake_records(runs)
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=100)
    for corner, (curves, wake_ns) in records.items():
        left.plot(curves["amplitude_ns"], curves["amplitude_db"], linewidth=1, label=f"{corner}, {wake_ns:.1f} ns")
        right.plot(curves["current_ns"], curves["current_ma"], linewidth=1, label=corner)
    left.axhspan(-wake.SETTLE_DB, wake.SETTLE_DB, color="grey", alpha=0.3)
    left.set_ylim(-90, 5)
    left.set_ylabel("output amplitude less final (dB)")
    left.set_title("Output amplitude over 6 periods up to t, ±1 dB band")
    right.set_ylabel("vcc current (mA)")
    right.set_title("vcc current, mean over each 12 GHz period")
    for axes in (left, right):
        axes.set_xlim(-3, 30)
        axes.set_xlabel("time from lna_en (ns)")
        axes.grid(alpha=0.3)
    left.legend(loc="lower right", title="corner, wake time")
    figure.suptitle(f"LNA wake at every corner, {kind}, run {run_label(runs)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the transistor benches")
    parser.add_argument("plots", nargs="+", choices=["states", "noise", "wake"])
    parser.add_argument("--run", type=Path, action="append",
                        help="a run's spec folder holding BENCH/CORNER, first match wins; default the sign-off run")
    parser.add_argument("--noise-csv", type=Path, default=noise_sweep.CSV_PATH)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    runs = arguments.run or [SIGNOFF_RUN]
    arguments.out.mkdir(parents=True, exist_ok=True)
    if "states" in arguments.plots:
        plot_states(runs, arguments.out / "state_loss_gain.png")
    if "noise" in arguments.plots:
        plot_noise(arguments.noise_csv, arguments.out / "noise_figure.png")
    if "wake" in arguments.plots:
        plot_wake(runs, arguments.out / "wake.png")


if __name__ == "__main__":
    main()
