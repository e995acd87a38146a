import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import noise_sweep  # noqa: E402

PAD = ROOT / "tests/cases/noise_sweep_pad.sp"


def sweep_text(nf=lambda state, ghz: 5.0 + 0.1 * state + 0.01 * ghz, skip=None, extra=""):
    lines = ["Circuit: ignored", "Noise analysis follows"]
    for state in range(noise_sweep.STATES):
        for ghz in noise_sweep.frequencies():
            if (state, ghz) != skip:
                lines.append(f"SWEEP {state} {ghz * 1e9:.10g} {nf(state, ghz):.6f}")
    return "\n".join(lines) + "\n" + extra


def run_pad(tmp_path, celsius):
    deck = tmp_path / "pad.sp"
    deck.write_text(PAD.read_text().replace(".temp 25", f".temp {celsius}") + noise_sweep.CONTROL)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    return noise_sweep.read_sweep(done.stdout)


@pytest.mark.parametrize("celsius", [25, 105])
def test_pad_sweep_is_its_loss_at_every_point(tmp_path, celsius):
    # F = 1 + (L - 1) * T_pad / 290 for a matched pad of loss L, fed from a 290 K source
    sweep = run_pad(tmp_path, celsius)
    expected = 10 * math.log10(1 + (10 ** 0.6 - 1) * (273.15 + celsius) / 290)
    for state in range(noise_sweep.STATES):
        assert len(sweep[state]) == noise_sweep.POINTS
        for value in sweep[state].values():
            assert value == pytest.approx(expected, abs=0.01)


def test_band_and_centre_point():
    points = noise_sweep.frequencies()
    assert points[0] == 10.0 and points[-1] == 14.0
    assert noise_sweep.CENTRE_GHZ in points


def test_deck_keeps_the_bench_circuit_and_sweeps_the_band():
    text = noise_sweep.deck("ss_hot")
    bench = (ROOT / "benches/noise.sp").read_text()
    assert text.splitlines()[0].startswith("Pewsteer cascade noise figure over 10 to 14 GHz at ss_hot")
    assert ".temp 105" in text and "mos_ss" in text
    for line in bench.split(".control")[0].splitlines()[1:]:
        if line and not line.startswith(".include"):
            assert line in text
    assert "noise v(rfout) vant1 lin 21 10g 14g 1" in text
    assert text.count(".control") == 1


def test_known_sweep_and_worst_state():
    sweep = noise_sweep.read_sweep(sweep_text())
    assert sweep[3][12.0] == pytest.approx(5.42)
    assert noise_sweep.worst_state(sweep) == 7


@pytest.mark.parametrize("high,low", [(2, 5), (5, 2)])
def test_worst_state_in_either_order(high, low):
    def nf(state, ghz):
        return {high: 9.0, low: 8.9}.get(state, 6.0) + (3.0 if state == low and ghz != 12.0 else 0.0)

    # the state that is worst at 12 GHz wins, even where another is worse away from it
    assert noise_sweep.worst_state(noise_sweep.read_sweep(sweep_text(nf))) == high


def test_missing_point_fails():
    with pytest.raises(ValueError, match="state 4"):
        noise_sweep.read_sweep(sweep_text(skip=(4, 12.0)))


@pytest.mark.parametrize("extra", ["SWEEP 1 12e9\n", "SWEEP 1 12e9 nan\n", "SWEEP 1 12.05e9 6.0\n",
                                   "SWEEP 8 12e9 6.0\n", "SWEEP 1 12e9 6.0\n", "SWEEP one 12e9 6.0\n"])
def test_garbled_or_repeated_line_fails(extra):
    with pytest.raises(ValueError):
        noise_sweep.read_sweep(sweep_text(extra=extra))


def test_empty_output_fails():
    with pytest.raises(ValueError):
        noise_sweep.read_sweep("ngspice stopped before the noise analysis\n")


def test_csv_round_trip(tmp_path):
    sweeps = {corner: noise_sweep.read_sweep(sweep_text(lambda s, f, c=index: c + s + f / 100))
              for index, corner in enumerate(noise_sweep.CORNERS)}
    noise_sweep.write_csv(sweeps, tmp_path / "sweep.csv")
    read = noise_sweep.read_csv(tmp_path / "sweep.csv")
    assert read["ss_hot"][6][13.4] == pytest.approx(1 + 6 + 0.134, abs=1e-4)
    assert read["tt"][0][10.0] == pytest.approx(0.1, abs=1e-4)


def test_csv_without_a_corner_fails(tmp_path):
    noise_sweep.write_csv({"tt": noise_sweep.read_sweep(sweep_text())}, tmp_path / "sweep.csv")
    with pytest.raises(ValueError, match="ss_hot"):
        noise_sweep.read_csv(tmp_path / "sweep.csv")


@pytest.mark.parametrize("damage", [lambda text: text.replace("nf_db", "nf"),
                                    lambda text: text.replace(",12,", ",,", 1),
                                    lambda text: "\n".join(text.splitlines()[:-1]) + "\n"])
def test_damaged_csv_fails(tmp_path, damage):
    sweeps = {corner: noise_sweep.read_sweep(sweep_text()) for corner in noise_sweep.CORNERS}
    noise_sweep.write_csv(sweeps, tmp_path / "sweep.csv")
    (tmp_path / "sweep.csv").write_text(damage((tmp_path / "sweep.csv").read_text()))
    with pytest.raises(ValueError):
        noise_sweep.read_csv(tmp_path / "sweep.csv")


def test_missing_csv_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise_sweep.read_csv(tmp_path / "sweep.csv")
