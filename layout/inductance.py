import math
from dataclasses import dataclass
from numbers import Real

import numpy as np

# CROSS-SECTION
# bottom height above the substrate and thickness, um, from the kit's cross-section for EM work
STACK = {
    'Metal1': (1.04, 0.42), 'Metal2': (2.00, 0.49), 'Metal3': (3.03, 0.49), 'Metal4': (4.06, 0.49),
    'Metal5': (5.09, 0.49), 'TopMetal1': (6.43, 2.0), 'TopMetal2': (11.23, 3.0),
}
AXES = ('x', 'y')
HENRY_PER_UM = 1e-13    # mu0 / 4 pi with lengths in um
FAR_RATIO = 10          # far from 10 widest sides between centre lines, both forms agree to 1e-5 there
KEY_DIGITS = 6          # pairs equal to 1 pm share one evaluation
CHUNK = 2048            # near pairs per numpy pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f'{what} is not a number: {value!r}')
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f'{what} is not finite: {value!r}')
    return value


# SEGMENTS

@dataclass(frozen=True)
class Bar:
    """A straight rectangular conductor in um, uniform current along axis."""
    x1: float
    y1: float
    x2: float
    y2: float
    z1: float
    z2: float
    axis: str
    layer: str = ''

    def __post_init__(self):
        for name in ('x1', 'y1', 'x2', 'y2', 'z1', 'z2'):
            object.__setattr__(self, name, _number(getattr(self, name), name))
        if self.axis not in AXES:
            raise ValueError(f'current axis {self.axis!r} is neither x nor y')
        if not isinstance(self.layer, str):
            raise ValueError(f'layer {self.layer!r} is not a name')
        if not (self.x1 < self.x2 and self.y1 < self.y2 and self.z1 < self.z2):
            raise ValueError(f'empty bar {self.x1}..{self.x2}, {self.y1}..{self.y2}, {self.z1}..{self.z2} um')

    def frame(self):
        """Low end and size along the current, across it in the plane, and in height."""
        if self.axis == 'x':
            along, across = (self.x1, self.x2), (self.y1, self.y2)
        else:
            along, across = (self.y1, self.y2), (self.x1, self.x2)
        return (along[0], along[1] - along[0], across[0], across[1] - across[0], self.z1, self.z2 - self.z1)

    @property
    def length(self):
        return self.frame()[1]

    @property
    def width(self):
        return self.frame()[3]

    @property
    def thickness(self):
        return self.z2 - self.z1


def bar(layer, *shape):
    """A drawn rectangle on a kit metal, as bar(layer, x1, y1, x2, y2, axis) or bar(layer, box, axis).

    Corners are in um, in any order."""
    if not isinstance(layer, str) or layer not in STACK:
        raise ValueError(f'unknown metal layer {layer!r}')
    if len(shape) == 2 and isinstance(shape[0], (tuple, list)):
        shape = (*shape[0], shape[1])
    if len(shape) != 5:
        raise ValueError(f'{layer} shape needs four coordinates and an axis, got {shape!r}')
    *corners, axis = shape
    x1, y1, x2, y2 = (_number(value, f'{layer} coordinate') for value in corners)
    bottom, thickness = STACK[layer]
    return Bar(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), bottom, bottom + thickness, axis, layer)


def block(length, width, thickness, axis='x', x=0.0, y=0.0, z=0.0):
    """A bar given by its size in um, lower corner at (x, y, z)."""
    length, width, thickness = (_number(value, 'size') for value in (length, width, thickness))
    x, y, z = (_number(value, 'position') for value in (x, y, z))
    size_x, size_y = (length, width) if axis == 'x' else (width, length)
    return Bar(x, y, x + size_x, y + size_y, z, z + thickness, axis)


