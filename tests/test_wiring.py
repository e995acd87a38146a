import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402


def test_metal_run_counts_its_squares():
    # 50 um of 0.6 um Metal4: 83.3 squares at 88, 103 and 73 mOhm
    path = wiring.Path("track").metal("Metal4", 50, 0.6)
    assert path.ohms == pytest.approx((7.3333, 8.5833, 6.0833), rel=1e-4)
    swapped = wiring.Path("track").metal("Metal4", 0.6, 50)
    assert swapped.ohms[0] == pytest.approx(0.6 / 50 * 0.088)


def test_metal1_and_top_metals_have_their_own_sheets():
    assert wiring.Path("m1").metal("Metal1", 10, 1).ohms[0] == pytest.approx(1.10)
    assert wiring.Path("tm2").metal("TopMetal2", 10, 1).ohms == pytest.approx((0.11, 0.15, 0.07))


def test_stacked_metals_share_the_current():
    # TopMetal1 and TopMetal2 side by side: 18 and 11 mOhm per square give 6.83
    path = wiring.Path("bar").metal(("TopMetal1", "TopMetal2"), 10, 1)
    assert path.ohms[0] == pytest.approx(10 * 18 * 11 / 29 / 1000)


def test_cuts_in_parallel():
    path = wiring.Path("via").cuts("Via3", 2)
    assert path.ohms == pytest.approx((4.5, 10.0, 2.5))
    assert path.cut_counts() == {"Via3": 2}
    assert wiring.Path("top").cuts("TopVia2", 4).ohms == pytest.approx((0.275, 0.55, 0.125))


def test_temperature_and_corner():
    path = wiring.Path("track").metal("Metal2", 10, 1)
    assert path.at(0, 27) == pytest.approx(0.88)
    assert path.at(1, 105) == pytest.approx(1.03 * (1 + 3.53e-3 * 78))
    assert path.at(-1, -40) == pytest.approx(0.73 * (1 - 3.53e-3 * 67))
    assert path.at(1, 105) > path.at(0, 27) > path.at(-1, -40)


def test_network_weighs_each_piece_by_its_share():
    # three units up one track: the top piece carries all three, the next two, the last one
    network = wiring.Network("bit", 3)
    piece = wiring.Path("piece").metal("Metal3", 10, 1)
    for carried in (1, 2, 3):
        network.piece(piece, carried)
    assert network.path().ohms[0] == pytest.approx(0.88 * (1 + 4 + 9) / 9)

    # two equal units each on its own path are two paths in parallel
    pair = wiring.Network("pair", 2)
    pair.piece(piece, 1).piece(piece, 1)
    assert pair.path().ohms[0] == pytest.approx(0.44)


def test_via_grid_fills_a_rectangle():
    # a single line of Via1 cuts takes the narrow space: 5.8 um long, 0.41 um pitch
    assert wiring.via_grid("Via1", 0, 0, 0.29, 5.8)[:2] == (1, 14)
    assert wiring.via_grid("Via1", 0, 0, 5.8, 0.29)[:2] == (14, 1)
    # an array keeps the wide space across its columns
    columns, rows, pitch_x, pitch_y = wiring.via_grid("Via2", 0, 0, 5.0, 4.6)
    assert (columns, rows) == (10, 11)
    assert (pitch_x, pitch_y) == pytest.approx((0.48, 0.41))
    assert wiring.via_grid("TopVia2", 0, 0, 3.9, 20.0)[:2] == (2, 10)


@pytest.mark.parametrize("layer, length, width, cuts", [
    ("Metal2", -1, 1, 1), ("Metal2", 1, 0, 1), ("Via1", None, None, 0)])
def test_impossible_shapes_fail(layer, length, width, cuts):
    with pytest.raises(ValueError):
        if length is None:
            wiring.Path("bad").cuts(layer, cuts)
        else:
            wiring.Path("bad").metal(layer, length, width)
    with pytest.raises(KeyError):
        wiring.Path("bad").metal("Metal9", 1, 1)


def resistor_current(tmp_path, value, corner, temp):
    deck = "\n".join([
        "wiring resistor", f".param wire_corner={corner}", "V1 a 0 dc 1", f"R1 a 0 {value}", ".control",
        "set num_threads=1", f"set temp={temp}", "op", "let current = -i(v1)", "echo current = $&current",
        ".endc", ".end", ""])
    (tmp_path / "wire.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "wire.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"(?m)^current = ([-+0-9.eE]+)\s*$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:]
    return float(found[0])


@pytest.mark.parametrize("corner, temp", [(0, 27), (1, 105), (-1, -40), (1, -40)])
def test_netlist_resistor_follows_the_corner(tmp_path, corner, temp):
    path = wiring.Path("mixed").metal("Metal3", 20, 1).cuts("Via2", 3).cuts("TopVia1", 2)
    ohms = 1 / resistor_current(tmp_path, wiring.spice_value(path.ohms), corner, temp)
    assert ohms == pytest.approx(path.at(corner, temp), rel=1e-3)
