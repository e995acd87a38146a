import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

RNG = np.random.default_rng(7)
FREQUENCIES = [11e9, 12e9]


def random_admittance(size, points=len(FREQUENCIES)):
    """A passive-looking admittance: conductance on the diagonal dominates, every entry differs."""
    y = (RNG.uniform(-5e-3, 5e-3, (points, size, size)) + 1j * RNG.uniform(-20e-3, 20e-3, (points, size, size)))
    return y + np.eye(size) * (60e-3 + 10e-3j)


# RECORD READERS

def matrix_lines(label, y, key=""):
    points, size, _ = y.shape
    lines = []
    for j in range(size):
        for i in range(size):
            values = " ".join(f"{v.real:.12e}" for v in y[:, i, j]) + " " + " ".join(f"{v.imag:.12e}" for v in y[:, i, j])
            lines.append(f"{label} {key}{i} {j} {values}")
    return lines


def test_read_matrices_known_answer():
    y = random_admittance(3)
    text = "\n".join(["noise line"] + matrix_lines("Y", y, "1 17 ") + matrix_lines("Y", 2 * y, "0 3 "))
    found = model.read_matrices(text, "Y", 3, 2, len(FREQUENCIES))
    assert set(found) == {(1, 17), (0, 3)}
    assert np.allclose(found[1, 17], y, rtol=1e-10)
    assert np.allclose(found[0, 3], 2 * y, rtol=1e-10)
    # entry (i, j) is the current into port i with port j driven, so the matrix is not transposed
    assert found[1, 17][0, 0, 1] == pytest.approx(y[0, 0, 1], rel=1e-10)


@pytest.mark.parametrize("damage", ["drop", "short", "nan"])
def test_read_matrices_rejects_damaged_records(damage):
    lines = matrix_lines("Y", random_admittance(2))
    if damage == "drop":
        lines = lines[1:]
    elif damage == "short":
        lines[2] = lines[2].rsplit(" ", 1)[0]
    else:
        lines[1] = lines[1].replace(lines[1].split()[3], "nan", 1)
    with pytest.raises(ValueError):
        model.read_matrices("\n".join(lines), "Y", 2, 0, len(FREQUENCIES))


def test_read_gains():
    assert model.read_gains("GAIN 1 -3.5\nother\nGAIN 0 12.25\n", 2).tolist() == [12.25, -3.5]
    for text in ["GAIN 0 1.0\n", "GAIN 0 1.0\nGAIN 0 2.0\nGAIN 1 1\n", "GAIN 0 nan\nGAIN 1 1\n",
                 "GAIN 0 1.0 2.0\nGAIN 1 1\n", ""]:
        with pytest.raises(ValueError):
            model.read_gains(text, 2)


def test_read_table(tmp_path):
    table = model.read_table()
    assert len(table) == model.STATES and all(len(f) == 4 and len(c) == 4 for f, c in table)
    # state 1, element 2 of a made-up table
    flips = 1 << (4 * 1 + 1)
    codes = 21 << (20 * 1 + 5 * 1)
    path = tmp_path / "table.svh"
    path.write_text(f"localparam logic [31:0]  BEAM_FLIP = 32'h{flips:08x};\n"
                    f"localparam logic [159:0] BEAM_CODE = 160'h{codes:040x};\n")
    made_up = model.read_table(path)
    assert [part.tolist() for part in made_up[1]] == [[0, 1, 0, 0], [0, 21, 0, 0]]
    assert [part.tolist() for part in made_up[0]] == [[0, 0, 0, 0], [0, 0, 0, 0]]
    path.write_text("localparam logic [31:0] BEAM_FLIP = 32'h3c6a;\n")
    with pytest.raises(ValueError):
        model.read_table(path)