def strip(layer, x1, y1, x2, y2, axis, taps):
    """A strip fed at its (x1, y1) end that delivers equal currents to taps equally spaced along it.

    Returns (bar, weight) pairs from the feed on, the k-th piece carrying (taps - k) / taps of the feed
    current. Weights are negative where the feed end has the larger coordinate along the axis."""
    if isinstance(taps, bool) or not isinstance(taps, int) or taps < 1:
        raise ValueError(f'taps must be a positive integer, got {taps!r}')
    whole = bar(layer, x1, y1, x2, y2, axis)
    start, end = (whole.x1, whole.x2) if axis == 'x' else (whole.y1, whole.y2)
    direction = 1.0
    if (x1 if axis == 'x' else y1) > (x2 if axis == 'x' else y2):
        start, end, direction = end, start, -1.0
    pieces = []
    for k in range(taps):
        low = start + (end - start) * k / taps
        high = start + (end - start) * (k + 1) / taps
        if axis == 'x':
            piece = bar(layer, low, whole.y1, high, whole.y2, axis)
        else:
            piece = bar(layer, whole.x1, low, whole.x2, high, axis)
        pieces.append((piece, direction * (taps - k) / taps))
    return pieces


# EXACT FORM
# C. Hoer and C. Love, Exact inductance equations for rectangular conductors with applications to more
# complicated geometries. The sixfold integral of 1/r over two boxes is the sum of F over 64 corners, F being
# their antiderivative, symmetric and even in x, y and z. The parts of F that lack one variable, or hold it
# below second order, cancel in that sum, so they are left out. Doing so around the largest variable a keeps
# every term near a * s**4 instead of a**5, where s is the size of the other two, and a long thin bar keeps
# its precision.

ASINH_SERIES = [(-1) ** n * math.comb(2 * n, n) / (4 ** n * (2 * n + 1)) for n in range(1, 9)]
CORNER_SIGNS = np.array([-1.0, 1.0, 1.0, -1.0])


def _t_minus_asinh(t):
    series = np.zeros_like(t)
    square = t * t
    power = t * square
    for coefficient in ASINH_SERIES:
        series -= coefficient * power
        power = power * square
    return np.where(t < 0.25, series, t - np.arcsinh(t))


def _side_term(a, b, c):
    # (a2 c2 / 4 - a4 / 24 - c4 / 24) b asinh(b / sqrt(a2 + c2)) less its part in a**3 b**2
    a2, b2, c2 = a * a, b * b, c * c
    p = np.sqrt(a2 + c2)
    safe_p = np.where(p > 0, p, 1.0)
    ratio = b / safe_p
    kept = (a2 * c2 / 4 - c2 * c2 / 24) * b * np.arcsinh(ratio)
    rest = (a2 * a * b2 * c2 / (safe_p * (safe_p + a)) + a2 * a2 * b * _t_minus_asinh(ratio)) / 24
    return np.where(p > 0, kept + rest, 0.0)


def _antiderivative(a, b, c):
    a2, b2, c2 = a * a, b * b, c * c
    q = b2 + c2
    rho = np.sqrt(a2 + q)
    safe_q = np.where(q > 0, q, 1.0)
    safe_rho = np.where(rho > 0, rho, 1.0)
    lengthwise = np.where(q > 0, (b2 * c2 / 4 - b2 * b2 / 24 - c2 * c2 / 24) * a
                          * np.arcsinh(a / np.sqrt(safe_q)), 0.0)
    radial = (-q * q * a2 * a / (2 * (safe_rho + a) ** 2) - 3 * a2 * q * q / (safe_rho + a)
              + (b2 * b2 + c2 * c2 - 3 * b2 * c2) * rho) / 60
    product = a * b * c
    safe_a, safe_b, safe_c = (np.where(value > 0, value, 1.0) for value in (a, b, c))
    angles = (c2 * np.arctan(a * b / (safe_c * safe_rho)) + b2 * np.arctan(a * c / (safe_b * safe_rho))
              + a2 * np.arctan(b * c / (safe_a * safe_rho)))
    angular = np.where(product > 0, product * angles / 6, 0.0)
    return lengthwise + _side_term(a, b, c) + _side_term(a, c, b) + radial - angular


def _corners(low, size, other_low, other_size):
    # p - q over the ends of the two spans, in the order of CORNER_SIGNS
    return np.stack([low - other_low, low + size - other_low,
                     low - other_low - other_size, low + size - other_low - other_size], axis=-1)


