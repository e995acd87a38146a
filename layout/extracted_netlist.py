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


def labelled(body, label):
    """Flattened nets named by a label, keyed by the path of the cell that holds it."""
    nets = {word for line in body for word in line.split()[1:5] if re.search(rf"[./]{label}$", word)}
    return {net[:-len(label) - 1]: net for net in nets}


def element(body, well):
    """Element number of a crossover well, from the antenna nets of the devices in it (ap and an: 1)."""
    numbers = set()
    for line in body:
        words = line.split()
        if len(words) >= 6 and words[5] in MOS_MODELS and words[4] == well:
            numbers |= {int(match[1] or 1) for word in (words[1], words[3]) if (match := re.fullmatch(r"a(\d?)[pn]", word))}
    if len(numbers) != 1:
        raise ValueError(f"the devices in {well} reach antennas {sorted(numbers)}, not one")
    return numbers.pop()


def slice_path(cell_path):
    return cell_path.rpartition("/")[0]


def isolbox_lines(body, switch_sides, sizes):
    """One isolbox per crossover well and one per bank, each with its NWell terminal on its own ring.

    A ring tied to a labelled net of the slice takes that net's name, so its label is missing and the
    script fails."""
    wells, crossover_rings, bank_rings = labelled(body, "well"), labelled(body, "xring"), labelled(body, "bring")
    count = len(switch_sides)
    if len(wells) != count:
        raise ValueError(f"expected {count} crossover wells, found {sorted(wells.values())}")
    if sorted(crossover_rings) != sorted(wells):
        raise ValueError(f"expected a crossover ring beside each well, found {sorted(crossover_rings.values())}")
    if sorted(map(slice_path, bank_rings)) != sorted(map(slice_path, wells)):
        raise ValueError(f"expected a bank ring in each slice, found {sorted(bank_rings.values())}")
    lines = []
    slices = {}
    for index, (path, well) in enumerate(sorted(wells.items())):
        lines.append(f"XDW{index} {well} {crossover_rings[path]} vss isolbox {sizes['crossover']}")
        slices[element(body, well)] = slice_path(path)
    if sorted(slices) != list(range(1, count + 1)):
        raise ValueError(f"the crossover wells belong to elements {sorted(slices)}")
    ring_of = {slice_path(path): ring for path, ring in bank_rings.items()}
    for index, side in enumerate(switch_sides):
        lines.append(f"XDN{index} {side} {ring_of[slices[index + 1]]} vss isolbox {sizes['bank']}")
    return lines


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

    # Magic extracts no isolbox: one per crossover well and one per bank, each on its slice's ring
    isolboxes = isolbox_lines(body, switch_sides, sizes)

    text = [f"* {arguments.cell} extracted by Magic from its drawn layout, capacitance only, fingers joined and isolboxes"
            f" added; written by {Path(sys.argv[0]).name}", *header, *devices, *isolboxes, ".ends"]
    arguments.output.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
