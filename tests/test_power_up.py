import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import power_up  # noqa: E402

RING = "xrx.xtop.xcore.shifter_slice_0/crossover_well_0.xring"
WELL = "xrx.xtop.xcore.shifter_slice_0/crossover_well_0.well"


def raw(points, names=("time", f"v({RING})", f"v({WELL})", "v(xrx.xtop.lna_in)", f"i(l.{RING})")):
    """An ASCII raw file as ngspice writes one, with points as rows of values."""
    lines = ["Title: power-up", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(points):
        lines.append(f" {number}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n\n"


def test_last_point_gives_the_cores_nodes(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(raw([[0.0, 0.1, 0.5, 0.7, 1e-3], [2e-6, 1.05, 0.04, 0.8, 2e-3]]))
    assert power_up.last_point(path) == {RING: pytest.approx(1.05), WELL: pytest.approx(0.04)}


def test_a_point_cut_short_fails(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(raw([[0.0, 0.1, 0.5, 0.7, 1e-3], [2e-6, 1.05, 0.04, 0.8, 2e-3]]).replace("\t8.000000000000000e-01\n", ""))
    with pytest.raises(ValueError):
        power_up.last_point(path)


def test_a_file_without_the_core_fails(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(raw([[0.0, 0.7]], names=("time", "v(lna_in)")))
    with pytest.raises(ValueError):
        power_up.last_point(path)


def test_text_that_is_no_raw_file_fails(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text("Error: no such vector\n")
    with pytest.raises(ValueError):
        power_up.last_point(path)


@pytest.mark.parametrize("ring, well, slow", [(1.05, 0.0805, RING), (1.0795, 0.12, WELL)])
def test_slow_nodes_lie_beyond_a_millivolt_either_way(ring, well, slow):
    now = {RING: ring, WELL: well}
    assert power_up.slow_nodes(now, {RING: 1.08, WELL: 0.08}) == {slow: now[slow]}


def test_a_node_without_a_settled_level_fails():
    with pytest.raises(ValueError):
        power_up.slow_nodes({RING: 1.0, WELL: 0.1}, {RING: 1.08})