def test_gain_and_angles():
    # 0.1 V across 50 ohm is 0.1 mW, 20 dB under the 10 mW that four 1 V sources offer
    assert model.gain_db(0.1) == pytest.approx(-20.0, abs=1e-9)
    assert model.gain_db(0.1j) == pytest.approx(-20.0, abs=1e-9)
    assert model.state_angle(0) == pytest.approx(-45.0, abs=1e-9)
    assert model.state_angle(7) == pytest.approx(45.0, abs=1e-9)
    assert model.state_angle(4) == pytest.approx(math.degrees(math.asin(math.sin(math.radians(45)) / 7)), abs=1e-9)


# CUTTING THE CORE INTO SLICES

def stamp(matrix, nodes, block):
    for a, node_a in enumerate(nodes):
        for b, node_b in enumerate(nodes):
            matrix[:, node_a, node_b] += block[:, a, b]


def core_from_slices(slices):
    core = np.zeros((len(FREQUENCIES), 13, 13), complex)
    for ports, y in zip(model.SLICE_PORTS, slices):
        stamp(core, ports, y)
    return core


def test_slices_cut_from_a_core_of_equal_slices():
    # all slices at one setting: the halves that two slices put on A, B and C are equal
    outer, inner = random_admittance(4), random_admittance(4)
    inner[:, 2, 2] = outer[:, 2, 2]  # slices 1 and 2 meet at A as sp
    slices = [outer, inner, inner.copy(), outer.copy()]
    slices[2][:, 3, 3] = inner[:, 3, 3]  # slices 2 and 3 meet at B as sn
    cut, left_out = model.slice_admittances(core_from_slices(slices))
    assert left_out == pytest.approx(0.0, abs=1e-15)
    for expected, found in zip(slices, cut):
        assert np.allclose(found, expected, rtol=1e-12)

    # coupling between two slices' antenna ports is no slice's, and is reported
    core = core_from_slices(slices)
    core[:, 0, 2] += 3e-4
    _, left_out = model.slice_admittances(core)
    assert left_out == pytest.approx(3e-4, rel=1e-9)


def test_slices_keep_their_own_ports():
    slices = [random_admittance(4) for _ in range(4)]
    cut, _ = model.slice_admittances(core_from_slices(slices))
    # an entry between two of a slice's own ports is that slice's alone, whatever the others hold
    assert np.allclose(cut[0][:, 0, 3], slices[0][:, 0, 3])
    assert np.allclose(cut[3][:, 1, 3], slices[3][:, 1, 3])
    assert np.allclose(cut[1][:, 2, 3], slices[1][:, 2, 3])
    assert np.allclose(cut[2][:, 3, 2], slices[2][:, 3, 2])


def test_summing_branches():
    branches = random_admittance(6)[:, 0, :]
    y = np.zeros((len(FREQUENCIES), 7, 7), complex)
    for k, (a, b) in enumerate(model.SUMMING_BRANCHES):
        stamp(y, [a, b], branches[:, k, None, None] * np.array([[1, -1], [-1, 1]]))
    found, to_ground = model.summing_branches(y)
    assert np.allclose(found, branches)
    assert to_ground == pytest.approx(0.0, abs=1e-15)
    y[:, 2, 2] += 1e-3
    assert model.summing_branches(y)[1] == pytest.approx(1e-3, rel=1e-9)


# THE SYSTEMVERILOG MODEL AGAINST A DIRECT NODAL SOLUTION

