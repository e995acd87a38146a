import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402
from beam_table import read_table  # noqa: E402

STATES = 8
ELEMENTS = 4
BITS = 5
FREQUENCY = 12e9
SOURCE_OHMS = 50.0
AVAILABLE_W = 4 / (8 * SOURCE_OHMS)  # four sources of 1 V open circuit
MODEL_SOURCES = ["complex_math.sv", "parameter_files.sv", "element.sv", "stack.sv", "lna_two_port.sv",
                 "pewsteer_model.sv"]

# Core ports in the order of its subcircuit, and each slice's (ap, an, sp, sn) among them
CORE_PORTS = ["a1p", "a1n", "a2p", "a2n", "a3p", "a3n", "a4p", "a4n", "top", "A", "B", "C", "bottom"]
TOP, NODE_A, NODE_B, NODE_C, BOTTOM = range(8, 13)
SLICE_PORTS = [(0, 1, NODE_A, TOP), (2, 3, NODE_A, NODE_B), (4, 5, NODE_C, NODE_B), (6, 7, NODE_C, BOTTOM)]
# A, B and C each join two slices of the same orientation, so each slice takes half of that node's own admittance.
SHARED_NODES = (NODE_A, NODE_B, NODE_C)
# shunt inductors 1 to 4 across each slice's (sp, sn), then the summing wires top and bottom
SUMMING_BRANCHES = [(1, 0), (1, 2), (3, 2), (3, 4), (0, 5), (4, 6)]


def state_angle(state):
    """Arrival angle in degrees of state 0 to 7, evenly spaced in sin(theta) over +-45 degrees."""
    return math.degrees(math.asin((2 * state - 7) / 7 * math.sin(math.radians(45))))


def gain_db(output_voltage):
    """Cascade gain from the output voltage across 50 ohm, against four 1 V open-circuit sources."""
    return 10 * math.log10(abs(output_voltage) ** 2 / (2 * 50.0) / AVAILABLE_W)


# BLOCK SIMULATIONS

def deck_head(title, header, netlist=None):
    lines = [f"* {title}", f".include {header}", f".include {spicerun.STDCELLS}"]
    if netlist:
        lines.append(f".include {netlist}")
    return lines


def sweep_line(frequencies):
    if len(frequencies) == 1:
        return f"ac lin 1 {frequencies[0]:g} {frequencies[0]:g}"
    step = (frequencies[-1] - frequencies[0]) / (len(frequencies) - 1)
    if not np.allclose(np.diff(frequencies), step):
        raise ValueError("frequencies must be evenly spaced")
    return f"ac lin {len(frequencies)} {frequencies[0]:g} {frequencies[-1]:g}"


def echo_column(label, j, size, source):
    """Control lines printing 'label i j re... im...' for each port i, with port j driven: current into i."""
    lines = []
    for i in range(size):
        lines += [f"let yr = -real({source(i)}#branch)", f"let yi = -imag({source(i)}#branch)",
                  f"echo {label} {i} {j} $&yr $&yi"]
    return lines


def echo_matrix(label, size, sources):
    """echo_column for every driven port j, where sources(j, i) names port i's source in copy j."""
    return [line for j in range(size) for line in echo_column(label, j, size, lambda i: sources(j, i))]


