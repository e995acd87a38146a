import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import burst  # noqa: E402
import settle  # noqa: E402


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
    parser = argparse.ArgumentParser(description="Steering plot from a sign-off run")
    parser.add_argument("--steer", type=Path, default=ROOT / "build/signoff/pewsteer/spec/steer/tt")
    arguments = parser.parse_args()
    steering(arguments.steer, 1.0, ROOT / "doc/steer_tt.png")


if __name__ == "__main__":
    main()
