import argparse
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import beam  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402
from burst import EDGE_GUARD, F_RF, MeasurementError, check_windows, find_windows, read_record, tone  # noqa: E402

STATES = 8
ELEMENTS = 4
SOURCE_OHMS = 50.0
AVAILABLE_W = ELEMENTS / (8 * SOURCE_OHMS)  # four AC sources of 1 V open circuit
PIECE = 12 / F_RF  # 1 ns, twelve periods of each sample window at a time
SETTLED_WINDOW = (2e-9, 3e-9)  # the settled runs ring up within 1.5 ns
WORKERS = 4
SEQUENCER = ROOT / "build/rtl/beam_sequencer_cosim.vvp"
BURST_COLUMNS = ("time", "rfout", "emf", "sample", "beam0", "beam1", "beam2", "vdd", "stack")


# DECKS
def inline(path, seen):
    """The file's lines with the project's includes read in once each and $ROOT set."""
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        included = (Path(path).parent / match[1]).resolve()
        if included not in seen:
            seen.add(included)
            lines += inline(included, seen)
    return lines


def deck(bench, header, netlist, folder, params, extra=()):
    """A deck of benches/ with params set, after the corner's models and cells, which it must not redefine."""
    title, *body = inline(ROOT / "benches" / bench, set())
    body = [line for line in body if line.strip().lower() != ".end"]
    # the last .param wins, so the corner's own come again after the deck's defaults
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    settings = [f".param {name}={value}" for name, value in params.items()]
    text = "\n".join([title, f".include {header}", f".include {spicerun.STDCELLS}", f".include {netlist}", *body,
                      *corner, *settings, *extra, ".end"]) + "\n"

    # ngspice lowers the case of a path in sim_args, so Icarus reads the sequencer through a link in the run folder
    folder.mkdir(parents=True, exist_ok=True)
    if str(SEQUENCER) in text:
        link = folder / "sequencer.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(SEQUENCER)
    return text.replace(f'"{SEQUENCER}"', '"./sequencer.vvp"')


def simulate(header, netlist, work, initial=()):
    """Each element's burst and settled runs, side by side; returns {(kind, element): run folder}.

    initial holds .ic lines from which the bursts start, such as the state that the supplies reached after
    power-up (tools/power_up.py)."""
    if not SEQUENCER.exists():
        raise MeasurementError(f"{SEQUENCER} is missing (make rtl)")
    jobs = [(kind, element) for kind in ("burst", "settled") for element in range(1, ELEMENTS + 1)]

    def run(job):
        kind, element = job
        folder = work / f"{kind}{element}"
        text = deck(f"sampled_{kind}.sp", header, netlist, folder, {"element": element},
                    initial if kind == "burst" else ())
        spicerun.run(text, folder, "run")
        return job, folder

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(run, jobs))


# MEASUREMENT
def pieces(start, end):
    """Consecutive 1 ns pieces of a sample window, inside its edge guards."""
    first, last = start + EDGE_GUARD, end - EDGE_GUARD
    count = int(math.floor((last - first) / PIECE + 1e-9))
    if count < 1:
        raise MeasurementError(f"the sample window at {start * 1e9:.3f} ns is shorter than {PIECE * 1e9:.1f} ns")
    return [(first + n * PIECE, first + (n + 1) * PIECE) for n in range(count)]


