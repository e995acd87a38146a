import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import inductance  # noqa: E402
import wiring  # noqa: E402


# pytest.approx keeps an absolute tolerance of 1e-12 next to rel, as large as a whole pH, so every
# comparison below is made in pH
def self_ph(item):
    return inductance.self_inductance(item) * 1e12


def mutual_ph(first, second, form="auto"):
    return inductance.mutual(first, second, form) * 1e12


def loop_ph(segments):
    return inductance.loop(segments) * 1e12


def grover_bar(length, width, thickness):
    # Grover's approximate self-inductance of a rectangular bar, um in, pH out
    perimeter = width + thickness
    return 0.2 * length * (math.log(2 * length / perimeter) + 0.5 + 0.2235 * perimeter / length)


def grover_filaments(length, distance):
    # Grover's mutual inductance of two equal parallel filaments side by side, um in, pH out
    ratio = length / distance
    return 0.2 * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def test_bar_matches_exact_value_and_grover():
    value = self_ph(inductance.block(100, 6, 3))
    assert value == pytest.approx(72.46, abs=0.05)
    assert grover_bar(100, 6, 3) == pytest.approx(72.42, abs=0.005)
    assert value == pytest.approx(grover_bar(100, 6, 3), rel=1e-3)


def test_long_thin_bar_keeps_its_digits():
    # the Hoer-Love sum taken in 50-digit arithmetic gives 1481.302101 pH
    value = self_ph(inductance.block(1000, 1, 1))
    assert value == pytest.approx(1481.3, abs=0.05)
    assert value == pytest.approx(1481.302101, rel=1e-8)


def test_inductance_is_not_linear_in_length():
    short = self_ph(inductance.block(100, 6, 3))
    long = self_ph(inductance.block(200, 6, 3))
    assert long == pytest.approx(172.17, abs=0.05)
    assert abs(long - 2 * short) > 20


def test_orientation_and_cross_section_swap():
    along_x = inductance.bar("TopMetal2", 0, 0, 100, 6, "x")
    along_y = inductance.bar("TopMetal2", 6, 100, 0, 0, "y")
    assert along_x.thickness == pytest.approx(3.0)
    assert self_ph(along_x) == pytest.approx(72.46, abs=0.05)
    assert self_ph(along_y) == pytest.approx(self_ph(along_x), rel=1e-12)
    assert self_ph(inductance.block(100, 3, 6)) == pytest.approx(self_ph(along_x), rel=1e-12)


def test_layer_heights_follow_the_kit_stack():
    bottoms = {layer: inductance.bar(layer, 0, 0, 10, 1, "x").z1 for layer in inductance.STACK}
    assert bottoms == pytest.approx({"Metal1": 1.04, "Metal2": 2.00, "Metal3": 3.03, "Metal4": 4.06,
                                     "Metal5": 5.09, "TopMetal1": 6.43, "TopMetal2": 11.23})
    assert inductance.bar("TopMetal1", 0, 0, 10, 1, "x").thickness == pytest.approx(2.0)


def test_parallel_filaments():
    first = inductance.block(100, 0.01, 0.01)
    second = inductance.block(100, 0.01, 0.01, y=20)
    value = mutual_ph(first, second)
    assert value == pytest.approx(29.85, abs=0.005)
    assert value == pytest.approx(grover_filaments(100, 20), rel=1e-6)
    assert mutual_ph(second, first) == pytest.approx(value, rel=1e-12)


def test_exact_and_filament_forms_meet_at_the_switch():
    near = inductance.block(100, 6, 3)
    side = 6 * inductance.FAR_RATIO
    for other in (inductance.block(100, 6, 3, y=side), inductance.block(100, 6, 3, x=100 + side),
                  inductance.block(40, 2, 3, x=30, y=0.6 * side, z=0.8 * side)):
        exact = mutual_ph(near, other, form="exact")
        filament = mutual_ph(near, other, form="filament")
        assert filament == pytest.approx(exact, rel=1e-5)

    # no step across the switch
    inside = mutual_ph(near, inductance.block(100, 6, 3, y=side - 1e-6))
    outside = mutual_ph(near, inductance.block(100, 6, 3, y=side + 1e-6))
    assert outside == pytest.approx(inside, rel=1e-5)


def test_loop_counts_return_path_with_its_sign():
    go = inductance.bar("TopMetal2", 0, 0, 100, 6, "x")
    back = inductance.bar("TopMetal2", 0, 20, 100, 26, "x")
    self_value = self_ph(go)
    coupled = mutual_ph(go, back)
    assert coupled == pytest.approx(29.97, abs=0.005)

    loop = loop_ph([(go, 1), (back, -1)])
    assert loop == pytest.approx(2 * self_value - 2 * coupled, rel=1e-12)
    assert loop == pytest.approx(84.98, abs=0.005)
    assert loop_ph([(go, 1), (back, 1)]) - loop == pytest.approx(4 * coupled, rel=1e-9)

    # half the current on the return path
    assert loop_ph([(go, 1), (back, -0.5)]) == pytest.approx(1.25 * self_value - coupled, rel=1e-12)


