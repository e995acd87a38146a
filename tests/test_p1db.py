import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "p1db.py"
F_RF = 12e9
RUN = 4e-9
LEVELS = [-30.0, -27.0, -24.0, -21.0, -18.0, -15.0]
GAINS = [18.0, 18.0, 18.1, 17.6, 16.5, 14.0]


def write_record(folder, levels, gains):
    """One file per level, numbered in the order given, as the deck writes them."""
    time = np.arange(0, RUN, 2e-12)
    for step, (level, gain) in enumerate(zip(levels, gains)):
        # output amplitude into 50 ohm for the level's gain
        amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** ((level + gain) / 10))
        out = amplitude * np.sin(2 * np.pi * F_RF * time + 0.7) + 0.02
        rows = np.column_stack([time, out, np.full_like(time, level)])
        np.savetxt(folder / f"p1db_{step}.txt", rows, fmt="%.9e", header="time out pin", comments=" ")


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("order", [1, -1])
def test_known_answer_in_both_orders(tmp_path, order):
    write_record(tmp_path, LEVELS[::order], GAINS[::order])
    code, figures = run(tmp_path)
    assert code == 0
    # 17.0 dB lies 0.6 / 1.1 of the way from -21 dBm (17.6 dB) to -18 dBm (16.5 dB)
    assert figures["ip1db_dbm"] == pytest.approx(-21 + 3 * 0.6 / 1.1, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_first_compressed_step_counts_in_both_orders(tmp_path, order):
    gains = [18.0, 18.0, 16.0, 17.5, 15.0, 14.0]
    write_record(tmp_path, LEVELS[::order], gains[::order])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["ip1db_dbm"] == pytest.approx(-27 + 3 * 1.0 / 2.0, abs=0.02)


def test_expansion_is_not_compression(tmp_path):
    write_record(tmp_path, LEVELS, [18.0, 18.1, 19.0, 19.5, 18.5, 16.0])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["ip1db_dbm"] == pytest.approx(-18 + 3 * 1.5 / 2.5, abs=0.02)


def test_no_compression_fails(tmp_path):
    write_record(tmp_path, LEVELS, [18.0] * 6)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_compressed_lowest_steps_fail(tmp_path):
    write_record(tmp_path, LEVELS, [18.0, 17.5, 17.0, 16.5, 16.0, 15.0])
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_level_that_moves_within_a_run_fails(tmp_path):
    write_record(tmp_path, LEVELS, GAINS)
    rows = np.loadtxt(tmp_path / "p1db_3.txt", skiprows=1)
    rows[len(rows) // 2:, 2] += 3
    np.savetxt(tmp_path / "p1db_3.txt", rows, fmt="%.9e", header="time out pin", comments=" ")
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_too_few_steps_fail(tmp_path):
    write_record(tmp_path, LEVELS[:2], GAINS[:2])
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_missing_record_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path, LEVELS, GAINS)
    (tmp_path / "p1db_4.txt").write_text((ROOT / "tests" / "cases" / "lna_p1db_garbled.txt").read_text())
    code, figures = run(tmp_path)
    assert code != 0 and not figures