def transfer(record, start, end):
    """Complex transfer from the driven antenna's open-circuit voltage to rfout over [start, end]."""
    source = tone(record["time"], record["emf"], start, end)
    if not abs(source) > 0:
        raise MeasurementError(f"no 12 GHz source between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return tone(record["time"], record["rfout"], start, end) / source


def burst_transfers(record):
    """{state: [transfer in each 1 ns piece of its sample window]} and the stack's level at each window start."""
    level = 0.5 * float(np.median(record["vdd"]))
    bits = [record[f"beam{bit}"] for bit in range(3)]
    windows = find_windows(record["time"], record["sample"], bits, level)
    check_windows(windows)
    transfers, stack = {}, {}
    for start, end, state in windows:
        transfers[state] = [transfer(record, a, b) for a, b in pieces(start, end)]
        stack[state] = float(np.interp(start, record["time"], record["stack"]))
    return transfers, stack


def read_ac(path):
    """{state: (LNA-input voltage, current)} from the settled run's SETTLED lines, each state once."""
    try:
        found = {key[0]: (complex(values[0], values[1]), complex(values[2], values[3]))
                 for key, values in beam.read_records(path, "SETTLED", 1, 4).items()}
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if sorted(found) != list(range(STATES)):
        raise MeasurementError(f"{path} holds AC results for states {sorted(found)}")
    return found


def figures(burst, settled, ac):
    """Loss (dB) per state and piece, and each element's phase error (deg) per state and piece.

    burst[k][state] lists element k's transfer in each piece of the state's sample window, settled[k][state]
    is its transfer held in that state, and ac[k][state] its (voltage, current) at the LNA input in AC. The
    elements add at the state's own angle: the settled AC loss, less the drop of the burst's sum against
    the settled sum, both taken from transients at the same step.
    """
    losses, errors = {}, {element: {} for element in burst}
    for state in range(STATES):
        lag = np.exp(-1j * np.radians(phase.state_psi(state)) * np.arange(ELEMENTS))
        voltage = sum(ac[element][state][0] * lag[element - 1] for element in ac)
        current = sum(ac[element][state][1] * lag[element - 1] for element in ac)
        power = 0.5 * (voltage * current.conjugate()).real
        if not power > 0:
            raise MeasurementError(f"state {state}: no power reaches the LNA input in AC")
        settled_loss = -10 * math.log10(power / AVAILABLE_W)
        counts = {len(burst[element][state]) for element in burst}
        if len(counts) != 1:
            raise MeasurementError(f"state {state}: the elements' sample windows hold {sorted(counts)} pieces")
        held = sum(settled[element][state] * lag[element - 1] for element in settled)
        losses[state] = []
        for piece in range(counts.pop()):
            moving = sum(burst[element][state][piece] * lag[element - 1] for element in burst)
            losses[state].append(settled_loss + 20 * math.log10(abs(held) / abs(moving)))
        for element in burst:
            errors[element][state] = [float(phase.wrap(np.degrees(np.angle(value / settled[element][state]))))
                                      for value in burst[element][state]]
    return losses, errors


def worst(losses, errors):
    """The greatest loss, and the phase error of the greatest size with its sign."""
    loss = max(max(values) for values in losses.values())
    error = max((value for states in errors.values() for values in states.values() for value in values), key=abs)
    return loss, error


def measure(runs):
    """Figures from {(kind, element): run folder} of simulate()."""
    burst, settled, ac, stack = {}, {}, {}, {}
    for element in range(1, ELEMENTS + 1):
        burst[element], stack[element] = burst_transfers(read_record(runs["burst", element] / "sampled.txt",
                                                                     BURST_COLUMNS))
        folder = runs["settled", element]
        ac[element] = read_ac(folder / "run.log")
        settled[element] = {}
        for state in range(STATES):
            record = read_record(folder / f"settled{state}.txt", ("time", "rfout", "emf"))
            settled[element][state] = transfer(record, *SETTLED_WINDOW)
    return figures(burst, settled, ac) + (stack[1],)


def report(losses, errors, stack):
    for state in range(STATES):
        extreme = [max(errors[element][state], key=abs) for element in sorted(errors)]
        print(f"state {state}: stack at {stack[state] * 1e3:+.1f} mV when sample rises, loss {max(losses[state]):.3f} dB"
              f" at worst ({losses[state][-1]:.3f} dB at the window's end), element phase errors "
              + " ".join(f"{value:+.2f}" for value in extreme) + " deg at worst")
    loss, error = worst(losses, errors)
    print(f"loss_db = {loss:.4f}")
    print(f"phase_error_deg = {abs(error):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Passive loss and element phases while sample is high, in a burst "
                                     "from the reset words, against each state held")
    parser.parse_args(argv)
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "sampled"
    if work.exists():
        shutil.rmtree(work)
    try:
        report(*measure(simulate(header, netlist, work)))
    except (MeasurementError, RuntimeError) as error:
        print(f"error: sampled: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
