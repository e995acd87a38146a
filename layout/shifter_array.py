import os
import sys

import numpy as np
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import inductance  # noqa: E402
from wiring import VIA_RULES, Network, Path, via_grid  # noqa: E402

# BANK SIZES
UNIT_SIDE = 6.8                       # cap_cmim unit, um
UNITS_PER_BIT = [1, 2, 4, 8, 16]
SWITCH_FINGER = 6.0                   # um, one unit's switch under its capacitor
SWITCH_FINGERS_PER_UNIT = 8
GATE_FEED_LENGTH = [34.5, 17.2, 8.5, 4.2, 2.0]   # rppd, 0.5 um wide
DRAIN_BIAS_LENGTH = 13.0              # rhigh, 0.5 um wide, one per unit

SLICE_NETS = {'outp': 'sp', 'outn': 'sn', 'inp': 'ap', 'inn': 'an'}

# CROSSOVER SIZES
CROSS_FINGER = 6.0
CROSS_FINGERS = 44
CROSS_FEED_LENGTH = 6.2               # rppd
WELL_TIE_LENGTH = 17.0                # rhigh

# ARRAY AND SLICE PLAN
PITCH_X, PITCH_Y = 13.5, 11.0         # unit pitch: a lane for sn beside each unit, gate lines between rows
RISER_GAP = 14.0                      # before the last column, for the gate and tie risers
COLUMNS, ROWS = 9, 7                  # ring of dummies included

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, 'build', 'gds', 'shifter_array.gds')
SLICE_GDS = os.path.join(ROOT, 'build', 'gds', 'phase_shifter.gds')
PNG = os.path.join(ROOT, 'doc', 'shifter_array_layout.png')

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001

