import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import inductance  # noqa: E402
import wiring  # noqa: E402

# DRAWN COIL
# One square TopMetal2 turn, its two ends on the side facing the core, and a coplanar lead from the core's
# landing to those ends. Sizes in um.
SIDE = 61.0             # outer side
WIDTH = 10.0            # conductor width
GAP = 6.0               # between the two ends
LEAD_WIDTH = 10.0       # each conductor of the pair
LEAD_GAP = 6.0
LEAD_LENGTH = 10.0
TARGET = 90e-12         # drawn inductance aimed at, coil with its lead

# PLACEMENT
# One coil per slice in a column right of the core, coil 1 at the top, each centred on its slice's landing.
PITCH = 225.1           # slice pitch, as layout/shifter_array.py prints it
MIRRORED = (False, True, False, True)   # slices 2 and 4 are mirror images of 1 and 3

# The landing follows its slice's mirror: sn lies above sp in slices 1 and 3, below it in slices 2 and 4,
# and the upper lead conductor lands on the upper terminal. Each subcircuit instance runs from the upper
# stack node to the lower one (top-A, A-B, B-C, C-bottom), which is sn in slices 1 and 3 and sp in 2 and 4.
# The instance currents therefore circle the same way in all four coils, and neighbours couple with negative M.

# KIT VALUES
# typical TopMetal2 to substrate, IHP SG13G2 Magic technology file, extraction section, topmetal2->subs
AREA_CAP = 3.233e-18        # F/um^2
PERIMETER_CAP = 31.175e-18  # F/um
LAYER = "TopMetal2"
FREQUENCY = 12e9
COUPLING_LIMIT = 0.005      # smaller neighbour couplings are left out of the summing network

OUT = ROOT / "spice/inductor_parts.spice"
INDUCTANCES = ROOT / "spice/shunt_inductances.spice"


# GEOMETRY

