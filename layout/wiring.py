"""Resistance of drawn wiring at the kit's three wiring corners."""

# KIT VALUES
# mOhm per square and mOhm per cut at the typical, high and low corners of the kit's Magic extraction deck
SHEET = {
    'Metal1': (110, 135, 85), 'Metal2': (88, 103, 73), 'Metal3': (88, 103, 73), 'Metal4': (88, 103, 73),
    'Metal5': (88, 103, 73), 'TopMetal1': (18, 21, 15), 'TopMetal2': (11, 15, 7),
}
CUT = {
    'Via1': (9000, 20000, 5000), 'Via2': (9000, 20000, 5000), 'Via3': (9000, 20000, 5000),
    'Via4': (9000, 20000, 5000), 'TopVia1': (2200, 4000, 1000), 'TopVia2': (1100, 2200, 500),
}
TEMPCO = 3.53e-3                     # per kelvin, from 27 C
CORNER_INDEX = {0: 0, 1: 1, -1: 2}   # wire_corner: typical, high, low


class Path:
    """A wire path built from the shapes that carry its current, in series.

    Values are ohms at the typical, high and low corners at 27 C. Each via level keeps the number of cuts
    that the current crosses in parallel there."""

    def __init__(self, name):
        self.name = name
        self.ohms = (0.0, 0.0, 0.0)
        self.levels = []

    def metal(self, layer, length, width):
        """A straight run of one metal, or of several stacked in parallel, current along its length (um)."""
        if length < 0 or width <= 0:
            raise ValueError(f'{self.name}: {layer} run of {length} by {width} um')
        layers = (layer,) if isinstance(layer, str) else layer
        squares = length / width
        sheets = [1 / sum(1000 / SHEET[one][corner] for one in layers) for corner in range(3)]
        self.ohms = tuple(total + squares * sheet for total, sheet in zip(self.ohms, sheets))
        return self

    def cuts(self, layer, count):
        """A via level crossed through count cuts in parallel."""
        if count < 1:
            raise ValueError(f'{self.name}: no {layer} cut on the path')
        self.ohms = tuple(total + cut / 1000 / count for total, cut in zip(self.ohms, CUT[layer]))
        self.levels.append((layer, count))
        return self

    def add(self, other):
        """Another path in series."""
        self.ohms = tuple(a + b for a, b in zip(self.ohms, other.ohms))
        self.levels += other.levels
        return self

    def parallel(self, count):
        """count copies of this path side by side, as one path."""
        if count < 1:
            raise ValueError(f'{self.name}: {count} copies')
        self.ohms = tuple(value / count for value in self.ohms)
        self.levels = [(layer, cuts * count) for layer, cuts in self.levels]
        return self

    def at(self, wire_corner, temp):
        return self.ohms[CORNER_INDEX[wire_corner]] * (1 + TEMPCO * (temp - 27))

    def cut_counts(self):
        """Cuts at each via level, added over the path's pieces."""
        counts = {}
        for layer, count in self.levels:
            counts[layer] = counts.get(layer, 0) + count
        return counts

    def describe(self):
        cuts = ', '.join(f'{layer} {count}' for layer, count in sorted(self.cut_counts().items())) or 'no via'
        return (f'{self.name}: {self.ohms[0] * 1000:.1f} mOhm typical, {self.at(1, 105) * 1000:.1f} mOhm at '
                f'the high corner and 105 C; cuts {cuts}')


class Network:
    """Wiring shared by several equal sources, such as the units of one bank bit.

    Each piece carries the current of some of the units, so it counts with the square of its share of the
    whole current: the sum is the series resistance that dissipates the same power."""

    def __init__(self, name, units):
        self.name = name
        self.units = units
        self.total = Path(name)

    def piece(self, path, carried):
        if not 0 < carried <= self.units:
            raise ValueError(f'{self.name}: a piece carries {carried} of {self.units} units')
        share = (carried / self.units) ** 2
        self.total.ohms = tuple(total + value * share for total, value in zip(self.total.ohms, path.ohms))
        self.total.levels += path.levels
        return self

    def path(self):
        return self.total


def spice_value(ohms):
    """Typical value, temperature coefficient and a scale that follows the deck's wire_corner, for ngspice."""
    typical, high, low = ohms
    return (f'{typical:.5g} tc1={TEMPCO} '
            f'scale={{wire_corner>0?{high / typical:.5g}:(wire_corner<0?{low / typical:.5g}:1)}}')


# size, space and the enclosure kept on every side, um; a line of cuts, or the rows of an array, may use the
# narrow space, since the wider one is needed in one direction only
VIA_RULES = {'Cont': (0.16, 0.18, 0.07), 'Via1': (0.19, 0.29, 0.05), 'Via2': (0.19, 0.29, 0.05),
             'Via3': (0.19, 0.29, 0.05), 'Via4': (0.19, 0.29, 0.05), 'TopVia1': (0.42, 0.42, 0.42),
             'TopVia2': (0.9, 1.06, 0.5)}
LINE_SPACE = {'Via1': 0.22, 'Via2': 0.22, 'Via3': 0.22, 'Via4': 0.22}


def via_grid(layer, x1, y1, x2, y2):
    """Columns, rows and their pitches of the cut array that fills a rectangle."""
    size, space, margin = VIA_RULES[layer]
    width, height = abs(x2 - x1), abs(y2 - y1)
    pitch_x = pitch_y = size + space
    if layer in LINE_SPACE:
        pitch_y = size + LINE_SPACE[layer]
    columns = max(1, int((width - 2 * margin + pitch_x - size) // pitch_x + 1e-9))
    rows = max(1, int((height - 2 * margin + pitch_y - size) // pitch_y + 1e-9))
    if layer in LINE_SPACE and rows == 1:
        pitch_x = pitch_y
        columns = max(1, int((width - 2 * margin + pitch_x - size) // pitch_x + 1e-9))
    return columns, rows, pitch_x, pitch_y
