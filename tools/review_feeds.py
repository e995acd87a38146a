import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import beam  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402

DRAWN_KOHM = 3.3
FEEDS_KOHM = (2.0, 3.3, 6.5, 12.0)


def main():
    netlists = spicerun.ROOT / "build/netlist"
    work = spicerun.ROOT / "build/review/feeds"
    original = (netlists / "crossover_switch.spice").read_text()
    print("feed_kohm  worst_loss_db  pair_rms_deg")
    for feed in FEEDS_KOHM:
        folder = work / f"{feed:g}k"
        folder.mkdir(parents=True, exist_ok=True)
        # rppd feeds scale with length; contact resistance makes the short one a little high
        scaled = re.sub(r"(?m)^(XR[1-4] gate\d \S+ \S+ rppd w=\S+ l=)(\S+)",
                        lambda m: m[1] + f"{float(m[2]) * feed / DRAWN_KOHM:.4g}", original)
        if scaled.count("rppd") != original.count("rppd") or (feed != DRAWN_KOHM and scaled == original):
            raise RuntimeError("the crossover feed resistors were not found in the netlist")
        for name in ("capacitor_bank", "lna", "lna_bias"):
            (folder / f"{name}.spice").write_text((netlists / f"{name}.spice").read_text())
        (folder / "crossover_switch.spice").write_text(scaled)
        text = spicerun.run(spicerun.bench_deck("beam.sp", "ss_cold", folder), folder, "beam")
        (folder / "run.log").write_text(text)
        losses, phases = beam.figures(beam.read(folder / "run.log"), phase.state_psis())
        pairs = phase.pair_errors(phases, phase.state_psis())
        print(f"{feed:9.1f}  {losses.max():13.2f}  {phase.rms(pairs):12.2f}")


if __name__ == "__main__":
    main()