def _check_size(side, width, gap, lead_width, lead_gap, lead_length):
    for name, value in (("side", side), ("width", width), ("gap", gap), ("lead width", lead_width),
                        ("lead gap", lead_gap), ("lead length", lead_length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"coil {name} must be a positive number of um, got {value!r}")
    if not width < side / 2:
        raise ValueError(f"coil width {width} um leaves no opening in a side of {side} um")
    if not gap < side - 2 * width:
        raise ValueError(f"gap {gap} um does not fit in the {side - 2 * width} um between the corners")
    if lead_gap < gap or lead_gap / 2 + lead_width > side / 2:
        raise ValueError(f"lead of {lead_width} um conductors {lead_gap} um apart does not land on the coil's ends")


def coil_segments(centre_x, centre_y, mirrored, side=SIDE, width=WIDTH, gap=GAP, lead_width=LEAD_WIDTH,
                  lead_gap=LEAD_GAP, lead_length=LEAD_LENGTH):
    """Coil and lead as [(bar, weight)] for a current from the sp conductor of the lead to the sn one.

    The coil is centred on (centre_x, centre_y) and its lead runs to the left. sp is the lower conductor
    unless mirrored."""
    _check_size(side, width, gap, lead_width, lead_gap, lead_length)
    x, y, half = centre_x, centre_y, side / 2
    left, right, low, high = x - half, x + half, y - half, y + half
    sense = -1.0 if mirrored else 1.0

    # counter-clockwise from the lower end when sp is below
    coil = [
        (inductance.bar(LAYER, left, low + width, left + width, y - gap / 2, "y"), -sense),
        (inductance.bar(LAYER, left, low, right, low + width, "x"), sense),
        (inductance.bar(LAYER, right - width, low + width, right, high - width, "y"), sense),
        (inductance.bar(LAYER, left, high - width, right, high, "x"), -sense),
        (inductance.bar(LAYER, left, y + gap / 2, left + width, high - width, "y"), -sense),
    ]
    start = left - lead_length
    lead = [
        (inductance.bar(LAYER, start, y - lead_gap / 2 - lead_width, left, y - lead_gap / 2, "x"), sense),
        (inductance.bar(LAYER, start, y + lead_gap / 2, left, y + lead_gap / 2 + lead_width, "x"), -sense),
    ]
    return coil + lead


def lead_segments(segments):
    return segments[-2:]


def coil_centres(pitch=PITCH):
    """(x, y, mirrored) of coils 1 to 4, x from the core's right edge and y from its bottom edge."""
    x = LEAD_LENGTH + SIDE / 2
    return [(x, (len(MIRRORED) - 0.5 - index) * pitch, mirrored) for index, mirrored in enumerate(MIRRORED)]


# SUBSTRATE CAPACITANCE

def _shared_edge(first, second):
    # length of boundary two touching rectangles share
    along_x = min(first.x2, second.x2) - max(first.x1, second.x1)
    along_y = min(first.y2, second.y2) - max(first.y1, second.y1)
    if along_x > 0 and along_y > 0:
        raise ValueError(f"shapes overlap: {first} and {second}")
    if along_x > 0 and along_y == 0:
        return along_x
    if along_y > 0 and along_x == 0:
        return along_y
    return 0.0


def outline(bars):
    """Area (um^2) and outline perimeter (um) of rectangles that touch but do not overlap."""
    bars = list(bars)
    area = sum((item.x2 - item.x1) * (item.y2 - item.y1) for item in bars)
    perimeter = sum(2 * (item.x2 - item.x1 + item.y2 - item.y1) for item in bars)
    for index, first in enumerate(bars):
        for second in bars[index + 1:]:
            perimeter -= 2 * _shared_edge(first, second)
    return area, perimeter


def substrate_capacitance(bars):
    """TopMetal2 capacitance to substrate of a drawn shape, farad."""
    area, perimeter = outline(bars)
    return area * AREA_CAP + perimeter * PERIMETER_CAP


# LEAD

def lead_path(lead_width=LEAD_WIDTH, lead_length=LEAD_LENGTH):
    """Both lead conductors in series, as the loop current sees them."""
    return wiring.Path("lead").metal(LAYER, lead_length, lead_width).metal(LAYER, lead_length, lead_width)


def coil_path():
    # centre line of the turn, corner squares counted once
    return wiring.Path("coil").metal(LAYER, 4 * (SIDE - WIDTH) - GAP, WIDTH)


# COUPLING
# The walk stays open at the landing, where the current returns through the slice. Side bars of coils in one
# column are collinear, so the partial mutual depends on that return. A straight return across the landing
# is printed beside it to show the spread.

def landing_return(centre_x, centre_y, mirrored):
    """A notional return from the sn conductor to the sp one across the landing, as [(bar, weight)]."""
    start = centre_x - SIDE / 2 - LEAD_LENGTH
    half = (LEAD_GAP + LEAD_WIDTH) / 2
    sense = -1.0 if mirrored else 1.0
    return [(inductance.bar(LAYER, start - LEAD_WIDTH, centre_y - half, start, centre_y + half, "y"), -sense)]


def spice_branches(pitch=PITCH, closed=False):
    """Each coil's segments for the current of its subcircuit instance, upper stack node to lower."""
    branches = []
    for x, y, mirrored in coil_centres(pitch):
        sense = 1.0 if mirrored else -1.0
        segments = coil_segments(x, y, mirrored) + (landing_return(x, y, mirrored) if closed else [])
        branches.append([(item, weight * sense) for item, weight in segments])
    return branches


# FIGURES

def figures(pitch=PITCH):
    segments = coil_segments(0.0, 0.0, False)
    drawn = inductance.loop(segments)
    lead = lead_segments(segments)
    coupled = inductance.matrix(spice_branches(pitch))
    factors = inductance.couplings(coupled)
    return {
        "drawn": drawn,
        "coil": inductance.loop(segments[:-2]),
        "lead_l": inductance.loop(lead),
        "lead_r": lead_path().ohms,
        "coil_r": coil_path().ohms[0],
        "csub": substrate_capacitance(item for item, _ in segments) / 2,
        "mutual": coupled,
        "k": factors,
        "k_closed": inductance.couplings(inductance.matrix(spice_branches(pitch, closed=True))),
    }


def tuned_inductances():
    text = INDUCTANCES.read_text()
    return {name: float(value) * 1e-12 for name, value in re.findall(r"(lsh_outer|lsh_inner)=(\S+)p", text)}


def deck(values):
    typical, high, low = values["lead_r"]
    factors = values["k"]
    return "\n".join([
        "* Generated by tools/inductor_parts.py from the drawn coil and its lead; do not edit, run the generator",
        f"* Coil: one TopMetal2 turn of {SIDE:g} um outer side, {WIDTH:g} um wide, ends {GAP:g} um apart, "
        f"{values['drawn'] * 1e12:.1f} pH with its lead",
        f"* Lead: TopMetal2 pair of {LEAD_WIDTH:g} um conductors, {LEAD_GAP:g} um apart, {LEAD_LENGTH:g} um long",
        f"* Coils {PITCH:g} um apart in one column; couplings for currents from the upper stack node to the lower",
        "",
        "* lead loop inductance, scaled with every estimated wiring inductance by wire_l_scale, and its resistance",
        "* at 27 C, typical, high and low",
        ".param wire_l_scale=1",
        f".param coil_lead_l={values['lead_l'] * 1e12:.5g}p",
        f".param coil_lead_r={typical:.5g} coil_lead_r_high={high:.5g} coil_lead_r_low={low:.5g}",
        f".param coil_wire_tc1={wiring.TEMPCO:g}",
        "",
        "* capacitance to substrate at each end of the coil",
        f".param coil_csub={values['csub'] * 1e15:.5g}f",
        "",
        "* coupling factors between coils",
        f".param coil_k12={factors[0, 1]:.4g} coil_k23={factors[1, 2]:.4g} coil_k34={factors[2, 3]:.4g}",
        f".param coil_k13={factors[0, 2]:.4g} coil_k24={factors[1, 3]:.4g} coil_k14={factors[0, 3]:.4g}",
        "",
    ])


def report(values):
    typical, high, low = values["lead_r"]
    factors = values["k"]
    drawn = values["drawn"]
    omega = 2 * np.pi * FREQUENCY
    print(f"coil {SIDE:g} um side, {WIDTH:g} um wide, {GAP:g} um gap: {values['coil'] * 1e12:.2f} pH alone, "
          f"{drawn * 1e12:.2f} pH with its lead, {100 * (drawn / TARGET - 1):+.1f}% from {TARGET * 1e12:.0f} pH")
    print(f"lead {LEAD_WIDTH:g} um wide, {LEAD_GAP:g} um gap, {LEAD_LENGTH:g} um long: "
          f"{values['lead_l'] * 1e12:.2f} pH, {typical * 1e3:.1f} / {high * 1e3:.1f} / {low * 1e3:.1f} mOhm "
          "typical / high / low at 27 C")
    print(f"coil DC resistance {values['coil_r'] * 1e3:.0f} mOhm typical, Q {omega * values['coil'] / values['coil_r']:.0f} "
          "at 12 GHz before skin effect")
    print(f"substrate capacitance {values['csub'] * 1e15:.2f} fF at each end")
    for first, second in ((0, 1), (1, 2), (2, 3), (0, 2)):
        print(f"coils {first + 1}-{second + 1}: M {values['mutual'][first, second] * 1e12:.3f} pH, "
              f"k {factors[first, second]:.5f}")
    print(f"returned across the landing: k {values['k_closed'][0, 1]:.5f} for neighbours, "
          f"{values['k_closed'][0, 2]:.5f} for coils 1-3")
    neighbours = max(abs(factors[index, index + 1]) for index in range(len(MIRRORED) - 1))
    state = "added to" if neighbours >= COUPLING_LIMIT else "left out of"
    print(f"largest neighbour |k| {neighbours:.4f}, {state} the summing network at {COUPLING_LIMIT}")
    tuned = tuned_inductances()
    print("model per part: " + ", ".join(f"{name} {value * 1e12:.1f} pH" for name, value in tuned.items())
          + f" tuned, plus {values['lead_l'] * 1e12:.1f} pH of lead")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the shunt inductor's drawn parts for spice/shunt_inductor.spice")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    values = figures()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(deck(values))
    report(values)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
