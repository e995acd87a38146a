import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import extracted_netlist  # noqa: E402

FINGER = "ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u"


def test_fingers_join_with_their_areas_per_net():
    # three fingers: the middle one has drain and source swapped, as neighbours sharing a diffusion do
    lines = ["X0 x g n n sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=8u l=0.13u",
             "X1 n g x n sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=8u l=0.13u",
             "X2 x g n n sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=8u l=0.13u"]
    merged = extracted_netlist.merge_fingers(lines)
    assert len(merged) == 1
    words = merged[0].split()
    assert words[1:6] == ["x", "g", "n", "n", "sg13_lv_nmos"]
    values = dict(word.split("=") for word in words[6:])
    assert values["w"] == "24u" and values["ng"] == "3"
    # drain x: 1 + 7 + 1; source n: 3 + 5 + 3
    assert values["ad"] == "9p" and values["as"] == "11p"
    assert values["pd"] == "12u" and values["ps"] == "14u"


def test_fingers_of_other_gates_or_bodies_stay_apart():
    lines = [f"X0 x g1 n n sg13_lv_nmos {FINGER}", f"X1 x g2 n n sg13_lv_nmos {FINGER}",
             f"X2 x g1 n vss sg13_lv_nmos {FINGER}", "C0 x n 1f"]
    merged = extracted_netlist.merge_fingers(lines)
    assert sum(" sg13_lv_nmos " in line for line in merged) == 3
    assert "C0 x n 1f" in merged


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        extracted_netlist.merge_fingers(["X0 x g n n sg13_lv_nmos ad=1.52q pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u"])


SOURCE = """.subckt crossover_switch inp inn outp outn flip flip_b vss
XD1 well well vss isolbox l=36.1u w=35.1u
.ends
.subckt capacitor_bank p n code0 code1 code2 code3 code4 vss
XD1 n n vss isolbox l=60.7u w=30.4u
.ends
.subckt phase_shifter ap an sp sn flip flip_b code0 code1 code2 code3 code4 vss
.ends phase_shifter
"""

MAGIC = """* extracted
.subckt phase_shifter_flat
X0 sp g ap slice/crossover_well_0.well sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=6u l=0.13u
X1 x gb sn sn sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=8u l=0.13u
X2 sp x cap_cmim l=6.8u w=6.8u
X3 body1 code0 vss rppd l=2u w=0.5u
C0 sp vss 60f **FLOATING
C1 piece code0 1.5f
C2 piece sn 0.5f
.ends
"""


def run_script(tmp_path, magic_text):
    (tmp_path / "magic.spice").write_text(magic_text)
    (tmp_path / "source.spice").write_text(SOURCE)
    return subprocess.run([sys.executable, str(ROOT / "layout/extracted_netlist.py"), "phase_shifter",
                           str(tmp_path / "magic.spice"), str(tmp_path / "source.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_slice_gets_its_isolboxes_and_loses_the_floating_piece(tmp_path):
    done = run_script(tmp_path, MAGIC)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out.spice").read_text()
    assert ".subckt phase_shifter ap an sp sn flip flip_b code0 code1 code2 code3 code4 vss" in text
    assert "XDW0 slice/crossover_well_0.well slice/crossover_well_0.well vss isolbox l=36.1u w=35.1u" in text
    assert "XDN0 sn sn vss isolbox l=60.7u w=30.4u" in text
    assert "C0 sp vss 60f" in text and "FLOATING" not in text
    assert "piece" not in text


def test_floating_piece_too_large_fails(tmp_path):
    done = run_script(tmp_path, MAGIC.replace("C1 piece code0 1.5f", "C1 piece code0 12f"))
    assert done.returncode != 0 and "floating piece" in done.stderr


def test_missing_crossover_well_fails(tmp_path):
    done = run_script(tmp_path, MAGIC.replace("slice/crossover_well_0.well", "vss"))
    assert done.returncode != 0 and "crossover wells" in done.stderr


def test_source_without_isolbox_size_fails(tmp_path):
    (tmp_path / "magic.spice").write_text(MAGIC)
    (tmp_path / "source.spice").write_text(SOURCE.replace("XD1 n n vss isolbox l=60.7u w=30.4u\n", ""))
    done = subprocess.run([sys.executable, str(ROOT / "layout/extracted_netlist.py"), "phase_shifter",
                           str(tmp_path / "magic.spice"), str(tmp_path / "source.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "isolbox size" in done.stderr