LAYERS = {
    'Activ': (1, 0), 'pSD': (14, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
    'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0),
    'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0),
    'TopVia2': (133, 0), 'TopMetal2': (134, 0),
}
TEXT_LAYERS = {name: (number, 25) for name, (number, _) in LAYERS.items()}
SLIT_LAYERS = {name: (number, 24) for name, (number, _) in LAYERS.items()}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2']
VIA_BETWEEN = {('Metal1', 'Metal2'): 'Via1', ('Metal2', 'Metal3'): 'Via2', ('Metal3', 'Metal4'): 'Via3',
               ('Metal4', 'Metal5'): 'Via4', ('Metal5', 'TopMetal1'): 'TopVia1',
               ('TopMetal1', 'TopMetal2'): 'TopVia2'}


def layer(name):
    return layout.layer(*LAYERS[name])


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(cell, name, x1, y1, x2, y2, holes=None):
    """Fill a rectangle with a centred array of cuts, less any whose enclosure would reach into holes (a
    pya.Region of the metal's openings); returns their number."""
    size, _, margin = VIA_RULES[name]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns, rows, pitch_x, pitch_y = via_grid(name, x1, y1, x2, y2)
    left = (x1 + x2) / 2 - (columns * pitch_x - (pitch_x - size)) / 2
    bottom = (y1 + y2) / 2 - (rows * pitch_y - (pitch_y - size)) / 2
    count = 0
    for column in range(columns):
        for row in range(rows):
            x = round((left + column * pitch_x) / 0.005) * 0.005
            y = round((bottom + row * pitch_y) / 0.005) * 0.005
            if holes is not None:
                keep = pya.Box(*(round(value * 1000) for value in (x - margin, y - margin, x + size + margin,
                                                                      y + size + margin)))
                if not holes.interacting(pya.Region(keep)).is_empty():
                    continue
            box(cell, name, x, y, x + size, y + size)
            count += 1
    return count


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal from bottom to top over one rectangle, with every via between."""
    first, last = METALS.index(bottom), METALS.index(top)
    path = Path(f'{bottom} to {top}')
    for index in range(first, last + 1):
        box(cell, METALS[index], x1, y1, x2, y2)
        if index < last:
            via = VIA_BETWEEN[(METALS[index], METALS[index + 1])]
            path.cuts(via, vias(cell, via, x1, y1, x2, y2))
    return path


def pcell(parent, name, x, y, rotation=0, **parameters):
    cell = layout.create_cell(name, 'SG13_dev', parameters)
    parent.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, pya.DVector(x, y))))
    return cell


def resistor_across(parent, name, x, y, length, **extra):
    """Poly resistor lying along +x from x, centred on y; returns the two contact centres."""
    pcell(parent, name, x, y + 0.25, 3, w='0.5u', l=f'{length:g}u', b='0', **extra)
    return (x - 0.28, y), (x + length + 0.28, y)


def resistor_up(parent, name, x, y, length):
    """Poly resistor standing along +y from y; returns the bottom and top contact centres."""
    pcell(parent, name, x, y, 0, w='0.5u', l=f'{length:g}u', b='0')
    return (x + 0.25, y - 0.28), (x + 0.25, y + length + 0.28)


def tap(cell, x, y):
    """A 1 um p+ tie drawn as shapes: the ptap1 PCell adds a device that the schematic does not hold."""
    box(cell, 'Activ', x, y, x + 1.0, y + 1.0)
    box(cell, 'pSD', x - 0.03, y - 0.03, x + 1.03, y + 1.03)
    box(cell, 'Metal1', x + 0.08, y + 0.03, x + 0.92, y + 0.97)
    vias(cell, 'Cont', x, y, x + 1.0, y + 1.0)


def via1_at(cell, x, y):
    box(cell, 'Via1', x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def switch(cell, x0, y0, finger, fingers, gate_side):
    """One multi-finger sg13_lv_nmos with its source bus below its drain bus on Metal2.

    Returns the spans of the source and drain buses, the end of the gate bar and the Via1 cuts of the
    source and drain strips."""
    pcell(cell, 'nmos', x0, y0, w=f'{finger * fingers:g}u', l='0.13u', ng=str(fingers))
    width = fingers * 0.51 + 0.30
    half = finger / 2
    source = (y0 + 0.1, y0 + half - 0.15)
    drain = (y0 + half + 0.15, y0 + finger - 0.1)
    cuts = [0, 0]
    for strip in range(fingers + 1):
        centre = x0 + 0.15 + 0.51 * strip
        low, high = source if strip % 2 == 0 else drain
        box(cell, 'Metal1', centre - 0.145, low + 0.15, centre + 0.145, high - 0.15)
        cuts[strip % 2] += vias(cell, 'Via1', centre - 0.145, low + 0.15, centre + 0.145, high - 0.15)
    box(cell, 'Metal2', x0, source[0], x0 + width, source[1])
    box(cell, 'Metal2', x0, drain[0], x0 + width, drain[1])

    # gates tied by a poly bar above the active area
    first, last = x0 + 0.34, x0 + 0.34 + 0.51 * (fingers - 1) + 0.13
    box(cell, 'GatPoly', first - 0.15, y0 + finger + 0.18, last + 0.15, y0 + finger + 0.56)
    for gate in range(fingers):
        centre = x0 + 0.405 + 0.51 * gate
        box(cell, 'Cont', centre - 0.08, y0 + finger + 0.29, centre + 0.08, y0 + finger + 0.45)
    bar = (y0 + finger + 0.22, y0 + finger + 0.52)
    if gate_side == 'left':
        end = x0 - 0.8
        box(cell, 'Metal1', end - 0.15, bar[0], last + 0.15, bar[1])
    else:
        end = last + 0.8
        box(cell, 'Metal1', first - 0.15, bar[0], end + 0.15, bar[1])
    via1_at(cell, end, (bar[0] + bar[1]) / 2)
    return source, drain, (end, bar), cuts


# CROSSOVER IN ITS ISOLBOX
# Origin at the inner corner of the isolbox. Rows from the stack-side bar: outp rows first.
CROSS_ROWS = [('outp', 'inp'), ('outp', 'inn'), ('outn', 'inp'), ('outn', 'inn')]
CROSS_LENGTH = CROSS_FINGERS * 0.51 + 0.30   # a device on its side, along y
SIDE_PLATE = {'inp': 8.7, 'inn': 13.0}        # source plates left and right of the isolbox
MIDDLE_PLATE = 8.0                            # drain plate between the columns
ROW_GAP = 4.0                                 # between the rows, for two gate lines and a tap
BAND = 12.0                                   # TopMetal2 of the an feed between the rows
RING_TIE_LENGTH = 17.0                        # rhigh
RING_SIDE_CONTACTS = 6                        # spaces between the ring's contacts up each side
FINGER_METAL = 0.27                           # Metal1 on every finger, the only metal over the active area
BAR_GAP = 0.25                                # from the active area to each terminal's bar
DRAIN_BAR = 3.65                              # Metal1 and Metal2 above the gate bar, 0.22 um from the tap line
PLATE_SETBACK = 0.6                           # source plates' Metal2 and up, back from the drain fingers' ends
OVERHANG = 2.0                                # drain plates' TopMetal1 beyond the row, for one more row of TopVia2
cross_left = 0.8                              # source edge of the left column's active
cross_right = cross_left + 2 * 6.25 + MIDDLE_PLATE
cross_bottom = 2.0
cross_top_row = cross_bottom + CROSS_LENGTH + ROW_GAP
cross_inner = (cross_right + 0.8, cross_top_row + CROSS_LENGTH + 3.0)
cross_top_metal = (cross_left - 0.25 + 1.65, cross_right + 0.25 - 1.65)   # TopMetal1 of the drain plates
cross_strap = (-1.05, cross_top_metal[1] - 0.4)                            # TopMetal2 to the bars
cross_band = (cross_bottom + CROSS_LENGTH + ROW_GAP / 2 - BAND / 2, cross_bottom + CROSS_LENGTH + ROW_GAP / 2 + BAND / 2)


def cross_device():
    """One crossover device along x, Metal1 only on its fingers: sources join a bar below the active area and
    drains a bar above it, over the gate poly, where the drains climb to Metal2.

    Returns the cell, the number of fingers and the Metal1 run beyond the active area of each terminal, and the
    Via1 cuts of the drain bar."""
    cell = layout.create_cell('crossover_device')
    pcell(cell, 'nmos', 0, 0, w=f'{CROSS_FINGER * CROSS_FINGERS:g}u', l='0.13u', ng=str(CROSS_FINGERS))
    fingers = {'source': 0, 'drain': 0}
    half = FINGER_METAL / 2
    for strip in range(CROSS_FINGERS + 1):
        centre = 0.15 + 0.51 * strip
        terminal = 'source' if strip % 2 == 0 else 'drain'
        low, high = (-BAR_GAP, CROSS_FINGER) if terminal == 'source' else (0.0, CROSS_FINGER + BAR_GAP)
        box(cell, 'Metal1', centre - half, low, centre + half, high)
        fingers[terminal] += 1

    # drain bar over the gate bar, Via1 over all of it
    bar = (CROSS_FINGER + BAR_GAP, CROSS_FINGER + BAR_GAP + DRAIN_BAR)
    box(cell, 'Metal1', 0.0, bar[0], CROSS_LENGTH, bar[1])
    box(cell, 'Metal2', 0.0, bar[0], CROSS_LENGTH, bar[1])
    drain_cuts = vias(cell, 'Via1', 0.0, bar[0], CROSS_LENGTH, bar[1])

    # gates tied by a poly bar under the drain bar, contacted only at its end, since a contact on any
    # other gate would short it to the drain bar
    first, last = 0.34, 0.34 + 0.51 * (CROSS_FINGERS - 1) + 0.13
    box(cell, 'GatPoly', -1.0, CROSS_FINGER + 0.18, last + 0.15, CROSS_FINGER + 0.56)
    box(cell, 'Cont', -0.6, CROSS_FINGER + 0.29, -0.44, CROSS_FINGER + 0.45)
    box(cell, 'Metal1', -0.95, CROSS_FINGER + 0.22, -0.35, CROSS_FINGER + 0.52)
    via1_at(cell, -0.8, CROSS_FINGER + 0.37)
    box(cell, 'Metal2', -1.05, CROSS_FINGER + 0.22, -0.55, CROSS_FINGER + 0.52)
    return cell, {terminal: (count, BAR_GAP) for terminal, count in fingers.items()}, drain_cuts


def strip_path(name, count, beyond):
    """Fingers of one terminal in parallel on Metal1, out to their bar beyond the active area. The current
    enters along the finger, which counts a third of its length."""
    return Path(name).metal('Metal1', CROSS_FINGER / 3 + beyond, FINGER_METAL).parallel(count)


def plate(cell, name, layers, x1, y1, x2, y2):
    """Metal over one rectangle on each layer named, with every via between neighbours; returns the path up."""
    path = Path(name)
    for index, metal in enumerate(layers):
        box(cell, metal, x1, y1, x2, y2)
        if index:
            via = VIA_BETWEEN[(layers[index - 1], metal)]
            path.cuts(via, vias(cell, via, x1, y1, x2, y2))
    return path


def crossover(slice_cell, origin_x, origin_y, strap_low, strap_high, vdd_y):
    """The crossover in its isolbox, its plates and straps, the well and ring ties.

    Returns the gate line of each row; for each row the path from its source plate's top and the path from
    its drain plate to the bar, both with its fingers, and the centre of its source plate; and the free end
    of the well tie, for the vss strip."""
    cell = layout.create_cell('crossover_well')
    pcell(cell, 'isolbox', 0, 0, l=f'{cross_inner[0] + 2.1:g}u', w=f'{cross_inner[1] + 2.1:g}u', cont_ring='nil')
    device, fingers, drain_cuts = cross_device()
    assert [drain for drain, _ in CROSS_ROWS] == ['outp', 'outp', 'outn', 'outn']

    # inp devices in the left column and inn devices in the right one, drains facing the middle plate
    places = {}
    for row, (drain_net, source_net) in enumerate(CROSS_ROWS):
        bottom = cross_bottom if drain_net == 'outp' else cross_top_row
        if source_net == 'inp':
            trans = pya.DTrans(3, False, pya.DVector(cross_left, bottom + CROSS_LENGTH))
            gate = (cross_left + CROSS_FINGER + 0.37, bottom + CROSS_LENGTH + 0.8)
        else:
            trans = pya.DTrans(1, False, pya.DVector(cross_right, bottom))
            gate = (cross_right - CROSS_FINGER - 0.37, bottom - 0.8)
        cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        box(cell, 'Metal2', -2.6, gate[1] - 0.15, gate[0] + 0.25, gate[1] + 0.15)
        places[row] = (bottom, gate[1])

    # drain plates: Metal2 and Metal3 between the columns, Metal4 up over the whole row
    wide = (cross_left - 0.25 + 0.6, cross_right + 0.25 - 0.6)   # M4.f and M5.f from the source plates
    top_metal = cross_top_metal
    drains = {}
    for net in ('outp', 'outn'):
        low = cross_bottom if net == 'outp' else cross_top_row
        high = low + CROSS_LENGTH
        middle = (cross_left + CROSS_FINGER + BAR_GAP, cross_right - CROSS_FINGER - BAR_GAP)
        path = plate(cell, net, ['Metal2', 'Metal3', 'Metal4'], middle[0], low, middle[1], high)
        path.add(plate(cell, net, ['Metal4', 'Metal5'], wide[0], low, wide[1], high))
        path.add(plate(cell, net, ['Metal5', 'TopMetal1'], top_metal[0], low, top_metal[1], high))
        if net == 'outp':
            via_span = (low - OVERHANG, cross_band[0] - 2.0)
            strap = (strap_low - origin_y + 1.0, cross_band[0] - 2.0)
        else:
            via_span = (cross_band[1] + 2.0, high + OVERHANG)
            strap = (cross_band[1] + 2.0, strap_high - origin_y - 1.0)
        box(cell, 'TopMetal1', top_metal[0], via_span[0], top_metal[1], via_span[1])
        inside, outside = ((0.0, strap[1]), (strap[0], 0.0)) if net == 'outp' else \
            ((strap[0], cross_inner[1]), (cross_inner[1], strap[1]))
        box(cell, 'TopMetal2', top_metal[0], inside[0], cross_strap[1], inside[1])

        # Outside the isolbox the strap widens towards the bank, short of its sn sheet; a slit keeps it under
        # 30 um wide (Slt.c).
        box(cell, 'TopMetal2', cross_strap[0], outside[0], top_metal[0] + 2.2, outside[1])
        box(cell, 'TopMetal2', top_metal[0] + 5.2, outside[0], STRAP_END - origin_x, outside[1])
        path.cuts('TopVia2', vias(cell, 'TopVia2', top_metal[0], via_span[0], cross_strap[1], via_span[1]))
        lateral = Path(net).metal('Metal1', DRAIN_BAR / 3, CROSS_LENGTH).cuts('Via1', drain_cuts)
        lateral.metal('Metal2', (middle[1] - middle[0]) / 3, CROSS_LENGTH)
        strap_end = sum(outside) / 2
        run = Path(net).metal('TopMetal2', abs(sum(via_span) / 2 - strap_end), cross_strap[1] - top_metal[0])
        drains[net] = lateral.add(path).add(run)

    # ring contacts: a row along the top and bottom edges, and single contacts up the sides, where the
    # source bars cross the ring on Metal1 around them (LU.d wants a contact every 12 um of the ring)
    for y in (-0.54, cross_inner[1] + 0.54):
        box(cell, 'Metal1', -0.68, y - 0.14, cross_inner[0] + 0.68, y + 0.14)
        for index in range(int(cross_inner[0] / 0.34) + 1):
            x = round((index * 0.34 - 0.08) / 0.005) * 0.005
            box(cell, 'Cont', x, y - 0.08, x + 0.16, y + 0.08)
    step = (cross_inner[1] + 1.08) / RING_SIDE_CONTACTS
    islands = [(x, round((-0.54 + index * step) / 0.005) * 0.005) for x in (-0.54, cross_inner[0] + 0.54)
               for index in range(1, RING_SIDE_CONTACTS)]
    for x, y in islands:
        box(cell, 'Cont', x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(cell, 'Metal1', x - 0.14, y - 0.2, x + 0.14, y + 0.2)
    holes = pya.Region()
    for x, y in islands:
        holes.insert(pya.Box(*(round(value * 1000) for value in (x - 0.36, y - 0.42, x + 0.36, y + 0.42))))

    # source plates over the ring: the source bar runs out on Metal1 across the ring and climbs to
    # TopMetal1 for inp and TopMetal2 for inn
    sources = {}
    for net, side in (('inp', -1), ('inn', 1)):
        edge = cross_left - 0.25 if net == 'inp' else cross_right + 0.25
        outer = edge + side * SIDE_PLATE[net]
        bar = cross_left - BAR_GAP if net == 'inp' else cross_right + BAR_GAP
        inner = cross_left - PLATE_SETBACK if net == 'inp' else cross_right + PLATE_SETBACK
        x1, x2 = sorted((inner, outer))
        layers = ['Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']
        for low in (cross_bottom, cross_top_row):
            sheet = pya.Region(pya.Box(*(round(value * 1000) for value in (min(bar, x1), low, max(bar, x2),
                                                                               low + CROSS_LENGTH))))
            cell.shapes(layer('Metal1')).insert(sheet - holes)
            path = Path(net).metal('Metal1', abs(bar - inner) + (x2 - x1) / 3, CROSS_LENGTH)
            path.cuts('Via1', vias(cell, 'Via1', x1, low, x2, low + CROSS_LENGTH, holes))
            path.add(plate(cell, net, layers, x1, low, x2, low + CROSS_LENGTH))
            sources[(net, low)] = (path, (x1 + x2) / 2, low + CROSS_LENGTH / 2)
        # TopMetal2 on both plates, so that ap and an see alike plates; inp's stays clear of the an band.
        # TopVia2 only over each row's TopMetal1, none over the gap between the rows, which has none (TV2.c).
        if net == 'inn':
            box(cell, 'TopMetal2', x1, cross_bottom, x2, cross_top_row + CROSS_LENGTH)
            spans = [(low, low + CROSS_LENGTH) for low in (cross_bottom, cross_top_row)]
        else:
            spans = [(cross_bottom, cross_band[0] - 2.0), (cross_band[1] + 2.0, cross_top_row + CROSS_LENGTH)]
            for low, high in spans:
                box(cell, 'TopMetal2', x1, low, x2, high)
        for low, high in spans:
            vias(cell, 'TopVia2', x1, low, x2, high)

    # p-well taps down the middle, out through the top of the ring to the well tie
    tap_x = (cross_left + cross_right) / 2
    tap_rows = [0.6, cross_bottom + CROSS_LENGTH + ROW_GAP / 2 - 0.5, cross_inner[1] - 1.7]
    for y in tap_rows:
        tap(cell, tap_x - 0.5, y)
    box(cell, 'Metal1', tap_x - 0.13, tap_rows[0] + 0.1, tap_x + 0.13, tap_rows[-1] + 0.9)
    cell.shapes(layout.layer(*TEXT_LAYERS['Metal1'])).insert(pya.DText('well', tap_x, tap_rows[1] + 0.5))
    exit_y = cross_inner[1] + 3.0
    via1_at(cell, tap_x, tap_rows[-1] + 0.5)
    box(cell, 'Metal2', tap_x - 0.25, tap_rows[-1] + 0.2, tap_x + 0.25, exit_y + 0.2)

    # well tie: rhigh from the taps to vss, drawn left along the top of the ring
    tie_x = tap_x - 0.28 - WELL_TIE_LENGTH
    (well_left, _), (well_right, _) = resistor_across(cell, 'rhigh', tie_x - 0.28, exit_y, WELL_TIE_LENGTH)
    via1_at(cell, well_right, exit_y)
    box(cell, 'Metal1', well_right - 0.2, exit_y - 0.2, well_right + 0.2, exit_y + 0.2)
    box(cell, 'Metal2', well_right - 0.2, exit_y - 0.2, tap_x + 0.25, exit_y + 0.2)
    vss_end = (well_left, exit_y)

    # ring tie: rhigh from the ring's top edge to the vdd line, right of the taps
    ring_x = tap_x + 2.0
    (ring_left, _), (ring_right, _) = resistor_across(cell, 'rhigh', ring_x + 0.28, exit_y, RING_TIE_LENGTH)
    box(cell, 'Metal1', ring_left - 0.2, cross_inner[1] + 0.4, ring_left + 0.2, exit_y + 0.2)
    via1_at(cell, ring_right, exit_y)
    box(cell, 'Metal1', ring_right - 0.2, exit_y - 0.2, ring_right + 0.2, exit_y + 0.2)
    box(cell, 'Metal2', ring_right - 0.2, exit_y - 0.2, ring_right + 0.2, vdd_y - origin_y)
    cell.shapes(layout.layer(*TEXT_LAYERS['Metal1'])).insert(pya.DText('xring', 2.0, cross_inner[1] + 0.54))

    slice_cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(origin_x, origin_y))))
    gates, paths = [], {}
    for row, (drain_net, source_net) in enumerate(CROSS_ROWS):
        bottom, gate_y = places[row]
        gates.append(gate_y)
        source_path, plate_x, plate_y = sources[(source_net, bottom)]
        antenna = Path('source plate').add(source_path).add(strip_path('sources', *fingers['source']))
        bar = Path('drain plate').add(strip_path('drains', *fingers['drain'])).add(drains[drain_net])
        paths[(drain_net, source_net)] = (antenna, bar, (origin_x + plate_x, origin_y + plate_y))
    return gates, paths, (origin_x + vss_end[0], origin_y + vss_end[1])


# CAPACITOR BANK
def centroid_plan():
    """Bit of every core position, point-symmetric about the centre; the core's corners are dummies."""
    core_columns, core_rows = COLUMNS - 2, ROWS - 2
    centre = (core_columns // 2, core_rows // 2)
    corners = {(i, j) for i in (0, core_columns - 1) for j in (0, core_rows - 1)}
    pairs = sorted(((i, j) for j in range(core_rows) for i in range(core_columns)
                    if (i, j) < (core_columns - 1 - i, core_rows - 1 - j) and (i, j) not in corners),
                   key=lambda position: (position[1], position[0]))
    order = [4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4]
    plan = {centre: 0}
    for (i, j), bit in zip(pairs, order, strict=True):
        plan[(i, j)] = bit
        plan[(core_columns - 1 - i, core_rows - 1 - j)] = bit
    return {(i + 1, j + 1): bit for (i, j), bit in plan.items()}


# Each unit's switch lies under its own capacitor, fingers along x, so its drains climb straight to the
# bottom plate and its sources run out into the lane on its right. The lanes carry sn up to a TopMetal2
# sheet that joins the sn bar; the top plates reach the sp bar on TopMetal1 strips.
LANE = {'island': (7.2, PITCH_X - 0.2), 'Metal3': (7.61, PITCH_X - 0.2), 'Metal4': (8.0, PITCH_X - 1.2),
        'Metal5': (8.4, PITCH_X - 1.6), 'top': (8.9, PITCH_X - 2.1)}     # each metal further from the plates
SEGMENT = (0.9, 0.2)                  # lower left corner of a unit's switch, from its capacitor's origin
TIE_BAND = (4.85, 6.94)              # bottom-plate ties under the plates, Metal2, 0.3 um wide
GATE_BAND = (-1.2, -2.9)             # gate lines between the rows, Metal2, 0.3 um wide
RISER_PITCH = 0.9


def landing_point(x):
    """Where current along the manifold at x enters the landing."""
    return min(max(x, LANDING[0]), LANDING[1])


def unit_origin(array_x, array_y, i, j):
    extra = RISER_GAP if i == COLUMNS - 1 else 0.0
    return array_x + PITCH_X * i + extra + 0.6, array_y + PITCH_Y * j + 0.6


def unit_switch(cell, x, y, tie_y, gate_y):
    """One unit's switch under the capacitor at (x, y); returns the drain and source paths of the unit."""
    left, bottom = x + SEGMENT[0], y + SEGMENT[1]
    right = left + SWITCH_FINGER
    pcell(cell, 'nmos', right, bottom, 1, w=f'{SWITCH_FINGER * SWITCH_FINGERS_PER_UNIT:g}u', l='0.13u',
          ng=str(SWITCH_FINGERS_PER_UNIT))
    drain = Path('unit drain')
    source_cuts, strips = 0, 0
    drain_counts = {via: 0 for via in ('Via1', 'Via2', 'Via3', 'Via4')}
    for strip in range(SWITCH_FINGERS_PER_UNIT + 1):
        centre = bottom + 0.15 + 0.51 * strip
        low, high = centre - 0.145, centre + 0.145

        # Metal1 only as wide as its cuts need: side by side along the finger, drain and source strips
        # couple about 0.2 fF per um at the narrower space
        narrow = (centre - 0.105, centre + 0.105)
        if strip % 2:
            box(cell, 'Metal1', left + 0.1, narrow[0], right - 0.1, narrow[1])
            for metal, via in (('Metal1', 'Via1'), ('Metal2', 'Via2'), ('Metal3', 'Via3'), ('Metal4', 'Via4')):
                if metal != 'Metal1':
                    box(cell, metal, left + 0.1, low, right - 0.1, high)
                drain_counts[via] += vias(cell, via, left + 0.1, low, right - 0.1, high)
        else:
            box(cell, 'Metal1', left + 0.1, narrow[0], x + LANE['island'][0] + 0.3, narrow[1])
            strips += 1
    for via, count in drain_counts.items():
        drain.cuts(via, count)

    # sources: Metal1 strips out to the lane, collected evenly along the finger
    source = Path('unit source').metal('Metal1', x + LANE['island'][0] - left - SWITCH_FINGER * 2 / 3, 0.21 * strips)

    # gates tied by a poly bar at the left end, down to the bit's gate line on Metal3
    first, last = bottom + 0.34, bottom + 0.34 + 0.51 * (SWITCH_FINGERS_PER_UNIT - 1) + 0.13
    box(cell, 'GatPoly', left - 0.56, first - 0.15, left - 0.18, last + 0.15)
    for gate in range(SWITCH_FINGERS_PER_UNIT):
        centre = bottom + 0.405 + 0.51 * gate
        box(cell, 'Cont', left - 0.45, centre - 0.08, left - 0.29, centre + 0.08)
    box(cell, 'Metal1', left - 0.52, first - 0.1, left - 0.22, last + 0.1)
    stub = (left - 0.62, left - 0.22)
    stack(cell, 'Metal1', 'Metal3', stub[0], first, stub[1], first + 0.4)
    box(cell, 'Metal3', stub[0], y + gate_y - 0.15, stub[1], first + 0.4)
    box(cell, 'Metal2', stub[0], y + gate_y - 0.15, stub[1], y + gate_y + 0.15)
    vias(cell, 'Via2', stub[0], y + gate_y - 0.15, stub[1], y + gate_y + 0.15)

    # bottom plate down to the bit's tie line
    tie = (x + 3.0, x + 3.6)
    stack(cell, 'Metal2', 'Metal4', tie[0], y + tie_y, tie[1], y + tie_y + 0.3)
    vias(cell, 'Via4', tie[0], y + tie_y, tie[1], y + tie_y + 0.3)
    return drain, source


def lane(cell, x, y):
    """sn beside one unit: Metal1 and Metal2 islands over the unit's sources and a p-well tie."""
    island = (x + LANE['island'][0], x + LANE['island'][1])
    low, high = y + SEGMENT[1] - 0.1, y + SEGMENT[1] + 0.51 * SWITCH_FINGERS_PER_UNIT + 0.3
    tap(cell, x + 9.4, y + 1.8)
    box(cell, 'Metal1', island[0], low, island[1], high)
    box(cell, 'Metal2', island[0], low, island[1], high)
    path = Path('lane').cuts('Via1', vias(cell, 'Via1', island[0], low, island[1], high))
    return path.cuts('Via2', vias(cell, 'Via2', x + LANE['Metal3'][0], low, x + LANE['Metal3'][1], high))


def bank(slice_cell, vdd_x):
    """The bank in its own frame: the array from (0, 0) up, the port's manifold below it, the ties, drain bias and
    gate feeds above it. vdd_x is the vdd line, a Metal2 column left of the array."""
    array_x = array_y = 0.0
    plan = centroid_plan()
    for bit in range(5):
        units = [position for position, value in plan.items() if value == bit]
        assert len(units) == UNITS_PER_BIT[bit]
        assert sum(i for i, _ in units) * 2 == (COLUMNS - 1) * len(units)
        assert sum(j for _, j in units) * 2 == (ROWS - 1) * len(units)
    core_columns = sorted({i for i, _ in plan})
    core_rows = sorted({j for _, j in plan})

    # Each row carries a tie and a gate line for each bit it holds, spread over its band: lines of
    # different bits side by side couple their bottom plates.
    row_lines = {}
    for j in core_rows:
        bits = sorted({plan[(i, row)] for i, row in plan if row == j})
        step = 1 / max(1, len(bits) - 1)
        row_lines[j] = {bit: (grid(TIE_BAND[0] + (TIE_BAND[1] - TIE_BAND[0]) * rank * step),
                              grid(GATE_BAND[0] + (GATE_BAND[1] - GATE_BAND[0]) * rank * step))
                        for rank, bit in enumerate(bits)}

    # UNITS, SWITCHES AND DUMMIES
    # A dummy has no MIM layer, because the kit's LVS deck keeps a shorted cap_cmim as a device. Dummies in
    # a strip column are tied to p; the two side columns are tied to the substrate by a tap under each plate.
    unit_cell = layout.create_cell('cmim', 'SG13_dev', {'w': f'{UNIT_SIDE:g}u', 'l': f'{UNIT_SIDE:g}u'})
    unit_paths = {}
    for i in range(COLUMNS):
        for j in range(ROWS):
            x, y = unit_origin(array_x, array_y, i, j)
            bit = plan.get((i, j), -1)
            if bit >= 0:
                slice_cell.insert(pya.DCellInstArray(unit_cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
                drain, source = unit_switch(slice_cell, x, y, *row_lines[j][bit])
                unit_paths[(i, j)] = (drain, source.add(lane(slice_cell, x, y)))
                continue
            box(slice_cell, 'Metal5', x - 0.6, y - 0.6, x + UNIT_SIDE + 0.6, y + UNIT_SIDE + 0.6)
            if i in core_columns:
                vias(slice_cell, 'TopVia1', x + 0.25, y + 0.25, x + UNIT_SIDE - 0.25, y + UNIT_SIDE - 0.25)
            else:
                tap(slice_cell, x + 2.9, y + 2.9)
                stack(slice_cell, 'Metal1', 'Metal5', x + 2.98, y + 2.93, x + 3.82, y + 3.87)

    # TOP PLATES TO THE MANIFOLD
    # TopMetal1 strips over the columns carry the top plates' current down to a TopMetal1 manifold under the
    # array, which feeds the landing; a bar across the strips' other ends takes the crossover's current in.
    top_y = unit_origin(array_x, array_y, 0, ROWS - 1)[1] + 6.55
    strips = {}
    for i in core_columns:
        x = unit_origin(array_x, array_y, i, 0)[0]
        strips[i] = (x + 0.25, x + 6.55)
        box(slice_cell, 'TopMetal1', x + 0.25, -MANIFOLD, x + 6.55, top_y)
    strip_left, strip_right = strips[core_columns[0]][0], strips[core_columns[-1]][1]
    box(slice_cell, 'TopMetal1', SP_EDGE, -MANIFOLD, strip_right, 0.0)
    top_bar = (unit_origin(array_x, array_y, 0, core_rows[-1])[1] + UNIT_SIDE + 0.5 + 1.7, top_y)
    box(slice_cell, 'TopMetal1', strip_left, top_bar[0], strip_right, top_bar[1])

    # LANES TO THE SN SHEET
    # Metal3 to TopMetal1 run the length of each lane; TopMetal2 covers the array up to the sn bar.
    lane_low = unit_origin(array_x, array_y, 0, core_rows[0])[1] + SEGMENT[1] - 0.1
    lane_high = unit_origin(array_x, array_y, 0, core_rows[-1])[1] + UNIT_SIDE + 0.5
    # The sn sheet over the array needs slits (Slt.c), which may lie neither over a MIM nor within 1 um of a
    # TopVia2, so every other lane gives up a few of its TopVia2 to short slits along the current.
    sheet_top = BANK_OX - FEEDER_X
    slit_pieces = [(grid(y), grid(min(y + 14.0, sheet_top - 2.0))) for y in np.arange(2.0, sheet_top - 10.0, 21.0)]
    lane_slit_x = [grid(unit_origin(array_x, array_y, i, 0)[0] + sum(LANE['top']) / 2 - 1.4) for i in core_columns[::2]]
    slits = [(x, low, x + 2.8, low + 4.0) for x in lane_slit_x for low, _ in slit_pieces]
    lane_slits = pya.Region()
    for x1, y1, x2, y2 in slits:
        lane_slits.insert(pya.DBox(x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5).to_itype(layout.dbu))
    lane_stacks = {}
    for i in core_columns:
        x = unit_origin(array_x, array_y, i, 0)[0]
        path = Path('lane stack')
        for metal in ('Metal3', 'Metal4', 'Metal5'):
            box(slice_cell, metal, x + LANE[metal][0], lane_low, x + LANE[metal][1], lane_high)
        path.cuts('Via3', vias(slice_cell, 'Via3', x + LANE['Metal4'][0], lane_low, x + LANE['Metal4'][1], lane_high))
        path.cuts('Via4', vias(slice_cell, 'Via4', x + LANE['Metal5'][0], lane_low, x + LANE['Metal5'][1], lane_high))
        top = (x + LANE['top'][0], x + LANE['top'][1])
        box(slice_cell, 'TopMetal1', top[0], lane_low, top[1], lane_high)
        path.cuts('TopVia1', vias(slice_cell, 'TopVia1', top[0], lane_low, top[1], lane_high))
        path.cuts('TopVia2', vias(slice_cell, 'TopVia2', top[0], lane_low, top[1], lane_high, lane_slits))
        lane_stacks[i] = path.parallel(1)
    # GATE LINES AND TIES TO THE RISERS
    # Gate risers (Metal3) stand left of the tie risers (Metal4), so the tie lines above the array never cross
    # a gate riser.
    riser_x = unit_origin(array_x, array_y, core_columns[-1], 0)[0] + PITCH_X + 0.3
    gate_riser = {bit: riser_x + RISER_PITCH * bit for bit in range(5)}
    tie_riser = {bit: riser_x + RISER_PITCH * (5 + bit) for bit in range(5)}
    line_left = unit_origin(array_x, array_y, core_columns[0], 0)[0] + SEGMENT[0] - 0.6
    riser_low = unit_origin(array_x, array_y, 0, core_rows[0])[1] + GATE_BAND[1] - 0.3
    array_top = unit_origin(array_x, array_y, 0, ROWS - 1)[1] + UNIT_SIDE + 0.6
    tie_line_y = {bit: array_top + 1.5 + 0.55 * bit for bit in range(5)}
    feed_y = {bit: array_top + 6.0 + 1.6 * (4 - bit) for bit in range(5)}
    bias_y = array_top + 14.0
    for j in core_rows:
        y = unit_origin(array_x, array_y, 0, j)[1]
        for bit, (tie_y, gate_y) in row_lines[j].items():
            first = min(unit_origin(array_x, array_y, i, j)[0] for i, row in plan if row == j and plan[(i, row)] == bit)
            box(slice_cell, 'Metal2', first + SEGMENT[0] - 0.6, y + gate_y - 0.15, gate_riser[bit] + 0.4,
                y + gate_y + 0.15)
            vias(slice_cell, 'Via2', gate_riser[bit], y + gate_y - 0.15, gate_riser[bit] + 0.4, y + gate_y + 0.15)
            box(slice_cell, 'Metal2', first + 3.0, y + tie_y, tie_riser[bit] + 0.4, y + tie_y + 0.3)
            stack(slice_cell, 'Metal2', 'Metal4', tie_riser[bit] - 0.1, y + tie_y, tie_riser[bit] + 0.5, y + tie_y + 0.3)
    for bit in range(5):
        box(slice_cell, 'Metal3', gate_riser[bit], riser_low, gate_riser[bit] + 0.4, feed_y[bit] + 0.2)
        box(slice_cell, 'Metal4', tie_riser[bit], riser_low, tie_riser[bit] + 0.4, tie_line_y[bit] + 0.3)
        vias(slice_cell, 'Via3', tie_riser[bit], tie_line_y[bit], tie_riser[bit] + 0.4, tie_line_y[bit] + 0.3)

    # SWITCHES' ISOLBOX
    # It holds every unit's switch, its lane tie and the risers; the gate lines of the first row pass under
    # its ring on Metal2.
    box_x = unit_origin(array_x, array_y, core_columns[0], 0)[0] + SEGMENT[0] - 2.2
    box_y = unit_origin(array_x, array_y, 0, core_rows[0])[1] + SEGMENT[1] - 1.5
    box_right = tie_riser[4] + 1.6
    box_top = unit_origin(array_x, array_y, 0, core_rows[-1])[1] + TIE_BAND[1] + 1.7
    well = layout.create_cell('bank_well')
    pcell(well, 'isolbox', 0, 0, l=f'{box_right - box_x + 2.1:.2f}u', w=f'{box_top - box_y + 2.1:.2f}u',
          cont_ring='O')
    well.shapes(layout.layer(*TEXT_LAYERS['Metal1'])).insert(pya.DText('bring', -0.5, 1.0))
    slice_cell.insert(pya.DCellInstArray(well.cell_index(), pya.DTrans(pya.DVector(box_x, box_y))))

    # ring to vdd through an rhigh in the channel left of the isolbox
    ring_tie_x = box_x - 1.05 - 2.2
    (tie_bottom_x, tie_bottom_y), (ring_x, ring_y) = resistor_up(slice_cell, 'rhigh', ring_tie_x, box_y + 2.0,
                                                                 WELL_TIE_LENGTH)
    box(slice_cell, 'Metal1', ring_x - 0.2, ring_y - 0.2, box_x - 0.5, ring_y + 0.2)
    via1_at(slice_cell, tie_bottom_x, tie_bottom_y)
    box(slice_cell, 'Metal2', vdd_x - 0.5, tie_bottom_y - 0.3, tie_bottom_x + 0.3, tie_bottom_y + 0.3)
    print(f'bank isolbox: l={box_right - box_x + 2.1:.2f}u w={box_top - box_y + 2.1:.2f}u')

    # DRAIN BIAS ABOVE THE ARRAY, EACH BIT ON ITS TIE LINE
    bias_x = tie_riser[4] + 2.0
    unit = 0
    for bit in range(5):
        for _ in range(UNITS_PER_BIT[bit]):
            x = bias_x + 1.6 * unit
            (bottom_x, bottom_y), _ = resistor_up(slice_cell, 'rhigh', x, bias_y, DRAIN_BIAS_LENGTH)
            via1_at(slice_cell, bottom_x, bottom_y)
            box(slice_cell, 'Metal2', bottom_x - 0.15, tie_line_y[bit], bottom_x + 0.15, bottom_y + 0.15)
            vias(slice_cell, 'Via2', bottom_x - 0.15, tie_line_y[bit], bottom_x + 0.15, tie_line_y[bit] + 0.3)
            unit += 1
        box(slice_cell, 'Metal3', tie_riser[bit], tie_line_y[bit], bias_x + 1.6 * (unit - 1) + 0.6,
            tie_line_y[bit] + 0.3)
    bias_right = bias_x + 1.6 * (unit - 1) + 0.6
    top_contact = bias_y + DRAIN_BIAS_LENGTH + 0.28
    box(slice_cell, 'Metal1', bias_x - 0.2, top_contact - 0.15, bias_right + 2.0, top_contact + 0.15)
    stack(slice_cell, 'Metal1', 'TopMetal2', bias_right - 1.0, top_contact - 0.15, bias_right + 2.0, top_contact + 2.5)

    # GATE FEEDS RIGHT OF THE DRAIN BIAS, OUT TO THE CODE PINS ON METAL4
    pins = {}
    feed_x = bias_right + 4.0
    right_edge = feed_x + max(GATE_FEED_LENGTH) + 3.0
    for bit in range(5):
        y = feed_y[bit]
        (left_x, _), (right_x, _) = resistor_across(slice_cell, 'rppd', feed_x, y, GATE_FEED_LENGTH[bit])
        vias(slice_cell, 'Via3', gate_riser[bit], y - 0.2, gate_riser[bit] + 0.4, y + 0.2)
        box(slice_cell, 'Metal4', gate_riser[bit], y - 0.2, left_x + 0.2, y + 0.2)
        stack(slice_cell, 'Metal1', 'Metal4', left_x - 0.2, y - 0.2, left_x + 0.2, y + 0.2)
        stack(slice_cell, 'Metal1', 'Metal4', right_x - 0.2, y - 0.2, right_x + 0.2, y + 0.2)
        box(slice_cell, 'Metal4', right_x - 0.2, y - 0.2, right_edge, y + 0.2)
        pins[f'code{bit}'] = ('Metal4', right_edge - 1.0, y - 0.2, right_edge, y + 0.2)

    # SN SHEET OVER THE BANK
    # TopMetal2 covers the array, the manifold and the band, so that sn runs over sp everywhere, and reaches the
    # slice's sn edge for the stack. The landing takes both top metals out to the core's edge.
    sn_edge = right_edge + EDGE_MARGIN
    box(slice_cell, 'TopMetal2', SP_EDGE + 2.5, -MANIFOLD, sn_edge, sheet_top)
    for metal in ('TopMetal1', 'TopMetal2'):
        box(slice_cell, metal, LANDING[0], -MANIFOLD - LANDING_DEPTH, LANDING[1], -MANIFOLD)

    # more columns of slits across the band and the risers, clear of the drain bias's TopVia2
    topvia2 = pya.Region(slice_cell.begin_shapes_rec(layer('TopVia2'))).sized(1000)
    step = (sn_edge - 6.0 - lane_slit_x[-1]) / max(1, round((sn_edge - 6.0 - lane_slit_x[-1]) / 27.0))
    for x in [SP_EDGE + 4.5, *np.arange(lane_slit_x[-1] + step, sn_edge - 5.9, step)]:
        x = grid(x)
        for low, high in slit_pieces:
            slit = pya.DBox(x, low, x + 2.8, high)
            if topvia2.interacting(pya.Region(slit.to_itype(layout.dbu))).is_empty():
                slits.append((x, low, x + 2.8, high))
    for slit in slits:
        slice_cell.shapes(layout.layer(*SLIT_LAYERS['TopMetal2'])).insert(pya.DBox(*slit))

    # WIRING OF EACH BIT
    # A bit's own wiring runs from its units along the strips and the sheet's columns to the manifold, each piece
    # walked with the units beyond it. The manifold and the landing carry every bit's current, so they are
    # walked once for the whole bank with every unit at its share.
    paths, loops = {}, {bit: [] for bit in range(5)}
    column_width = PITCH_X - 0.2
    for bit in range(5):
        units = [position for position, value in plan.items() if value == bit]
        total = len(units)
        plate, drains, sources = (Network(f'bit {bit} {name}', total) for name in ('plates', 'drains', 'sources'))
        for i in sorted({i for i, _ in units}):
            rows = sorted(j for column, j in units if column == i)
            previous = -MANIFOLD / 2
            for index, j in enumerate(rows):
                y = unit_origin(array_x, array_y, i, j)[1] + UNIT_SIDE / 2
                plate.piece(Path('strip').metal('TopMetal1', y - previous, 6.3), len(rows) - index)
                sources.piece(Path('column').metal('TopMetal2', y - previous, column_width), len(rows) - index)
                previous = y
            sources.piece(lane_stacks[i], len(rows))
        for position in units:
            drain, source = unit_paths[position]
            drains.piece(drain, 1)
            sources.piece(source, 1)
        paths[bit] = {'plate': plate.path(), 'drain': drains.path(), 'source': sources.path()}

        # LOOP OF THE BIT
        # Current out of the top plates: down the strip, along the manifold to the landing and out; back in on
        # TopMetal2 over the same way to the unit.
        share = 1 / total
        for i, j in units:
            x, y = unit_origin(array_x, array_y, i, j)
            centre_y = y + UNIT_SIDE / 2
            strip_x = sum(strips[i]) / 2
            exit_x = landing_point(strip_x)
            runs = []
            if exit_x != strip_x:
                towards = 1.0 if exit_x > strip_x else -1.0
                along = (min(strip_x, exit_x), -MANIFOLD, max(strip_x, exit_x), 0.0)
                runs = [(inductance.bar('TopMetal1', *along, 'x'), towards * share),
                        (inductance.bar('TopMetal2', *along, 'x'), -towards * share)]
            loops[bit] += runs + [
                (inductance.bar('TopMetal1', strips[i][0], -MANIFOLD / 2, strips[i][1], centre_y, 'y'), -share),
                (inductance.bar('TopMetal1', LANDING[0], -MANIFOLD - LANDING_DEPTH, LANDING[1], -MANIFOLD / 2, 'y'),
                 -share),
                (inductance.bar('TopMetal2', LANDING[0], -MANIFOLD - LANDING_DEPTH, LANDING[1], -MANIFOLD / 2, 'y'),
                 share),
                (inductance.bar('TopMetal2', x + 0.1, -MANIFOLD / 2, x + 0.1 + column_width, centre_y, 'y'), share)]

    # SHARED WIRING
    # The manifold from the outer columns to the landing's edges, both top metals, with every unit at its share;
    # the columns over the landing drop straight into it.
    shared = {'sp': Network('shared sp', len(plan)), 'sn': Network('shared sn', len(plan))}
    for outer in (sorted(i for i in core_columns if sum(strips[i]) / 2 < LANDING[0]),
                  sorted((i for i in core_columns if sum(strips[i]) / 2 > LANDING[1]), reverse=True)):
        for index, i in enumerate(outer):
            beyond = sum(1 for column, _ in plan if column in outer[:index + 1])
            start = sum(strips[i]) / 2
            stop = sum(strips[outer[index + 1]]) / 2 if index + 1 < len(outer) else landing_point(start)
            shared['sp'].piece(Path('manifold').metal('TopMetal1', abs(start - stop), MANIFOLD), beyond)
            shared['sn'].piece(Path('manifold').metal('TopMetal2', abs(start - stop), MANIFOLD), beyond)
    for side, metal in (('sp', 'TopMetal1'), ('sn', 'TopMetal2')):
        shared[side].piece(Path('landing').metal(metal, LANDING_DEPTH + MANIFOLD / 2, LANDING[1] - LANDING[0]),
                           len(plan))
    geometry = {'strips': strips, 'top_bar': top_bar, 'sn_edge': sn_edge}
    return pins, paths, {side: network.path() for side, network in shared.items()}, loops, geometry


# SLICE PLAN
# The bank is drawn in its own frame and turned a quarter so that its manifold faces the core's right edge, where
# each slice's shunt inductor lands; the crossover stays at the left, level with the landing.
CROSS_X = 20.0                        # inner corner of the crossover's isolbox
BANK_OX, BANK_OY = 166.0, 10.0        # slice position of the bank's origin
MANIFOLD = 12.0                       # TopMetal1 and TopMetal2 under the array, towards the landing
LANDING = (28.0, 88.0)                # along the manifold, where the inductor's lead lands
LANDING_DEPTH = 4.0                   # both top metals from the manifold out to the core's edge
SP_EDGE = -BANK_OY                    # the slice's sp edge in the bank's frame
FEEDER_X = 57.0                       # slice x where the bank's top metals meet the crossover's straps
STRAP_OUT = 12.0                      # the crossover's straps beyond its isolbox, below and above it
STRAP_END = FEEDER_X - 2.0            # the outp strap's TopMetal2 ends 2 um from the sn sheet
EDGE_MARGIN = 6.0                     # from the bank's last feed to the slice's sn edge
VDD_XB = -4.5                         # the bank's vdd line, in its frame


def to_slice(shape):
    """A bank-frame box (x1, y1, x2, y2) in the slice."""
    x1, y1, x2, y2 = shape
    return (BANK_OX - y2, BANK_OY + x1, BANK_OX - y1, BANK_OY + x2)


def bank_bar(segment):
    """A bank-frame segment with its weight, in the slice: x becomes y and y becomes -x."""
    bar, weight = segment
    x1, y1, x2, y2 = to_slice((bar.x1, bar.y1, bar.x2, bar.y2))
    if bar.axis == 'x':
        return inductance.Bar(x1, y1, x2, y2, bar.z1, bar.z2, 'y', bar.layer), weight
    return inductance.Bar(x1, y1, x2, y2, bar.z1, bar.z2, 'x', bar.layer), -weight


# ONE SLICE
# The switch side (sn) is at the top, the cap side (sp) at the bottom.
def draw_slice():
    cell = layout.create_cell('shifter_slice')
    cross_x = CROSS_X
    cross_y = BANK_OY + sum(LANDING) / 2 - cross_inner[1] / 2
    cross_top = cross_y + cross_inner[1]
    pins = {}

    bank_cell = layout.create_cell('bank')
    bank_pins, bank_paths, shared_paths, bank_loops, geometry = bank(bank_cell, VDD_XB)
    cell.insert(pya.DCellInstArray(bank_cell.cell_index(), pya.DTrans(1, False, pya.DVector(BANK_OX, BANK_OY))))
    height = BANK_OY + geometry['sn_edge']
    for name, (metal, *shape) in bank_pins.items():
        pins[name] = (metal, *to_slice(shape))
    vdd_y = cross_top + STRAP_OUT + 4.0
    gates, cross_rows, vss_end = crossover(cell, cross_x, cross_y, cross_y - STRAP_OUT, cross_top + STRAP_OUT, vdd_y)

    # CROSSOVER TO THE BANK
    # The outp strap drops to TopMetal1 under its TopMetal2 and runs on over the band to the strips' bar; the
    # outn strap runs on TopMetal2 into the sn sheet above them.
    below = (cross_y - STRAP_OUT + 1.0, cross_y)
    strap_left = cross_x + cross_strap[0]
    box(cell, 'TopMetal1', strap_left, below[0], FEEDER_X + 2.0, below[1])
    for left, right in ((strap_left, cross_x + cross_top_metal[0] + 2.2), (cross_x + cross_top_metal[0] + 5.2, STRAP_END)):
        vias(cell, 'TopVia2', left, below[0], right, below[1] - 0.5)
    feeder = (below[0], cross_top + STRAP_OUT - 1.0)
    feeder_right = BANK_OX - geometry['top_bar'][0] - 1.0
    array_left = BANK_OX - geometry['top_bar'][1]
    box(cell, 'TopMetal1', FEEDER_X, feeder[0], feeder_right, feeder[1])
    box(cell, 'TopMetal2', STRAP_END - 1.0, cross_top, FEEDER_X + 1.0, cross_top + STRAP_OUT - 1.0)

    # TopMetal1 slits along the feeder's current, which runs wider than 30 um
    x, slits_right = FEEDER_X + 2.0, array_left - 2.0
    while x + 10.0 < slits_right:
        for y in np.arange(feeder[0] + 8.0, feeder[1] - 8.0, 14.0):
            cell.shapes(layout.layer(*SLIT_LAYERS['TopMetal1'])).insert(pya.DBox(x, y, min(x + 18.0, slits_right), y + 2.8))
        x += 21.0

    # crossover gate feeds and the flip lines
    feed_right = cross_x - 2.3
    feed_left = feed_right - 0.43 - CROSS_FEED_LENGTH - 0.43
    lines = {'flip_b': (feed_left - 3.0, feed_left - 2.0), 'flip': (feed_left - 5.0, feed_left - 4.0)}
    for row, gate_y in enumerate(gates):
        y = cross_y + gate_y
        net = 'flip_b' if row in (0, 3) else 'flip'
        (left_x, _), (right_x, _) = resistor_across(cell, 'rppd', feed_left + 0.43, y, CROSS_FEED_LENGTH)
        via1_at(cell, right_x, y)
        box(cell, 'Metal2', right_x - 0.15, y - 0.15, cross_x - 2.5, y + 0.15)
        via1_at(cell, left_x, y)
        box(cell, 'Metal2', lines[net][0], y - 0.2, left_x + 0.15, y + 0.2)
        vias(cell, 'Via2', lines[net][0], y - 0.2, lines[net][1], y + 0.2)
    for net, (low, high) in lines.items():
        box(cell, 'Metal3', low, cross_y + min(gates) - 1.0, high, cross_y + max(gates) + 1.0)
        pins[net] = ('Metal3', low, cross_y + min(gates) - 1.0, high, cross_y + min(gates))

    # antenna feeds: ap on a TopMetal1 block over the gate feeds, an on a TopMetal2 band between the rows
    block_top = cross_y + cross_top_row + CROSS_LENGTH
    box(cell, 'TopMetal1', 0.0, cross_y + cross_bottom, cross_x + cross_left - 0.25, block_top)
    box(cell, 'TopMetal2', 0.0, cross_y + cross_band[0], cross_x + cross_right + 0.25 + SIDE_PLATE['inn'],
        cross_y + cross_band[1])
    ap_y = cross_y + cross_bottom + 6.0
    an_y = cross_y + (cross_band[0] + cross_band[1]) / 2
    pins['ap'] = ('TopMetal1', 0.0, ap_y - 1.0, 2.0, ap_y + 1.0)
    pins['an'] = ('TopMetal2', 0.0, an_y - 1.0, 2.0, an_y + 1.0)

    # CROSSOVER PATHS
    # Antenna pin to the device; device through its strap, the band and the array to the landing
    strips = [to_slice((x1, 0.0, x2, 1.0))[1:4:2] for x1, x2 in geometry['strips'].values()]
    strip_width = sum(high - low for low, high in strips)
    landing = (BANK_OY + LANDING[0], BANK_OY + LANDING[1])
    strap_x = cross_x + sum(cross_strap) / 2
    cross_paths, cross_loops = {}, {}
    for (drain_net, source_net), (antenna, bar, (plate_x, plate_y)) in cross_rows.items():
        feed = Path('feed')
        if source_net == 'inp':
            feed.metal('TopMetal1', plate_x - 1.0, CROSS_LENGTH)
            feed.metal('TopMetal1', abs(plate_y - ap_y), cross_x + cross_left - 0.25)
        else:
            feed.metal('TopMetal2', plate_x - 1.0, BAND).metal('TopMetal2', abs(plate_y - an_y), SIDE_PLATE['inn'])
        if drain_net == 'outp':
            along = Path('out').metal(('TopMetal1', 'TopMetal2'), STRAP_END - strap_x, below[1] - below[0])
            along.metal('TopMetal1', array_left - STRAP_END, feeder[1] - feeder[0])
            along.metal('TopMetal1', BANK_OX - array_left, strip_width)
        else:
            along = Path('out').metal('TopMetal2', FEEDER_X - strap_x, STRAP_OUT - 2.0)
            along.metal('TopMetal2', BANK_OX - FEEDER_X, feeder[1] - feeder[0])
        along.metal('TopMetal1' if drain_net == 'outp' else 'TopMetal2', LANDING_DEPTH + MANIFOLD / 2,
                    landing[1] - landing[0])
        cross_paths[(drain_net, source_net)] = (Path('antenna').add(feed).add(antenna), Path('bar').add(bar).add(along))

        # loops: the antenna side from the device out to its pin, the bar side from the device to the landing
        if source_net == 'inp':
            feed_bar = inductance.bar('TopMetal1', 0.0, cross_y + cross_bottom, plate_x, block_top, 'x')
        else:
            feed_bar = inductance.bar('TopMetal2', 0.0, cross_y + cross_band[0], plate_x, cross_y + cross_band[1], 'x')
        cross_loops[f'cross_{SLICE_NETS[source_net]}'] = [(feed_bar, -1.0)]
        out = BANK_OX + MANIFOLD + LANDING_DEPTH
        if drain_net == 'outp':
            segments = [(inductance.bar('TopMetal2', cross_x + cross_strap[0], sum(below) / 2, cross_x + cross_strap[1],
                                        plate_y, 'y'), -1.0),
                        (inductance.bar('TopMetal1', strap_x, below[0], FEEDER_X, below[1], 'x'), 0.5),
                        (inductance.bar('TopMetal2', strap_x, below[0], STRAP_END, below[1], 'x'), 0.5),
                        (inductance.bar('TopMetal1', FEEDER_X, feeder[0], array_left, feeder[1], 'x'), 1.0)]
            segments += [(inductance.bar('TopMetal1', array_left, low, BANK_OX, high, 'x'), (high - low) / strip_width)
                         for low, high in strips]
            segments.append((inductance.bar('TopMetal1', BANK_OX, landing[0], out, landing[1], 'x'), 1.0))
        else:
            top_strap = cross_top + STRAP_OUT / 2
            segments = [(inductance.bar('TopMetal2', cross_x + cross_strap[0], plate_y, cross_x + cross_strap[1],
                                        top_strap, 'y'), 1.0),
                        (inductance.bar('TopMetal2', strap_x, cross_top + 1.0, FEEDER_X, cross_top + STRAP_OUT - 1.0,
                                        'x'), 1.0),
                        (inductance.bar('TopMetal2', FEEDER_X, feeder[0], BANK_OX, feeder[1], 'x'), 1.0),
                        (inductance.bar('TopMetal2', BANK_OX, landing[0], out, landing[1], 'x'), 1.0)]
        cross_loops[f'cross_{SLICE_NETS[drain_net]}'] = segments

    # vdd along the slice's sn edge to the crossover's ring tie, down the left edge on Metal4 and along the sp
    # edge to the bank's ring tie
    vdd_left = cross_x - 16.4
    bottom_vdd = BANK_OY + VDD_XB
    box(cell, 'Metal2', vdd_left, vdd_y - 0.5, cross_x + cross_inner[0] + 12.0, vdd_y + 0.5)
    box(cell, 'Metal2', vdd_left, bottom_vdd - 0.5, BANK_OX - 9.0, bottom_vdd + 0.5)
    for y in (vdd_y, bottom_vdd):
        stack(cell, 'Metal2', 'Metal4', vdd_left, y - 0.5, vdd_left + 1.4, y + 0.5)
    box(cell, 'Metal4', vdd_left, 0.0, vdd_left + 1.4, height)
    pins['vdd'] = ('Metal4', vdd_left, vdd_y - 1.5, vdd_left + 1.4, vdd_y - 0.5)

    # substrate tie on the vss strip, and the crossover's well tie to it
    vss = (cross_x - 19.0, cross_x - 17.0)
    tie_x, tie_y = vss_end
    tap(cell, vss[0] + 0.5, tie_y - 0.5)
    box(cell, 'Metal1', vss[0] + 0.58, tie_y - 0.2, tie_x + 0.15, tie_y + 0.2)
    vias(cell, 'Via1', vss[0] + 0.58, tie_y - 0.42, vss[0] + 1.42, tie_y + 0.42)
    box(cell, 'Metal2', vss[0], 0.0, vss[1], height)
    pins['vss'] = ('Metal2', vss[0], tie_y - 1.0, vss[1], tie_y + 1.0)

    loops = {f'bank{bit}': [bank_bar(segment) for segment in loop] for bit, loop in bank_loops.items()}
    return cell, pins, height, cross_paths, bank_paths, shared_paths, {**loops, **cross_loops}


# CORE: FOUR SLICES MIRRORED ABOUT B
slice_cell, slice_pins, SLICE_HEIGHT, cross_paths, bank_paths, shared_paths, slice_loops = draw_slice()
top = layout.create_cell('shifter_array')
# slice k: (bottom of its place, mirrored); slices 2 and 4 have sp at the top
PLACES = {1: (3, False), 2: (2, True), 3: (1, False), 4: (0, True)}
for number, (place, mirrored) in PLACES.items():
    if mirrored:
        trans = pya.DTrans(0, True, pya.DVector(0, SLICE_HEIGHT * (place + 1)))
    else:
        trans = pya.DTrans(pya.DVector(0, SLICE_HEIGHT * place))
    top.insert(pya.DCellInstArray(slice_cell.cell_index(), trans))
    for pin, (metal, x1, y1, x2, y2) in slice_pins.items():
        name = {'ap': f'a{number}p', 'an': f'a{number}n', 'flip': f'flip{number}', 'flip_b': f'flip_b{number}',
                'vss': 'vss', 'vdd': 'vdd'}.get(pin, pin.replace('code', f'code{number}_'))
        if name in ('vss', 'vdd') and number != 4:
            continue
        shape = trans * pya.DBox(x1, y1, x2, y2)
        top.shapes(layer(metal)).insert(shape)
        top.shapes(layout.layer(*TEXT_LAYERS[metal])).insert(pya.DText(name, shape.center().x, shape.center().y))

# Stack nodes, labelled at the landings' edge: sp on the manifolds' TopMetal1 where two slices meet, sn on the
# sheets' TopMetal2
LABEL_X = BANK_OX + MANIFOLD / 2
for index, name in enumerate(['bottom', 'C', 'B', 'A', 'top']):
    metal = 'TopMetal1' if name in ('A', 'C') else 'TopMetal2'
    y = min(max(SLICE_HEIGHT * index, 1.5), 4 * SLICE_HEIGHT - 1.5)
    top.shapes(layer(metal)).insert(pya.DBox(LABEL_X - 1.0, y - 1.0, LABEL_X + 1.0, y + 1.0))
    top.shapes(layout.layer(*TEXT_LAYERS[metal])).insert(pya.DText(name, LABEL_X, y))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# ONE SLICE ALONE, LABELLED, FOR THE BEAM TABLE
# The table is composed from one extracted slice, so the slice is also written with its own ports.
alone = layout.create_cell('phase_shifter')
alone.insert(pya.DCellInstArray(slice_cell.cell_index(), pya.DTrans()))
for pin, (metal, x1, y1, x2, y2) in slice_pins.items():
    shape = pya.DBox(x1, y1, x2, y2)
    alone.shapes(layer(metal)).insert(shape)
    alone.shapes(layout.layer(*TEXT_LAYERS[metal])).insert(pya.DText(pin, shape.center().x, shape.center().y))
for pin, metal, y in (('sp', 'TopMetal1', 1.5), ('sn', 'TopMetal2', SLICE_HEIGHT - 1.5)):
    alone.shapes(layer(metal)).insert(pya.DBox(LABEL_X - 1.0, y - 1.0, LABEL_X + 1.0, y + 1.0))
    alone.shapes(layout.layer(*TEXT_LAYERS[metal])).insert(pya.DText(pin, LABEL_X, y))
options = pya.SaveLayoutOptions()
options.select_cell(alone.cell_index())
layout.write(SLICE_GDS, options)

# WIRING OF THE RF PATHS
# An estimate from the drawn shapes at the kit's sheet and via resistances. The extraction step puts each
# path in series with the device terminal or capacitor plates that it feeds.
RON_WIDTH = 880.0       # ohm um of sg13_lv_nmos at ss_hot: crossover_ron reads 6.665 ohm for two 264 um in series
WIRING = os.path.join(ROOT, 'build', 'gds', 'shifter_array_wiring.txt')


def budget_line(name, paths, on_resistance):
    hot = sum(path.at(1, 105) for path in paths)
    state = 'within' if hot <= 0.2 * on_resistance else 'OVER'
    print(f'{name}: {hot * 1000:.0f} mOhm at the high corner and 105 C, {100 * hot / on_resistance:.1f}% of the '
          f'switch\'s {on_resistance:.2f} ohm at ss_hot, {state} the 20% budget')
    for path in paths:
        print(f'  {path.describe()}')


records = ['# path terminal: ohm at 27 C, typical high low; written by layout/shifter_array.py (make layout)']
for (drain, source), (antenna, bar) in cross_paths.items():
    budget_line(f'crossover {SLICE_NETS[drain]}-{SLICE_NETS[source]}', [antenna, bar],
                RON_WIDTH / (CROSS_FINGER * CROSS_FINGERS))
    for side, path in (('antenna', antenna), ('bar', bar)):
        records.append(f'cross {SLICE_NETS[drain]} {SLICE_NETS[source]} {side} ' + ' '.join(f'{value:.6g}' for value in path.ohms))
# A bit's budget covers its bottom plates, switch and its own sn wiring; its top plates are listed with it,
# and the manifold that every bit shares is listed once.
for bit, sides in bank_paths.items():
    budget_line(f'bank bit {bit}', [sides['drain'], sides['source']],
                RON_WIDTH / (SWITCH_FINGER * SWITCH_FINGERS_PER_UNIT * UNITS_PER_BIT[bit]))
    print(f'  {sides["plate"].describe()}')
    for side, path in sides.items():
        records.append(f'bank {bit} {side} ' + ' '.join(f'{value:.6g}' for value in path.ohms))
for side, path in shared_paths.items():
    print(f'bank shared {side}: {path.describe()}')
    records.append(f'shared {side} ' + ' '.join(f'{value:.6g}' for value in path.ohms))

# LOOP INDUCTANCE OF THE RF PATHS
# Partial self and mutual inductances of the drawn segments, each weighted by the share of its branch's current
names = [f'bank{bit}' for bit in range(5)] + sorted(name for name in slice_loops if name.startswith('cross'))
loop_matrix = inductance.matrix([slice_loops[name] for name in names])
coupling = inductance.couplings(loop_matrix)
for index, name in enumerate(names):
    records.append(f'inductance {name} {loop_matrix[index, index]:.6g}')
    for other in range(index + 1, len(names)):
        if abs(coupling[index, other]) >= 1e-4:
            records.append(f'coupling {name} {names[other]} {coupling[index, other]:.6g}')
print('series loop of each bit from its units to the port, weighted by the units\' current:')
for bit in range(5):
    print(f'  bank bit {bit}: {loop_matrix[bit, bit] * 1e12:.2f} pH')
on = loop_matrix[:5, :5]
weights = [UNITS_PER_BIT[bit] / sum(UNITS_PER_BIT) for bit in range(5)]
bank_loop = sum(weights[a] * weights[b] * on[a, b] for a in range(5) for b in range(5))
print(f'bank, every unit carrying its share: {bank_loop * 1e12:.2f} pH (budget 3 pH)')
for index, name in enumerate(names[5:], start=5):
    print(f'  {name}: {loop_matrix[index, index] * 1e12:.1f} pH')
with open(WIRING, 'w') as handle:
    handle.write('\n'.join(records) + '\n')

# STACK PATH
# The stack current runs from the balun's landing at the top edge through each slice's port to the bottom edge:
# on each sn sheet from a port to its slice's sn edge, and on the manifolds from a port to the sp edge shared with
# the next slice. All pieces carry the same current in series, so their partial self and mutual inductances add
# up to the stack's series inductance, which the summing wires at the stack ends carry half each.
port_y = BANK_OY + sum(LANDING) / 2
ports = sorted(SLICE_HEIGHT * (place + 1) - port_y if mirrored else SLICE_HEIGHT * place + port_y
               for place, mirrored in PLACES.values())
sheet = (BANK_OX - (BANK_OX - FEEDER_X), BANK_OX + MANIFOLD)
manifold = (BANK_OX, BANK_OX + MANIFOLD)
levels = [0.0, *ports, 4 * SLICE_HEIGHT]
stack_path = []
for index, (low, high) in enumerate(zip(levels, levels[1:])):
    metal, span = ('TopMetal2', sheet) if index % 2 == 0 else ('TopMetal1', manifold)
    stack_path.append((inductance.bar(metal, span[0], low, span[1], high, 'y'), -1.0))
stack_l = inductance.loop(stack_path)
print(f'stack path from the top edge through the four ports to the bottom edge: {stack_l * 1e12:.1f} pH, '
      f'{stack_l * 0.5e12:.1f} pH on each summing wire')

print(f'slice: {SLICE_HEIGHT:.1f} um tall, core {4 * SLICE_HEIGHT:.1f} um; the shunt inductors sit at this pitch')

# COIL AND ITS OWN SLICE
# The coil that lands on the slice, as tools/inductor_parts.py draws it, against each branch of the slice
sys.path.insert(0, os.path.join(ROOT, 'tools'))
import inductor_parts  # noqa: E402
coil_x = BANK_OX + MANIFOLD + LANDING_DEPTH + inductor_parts.LEAD_LENGTH + inductor_parts.SIDE / 2
coil = inductor_parts.coil_segments(coil_x, BANK_OY + sum(LANDING) / 2, False)
coil_l = inductance.loop(coil)
with_coil = inductance.matrix([coil] + [slice_loops[name] for name in names])
print('coupling of the coil with its slice\'s branches: ' + ', '.join(
    f'{name} {with_coil[0, index + 1] / (coil_l * loop_matrix[index, index]) ** 0.5:+.4f}'
    for index, name in enumerate(names)))

# PICTURE
view = pya.LayoutView()
view.load_layout(GDS, 'sg13g2')
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 400, 800)
print(f'wrote {GDS} and {PNG} ({os.path.getsize(PNG)} bytes); make layout rebuilds both')
