import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bank_admittance.sp"
SCRIPT = ROOT / "benches" / "bank_admittance.py"
CASES = ROOT / "tests" / "cases"
OMEGA = 2 * np.pi * 12e9
CODES = np.arange(32)


def write_table(folder, yfloat, ypp, ynp, ynn, ypn, order=None):
    """A file laid out as the deck's wrdata writes it, a header before every row."""
    lines = []
    for code in (CODES if order is None else order):
        values = [12e9, code]
        for y in (yfloat, ypp, ynp, ynn, ypn):
            values += [y[code].real, y[code].imag]
        lines.append(" frequency       code            yfloat          yfloat          ypp             ypp"
                     "             ynp             ynp             ynn             ynn             ypn             ypn")
        lines.append(" " + " ".join(f"{value:.8e}" for value in values))
    (folder / "bank_admittance.txt").write_text("\n".join(lines) + "\n")


def ideal_bank(steps_ms, quality, cp=30e-15, cn=200e-15):
    """A bank whose susceptance rises by the given steps from 20 mS, with the given Q per code."""
    susceptance = 20e-3 + np.concatenate([[0], np.cumsum(np.array(steps_ms) * 1e-3)])
    branch = susceptance / np.asarray(quality) + 1j * susceptance
    yp, yn = 1j * OMEGA * cp, 1j * OMEGA * cn
    return dict(yfloat=branch, ypp=branch + yp, ynp=-branch, ynn=branch + yn, ypn=-branch)


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def test_ideal_case_file(tmp_path):
    # 2.5 mS steps from 20 mS, Q 20 everywhere, 30 fF from p and 200 fF from n to ground
    (tmp_path / "bank_admittance.txt").write_text((CASES / "switch_bank_ideal.txt").read_text())
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["range_ms"] == pytest.approx(37.5, rel=1e-5)
    assert figures["lsb_ms"] == pytest.approx(2.5, rel=1e-5)
    assert figures["step_min_ms"] == pytest.approx(2.5, rel=1e-5)
    assert figures["q_min"] == pytest.approx(20.0, rel=1e-5)
    assert figures["c_mid_ff"] == pytest.approx(60e-3 / OMEGA * 1e15, rel=1e-5)
    assert figures["bank_ratio"] == pytest.approx(97.5 / 20, rel=1e-5)
    assert figures["cgnd_p_ff"] == pytest.approx(30.0, rel=1e-4)
    assert figures["cgnd_n_ff"] == pytest.approx(200.0, rel=1e-4)


@pytest.mark.parametrize("low, high, expected", [(2.0, 3.0, 32.0), (3.0, 2.0, 30.0)])
def test_range_is_the_smaller_excursion(tmp_path, low, high, expected):
    write_table(tmp_path, **ideal_bank([low] * 16 + [high] * 15, np.full(32, 20.0)))
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["range_ms"] == pytest.approx(expected, rel=1e-5)
    assert figures["lsb_ms"] == pytest.approx((16 * low + 15 * high) / 31, rel=1e-5)


@pytest.mark.parametrize("worst", [1, 31])
def test_least_q_at_either_end(tmp_path, worst):
    quality = np.full(32, 25.0)
    quality[worst] = 11.0
    quality[0] = 5.0  # code 0 has no switch on and does not count
    write_table(tmp_path, **ideal_bank([2.5] * 31, quality))
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["q_min"] == pytest.approx(11.0, rel=1e-5)


@pytest.mark.parametrize("largest", [0, 31])
def test_largest_ground_capacitance_at_either_end(tmp_path, largest):
    admittance = ideal_bank([2.5] * 31, np.full(32, 20.0))
    admittance["ypp"][largest] += 1j * OMEGA * 45e-15
    admittance["ynn"][31 - largest] += 1j * OMEGA * 100e-15
    write_table(tmp_path, **admittance)
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["cgnd_p_ff"] == pytest.approx(75.0, rel=1e-4)
    assert figures["cgnd_n_ff"] == pytest.approx(300.0, rel=1e-4)