def reference_gain(parameters, flips, codes, theta_deg, f):
    """Every node of the chain in one nodal matrix, with no Norton reduction."""
    feed, slices, summing, balun, lna = parameters
    # nodes: per element source p, source n, ap, an (0 to 15); stack 16 to 23
    top, node_a, node_b, node_c, bottom, pin_top, pin_bottom, lna_in = range(16, 24)
    stack_ports = [(node_a, top), (node_a, node_b), (node_c, node_b), (node_c, bottom)]
    y = np.zeros((1, 24, 24), complex)
    current = np.zeros(24, complex)
    psi = math.pi * math.sin(math.radians(theta_deg)) * FREQUENCIES[f] / 12e9
    for k in range(4):
        source_p, source_n, ap, an = 4 * k, 4 * k + 1, 4 * k + 2, 4 * k + 3
        stamp(y, [source_p, source_n], np.array([[[1, -1], [-1, 1]]]) / 50)
        wave = np.exp(-1j * k * psi) / 50
        current[source_p] += wave
        current[source_n] -= wave
        stamp(y, [source_p, source_n, ap, an], feed[f:f + 1])
        stamp(y, [ap, an, *stack_ports[k]], slices[(flips[k], codes[k])][k][f:f + 1])
        stamp(y, list(stack_ports[k]), summing[f, k] * np.array([[[1, -1], [-1, 1]]]))
    stamp(y, [top, pin_top], summing[f, 4] * np.array([[[1, -1], [-1, 1]]]))
    stamp(y, [bottom, pin_bottom], summing[f, 5] * np.array([[[1, -1], [-1, 1]]]))
    stamp(y, [pin_top, pin_bottom, lna_in], balun[f:f + 1])
    y11, y12, y21, y22 = lna[f, 0, 0], lna[f, 0, 1], lna[f, 1, 0], lna[f, 1, 1]
    y[0, lna_in, lna_in] += y11 - y12 * y21 / (y22 + 1 / 50)
    v_in = np.linalg.solve(y[0], current)[lna_in]
    return model.gain_db(-y21 * v_in / (y22 + 1 / 50))


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("parameters")
    table = model.read_table()
    settings = sorted({(f, c) for flips, codes in table for f, c in zip(flips, codes)})
    feed = random_admittance(4)
    slices = {setting: [random_admittance(4) for _ in range(4)] for setting in settings}
    summing = 1 / (1j * 2 * np.pi * np.array(FREQUENCIES)[:, None] * RNG.uniform(80e-12, 110e-12, 6) + 2.0)
    balun = random_admittance(3)
    lna = random_admittance(2)
    lna[:, 1, 0] = -0.3 + 0.1j  # forward transfer
    model.write_parameters(folder, FREQUENCIES, feed, slices, summing, balun, lna)
    return folder, (feed, slices, summing, balun, lna), table


def test_model_matches_nodal_solution(synthetic, tmp_path):
    folder, parameters, table = synthetic
    points = [(0, -45.0, 12e9), (5, 17.6, 12e9), (3, -5.8, 11e9), (6, 60.0, 11e9), (7, 0.0, 12e9)]
    gains = model.run_model(folder, points, tmp_path / "run")
    for (state, angle, frequency), gain in zip(points, gains):
        flips, codes = table[state]
        expected = reference_gain(parameters, flips, codes, angle, FREQUENCIES.index(frequency))
        assert gain == pytest.approx(expected, abs=1e-6)
    # the arrival angle must matter in the sign that the sources give it
    mirrored = model.run_model(folder, [(5, -17.6, 12e9)], tmp_path / "mirror")[0]
    flips, codes = table[5]
    assert mirrored == pytest.approx(reference_gain(parameters, flips, codes, -17.6, 1), abs=1e-6)
    assert abs(mirrored - gains[1]) > 0.01


def test_model_fails_off_its_frequencies(synthetic, tmp_path):
    folder, _, _ = synthetic
    with pytest.raises(ValueError):
        model.run_model(folder, [(0, 0.0, 13e9)], tmp_path / "run")


def drop_balun(folder):
    (folder / "balun.txt").unlink()


def cut_lna(folder):
    lines = (folder / "lna.txt").read_text().splitlines()
    (folder / "lna.txt").write_text("\n".join(lines[:-2]) + "\n")


@pytest.mark.parametrize("damage", [drop_balun, cut_lna])
def test_model_fails_on_damaged_parameters(synthetic, tmp_path, damage):
    folder, _, _ = synthetic
    damaged = tmp_path / "damaged"
    shutil.copytree(folder, damaged)
    damage(damaged)
    with pytest.raises(RuntimeError):
        model.run_model(damaged, [(0, 0.0, 12e9)], tmp_path / "run")