def read_matrices(text, label, size, keys, points):
    """{key: array[points, size, size]} from lines 'label key... i j re*points im*points'."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        if len(words) != 1 + keys + 2 + 2 * points:
            raise ValueError(f"garbled line: {line[:80]!r}")
        key = tuple(int(word) for word in words[1:1 + keys])
        i, j = int(words[1 + keys]), int(words[2 + keys])
        values = np.array([float(word) for word in words[3 + keys:]])
        matrix = found.setdefault(key, np.full((points, size, size), np.nan, complex))
        matrix[:, i, j] = values[:points] + 1j * values[points:]
    for key, matrix in found.items():
        if not np.all(np.isfinite(matrix)):
            raise ValueError(f"{label} {key}: an entry is missing or not a number")
    return found


def port_copies(prefix, size, instance):
    """One copy of a block per driven port, with a 0 V source on every port and 1 V AC on the driven one."""
    lines = []
    for j in range(size):
        nodes = [f"{prefix}{j}_{i}" for i in range(size)]
        lines.append(instance(j, nodes))
        lines += [f"V{prefix}{j}_{i} {node} 0 dc 0 ac {1 if i == j else 0}" for i, node in enumerate(nodes)]
    return lines


def block_admittance(name, subckt, size, includes, header, frequencies, folder, vss=True):
    """Y of a passive block at its ports, with its vss, where it has one, at ground."""
    body = deck_head(f"{name} admittance", header) + includes
    ground = " 0" if vss else ""
    body += port_copies("q", size, lambda j, nodes: f"X{name}{j} {' '.join(nodes)}{ground} {subckt}")
    body += [".control", "set num_threads=1", sweep_line(frequencies),
             *echo_matrix("Y", size, lambda j, i: f"vq{j}_{i}"), ".endc", ".end"]
    text = spicerun.run("\n".join(body) + "\n", folder, name)
    return read_matrices(text, "Y", size, 0, len(frequencies))[()]


def core_admittances(settings, header, netlist, frequencies, folder):
    """{(flip, code): Y[f, 13, 13]} of the core with every slice at that crossover state and code.

    One copy of the core behind one kit buffer for each control line, as the top has; each column of Y is
    an AC run with that port driven and the others held at 0 V."""
    body = deck_head("core admittance, every slice at one crossover state and code", header, netlist)
    body += ["Vvdd vdd 0 dc {vdd}", "Vflip flip_in 0 dc 0", *(f"Vcode{b} code{b}_in 0 dc 0" for b in range(BITS))]
    for element in range(1, ELEMENTS + 1):
        body.append(f"Xbuf_flip{element} flip{element} flip_in vdd 0 sg13g2_buf_4")
        body.append(f"Xinv_flip{element} flip_b{element} flip{element} vdd 0 sg13g2_inv_4")
        body += [f"Xbuf_code{element}_{b} code{element}_{b} code{b}_in vdd 0 sg13g2_buf_4" for b in range(BITS)]
    controls = [f"flip{e}" for e in range(1, 5)] + [f"flip_b{e}" for e in range(1, 5)]
    controls += [f"code{e}_{b}" for e in range(1, 5) for b in range(BITS)]
    ports = len(CORE_PORTS)
    body.append(f"Xcore {' '.join(f'p{i}' for i in range(ports))} {' '.join(controls)} vdd 0 shifter_array")
    body += [f"Vp{i} p{i} 0 dc 0 ac 0" for i in range(ports)]
    level = float(os.environ["SIGNOFF_VDD"])
    # Only the port currents are kept, since every vector lookup of the echo lines searches the whole plot.
    control = [".control", "set num_threads=1", "save " + " ".join(f"vp{i}#branch" for i in range(ports))]
    for flip, code in settings:
        control.append(f"alter vflip dc={level * flip}")
        control += [f"alter vcode{b} dc={level * ((code >> b) & 1)}" for b in range(BITS)]
        for j in range(ports):
            control.append(f"alter @vp{j}[acmag]=1")
            control.append(sweep_line(frequencies))
            control += echo_column(f"Y {flip} {code}", j, ports, lambda i: f"vp{i}")
            control += [f"alter @vp{j}[acmag]=0", "destroy all"]
    control += [".endc", ".end"]
    text = spicerun.run("\n".join(body + control) + "\n", folder, "core")
    found = read_matrices(text, "Y", ports, 2, len(frequencies))
    if set(found) != set(settings):
        raise ValueError(f"core run gave {len(found)} of {len(settings)} settings")
    return found


def slice_admittances(core):
    """Each slice's Y[f, 4, 4] at (ap, an, sp, sn), cut from the core's Y with all slices alike, and the
    largest core entry that no slice holds (coupling between slices, which the model leaves out)."""
    slices = []
    for ports in SLICE_PORTS:
        cut = core[:, ports][:, :, ports].copy()
        for k, node in enumerate(ports):
            if node in SHARED_NODES:
                cut[:, k, k] = core[:, node, node] / 2
        slices.append(cut)
    rebuilt = np.zeros_like(core)
    for ports, cut in zip(SLICE_PORTS, slices):
        rebuilt[:, np.ix_(ports, ports)[0], np.ix_(ports, ports)[1]] += cut
    return slices, float(np.max(np.abs(core - rebuilt)))


def lna_two_port(header, netlist, frequencies, folder):
    """Y[f, 2, 2] of the LNA at (in, out) with its bias cell on; both ports sit at 0 V DC behind their capacitors."""
    body = deck_head("LNA two-port", header, netlist)
    body += ["Vvcc vcc 0 dc {vcc}", "Ven en 0 dc {vdd}"]
    body += port_copies("l", 2, lambda j, nodes: f"Xlna{j} {nodes[0]} {nodes[1]} vcc 0 bias{j} cascode{j} lna\n"
                                                 f"Xbias{j} en vcc 0 bias{j} cascode{j} lna_bias")
    body += [".control", "set num_threads=1", sweep_line(frequencies),
             *echo_matrix("Y", 2, lambda j, i: f"vl{j}_{i}"), ".endc", ".end"]
    text = spicerun.run("\n".join(body) + "\n", folder, "lna")
    return read_matrices(text, "Y", 2, 0, len(frequencies))[()]


def summing_branches(y):
    """Admittance of each shunt inductor and summing wire from the network's Y, and what it holds to ground."""
    branches = np.stack([-y[:, a, b] for a, b in SUMMING_BRANCHES], axis=1)
    to_ground = np.abs(y.sum(axis=2)).max()
    return branches, float(to_ground)


