import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from wiring import spice_value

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
    """The slice instance that holds a flattened net: the first cell on its path."""
    return cell_path.partition("/")[0]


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


def start_lines(isolboxes, ports):
    """How ngspice is to find the operating point of a netlist with the kit's isolboxes.

    Plain Newton can stop at a false point there: from zero volts the core at ss_hot settled with its
    rings at 5.7 and 10.3 V, and from the rings at vdd one mismatch sample settled with two bank rings at
    9.7 V (doc/failures.md). Gmin stepping found the point with every ring at vdd in both, so plain
    Newton is skipped (noopiter, an option for the whole deck). Each ring starts at vdd and each well
    that is not a port at 0 V, as their ties set them, which shortened the stepping of the core_caps deck
    at ss_hot from 133 iterations to 34. A start only seeds the iterations: the point found is the circuit's own."""
    starts = {}
    for line in isolboxes:
        well, ring = line.split()[1:3]
        starts[ring] = "{vdd}"
        starts.setdefault(well, "0")
    return [".options noopiter"] + [f".nodeset v({node})={value}" for node, value in sorted(starts.items())
                                    if node not in ports]


def read_wiring(path):
    return read_wiring_text(path.read_text())


CROSS_PATHS = [(drain, source, side) for drain in ("sp", "sn") for source in ("ap", "an") for side in ("antenna", "bar")]
BRANCHES = [f"bank{bit}" for bit in range(5)] + [f"cross_{net}" for net in ("ap", "an", "sp", "sn")]


def read_wiring_text(text):
    """The layout script's wiring of one slice.

    Paths: {(kind, first, second, side): (typical, high, low) ohm}, with ("shared", side, None, None) for the bank's
    conductors that every bit shares; ("L", branch, None, None): henry of each branch's loop; ("K", first, second,
    None): coupling of two branches."""
    wiring = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        count = 1
        if words[0] == "cross" and len(words) == 7:
            key = ("cross", words[1], words[2], words[3])
            count = 3
        elif words[0] == "bank" and len(words) == 6:
            key = ("bank", int(words[1]), words[2], None)
            count = 3
        elif words[0] == "shared" and len(words) == 5:
            key = ("shared", words[1], None, None)
            count = 3
        elif words[0] == "inductance" and len(words) == 3:
            key = ("L", words[1], None, None)
        elif words[0] == "coupling" and len(words) == 4:
            key = ("K",) + tuple(sorted(words[1:3])) + (None,)
        else:
            raise ValueError(f"not a wiring line: {line!r}")
        try:
            values = tuple(float(word) for word in words[-count:])
        except ValueError:
            raise ValueError(f"not a wiring line: {line!r}") from None
        if key in wiring:
            raise ValueError(f"repeated wiring line: {line!r}")
        if key[0] == "K":
            if key[1] == key[2] or key[1] not in BRANCHES or key[2] not in BRANCHES or not -1 < values[0] < 1:
                raise ValueError(f"not a coupling of two branches: {line!r}")
            wiring[key] = values[0]
            continue
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"wiring value not a positive number: {line!r}")
        wiring[key] = values if count == 3 else values[0]
    expected = {("cross", drain, source, side) for drain, source, side in CROSS_PATHS}
    expected |= {("bank", bit, side, None) for bit in range(5) for side in ("plate", "drain", "source")}
    expected |= {("L", branch, None, None) for branch in BRANCHES}
    found = {key for key in wiring if key[0] not in ("K", "shared")}
    shared = {key[1] for key in wiring if key[0] == "shared"}
    if found != expected or not shared <= {"sp", "sn"}:
        raise ValueError(f"wiring lines missing: {sorted(expected - found)[:4]}, "
                         f"unexpected: {sorted(found - expected)[:4]} {sorted(shared - {'sp', 'sn'})}")
    return wiring


