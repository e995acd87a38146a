import argparse
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS_FILE = ROOT / "benches/crossed/corners.toml"
RECORD = ROOT / "doc/crossed_corners.md"

# Each block's shortest bench, in the configuration that holds it
BENCHES = [
    ("crossover_switch", "pewsteer", "crossover_ron"),
    ("capacitor_bank", "pewsteer", "bank_admittance"),
    ("shifter_array", "shifter_array", "core"),
    ("shifter_array", "shifter_array", "core_caps"),
    ("lna", "pewsteer", "stability"),
    ("lna, lna_bias", "pewsteer", "hbt_voltage"),
    ("lna_bias (start-up)", "pewsteer", "wake"),
    ("pewsteer top", "pewsteer", "gate_levels"),
    ("pewsteer top", "pewsteer", "cascade"),
]
# Figures of the bank, which has no row of its own
BANK_FIGURES = ("range_ms", "lsb_ms", "bank_ratio", "q_min")
ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) (\S*) ?\((at (?:most|least) \S+)\) at (\S+)$")


def corners():
    return [corner["name"] for corner in tomllib.loads(CORNERS_FILE.read_text())["corner"]]


def parse(text, bench, corner):
    """[(row, value, unit, limit, met)] from signoff sim's row lines; a run with neither rows nor figures fails."""
    rows = []
    for line in text.splitlines():
        found = ROW.match(line.strip())
        if found and found[6] == corner:
            rows.append((found[1], float(found[3]), found[4], found[5], found[2] == "met"))
        elif line.startswith("row ") and "not measured" in line:
            raise RuntimeError(f"{bench} at {corner}: {line.strip()}")
    return rows


def bank_figures(log):
    """Range, LSB, on/off ratio and least on-state Q of the bank leaf from its post script's log."""
    values = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    missing = [name for name in BANK_FIGURES if name not in values]
    if missing:
        raise RuntimeError(f"bank_admittance: {missing} not in {log}")
    return {name: float(values[name]) for name in BANK_FIGURES}


def run_bench(config, bench):
    """signoff sim of one bench at each crossed corner in turn, since runs of one bench cannot overlap."""
    results = {}
    path = ROOT / f"benches/crossed/{config}.toml"
    for corner in corners():
        done = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), bench, "--corner", corner],
                              cwd=ROOT, capture_output=True, text=True)
        text = done.stdout + done.stderr
        if bench == "bank_admittance":
            results[corner] = bank_figures(
                ROOT / f"build/signoff/crossed_pewsteer.sim.bank_admittance/spec/bank_admittance/{corner}/post.log")
        else:
            rows = parse(text, bench, corner)
            if not rows:
                raise RuntimeError(f"{bench} at {corner} printed no row:\n{text[-1500:]}")
            results[corner] = rows
    return results


def write_record(results):
    lines = ["# Crossed corners", "",
             "Written by `make crossed-corners` (tools/crossed_corners.py): each block's shortest bench, once, at",
             "crossings of the specification's ranges that the locked corners leave out (`benches/crossed/`),",
             "outside CI, with the sign-off configuration's rows. The full-chain benches simulate the extracted",
             "core with the schematic LNA.", "",
             "| Corner | MOS | vdd, vcc | Temperature | Resistors, MIM, HBT |", "| --- | --- | --- | --- | --- |"]
    for corner in tomllib.loads(CORNERS_FILE.read_text())["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V, {corner['params']['vcc']} V |"
                     f" {corner['temp']} °C | {corner['res']} |")
    lines += ["", "| Block | Bench | Corner | Row | Value | Limit | Result |", "| --- | --- | --- | --- | --- | --- | --- |"]
    misses = 0
    for (block, _, bench), by_corner in zip(BENCHES, results):
        for corner, found in by_corner.items():
            if bench == "bank_admittance":
                lines.append(f"| {block} | {bench} | {corner} | (figures) | range ±{found['range_ms']:.1f} mS, LSB"
                             f" {found['lsb_ms']:.2f} mS, on/off {found['bank_ratio']:.2f}, least Q {found['q_min']:.1f}"
                             " | | recorded |")
                continue
            for row, value, unit, limit, met in found:
                misses += not met
                lines.append(f"| {block} | {bench} | {corner} | {row} | {value:.4g} {unit} | {limit} |"
                             f" {'met' if met else 'missed'} |")
    RECORD.write_text("\n".join(lines) + "\n")
    return misses


def main():
    argparse.ArgumentParser(description="Each block's shortest bench at the crossed corners").parse_args()
    with ThreadPoolExecutor(max_workers=len(BENCHES)) as pool:
        futures = [pool.submit(run_bench, config, bench) for _, config, bench in BENCHES]
        results = [future.result() for future in futures]
    misses = write_record(results)
    print(f"{RECORD.relative_to(ROOT)} written; {misses} rows missed")


if __name__ == "__main__":
    main()
