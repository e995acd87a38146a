import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stability.sp"


def mu_lines():
    text = DECK.read_text()
    match = re.search(r"(?ms)^let s11_conj.*?^let mu_min.*?$", text)
    assert match, "the stability deck no longer holds the mu expression"
    return match[0]


def mu_min(tmp_path, circuit, sweep="lin 200 100meg 40g"):
    deck = "\n".join([
        "known two-port", circuit,
        "Vport1 in 0 dc 0 ac 1 portnum 1 z0 50", "Vport2 out 0 dc 0 ac 1 portnum 2 z0 50",
        ".control", "set num_threads=1", f"sp {sweep}", mu_lines(), "echo mu_min = $&mu_min", ".endc", ".end", ""])
    (tmp_path / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"(?m)^mu_min = ([-+0-9.eE]+)\s*$", result.stdout)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:]
    return float(found[0])


def test_matched_attenuator(tmp_path):
    # 3 dB pi attenuator: S11 = S22 = 0 and |S21|^2 = 1/2, so mu = 2
    assert mu_min(tmp_path, "Rsh1 in 0 292.4\nRser in out 17.61\nRsh2 out 0 292.4") == pytest.approx(2.0, abs=0.01)


def test_unilateral_stage(tmp_path):
    # S12 = 0 leaves mu = 1 / |S22|; 100 ohm at the output gives |S22| = 1/3
    assert mu_min(tmp_path, "Rin in 0 50\nG1 out 0 in 0 0.1\nRout out 0 100") == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("output,least", [
    # |S22| grows with frequency: 100 ohm in parallel with 1 pF, least at 10 GHz
    ("Rout out 0 100\nCout out 0 1p", "high"),
    # |S22| falls with frequency: 100 ohm in parallel with 10 nH, least at 0.1 GHz
    ("Rout out 0 100\nLout out 0 10n", "low"),
])
def test_least_over_the_sweep_in_both_orders(tmp_path, output, least):
    found = mu_min(tmp_path, "Rin in 0 50\nG1 out 0 in 0 0.1\n" + output, sweep="lin 100 100meg 10g")
    frequency = 10e9 if least == "high" else 100e6
    if least == "high":
        load = 1 / (1 / 100 + 2j * 3.141592653589793 * frequency * 1e-12)
    else:
        load = 1 / (1 / 100 + 1 / (2j * 3.141592653589793 * frequency * 10e-9))
    assert found == pytest.approx(abs((load + 50) / (load - 50)), rel=0.01)

