import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import sampled  # noqa: E402
import spicerun  # noqa: E402

CELLS = [ROOT / "build/pex/shifter_array.spice", ROOT / "build/netlist/lna.spice", ROOT / "build/netlist/lna_bias.spice"]
RECORD = ROOT / "doc/power_up.md"
PREFIX = "xrx.xtop.xcore."  # the core's nodes, named alike in the power-up deck and the sampled burst
LOSS_DB, PHASE_DEG = 7.0, 2.0  # the sampled rows
# (corner, supply rise, time from the start of the rise to the burst deck's time 0), in seconds. The rings
# of the isolboxes reach vdd through their rhigh most slowly at ss_cold.
CASES = [("ss_cold", 1e-9, 0.25e-6), ("ss_cold", 1e-9, 0.5e-6), ("tt", 1e-9, 0.5e-6), ("ss_hot", 1e-9, 0.5e-6),
         ("ff_cold", 1e-9, 0.5e-6), ("ss_cold", 1e-6, 1.5e-6)]
# Nodes further than this from their settled level are held there at the burst's start; ngspice's
# transient then takes the others from its operating point. Holding every node of the core stalled the
# HBTs of the sleeping LNA at the first time point at ss_cold.
SLOW_V = 1e-3


def last_point(path):
    """{node: voltage} at the last time point of an ASCII raw file, for the core's nodes."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:][:count]]
        values = [line for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path} is no ASCII raw file: {error}") from None
    if len(values) != points * count or points < 1:
        raise ValueError(f"{path} holds {len(values)} value lines, not {points} points of {count}")
    last = [float(line.split()[-1]) for line in values[-count:]]
    found = {name[2:-1]: value for name, value in zip(names, last)
             if name.startswith(f"v({PREFIX}") and name.endswith(")")}
    if not found:
        raise ValueError(f"{path} holds no node of the core")
    return found


def slow_nodes(now, settled):
    """The nodes of now that lie further than SLOW_V from their settled level."""
    missing = sorted(set(now) - set(settled))
    if missing:
        raise ValueError(f"no settled level for {missing[:3]}")
    return {node: value for node, value in now.items() if abs(value - settled[node]) > SLOW_V}


def corner_files(corner, folder):
    """The header and cells that signoff would give a command bench at this corner."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spicerun.header(corner))
    (folder / "cells.spice").write_text("".join(path.read_text() for path in CELLS))
    return folder / "header.spice", folder / "cells.spice"


def power_up(corner, rise, ready, folder):
    """The core's nodes that are still settling at ready after the supplies start to rise over rise, all control
    lines low: {node: voltage}."""
    header, cells = corner_files(corner, folder)
    text = sampled.deck("power_up.sp", header, cells, folder, {"t_rise": rise, "t_ready": ready})
    spicerun.run(text, folder, "power_up")
    return slow_nodes(last_point(folder / "power_up.raw"), last_point(folder / "settled.raw"))


def first_burst(corner, voltages, folder):
    """Worst loss and phase error of the sampled bench with its bursts starting from voltages."""
    header, cells = corner_files(corner, folder)
    initial = [f".ic v({node})={value:.9g}" for node, value in sorted(voltages.items())]
    losses, errors, _ = sampled.measure(sampled.simulate(header, cells, folder / "sampled", initial))
    return sampled.worst(losses, errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="First burst after power-up against the sampled rows")
    parser.add_argument("--work", type=Path, default=ROOT / "build/power_up")
    parser.add_argument("--record", type=Path, default=RECORD)
    arguments = parser.parse_args(argv)
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip() or "unknown"

    def case(plan):
        corner, rise, ready = plan
        folder = arguments.work / f"{corner}_{rise:g}_{ready:g}"
        return first_burst(corner, power_up(corner, rise, ready, folder), folder)

    # two cases at a time, each with the sampled bench's four runs side by side
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(case, CASES))

    lines = ["# First burst after power-up", "",
             f"Written by `tools/power_up.py` (`make power-up`) on revision {revision}; do not edit. Each case "
             "ramps both supplies from 0 with every control line low and the LNA asleep (`benches/power_up.sp`), "
             "then runs the `sampled` "
             "bench with its bursts starting from the core's nodes that are still settling, held at their "
             "power-up level at the burst deck's time 0. The burst's `start` follows 25 ns later and its first "
             "state 65 ns later. Loss and phase error are the `sampled` bench's figures, against each state "
             "held from its own operating point; the rows allow 7 dB and 2 degrees.", "",
             "| Corner | Supply rise | From the rise to the burst deck's time 0 | Loss while sampled, dB "
             "| Worst phase error, deg | Both rows |",
             "| --- | --- | --- | --- | --- | --- |"]
    for (corner, rise, ready), (loss, error) in zip(CASES, results):
        met = loss <= LOSS_DB and abs(error) <= PHASE_DEG
        lines.append(f"| {corner} | {rise * 1e9:g} ns | {ready * 1e6:g} µs | {loss:.3f} | {error:+.2f} | "
                     f"{'met' if met else 'missed'} |")
    arguments.record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