def slice_ports(text, cell):
    """Each slice's nets: {slice: {"ap": net, "an": net, "sp": net, "sn": net, "codes": [net of bit 0..4]}}."""
    if cell == "phase_shifter":
        return {0: {"ap": "ap", "an": "an", "sp": "sp", "sn": "sn", "codes": [f"code{bit}" for bit in range(5)]}}
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if re.match(r"(?i)^xslice\d$", words[0] if words else ""):
            ap, an, sp, sn = words[1:5]
            ports[int(words[0][-1])] = {"ap": ap, "an": an, "sp": sp, "sn": sn, "codes": words[7:12]}
    return ports


def inductor_value(henry):
    """An estimated wiring inductance, scaled by the deck's wire_l_scale for the sensitivity runs."""
    return f"{{wire_l_scale*{henry:.6g}}}"


def insert_wiring(devices, ports, wiring):
    """Put each path's resistor between its device terminal, or its capacitors' top plates, and the net, with the
    loop inductance of each branch and the couplings of each slice's branches.

    A bank's shared conductors carry the current of every bit that is on, so the bits' own paths meet at an inner
    node of the slice, and one resistor per side joins it to the port. A bit's inductance is the loop of its own
    current from the port, so the couplings carry what the bits share. The crossover's two devices on each net
    share their plate and strap, so their paths meet at an inner node and one inductor per net joins it to the
    net."""
    code_of = {net: (number, bit) for number, nets in ports.items() for bit, net in enumerate(nets["codes"])}
    feeds = {}
    for line in devices:
        words = line.split()
        if len(words) >= 5 and words[4] == "rppd":
            for near, far in ((words[1], words[2]), (words[2], words[1])):
                if far in code_of:
                    feeds[near] = code_of[far]

    def bank_side(number, side):
        net = ports[number][side]
        return f"{net}_bank{number}" if ("shared", side, None, None) in wiring else net

    out, resistors, plates, branches, crossed = [], [], {}, {}, set()

    def series(inner, net, ohms, number=None, branch=None):
        """Resistor from inner to net, with the branch's inductor in front of it."""
        if branch is not None:
            name = f"L{number}_{branch}"
            if name in branches:
                raise ValueError(f"two paths of one branch in slice {number}: {branch}")
            branches[name] = (number, branch)
            resistors.append(f"{name} {inner} {inner}_l {inductor_value(wiring[('L', branch, None, None)])}")
            inner = f"{inner}_l"
        resistors.append(f"RW{len(resistors)} {inner} {net} {spice_value(ohms)}")

    for line in devices:
        words = line.split()
        if not (len(words) >= 6 and words[5] == "sg13_lv_nmos"):
            out.append(line)
            continue
        drain, gate, source, body = words[1:5]
        cross = [(number, nets) for number, nets in ports.items() if {drain, source} & {nets["ap"], nets["an"]}]
        if cross:
            (number, nets), = cross
            names = {nets[name]: name for name in ("ap", "an", "sp", "sn")}
            if {names.get(drain), names.get(source)} not in ({"ap", "sp"}, {"ap", "sn"}, {"an", "sp"}, {"an", "sn"}):
                raise ValueError(f"a crossover device that does not join an antenna net to a stack net: {line}")
            antenna, bar = (drain, source) if names[drain] in ("ap", "an") else (source, drain)
            path = (names[bar], names[antenna])
            sides = {antenna: ("antenna", wiring[("cross", *path, "antenna")], f"{antenna}_cross{number}", None),
                     bar: ("bar", wiring[("cross", *path, "bar")], f"{bar}_cross{number}", None)}
            crossed.add(number)
        elif gate in feeds:
            number, bit = feeds[gate]
            if body not in (drain, source):
                raise ValueError(f"bank switch with its body apart from its source: {line}")
            plate = drain if source == body else source
            sides = {plate: ("drain", wiring[("bank", bit, "drain", None)], plate, None),
                     body: ("source", wiring[("bank", bit, "source", None)], bank_side(number, "sn"), None)}
            plates[plate] = (number, bit)
        else:
            raise ValueError(f"a transistor that is neither a crossover device nor a bank switch: {line}")
        for position in (1, 3):
            net = words[position]
            side, ohms, far, branch = sides[net]
            inner = f"{words[0]}_{side}"
            series(inner, far, ohms, number, branch)
            words[position] = inner
        out.append(" ".join(words))

    # top plates of each bit's capacitors meet the sp strips through the plate path, which carries the bit's loop
    result = []
    for line in out:
        words = line.split()
        if len(words) >= 4 and words[3] == "cap_cmim" and words[2] in plates:
            number, _ = plates[words[2]]
            if words[1] != ports[number]["sp"]:
                raise ValueError(f"a bank capacitor off the slice's sp net: {line}")
            words[1] = f"{words[2]}_plates"
            line = " ".join(words)
        result.append(line)
    for net, (number, bit) in plates.items():
        series(f"{net}_plates", bank_side(number, "sp"), wiring[("bank", bit, "plate", None)], number, f"bank{bit}")
    for number in sorted(ports):
        for side in ("sp", "sn"):
            if ("shared", side, None, None) in wiring:
                series(bank_side(number, side), ports[number][side], wiring[("shared", side, None, None)])

    # the crossover's devices meet on their plates and straps, which carry the loop of each net
    for number in sorted(crossed):
        for name in ("ap", "an", "sp", "sn"):
            net = ports[number][name]
            branches[f"L{number}_cross_{name}"] = (number, f"cross_{name}")
            resistors.append(f"L{number}_cross_{name} {net}_cross{number} {net} "
                             f"{inductor_value(wiring[('L', f'cross_{name}', None, None)])}")

    # couplings within each slice; a pair whose branches are not both present is left out
    couplings = []
    for (kind, first, second, _), value in sorted(wiring.items(), key=lambda item: str(item[0])):
        if kind != "K":
            continue
        for number in sorted(ports):
            names = (f"L{number}_{first}", f"L{number}_{second}")
            if all(name in branches for name in names):
                couplings.append(f"K{number}_{first}_{second} {names[0]} {names[1]} {value:.6g}")
    return result + resistors + couplings