def test_row_order_does_not_matter(tmp_path):
    steps = np.linspace(2.0, 3.0, 31)
    admittance = ideal_bank(steps, np.linspace(30, 15, 32))
    write_table(tmp_path, **admittance)
    _, in_order = run_script(tmp_path)
    write_table(tmp_path, **admittance, order=np.random.default_rng(7).permutation(32))
    code, shuffled = run_script(tmp_path)
    assert code == 0
    assert shuffled == in_order


def test_a_step_down_shows(tmp_path):
    steps = [2.5] * 31
    steps[10] = -0.5
    write_table(tmp_path, **ideal_bank(steps, np.full(32, 20.0)))
    code, figures = run_script(tmp_path)
    assert code == 0
    assert figures["step_min_ms"] == pytest.approx(-0.5, rel=1e-5)


def test_missing_file_fails(tmp_path):
    code, figures = run_script(tmp_path)
    assert code != 0
    assert figures == {}


def test_garbled_case_file_fails(tmp_path):
    (tmp_path / "bank_admittance.txt").write_text((CASES / "switch_bank_garbled.txt").read_text())
    code, figures = run_script(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("damage", ["drop", "repeat", "nan", "columns", "frequency", "lossless", "word"])
def test_damaged_table_fails(tmp_path, damage):
    write_table(tmp_path, **ideal_bank([2.5] * 31, np.full(32, 20.0)))
    path = tmp_path / "bank_admittance.txt"
    lines = path.read_text().splitlines()
    row = lines[2 * 7 + 1].split()
    if damage == "drop":
        del lines[2 * 7:2 * 7 + 2]
    elif damage == "repeat":
        lines[2 * 8 + 1] = lines[2 * 7 + 1]
    elif damage == "nan":
        row[4] = "nan"
    elif damage == "columns":
        row = row[:-1]
    elif damage == "frequency":
        row[0] = "1.20000000e+09"
    elif damage == "lossless":
        row[2] = "0.0"
    elif damage == "word":
        row[5] = "garbage"
    if damage not in ("drop", "repeat"):
        lines[2 * 7 + 1] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_script(tmp_path)
    assert code != 0
    assert figures == {}


def test_deck_and_script_on_a_known_stand_in(tmp_path):
    # Bit k: 2^k x 40 fF behind 20 / 2^k ohm; 500 fF with 5 ohm fixed; 25 fF and 200 fF to ground.
    # the stand-in replaces the leaf netlist that the deck includes
    body = "".join(line for line in DECK.read_text().splitlines(True)[1:] if not line.startswith(".include ../build/netlist/"))
    (tmp_path / "deck.sp").write_text(f"bank_admittance with a stand-in\n.include {CASES / 'switch_bank_standin.sp'}\n" + body)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith(("c_ff_", "q_")))

    branch = []
    for code in CODES:
        y = 1 / (5 + 1 / (1j * OMEGA * 500e-15))
        for bit in range(5):
            if code >> bit & 1:
                y += 1 / (20 / 2 ** bit + 1 / (1j * OMEGA * 40e-15 * 2 ** bit))
        branch.append(y)
    branch = np.array(branch)
    yp, yn = 1j * OMEGA * 25e-15, 1j * OMEGA * 200e-15 + 1 / (1j * OMEGA * 1e-6)
    yfloat = branch + yp * yn / (yp + yn)
    for code in (0, 1, 16, 31):
        assert float(printed[f"c_ff_{code}"]) == pytest.approx(yfloat[code].imag / OMEGA * 1e15, rel=1e-4)
        assert float(printed[f"q_{code}"]) == pytest.approx(yfloat[code].imag / yfloat[code].real, rel=1e-3)

    code, figures = run_script(tmp_path)
    assert code == 0
    b = yfloat.imag
    assert figures["range_ms"] == pytest.approx(min(b[16] - b[0], b[31] - b[16]) * 1e3, rel=1e-4)
    assert figures["lsb_ms"] == pytest.approx((b[31] - b[0]) / 31 * 1e3, rel=1e-4)
    assert figures["q_min"] == pytest.approx(min(b[1:] / yfloat.real[1:]), rel=1e-3)
    assert figures["cgnd_p_ff"] == pytest.approx(25.0, rel=1e-3)
    assert figures["cgnd_n_ff"] == pytest.approx(200.0, rel=1e-3)