def _exact(geometry):
    total = np.empty(len(geometry))
    signs = CORNER_SIGNS[:, None, None] * CORNER_SIGNS[None, :, None] * CORNER_SIGNS[None, None, :]
    for start in range(0, len(geometry), CHUNK):
        rows = geometry[start:start + CHUNK]
        zero = np.zeros(len(rows))
        spans = np.stack([_corners(zero, rows[:, 0], rows[:, 6], rows[:, 3]),
                          _corners(zero, rows[:, 1], rows[:, 7], rows[:, 4]),
                          _corners(zero, rows[:, 2], rows[:, 8], rows[:, 5])], axis=1)
        spans = np.abs(spans)
        order = np.argsort(-spans.max(axis=2), axis=1, kind='stable')
        spans = np.take_along_axis(spans, order[:, :, None], axis=1)
        values = _antiderivative(spans[:, 0, :, None, None], spans[:, 1, None, :, None],
                                 spans[:, 2, None, None, :])
        areas = rows[:, 1] * rows[:, 2] * rows[:, 4] * rows[:, 5]
        total[start:start + CHUNK] = (values * signs).sum(axis=(1, 2, 3)) / areas
    return total * HENRY_PER_UM


# FILAMENT FORM
# F. W. Grover, Inductance Calculations: mutual inductance of two parallel filaments, here along the centre
# lines of the bars. The second moments of the two cross-sections are added as a Taylor term in the lateral
# offset, which leaves an error of fourth order in cross-section over distance.

def _offsets(geometry):
    # axial gap between the ends, and centre line offsets across and up
    length, width, height = geometry[:, 0], geometry[:, 1], geometry[:, 2]
    other_length, other_width, other_height = geometry[:, 3], geometry[:, 4], geometry[:, 5]
    gap = np.maximum.reduce([np.zeros(len(geometry)), geometry[:, 6] - length, -geometry[:, 6] - other_length])
    lateral = geometry[:, 7] + (other_width - width) / 2
    vertical = geometry[:, 8] + (other_height - height) / 2
    return gap, lateral, vertical


def _filament(geometry):
    gap, lateral, vertical = _offsets(geometry)
    spread_lateral = ((geometry[:, 1] ** 2 + geometry[:, 4] ** 2) / 12)[:, None]
    spread_vertical = ((geometry[:, 2] ** 2 + geometry[:, 5] ** 2) / 12)[:, None]
    offset = np.hypot(lateral, vertical)

    # smooth part, every corner
    along = np.abs(_corners(np.zeros(len(geometry)), geometry[:, 0], geometry[:, 6], geometry[:, 3]))
    rho = np.sqrt(along ** 2 + (offset ** 2)[:, None])
    safe_rho = np.where(rho > 0, rho, 1.0)
    curvature = -1 / (along + safe_rho)
    bend = 1 / (safe_rho * (along + safe_rho) ** 2)
    smooth = (along * np.log(np.where(along + rho > 0, along + rho, 1.0)) - rho
              + (spread_lateral * (curvature + lateral[:, None] ** 2 * bend)
                 + spread_vertical * (curvature + vertical[:, None] ** 2 * bend)) / 2)
    total = (smooth * CORNER_SIGNS).sum(axis=1)

    # logarithmic part, only where the spans overlap along the current
    overlap = (along * CORNER_SIGNS).sum(axis=1)
    safe_offset = np.where(offset > 0, offset, 1.0)
    logarithmic = (np.log(safe_offset) + (spread_lateral[:, 0] - spread_vertical[:, 0])
                   * (vertical ** 2 - lateral ** 2) / (2 * safe_offset ** 4))
    total -= np.where(gap > 0, 0.0, overlap * logarithmic)
    return total * HENRY_PER_UM


def _is_far(geometry):
    gap, lateral, vertical = _offsets(geometry)
    side = np.maximum.reduce([geometry[:, 1], geometry[:, 2], geometry[:, 4], geometry[:, 5]])
    return np.sqrt(gap ** 2 + lateral ** 2 + vertical ** 2) >= FAR_RATIO * side


# PAIRS

def _check_bar(item):
    if not isinstance(item, Bar):
        raise ValueError(f'{item!r} is not a bar')
    return item


def _geometry(first, second):
    low, length, side_low, width, bottom, height = first.frame()
    other_low, other_length, other_side_low, other_width, other_bottom, other_height = second.frame()
    return [length, width, height, other_length, other_width, other_height,
            other_low - low, other_side_low - side_low, other_bottom - bottom]