def without_inductance(lines):
    """The netlist with every wiring inductor shorted: its inner node takes the name of its other end."""
    inductors = [line.split() for line in lines if line.startswith("L")]
    merge = {inner: outer for _, inner, outer, _ in inductors}
    kept = [line for line in lines if not line.startswith(("L", "K"))]
    return [" ".join(merge.get(word, word) for word in line.split()) for line in kept]


def main():
    parser = argparse.ArgumentParser(description="Turn Magic's extraction of the core into the netlist that is simulated")
    parser.add_argument("cell", choices=["shifter_array", "phase_shifter"])
    parser.add_argument("magic", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("wiring", type=Path, help="the layout script's wiring paths")
    parser.add_argument("output", type=Path)
    parser.add_argument("--without-inductance", type=Path, metavar="OUTPUT",
                        help="also the same netlist with resistors and capacitors only, which signoff's check of a "
                             "project extraction requires")
    arguments = parser.parse_args()

    source_text = arguments.schematic.read_text()
    header, switch_sides, sizes = schematic_facts(source_text, arguments.cell)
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
    wired = insert_wiring(devices, slice_ports(source_text, arguments.cell), read_wiring(arguments.wiring))

    # Magic extracts no isolbox: one per crossover well and one per bank, each on its slice's ring
    isolboxes = isolbox_lines(body, switch_sides, sizes)
    ports = {word for line in header for word in line.split()[1:]}
    tail = [*isolboxes, *start_lines(isolboxes, ports), ".ends"]
    name = Path(sys.argv[0]).name
    arguments.output.write_text("\n".join(
        [f"* {arguments.cell} extracted by Magic from its drawn layout, capacitance only, fingers joined, isolboxes"
         f" added and the RF paths' wiring resistance and loop inductance estimated from the drawn shapes; written by"
         f" {name}", ".param wire_l_scale=1", *header, *wired, *tail]) + "\n")
    if arguments.without_inductance:
        shorted = without_inductance(wired)
        arguments.without_inductance.write_text("\n".join(
            [f"* {arguments.cell} extracted by Magic with its RF paths' wiring resistance, and its wiring inductors"
             f" shorted and their couplings left out, for"
             f" signoff's check of an extraction; written by {name}", *header, *shorted, *tail]) + "\n")


if __name__ == "__main__":
    main()