def test_perpendicular_bars_do_not_couple():
    along_x = inductance.bar("Metal5", 0, 0, 100, 2, "x")
    along_y = inductance.bar("Metal5", 0, 0, 2, 100, "y")
    assert inductance.mutual(along_x, along_y) == 0.0
    assert loop_ph([(along_x, 1), (along_y, 1)]) == pytest.approx(self_ph(along_x) + self_ph(along_y),
                                                                   rel=1e-12)


def test_strip_walk_for_inductance():
    whole = inductance.bar("TopMetal2", 0, 0, 200, 6, "x")
    assert loop_ph(inductance.strip("TopMetal2", 0, 0, 200, 6, "x", 1)) == pytest.approx(self_ph(whole),
                                                                                          rel=1e-12)

    # two taps: the far half carries half, and the two halves make up the whole bar
    half = self_ph(inductance.block(100, 6, 3))
    pieces = inductance.strip("TopMetal2", 0, 0, 200, 6, "x", 2)
    assert [weight for _, weight in pieces] == [1.0, 0.5]
    assert loop_ph(pieces) == pytest.approx(0.25 * half + 0.5 * self_ph(whole), rel=1e-9)
    assert loop_ph(pieces) == pytest.approx(104.20, abs=0.005)

    # four taps fed from the far end, against the double sum
    pieces = inductance.strip("Metal5", 0, 120, 4, 0, "y", 4)
    assert [weight for _, weight in pieces] == [-1.0, -0.75, -0.5, -0.25]
    assert pieces[0][0].y2 == pytest.approx(120)
    expected = sum(first_weight * second_weight * mutual_ph(first, second)
                   for first, first_weight in pieces for second, second_weight in pieces)
    assert loop_ph(pieces) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("taps", [1, 2, 3, 5, 8])
def test_strip_walk_for_resistance(taps):
    total = wiring.Path("strip").metal("Metal3", 120, 2).ohms[0]
    network = wiring.Network("strip", taps)
    piece = wiring.Path("piece").metal("Metal3", 120 / taps, 2)
    for carried in range(taps, 0, -1):
        network.piece(piece, carried)
    expected = total * (taps + 1) * (2 * taps + 1) / (6 * taps ** 2)
    assert network.path().ohms[0] == pytest.approx(expected, rel=1e-12)
    if taps == 1:
        assert network.path().ohms[0] == pytest.approx(total, rel=1e-12)


def test_matrix_and_couplings():
    first = [(inductance.bar("TopMetal2", 0, 0, 100, 6, "x"), 1),
             (inductance.bar("TopMetal2", 0, 20, 100, 26, "x"), -1)]
    second = inductance.strip("TopMetal1", 0, 40, 150, 44, "x", 3) + [
        (inductance.bar("TopMetal1", 150, 40, 154, 80, "y"), 1)]
    matrix = inductance.matrix([first, second]) * 1e12
    assert matrix.shape == (2, 2)
    assert matrix[0, 1] == matrix[1, 0]
    assert matrix[0, 0] == pytest.approx(loop_ph(first), rel=1e-12)
    assert matrix[1, 1] == pytest.approx(loop_ph(second), rel=1e-12)
    assert abs(matrix[0, 1]) > 1

    factors = inductance.couplings(matrix)
    assert np.diag(factors) == pytest.approx([1, 1])
    assert 0 < abs(factors[0, 1]) < 1
    assert factors[0, 1] == pytest.approx(matrix[0, 1] / math.sqrt(matrix[0, 0] * matrix[1, 1]), rel=1e-12)

    with pytest.raises(ValueError):
        inductance.couplings([[1e-10, 2e-10], [2e-10, 1e-10]])
    with pytest.raises(ValueError):
        inductance.couplings([[1e-10, 0.5e-10], [0.4e-10, 1e-10]])


@pytest.mark.parametrize("shape", [
    ("Metal9", 0, 0, 10, 1, "x"),
    ("Metal5", 0, 0, 10, 0, "x"),
    ("Metal5", 5, 0, 5, 1, "x"),
    ("Metal5", 0, 0, 10, 1, "z"),
    ("Metal5", 0, "O", 10, 1, "x"),
    ("Metal5", 0, float("nan"), 10, 1, "x"),
    ("Metal5", 0, 0, 10, "x"),
    ("Metal5", (0, 0, 10), "x"),
])
def test_garbled_shapes_raise(shape):
    with pytest.raises(ValueError):
        inductance.bar(*shape)


def test_garbled_walks_raise():
    good = inductance.bar("Metal5", 0, 0, 10, 1, "x")
    for segments in ([], [(good, "one")], [good], [((0, 0, 10, 1), 1)]):
        with pytest.raises(ValueError):
            inductance.loop(segments)
    with pytest.raises(ValueError):
        inductance.matrix([])
    with pytest.raises(ValueError):
        inductance.block(100, -1, 1)
    with pytest.raises(ValueError):
        inductance.strip("Metal5", 0, 0, 10, 1, "x", 0)
