import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "crossover_ron.sp"
STANDIN = ROOT / "tests" / "cases" / "switch_crossover_standin.sp"

# The stand-in's straight and cross values are swapped to make the other flip state the worse one.
SWAPS = [("1/2 ", "1/@ "), ("1/3 ", "1/2 "), ("1/@ ", "1/3 "),
         ("70f", "@f"), ("50f", "70f"), ("@f", "50f"),
         ("inp vss 10f", "inp vss @f"), ("inn vss 20f", "inn vss 10f"), ("inp vss @f", "inp vss 20f"),
         ("outp vss 30f", "outp vss @f"), ("outn vss 40f", "outn vss 30f"), ("outp vss @f", "outp vss 40f"),
         ("outp vss 10k", "outp vss @k"), ("outn vss 20k", "outn vss 10k"), ("outp vss @k", "outp vss 20k")]


def run(folder, standin):
    # the stand-in replaces the leaf netlist that the deck includes
    body = "".join(line for line in DECK.read_text().splitlines(True)[1:] if not line.startswith(".include ../build/netlist/"))
    deck = folder / "deck.sp"
    deck.write_text("crossover_ron with a stand-in\n" + (f".include {standin}\n" if standin else "") + body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                pass
    return result, figures


def swapped(folder):
    text = STANDIN.read_text()
    for old, new in SWAPS:
        text = text.replace(old, new)
    path = folder / "swapped.sp"
    path.write_text(text)
    return path


def test_known_stand_in(tmp_path):
    result, figures = run(tmp_path, STANDIN)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ron_flip0_ohm"] == pytest.approx(4.0, rel=1e-4)
    assert figures["ron_flip1_ohm"] == pytest.approx(6.0, rel=1e-4)
    assert figures["ron_diff_ohm"] == pytest.approx(6.0, rel=1e-4)
    assert figures["coff_ff"] == pytest.approx(70.0, rel=1e-3)
    assert figures["cgnd_in_ff"] == pytest.approx(20.0, rel=1e-3)
    assert figures["cgnd_out_ff"] == pytest.approx(40.0, rel=1e-3)
    assert figures["ggnd_out_us"] == pytest.approx(100.0, rel=1e-3)


def test_worst_state_in_the_other_order(tmp_path):
    result, figures = run(tmp_path, swapped(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ron_flip0_ohm"] == pytest.approx(6.0, rel=1e-4)
    assert figures["ron_flip1_ohm"] == pytest.approx(4.0, rel=1e-4)
    assert figures["ron_diff_ohm"] == pytest.approx(6.0, rel=1e-4)
    assert figures["coff_ff"] == pytest.approx(70.0, rel=1e-3)
    assert figures["cgnd_in_ff"] == pytest.approx(20.0, rel=1e-3)
    assert figures["cgnd_out_ff"] == pytest.approx(40.0, rel=1e-3)
    assert figures["ggnd_out_us"] == pytest.approx(100.0, rel=1e-3)


def test_missing_cell_fails(tmp_path):
    result, figures = run(tmp_path, None)
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert "ron_diff_ohm" not in figures
