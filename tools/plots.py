import argparse
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import beam_table  # noqa: E402
import burst  # noqa: E402
import settle  # noqa: E402


# BEAM PATTERNS
def beam_patterns(netlists, work, path):
    chain = beam_table.compose_chain(beam_table.slice_admittances(work)["typ"], netlists, work)
    picked = beam_table.read_table()
    angles, _ = beam_table.state_angles()
    theta = np.linspace(-90, 90, 361)
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for state, (flips, codes) in enumerate(picked):
        response = chain.responses(flips[None, :], codes[None, :])[0]
        psi = math.pi * np.sin(np.radians(theta))
        total = (response[None, :] * np.exp(-1j * np.arange(4)[None, :] * psi[:, None])).sum(axis=1)
        gain = 10 * np.log10(0.5 * np.abs(total) ** 2 * chain.lna.real / (4 / (8 * beam_table.SOURCE_OHMS)))
        axes.plot(theta, gain, label=f"state {state} ({angles[state]:+.1f}°)")
    axes.set_xlim(-90, 90)
    axes.set_ylim(-30, 0)
    axes.set_xlabel("arrival angle (deg)")
    axes.set_ylabel("power into the LNA against ideal\nfour-way combining (dB)")
    axes.set_title("Beam states at tt, composed from the extracted slice and schematic LNA", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    figure.tight_layout()
    figure.savefig(path)


# STEERING
def steering(folder, change_ns, path):
    figure, axes = plt.subplots(figsize=(7, 3.5), dpi=100)
    for element in range(1, 5):
        record = burst.read_record(folder / f"steer_element{element}.txt", ("time", "rfout"))
        grid, values = settle.uniform(record["time"], record["rfout"])
        final = settle.tail_phasor(grid, values, settle.FINAL_PERIODS)
        phasor = settle.sliding_phasor(grid, values, settle.SLIDING_PERIODS)
        error = np.degrees(np.angle(phasor / final))
        axes.plot((grid - change_ns * 1e-9) * 1e9, error, label=f"element {element} alone")
    axes.axhspan(-settle.TOLERANCE_DEG, settle.TOLERANCE_DEG, color="grey", alpha=0.2)
    axes.set_xlim(-0.5, 15)
    axes.set_ylim(-60, 60)
    axes.set_xlabel("time after the control change (ns)")
    axes.set_ylabel("output phase less final (deg)")
    axes.set_title(f"Steering bench at tt, extracted core ({folder.relative_to(ROOT)})", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="Plots for the README")
    parser.add_argument("--steer", type=Path, default=ROOT / "build/signoff/pewsteer/spec/steer/tt")
    arguments = parser.parse_args()
    beam_patterns(ROOT / "build/netlist", ROOT / "build/plots", ROOT / "doc/beam_patterns.png")
    steering(arguments.steer, 1.0, ROOT / "doc/steer_tt.png")


if __name__ == "__main__":
    main()
