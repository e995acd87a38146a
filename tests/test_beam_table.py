import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import beam_table  # noqa: E402


def through(conductance):
    """Admittance of a four-port that joins port 0 to 2 and port 1 to 3."""
    y = np.zeros((4, 4), complex)
    beam_table.stamp(y, [0, 2], beam_table.two_terminal(conductance))
    beam_table.stamp(y, [1, 3], beam_table.two_terminal(conductance))
    return y


def test_norton_of_a_plain_source():
    # a 1 V source behind 50 ohm, seen through two near-ideal four-ports: 20 mS and 20 mA, sign kept
    slices = through(1e6)[None, :, :]
    reduced, injected = beam_table.element_norton(through(1e6), slices, 0j, 0j)
    difference = np.array([1, -1])
    assert (difference @ reduced[0] @ difference / 4).real == pytest.approx(1 / 50, rel=1e-4)
    assert injected[0].real.tolist() == pytest.approx([0.02, -0.02], rel=1e-4)


def test_matrices_read_in_full():
    text = "chatter\nY 1 7 0 0 1 2\nY 1 7 0 1 3 4\nY 1 7 1 0 5 6\nY 1 7 1 1 7 8\n"
    found = beam_table._read_matrices(text, "Y", 2)
    assert found[("1", "7")].tolist() == [[1 + 2j, 3 + 4j], [5 + 6j, 7 + 8j]]


def test_missing_entry_fails():
    with pytest.raises(RuntimeError):
        beam_table._read_matrices("Y 1 7 0 0 1 2\nY 1 7 1 1 7 8\n", "Y", 2)


def test_garbled_entry_fails():
    with pytest.raises(ValueError):
        beam_table._read_matrices("Y 1 7 0 0 1 x\n", "Y", 2)


def test_lumped_inductor_has_its_reactance_and_q():
    impedance = 1 / beam_table.lumped(100e-12, 15)
    assert impedance.imag == pytest.approx(2 * np.pi * 12e9 * 100e-12, rel=1e-6)
    assert impedance.imag / impedance.real == pytest.approx(15, rel=1e-6)
