import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_plots  # noqa: E402
import wake  # noqa: E402

EXTRACTED = "* The cells of bench beam\n* shifter_array, extracted by the project\n* shifter_array\n.subckt shifter_array a b\n"
SCHEMATIC = "* The cells of bench beam\n* shifter_array\n.subckt shifter_array a b\n"
F_RF = 12e9
EDGE = 10e-9


def beam_log(losses):
    lines = [f"state {state}: loss {loss:.2f} dB, element phases   +1.0 +2.0 +3.0 +4.0, pair errors +1.0 +1.0 +1.0"
             for state, loss in enumerate(losses)]
    return "\n".join(lines + ["loss_db = 1", "phase_rms_deg = 1"]) + "\n"


def cascade_log(gains):
    return "Circuit: x\n" + "".join(f"CASCADE {state} {gain}\n" for state, gain in enumerate(gains)) + "gain_db = 1\n"


def make_run(root, benches, offset=0.0, cells=EXTRACTED):
    for corner_index, corner in enumerate(bench_plots.CORNERS):
        for bench in benches:
            folder = root / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(cells)
            values = [offset + corner_index + 0.1 * state for state in range(8)]
            if bench == "beam":
                (folder / "post.log").write_text(beam_log(values))
            else:
                (folder / "run.log").write_text(cascade_log([10 + value for value in values]))


def test_losses_and_gains_known_answer(tmp_path):
    make_run(tmp_path, ["beam", "cascade"])
    losses, gains, kind = bench_plots.state_figures([tmp_path])
    assert losses["ss_hot"] == pytest.approx([2.0 + 0.1 * state for state in range(8)])
    assert gains["ff_cold"][7] == pytest.approx(13.7)
    assert kind == "extracted core, schematic LNA"


def test_benches_from_two_runs_first_match_wins(tmp_path):
    make_run(tmp_path / "beam_run", ["beam"], offset=5.0)
    make_run(tmp_path / "cascade_run", ["cascade", "beam"])
    losses, gains, _ = bench_plots.state_figures([tmp_path / "beam_run", tmp_path / "cascade_run"])
    assert losses["tt"][0] == pytest.approx(5.0)
    assert gains["tt"][0] == pytest.approx(10.0)
    losses, _, _ = bench_plots.state_figures([tmp_path / "cascade_run", tmp_path / "beam_run"])
    assert losses["tt"][0] == pytest.approx(0.0)


def test_missing_corner_fails(tmp_path):
    make_run(tmp_path, ["beam", "cascade"])
    (tmp_path / "cascade/ss_cold/run.log").rename(tmp_path / "elsewhere.log")
    with pytest.raises(FileNotFoundError):
        bench_plots.state_figures([tmp_path])
    with pytest.raises(FileNotFoundError, match="wake/tt"):
        bench_plots.bench_folder([tmp_path], "wake", "tt")


def test_missing_state_fails(tmp_path):
    (tmp_path / "post.log").write_text("\n".join(beam_log([5.0] * 8).splitlines()[1:]))
    with pytest.raises(ValueError, match="states"):
        bench_plots.read_losses(tmp_path / "post.log")
    (tmp_path / "run.log").write_text(cascade_log([10.0] * 7))
    with pytest.raises(ValueError, match="states"):
        bench_plots.read_gains(tmp_path / "run.log")


@pytest.mark.parametrize("line", ["state 3: loss nan dB, element phases", "state 3: loss 5.1 dB",
                                  "state 3: loss five dB, element phases", "state 1: loss 5.1 dB, repeated"])
def test_garbled_beam_line_fails(tmp_path, line):
    (tmp_path / "post.log").write_text(beam_log([5.0] * 8) + line + "\n")
    with pytest.raises(ValueError):
        bench_plots.read_losses(tmp_path / "post.log")


@pytest.mark.parametrize("line", ["CASCADE 3", "CASCADE 3 inf", "CASCADE 3 1.0 2.0", "CASCADE 1 12.0"])
def test_garbled_cascade_line_fails(tmp_path, line):
    (tmp_path / "run.log").write_text(cascade_log([10.0] * 8) + line + "\n")
    with pytest.raises(ValueError):
        bench_plots.read_gains(tmp_path / "run.log")


def test_netlist_kind(tmp_path):
    for name, text in [("extracted", EXTRACTED), ("schematic", SCHEMATIC), ("empty", "* no core\n")]:
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(text)
    assert bench_plots.netlist_kind([tmp_path / "schematic"]) == "schematic"
    (tmp_path / "wired").mkdir()
    (tmp_path / "wired" / "cells.spice").write_text('* The cells of bench beam\n.include "/any/build/pex/shifter_array.spice"\n')
    assert bench_plots.netlist_kind([tmp_path / "wired"]) == "extracted core with its wiring estimates, schematic LNA"
    with pytest.raises(ValueError, match="mix"):
        bench_plots.netlist_kind([tmp_path / "extracted", tmp_path / "schematic"])
    with pytest.raises(ValueError, match="no shifter_array"):
        bench_plots.netlist_kind([tmp_path / "empty"])
    with pytest.raises(FileNotFoundError):
        bench_plots.netlist_kind([tmp_path])


def wake_columns(on_at, sleep=1e-4, level=0.1):
    time = np.arange(0, 80e-9, 2e-12)
    envelope = np.where(time < on_at, sleep, level)
    return {"time": time, "out": envelope * np.sin(2 * np.pi * F_RF * time + 0.3),
            "supply": np.where(time < EDGE + 5e-9, 0.2e-6, 5.2e-3),
            "enable": np.clip((time - EDGE) / 100e-12 + 0.5, 0, 1) * 1.2}


def test_wake_curves_known_answer():
    columns = wake_columns(EDGE + 20e-9)
    curves = bench_plots.wake_curves(columns)
    at = lambda ns: curves["amplitude_db"][np.argmin(np.abs(curves["amplitude_ns"] - ns))]  # noqa: E731
    assert at(-2.0) == pytest.approx(-60.0, abs=0.1)
    assert at(19.0) == pytest.approx(-60.0, abs=0.1)
    assert at(21.0) == pytest.approx(0.0, abs=0.01)
    settled = curves["amplitude_ns"][np.nonzero(np.abs(curves["amplitude_db"]) > 1)[0][-1] + 1]
    assert settled == pytest.approx(wake.measure(columns)["wake_ns"], abs=0.01)
    current = curves["current_ma"][np.searchsorted(curves["current_ns"], [2.0, 8.0])]
    assert current == pytest.approx([0.2e-3, 5.2])


def test_wake_record_missing_or_garbled_fails(tmp_path):
    for corner in bench_plots.CORNERS:
        (tmp_path / "wake" / corner).mkdir(parents=True)
        (tmp_path / "wake" / corner / "cells.spice").write_text(EXTRACTED)
    with pytest.raises(wake.RecordError):
        bench_plots.wake_records([tmp_path])
    for corner in bench_plots.CORNERS:
        (tmp_path / "wake" / corner / "wake.txt").write_text((ROOT / "tests/cases/lna_wake_garbled.txt").read_text())
    with pytest.raises(wake.RecordError):
        bench_plots.wake_records([tmp_path])


def test_enable_that_never_rises_fails():
    columns = wake_columns(EDGE + 20e-9)
    columns["enable"] = np.zeros_like(columns["time"])
    with pytest.raises(wake.RecordError):
        bench_plots.wake_curves(columns)