# MODEL PARAMETERS

def write_parameters(folder, frequencies, feed, slices_by_setting, summing, balun, lna):
    """Text files that the SystemVerilog model reads: counts, then real and imaginary parts line by line."""
    folder.mkdir(parents=True, exist_ok=True)

    def pairs(values):
        return "".join(f"{value.real:.9e} {value.imag:.9e}\n" for value in np.ravel(values))

    count = f"{len(frequencies)}\n"
    (folder / "frequencies.txt").write_text(count + "".join(f"{f:.6e}\n" for f in frequencies))
    (folder / "feed.txt").write_text(count + pairs(feed))
    (folder / "summing.txt").write_text(count + pairs(summing))
    (folder / "balun.txt").write_text(count + pairs(balun))
    (folder / "lna.txt").write_text(count + pairs(lna))
    for index in range(ELEMENTS):
        text = f"{len(slices_by_setting)}\n"
        for (flip, code), slices in sorted(slices_by_setting.items()):
            text += f"{flip} {code}\n" + pairs(slices[index])
        (folder / f"slice{index + 1}.txt").write_text(text)


# MODEL RUN

def run_model(parameters, points, folder):
    """Model gain in dB at each (state, angle in degrees, frequency in Hz), from Icarus."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "points.txt").write_text(f"{len(points)}\n" + "".join(f"{s} {a:.6f} {f:.6e}\n" for s, a, f in points))
    sources = [str(ROOT / "model" / name) for name in MODEL_SOURCES] + [str(ROOT / "benches/model_points.sv")]
    simulation = folder / "model_points.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "model_points",
                               f"-Pmodel_points.FOLDER=\"{parameters}\"", "-o", str(simulation), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed: {compiled.stderr[-2000:]}")
    done = subprocess.run(["vvp", "-n", str(simulation), f"+points={folder / 'points.txt'}"],
                          capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(f"model run failed: {(done.stdout + done.stderr)[-2000:]}")
    return read_gains(done.stdout, len(points))


def read_gains(text, count):
    """Gains from lines 'GAIN index value'; each point exactly once and finite."""
    gains = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "GAIN":
            continue
        if len(words) != 3:
            raise ValueError(f"garbled line: {line!r}")
        index, value = int(words[1]), float(words[2])
        if index in gains or not math.isfinite(value):
            raise ValueError(f"bad or repeated line: {line!r}")
        gains[index] = value
    if sorted(gains) != list(range(count)):
        raise ValueError(f"model gave {len(gains)} of {count} points")
    return np.array([gains[index] for index in range(count)])


# FULL CHAIN

def chain_gains(header, netlist, folder):
    """Cascade gain of the eight table states from the transistor-level top at 12 GHz."""
    deck = [f"* full chain at the table states", f".include {header}", f".include {spicerun.STDCELLS}",
            # ngspice keeps the first definition of a subcircuit, so the corner's core and leaves come first
            f".include {netlist}"]
    bench = (ROOT / "benches/cascade.sp").read_text().split("\n", 1)[1]
    bench = re.sub(r"(?m)^\.include (\S+)", lambda m: f".include {(ROOT / 'benches' / m[1]).resolve()}", bench)
    text = spicerun.run("\n".join(deck) + "\n" + bench, folder, "chain")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "CASCADE":
            found[int(words[1])] = float(words[2])
    if sorted(found) != list(range(STATES)):
        raise ValueError(f"full chain gave {len(found)} of {STATES} states")
    return np.array([found[state] for state in range(STATES)])


# BENCH

def build_parameters(header, netlist, frequencies, work):
    settings = sorted({(flip, code) for flips, codes in read_table() for flip, code in zip(flips, codes)})
    core = core_admittances(settings, header, netlist, frequencies, work / "core")
    slices_by_setting = {}
    coupling = 0.0
    for setting, y in core.items():
        slices, left_out = slice_admittances(y)
        slices_by_setting[setting] = slices
        coupling = max(coupling, left_out)
    feed = block_admittance("feed", "feed_line", 4, [f".include {ROOT / 'spice/feed_line.spice'}"], header,
                            frequencies, work / "feed")
    summing_y = block_admittance("summing", "summing_network", 7, [f".include {ROOT / 'spice/summing_network.spice'}"],
                                 header, frequencies, work / "summing", vss=False)
    summing, to_ground = summing_branches(summing_y)
    balun = block_admittance("balun", "balun", 3, [f".include {ROOT / 'spice/balun.spice'}"], header, frequencies,
                             work / "balun")
    lna = lna_two_port(header, netlist, frequencies, work / "lna")
    print(f"{len(settings)} crossover states and codes of the table simulated on the core")
    print(f"core coupling between slices left out of the model: {coupling * 1e3:.3f} mS at most")
    print(f"summing network admittance to ground left out: {to_ground * 1e3:.2e} mS")
    write_parameters(work / "parameters", frequencies, feed, slices_by_setting, summing, balun, lna)
    return work / "parameters"


def main():
    parser = argparse.ArgumentParser(description="Real-number model against the transistors at this corner")
    parser.add_argument("--parameters", type=Path, help="only write this corner's block parameters at 12 GHz here")
    parser.add_argument("--sweep", type=Path, help="write the model's gain over angle at 12 GHz and over frequency at"
                        " each state's own angle to this CSV, and skip the comparison")
    parser.add_argument("--start", type=float, default=10e9)
    parser.add_argument("--stop", type=float, default=14e9)
    parser.add_argument("--points", type=int, default=17)
    parser.add_argument("--angle-step", type=float, default=0.5)
    arguments = parser.parse_args()

    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    work = Path(os.environ.get("SIGNOFF_DIR", ".")) / "model"
    if work.exists():
        shutil.rmtree(work)

    if arguments.parameters:
        built = build_parameters(header, netlist, [FREQUENCY], work)
        shutil.copytree(built, arguments.parameters, dirs_exist_ok=True)
        return

    if arguments.sweep:
        frequencies = np.linspace(arguments.start, arguments.stop, arguments.points)
        if not np.any(np.abs(frequencies - FREQUENCY) < 1e3):
            raise SystemExit("the sweep's frequencies must include 12 GHz")
        parameters = build_parameters(header, netlist, list(frequencies), work)
        # every state over angle at 12 GHz, and over frequency at its own angle
        angles = np.arange(-90, 90 + arguments.angle_step / 2, arguments.angle_step)
        points = [(s, a, FREQUENCY) for s in range(STATES) for a in angles]
        kinds = ["angle"] * len(points)
        points += [(s, state_angle(s), f) for s in range(STATES) for f in frequencies]
        kinds += ["frequency"] * (len(points) - len(kinds))
        gains = run_model(parameters, points, work / "run")
        arguments.sweep.parent.mkdir(parents=True, exist_ok=True)
        with open(arguments.sweep, "w") as out:
            out.write("sweep,state,angle_deg,frequency_hz,gain_db\n")
            out.writelines(f"{k},{s},{a:.4f},{f:.6e},{g:.4f}\n" for k, (s, a, f), g in zip(kinds, points, gains))
        return

    parameters = build_parameters(header, netlist, [FREQUENCY], work)
    points = [(state, state_angle(state), FREQUENCY) for state in range(STATES)]
    model = run_model(parameters, points, work / "run")
    chain = chain_gains(header, netlist, work / "chain")
    for state in range(STATES):
        print(f"state {state} at {state_angle(state):+.1f} deg: model {model[state]:.3f} dB, "
              f"transistors {chain[state]:.3f} dB, difference {model[state] - chain[state]:+.3f} dB")
    print(f"gain_db = {model.min():.4f}")
    print(f"gain_error_db = {np.max(np.abs(model - chain)):.4f}")


if __name__ == "__main__":
    main()