def _evaluate(geometry, form='auto'):
    geometry = np.asarray(geometry, dtype=float).reshape(-1, 9)
    if form == 'auto':
        far = _is_far(geometry)
    elif form in ('exact', 'filament'):
        far = np.full(len(geometry), form == 'filament')
    else:
        raise ValueError(f'unknown form {form!r}')
    values = np.zeros(len(geometry))
    if far.any():
        values[far] = _filament(geometry[far])
    if (~far).any():
        values[~far] = _exact(geometry[~far])
    return values


def _partial(bars):
    frames = np.array([item.frame() for item in bars], dtype=float).reshape(-1, 6)
    axes = np.array([item.axis for item in bars])
    first, second = np.triu_indices(len(bars))
    keep = axes[first] == axes[second]
    first, second = first[keep], second[keep]
    geometry = np.column_stack([frames[first][:, [1, 3, 5]], frames[second][:, [1, 3, 5]],
                                frames[second][:, [0, 2, 4]] - frames[first][:, [0, 2, 4]]])
    keys = np.round(geometry, KEY_DIGITS)
    _, index, inverse = np.unique(keys, axis=0, return_index=True, return_inverse=True)
    values = _evaluate(geometry[index])[inverse.reshape(-1)]
    result = np.zeros((len(bars), len(bars)))
    result[first, second] = values
    result[second, first] = values
    return result


def self_inductance(item):
    """Partial self-inductance of a bar, henry."""
    return mutual(item, item)


def mutual(first, second, form='auto'):
    """Partial mutual inductance of two bars in henry, positive for both currents along +axis.

    form 'exact' or 'filament' forces one of the two closed forms, 'auto' picks by distance."""
    first, second = _check_bar(first), _check_bar(second)
    if first.axis != second.axis:
        return 0.0
    return float(_evaluate(_geometry(first, second), form)[0])


# LOOPS AND BRANCHES

def _segments(segments, name):
    if isinstance(segments, (str, bytes)) or not hasattr(segments, '__iter__'):
        raise ValueError(f'{name} is not a list of (bar, weight)')
    checked = []
    for entry in segments:
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise ValueError(f'{name}: {entry!r} is not a (bar, weight) pair')
        checked.append((_check_bar(entry[0]), _number(entry[1], f'{name} weight')))
    if not checked:
        raise ValueError(f'{name} has no segment')
    return checked


def matrix(branches):
    """Inductance matrix in henry of branches given as lists of (bar, weight).

    A weight is the signed share of the branch current that the bar carries along +axis."""
    if isinstance(branches, (str, bytes)) or not hasattr(branches, '__iter__'):
        raise ValueError('branches is not a list')
    branches = [_segments(branch, f'branch {number}') for number, branch in enumerate(branches)]
    if not branches:
        raise ValueError('no branch')
    bars = [item for branch in branches for item, _ in branch]
    weights = np.zeros((len(bars), len(branches)))
    row = 0
    for column, branch in enumerate(branches):
        for _, weight in branch:
            weights[row, column] = weight
            row += 1
    result = weights.T @ _partial(bars) @ weights
    return (result + result.T) / 2


def loop(segments):
    """Inductance in henry of one current walked through (bar, weight) segments, sum of w w' M."""
    return float(matrix([segments])[0, 0])


def couplings(inductance):
    """Coupling factors L_ij / sqrt(L_ii L_jj) of a symmetric positive definite matrix."""
    values = np.asarray(inductance, dtype=float)
    if values.ndim != 2 or values.shape[0] != values.shape[1] or not np.isfinite(values).all():
        raise ValueError('inductance matrix is not square and finite')
    if not np.allclose(values, values.T, rtol=1e-9, atol=0):
        raise ValueError('inductance matrix is not symmetric')
    diagonal = np.diag(values)
    if not (diagonal > 0).all():
        raise ValueError('inductance matrix has a diagonal entry that is not positive')
    scale = 1 / np.sqrt(diagonal)
    factors = values * scale[:, None] * scale[None, :]
    np.fill_diagonal(factors, 1.0)

    # ngspice integrates an indefinite set of K elements into a growing transient
    try:
        np.linalg.cholesky(factors)
    except np.linalg.LinAlgError:
        raise ValueError('inductance matrix is not positive definite') from None
    return factors
