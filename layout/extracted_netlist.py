import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE[match[2]]


def parameters(words):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"not a parameter: {word!r}")
        values[name.lower()] = number(value)
    return values


def merge_fingers(lines):
    """Join MOS fingers that share gate, body, size and both diffusions into one device with ng fingers.

    Neighbouring fingers share a diffusion, so drain and source swap from one to the next. The merged
    device keeps the first finger's drain and source, and each takes the area and perimeter that the
    fingers have on that net."""
    groups = defaultdict(list)
    others = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[5] in MOS_MODELS:
            drain, gate, source, body, model = words[1:6]
            values = parameters(words[6:])
            key = (frozenset((drain, source)), gate, body, model, round(values["l"] * 1e9), round(values["w"] * 1e9))
            groups[key].append((drain, source, values))
        else:
            others.append(line)

    merged = []
    ordered = sorted(groups.items(), key=lambda item: sorted(item[0][0]) + list(item[0][1:4]))
    for index, ((_, gate, body, model, _, _), fingers) in enumerate(ordered):
        drain, source, first = fingers[0]
        area, perimeter = defaultdict(float), defaultdict(float)
        for finger_drain, finger_source, values in fingers:
            area[finger_drain] += values["ad"]
            perimeter[finger_drain] += values["pd"]
            area[finger_source] += values["as"]
            perimeter[finger_source] += values["ps"]
        width = sum(values["w"] for _, _, values in fingers)
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} w={width * 1e6:.6g}u l={first['l'] * 1e6:.6g}u"
                      f" ng={len(fingers)} m=1 as={area[source] * 1e12:.6g}p ad={area[drain] * 1e12:.6g}p"
                      f" ps={perimeter[source] * 1e6:.6g}u pd={perimeter[drain] * 1e6:.6g}u")
    return merged + others


def schematic_facts(text, cell):
    """The cell's .subckt line with its continuations, each bank's switch-side net, and the isolbox sizes."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} "))
    header = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        header.append(line)
    if cell == "phase_shifter":
        switch_sides = ["sn"]
    else:
        switch_sides = [line.split()[4] for line in lines if re.match(r"(?i)^xslice\d ", line)]
        if len(switch_sides) != 4:
            raise ValueError(f"the source of {cell} lacks its four slices")
    sizes = {}
    for line in lines:
        words = line.split()
        if len(words) == 7 and words[4] == "isolbox":
            sizes["crossover" if words[1] == "well" else "bank"] = " ".join(words[5:])
    if set(sizes) != {"crossover", "bank"}:
        raise ValueError("the source lacks an isolbox size")
    return header, switch_sides, sizes


def main():
    parser = argparse.ArgumentParser(description="Turn Magic's extraction of the core into the netlist that is simulated")
    parser.add_argument("cell", choices=["shifter_array", "phase_shifter"])
    parser.add_argument("magic", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    header, switch_sides, sizes = schematic_facts(arguments.schematic.read_text(), arguments.cell)
    # Magic marks capacitors to the substrate node with a trailing **FLOATING, which ngspice can't read
    body = [line.split("**")[0].rstrip() for line in arguments.magic.read_text().splitlines()
            if line.strip() and not line.startswith(("*", ".subckt", ".ends", ".end"))]
    if any(line.startswith("+") for line in body):
        raise ValueError("continued lines in Magic's netlist are not expected")
    devices = merge_fingers(body)

    # Magic leaves the body of each poly resistor as a floating piece, held by a few femtofarads. With no
    # DC path it stops the operating point at hot corners, so its capacitors are left out. A piece with
    # more than 10 fF would be an open wire rather than a resistor body, and fails.
    touched = {word for line in devices if not line.startswith("C") for word in line.split()[1:5]}
    floating = {line for line in devices if line.startswith("C") and not set(line.split()[1:3]) <= touched | {"0"}}
    pieces = defaultdict(float)
    for line in floating:
        for node in line.split()[1:3]:
            if node not in touched:
                pieces[node] += number(line.split()[3])
    if pieces and max(pieces.values()) > 10e-15:
        raise ValueError(f"a floating piece holds {max(pieces.values()) * 1e15:.3g} fF, more than a resistor body")
    devices = [line for line in devices if line not in floating]

    # Magic extracts no isolbox: one per crossover well, as labelled, and one per bank on its switch side
    wells = sorted({word for line in body for word in line.split()[1:5] if re.search(r"[./]well$", word)})
    if len(wells) != len(switch_sides):
        raise ValueError(f"expected {len(switch_sides)} crossover wells, found {wells}")
    isolboxes = [f"XDW{i} {net} {net} vss isolbox {sizes['crossover']}" for i, net in enumerate(wells)]
    isolboxes += [f"XDN{i} {net} {net} vss isolbox {sizes['bank']}" for i, net in enumerate(switch_sides)]

    text = [f"* {arguments.cell} extracted by Magic from its drawn layout, capacitance only, fingers joined and isolboxes"
            f" added; written by {Path(sys.argv[0]).name}", *header, *devices, *isolboxes, ".ends"]
    arguments.output.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
