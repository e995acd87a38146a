import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import spicerun  # noqa: E402

CELLS = [ROOT / "build/pex/shifter_array.spice", ROOT / "build/netlist/lna.spice", ROOT / "build/netlist/lna_bias.spice"]
SELECTIVITY_DB = 1.0  # the function rows' least margin of a state over the others at its own angle
GAIN_DB = 3.0  # the cascade gain row
RECORD = ROOT / "doc/model_sweeps.md"


def sweep_corner(corner, work):
    """Run the model bench's sweep at one corner, with the extracted core and schematic LNA, in its own folder."""
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spicerun.header(corner))
    (folder / "cells.spice").write_text("".join(path.read_text() for path in CELLS))
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(spicerun.CORNERS[corner]["vdd"]))
    log = open(folder / "sweep.log", "w")
    return subprocess.Popen([sys.executable, str(ROOT / "benches/model.py"), "--sweep", str(folder / "sweep.csv")],
                            env=environment, stdout=log, stderr=subprocess.STDOUT)


def read_sweep(path):
    """(pattern[state, angle] at 12 GHz, angles, gain[state, frequency] at each state's own angle, frequencies)
    from a sweep CSV; a gap or a repeated point fails."""
    rows = list(csv.DictReader(open(path)))
    sweeps = {}
    for kind, column in (("angle", "angle_deg"), ("frequency", "frequency_hz")):
        chosen = [row for row in rows if row["sweep"] == kind]
        axis = sorted({float(row[column]) for row in chosen})
        gain = np.full((model.STATES, len(axis)), np.nan)
        for row in chosen:
            index = (int(row["state"]), axis.index(float(row[column])))
            if not np.isnan(gain[index]):
                raise ValueError(f"{path}: point repeated: {row}")
            gain[index] = float(row["gain_db"])
        if not chosen or np.isnan(gain).any():
            raise ValueError(f"{path}: points of the {kind} sweep missing")
        sweeps[kind] = (gain, np.array(axis))
    return (*sweeps["angle"], *sweeps["frequency"])


def own_gain(pattern, angles, state):
    """A state's gain at another state's angle, by linear interpolation over the angle sweep."""
    return np.array([np.interp(model.state_angle(other), angles, pattern[state]) for other in range(model.STATES)])


def figures(pattern, angles, over_frequency, frequencies):
    """Per state at 12 GHz: peak angle, gain and selectivity at its own angle; worst-state gain against frequency."""
    at_angles = np.array([own_gain(pattern, angles, state) for state in range(model.STATES)])  # [state, angle of]
    per_state = []
    for state in range(model.STATES):
        others = np.delete(at_angles[:, state], state)
        per_state.append(dict(peak=float(angles[np.argmax(pattern[state])]), gain=float(at_angles[state, state]),
                              selectivity=float(at_angles[state, state] - others.max())))
    return per_state, over_frequency.min(axis=0)


def write_record(results, frequencies):
    lines = ["# Model sweeps", "",
             "Written by `make sweeps` (tools/model_sweeps.py) from the real-number model with this revision's",
             "block parameters at each corner (extracted core, schematic LNA, lumped passives). It is a record, not",
             "a sign-off: CI does not run it. A state misses where its gain at its own angle is less than 1 dB above",
             "every other state's there, or under the 3 dB of the cascade gain row.", "",
             "## At 12 GHz", "",
             "| Corner | State | Angle | Beam peak | Gain at its angle | Selectivity | Result |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner, (per_state, _) in results.items():
        for state, row in enumerate(per_state):
            missed = row["selectivity"] < SELECTIVITY_DB or row["gain"] < GAIN_DB
            lines.append(f"| {corner} | {state} | {model.state_angle(state):+.1f}° | {row['peak']:+.1f}° |"
                         f" {row['gain']:.2f} dB | {row['selectivity']:.2f} dB | {'missed' if missed else 'met'} |")
    lines += ["", "## Worst-state gain at each state's own angle against frequency", "",
              "| Corner | " + " | ".join(f"{f / 1e9:g} GHz" for f in frequencies[::2]) + " | Band at 3 dB or more |",
              "| --- | " + " | ".join("---" for _ in frequencies[::2]) + " | --- |"]
    for corner, (_, worst) in results.items():
        above = frequencies[worst >= GAIN_DB]
        band = f"{above.min() / 1e9:g} to {above.max() / 1e9:g} GHz" if len(above) else "none"
        lines.append(f"| {corner} | " + " | ".join(f"{g:.2f}" for g in worst[::2]) + f" | {band} |")
    RECORD.write_text("\n".join(lines) + "\n")


def plots(sweeps, results, frequencies):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    worst_corner = min(results, key=lambda corner: results[corner][1][np.argmin(np.abs(frequencies - 12e9))])
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80, sharey=True)
    for axes, corner in zip(panels, ["tt", worst_corner]):
        pattern, angles, _, _ = sweeps[corner]
        for state in range(model.STATES):
            axes.plot(angles, pattern[state], linewidth=1, label=f"{state} ({model.state_angle(state):+.1f}°)")
        axes.set_xlim(-90, 90)
        axes.set_ylim(-20, 16)
        axes.set_xlabel("arrival angle (deg)")
        axes.set_title(f"{corner}, 12 GHz", fontsize=9)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("cascade gain (dB)")
    panels[1].legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5), title="state", title_fontsize=6)
    figure.suptitle("Beam states from the model (make sweeps), extracted core and schematic LNA", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/beam_patterns.png")

    figure, axes = plt.subplots(figsize=(7, 3.4), dpi=80)
    for corner, (_, worst) in results.items():
        axes.plot(frequencies / 1e9, worst, marker=".", label=corner)
    axes.axhline(GAIN_DB, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("worst-state cascade gain (dB)")
    axes.set_title("Cascade gain of the worst state at its own angle, from the model (make sweeps)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/gain_frequency.png")


def main():
    parser = argparse.ArgumentParser(description="Model sweeps over angle and frequency at every corner")
    parser.add_argument("--work", type=Path, default=ROOT / "build/sweeps")
    parser.add_argument("--corners", nargs="+", default=list(spicerun.CORNERS))
    parser.add_argument("--records-only", action="store_true", help="write the record and plots from earlier sweeps")
    arguments = parser.parse_args()

    if not arguments.records_only:
        runs = {corner: sweep_corner(corner, arguments.work) for corner in arguments.corners}
        failed = [corner for corner, run in runs.items() if run.wait() != 0]
        if failed:
            raise SystemExit(f"sweep failed at {', '.join(failed)}: see {arguments.work}/CORNER/sweep.log")
    sweeps = {corner: read_sweep(arguments.work / corner / "sweep.csv") for corner in arguments.corners}
    frequencies = sweeps[arguments.corners[0]][3]
    results = {corner: figures(*sweeps[corner]) for corner in arguments.corners}
    write_record(results, frequencies)
    plots(sweeps, results, frequencies)
    misses = sum(row["selectivity"] < SELECTIVITY_DB or row["gain"] < GAIN_DB
                 for per_state, _ in results.values() for row in per_state)
    print(f"{RECORD.relative_to(ROOT)} written; {misses} state and corner pairs missed")


if __name__ == "__main__":
    main()
