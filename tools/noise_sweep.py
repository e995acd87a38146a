import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
CORNERS = ("tt", "ss_hot")
STATES = 8
START_GHZ, STOP_GHZ, POINTS = 10.0, 14.0, 21
CENTRE_GHZ = 12.0
NETLISTS = ROOT / "build/netlist"
CORE = ROOT / "build/pex/shifter_array.spice"
CSV_PATH = ROOT / "build/noise_sweep.csv"
WORK = ROOT / "build/noise_sweep"
COLUMNS = ["corner", "state", "frequency_ghz", "nf_db"]

# SWEEP CONTROL
# The circuit, sources and noise reference are those of the noise bench, which this block replaces so
# that each state is swept over the band and every point is printed.
CONTROL = f"""
.control
set num_threads=1
let state = 0
while state < {STATES}
  alterparam state = $&state
  reset
  op
  let circuit_temp = @rant1[temp]
  alter rant1 dtemp = 16.85 - circuit_temp
  alter rant2 dtemp = 16.85 - circuit_temp
  alter rant3 dtemp = 16.85 - circuit_temp
  alter rant4 dtemp = 16.85 - circuit_temp
  noise v(rfout) vant1 lin {POINTS} {START_GHZ:g}g {STOP_GHZ:g}g 1
  setplot noise1
  let source = onoise_rant1^2 + onoise_rant2^2 + onoise_rant3^2 + onoise_rant4^2
  let own = onoise_spectrum^2 - onoise_rload^2
  let nf = 10*log10(own/source)
  let point = 0
  while point < length(nf)
    let hertz = real(frequency[point])
    let value = real(nf[point])
    echo SWEEP $&state $&hertz $&value
    let point = point + 1
  end
  destroy all
  let state = state + 1
end
.endc
.end
"""


def deck(corner):
    bench = spicerun.bench_deck("noise.sp", corner, NETLISTS, core=CORE)
    circuit, found, _ = bench.partition("\n.control\n")
    if not found:
        raise ValueError("the noise bench has no control block to replace")
    title = f"Pewsteer cascade noise figure over {START_GHZ:g} to {STOP_GHZ:g} GHz at {corner}, sources at 290 K"
    return title + "\n" + circuit.split("\n", 1)[1] + CONTROL


def frequencies():
    step = (STOP_GHZ - START_GHZ) / (POINTS - 1)
    return [round(START_GHZ + step * index, 6) for index in range(POINTS)]


def add_point(found, state, ghz, value, source):
    if not (0 <= state < STATES and ghz in frequencies() and math.isfinite(value)):
        raise ValueError(f"bad record: {source!r}")
    if ghz in found.setdefault(state, {}):
        raise ValueError(f"repeated record: {source!r}")
    found[state][ghz] = value


def complete(found):
    for state in range(STATES):
        missing = [ghz for ghz in frequencies() if ghz not in found.get(state, {})]
        if missing:
            raise ValueError(f"state {state}: no noise figure at {missing[:3]} GHz")
    return found


def read_sweep(text):
    """{state: {frequency_ghz: nf_db}} from 'SWEEP state hertz nf' lines; every state at every point, once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "SWEEP":
            continue
        if len(words) != 4:
            raise ValueError(f"garbled line: {line!r}")
        add_point(found, int(words[1]), round(float(words[2]) / 1e9, 6), float(words[3]), line)
    return complete(found)


def write_csv(sweeps, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for corner, sweep in sweeps.items():
            for state in range(STATES):
                for ghz, value in sorted(sweep[state].items()):
                    writer.writerow([corner, state, f"{ghz:g}", f"{value:.4f}"])


def read_csv(path, corners=CORNERS):
    """{corner: {state: {frequency_ghz: nf_db}}}; a missing corner, state or point fails."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != COLUMNS:
            raise ValueError(f"{path}: columns are not {COLUMNS}")
        for row in reader:
            if len(row) != len(COLUMNS):
                raise ValueError(f"{path}: garbled row {row}")
            add_point(found.setdefault(row[0], {}), int(row[1]), round(float(row[2]), 6), float(row[3]), row)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ValueError(f"{path}: no sweep at {missing}")
    return {corner: complete(found[corner]) for corner in corners}


def worst_state(sweep):
    """The state of highest noise figure at the centre frequency, as the noise bench picks it."""
    return max(range(STATES), key=lambda state: sweep[state][CENTRE_GHZ])


def main():
    for needed in [CORE, *(NETLISTS / f"{name}.spice" for name in ("lna", "lna_bias"))]:
        if not needed.exists():
            raise SystemExit(f"noise_sweep: {needed} is missing, run make all first")
    sweeps = {}
    for corner in CORNERS:
        sweeps[corner] = read_sweep(spicerun.run(deck(corner), WORK / corner, "noise_sweep"))
        state = worst_state(sweeps[corner])
        print(f"{corner}: worst state {state}, nf {sweeps[corner][state][CENTRE_GHZ]:.4f} dB at {CENTRE_GHZ:g} GHz,"
              f" {min(sweeps[corner][state].values()):.2f} to {max(sweeps[corner][state].values()):.2f} dB"
              f" over {START_GHZ:g} to {STOP_GHZ:g} GHz")
    write_csv(sweeps, CSV_PATH)
    print(f"wrote {CSV_PATH.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
