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


SOURCE = """.subckt crossover_switch inp inn outp outn flip flip_b vdd vss
XD1 well ring vss isolbox l=36.1u w=35.1u
XR6 ring vdd vss rhigh w=0.5e-6 l=17e-6 m=1 b=0
.ends
.subckt capacitor_bank p n code0 code1 code2 code3 code4 vdd vss
XD1 n ring vss isolbox l=60.7u w=30.4u
XRW ring vdd vss rhigh w=0.5e-6 l=17e-6 m=1 b=0
.ends
.subckt phase_shifter ap an sp sn flip flip_b code0 code1 code2 code3 code4 vdd vss
.ends phase_shifter
"""

MAGIC = """* extracted
.subckt phase_shifter_flat
X0 sp g ap slice/crossover_well_0.well sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=6u l=0.13u
X1 x body1 sn sn sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=8u l=0.13u
X2 sp x cap_cmim l=6.8u w=6.8u
X3 body1 code0 vss rppd l=2u w=0.5u
X4 slice/crossover_well_0.xring vdd vss rhigh l=17u w=0.5u
X5 slice/bank_well_0.bring vdd vss rhigh l=17u w=0.5u
C0 sp vss 60f **FLOATING
C1 piece code0 1.5f
C2 piece sn 0.5f
.ends
"""

# The core's four slices, which Magic names in the opposite order to their elements
CORE_SOURCE = SOURCE.replace("phase_shifter ap an sp sn", "shifter_array a1p a1n a2p a2n a3p a3n a4p a4n top A B C bottom") + """
Xslice1 a1p a1n A top f1 fb1 c0 c1 c2 c3 c4 vdd vss phase_shifter
Xslice2 a2p a2n A B f2 fb2 c0 c1 c2 c3 c4 vdd vss phase_shifter
Xslice3 a3p a3n C B f3 fb3 c0 c1 c2 c3 c4 vdd vss phase_shifter
Xslice4 a4p a4n C bottom f4 fb4 c0 c1 c2 c3 c4 vdd vss phase_shifter
"""

CORE_MAGIC = "* extracted\n.subckt shifter_array_flat\n" + "".join(
    f"X{k} {'A' if k > 1 else 'C'} g{k} a{4 - k}n s_{k}/crossover_well_0.well sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=6u l=0.13u\n"
    f"XW{k} s_{k}/crossover_well_0.xring vdd vss rhigh l=17u w=0.5u\n"
    f"XB{k} s_{k}/bank_well_0.bring vdd vss rhigh l=17u w=0.5u\n" for k in range(4)) + ".ends\n"


WIRING = "".join(f"cross {drain} {source} {side} 0.3 0.4 0.2\n" for drain in ("sp", "sn") for source in ("ap", "an")
                 for side in ("antenna", "bar"))
WIRING += "".join(f"bank {bit} {side} 0.1 0.12 0.08\n" for bit in range(5) for side in ("plate", "drain", "source"))


def run_script(tmp_path, magic_text, source=SOURCE, cell="phase_shifter"):
    (tmp_path / "magic.spice").write_text(magic_text)
    (tmp_path / "source.spice").write_text(source)
    (tmp_path / "wiring.txt").write_text(WIRING)
    return subprocess.run([sys.executable, str(ROOT / "layout/extracted_netlist.py"), cell, str(tmp_path / "magic.spice"),
                           str(tmp_path / "source.spice"), str(tmp_path / "wiring.txt"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_slice_gets_its_isolboxes_and_loses_the_floating_piece(tmp_path):
    done = run_script(tmp_path, MAGIC)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out.spice").read_text()
    assert ".subckt phase_shifter ap an sp sn flip flip_b code0 code1 code2 code3 code4 vdd vss" in text
    assert "XDW0 slice/crossover_well_0.well slice/crossover_well_0.xring vss isolbox l=36.1u w=35.1u" in text
    assert "XDN0 sn slice/bank_well_0.bring vss isolbox l=60.7u w=30.4u" in text
    assert "C0 sp vss 60f" in text and "FLOATING" not in text
    assert "piece" not in text


def test_core_banks_take_the_rings_of_their_own_slices(tmp_path):
    done = run_script(tmp_path, CORE_MAGIC, CORE_SOURCE, "shifter_array")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out.spice").read_text()
    for k in range(4):
        assert f"XDW{k} s_{k}/crossover_well_0.well s_{k}/crossover_well_0.xring vss isolbox l=36.1u" in text
    # s_3 holds element 1, whose bank's switch side is top
    assert "XDN0 top s_3/bank_well_0.bring vss isolbox l=60.7u w=30.4u" in text
    assert "XDN1 B s_2/bank_well_0.bring vss isolbox" in text
    assert "XDN2 B s_1/bank_well_0.bring vss isolbox" in text
    assert "XDN3 bottom s_0/bank_well_0.bring vss isolbox" in text


def test_no_plain_newton_and_each_ring_starts_at_vdd_and_each_inner_well_at_zero(tmp_path):
    done = run_script(tmp_path, MAGIC)
    assert done.returncode == 0, done.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    starts = [line for line in lines if line.startswith(".nodeset")]
    # the bank's well is the port sn, which the bench holds, so it gets no start
    assert sorted(starts) == [".nodeset v(slice/bank_well_0.bring)={vdd}", ".nodeset v(slice/crossover_well_0.well)=0",
                              ".nodeset v(slice/crossover_well_0.xring)={vdd}"]
    assert lines.index(".options noopiter") < lines.index(starts[0]) < lines.index(".ends")


def test_starts_keep_rings_and_wells_apart():
    lines = ["XDW0 w1 r1 vss isolbox l=1u w=1u", "XDN0 p r2 vss isolbox l=1u w=1u", "XDN1 w2 r2 vss isolbox l=1u w=1u"]
    assert extracted_netlist.start_lines(lines, {"p"}) == [
        ".options noopiter", ".nodeset v(r1)={vdd}", ".nodeset v(r2)={vdd}", ".nodeset v(w1)=0", ".nodeset v(w2)=0"]


# Tied together, a ring's label and the well's name one net, and Magic keeps one of them.
@pytest.mark.parametrize("magic, source, message", [
    (MAGIC.replace("C1 piece code0 1.5f", "C1 piece code0 12f"), SOURCE, "floating piece"),
    (MAGIC.replace("slice/crossover_well_0.well", "vss"), SOURCE, "crossover wells"),
    (MAGIC.replace("slice/crossover_well_0.xring", "slice/crossover_well_0.well"), SOURCE, "crossover ring"),
    (MAGIC.replace("slice/bank_well_0.bring", "vdd"), SOURCE, "bank ring"),
    (MAGIC, SOURCE.replace("XD1 n ring vss isolbox l=60.7u w=30.4u\n", ""), "isolbox size"),
])
def test_broken_slice_fails(tmp_path, magic, source, message):
    done = run_script(tmp_path, magic, source)
    assert done.returncode != 0 and message in done.stderr


def test_two_wells_of_one_element_fail(tmp_path):
    magic = CORE_MAGIC.replace("A g3 a1n s_3/", "A g3 a2n s_3/")
    done = run_script(tmp_path, magic, CORE_SOURCE, "shifter_array")
    assert done.returncode != 0 and "elements" in done.stderr



# WIRING RESISTANCE
PORTS = {0: {"ap": "ap", "an": "an", "sp": "sp", "sn": "sn", "codes": [f"code{bit}" for bit in range(5)]}}


def wiring_paths():
    return extracted_netlist.read_wiring_text(WIRING.replace("bank 4 drain 0.1", "bank 4 drain 0.25"))


def test_each_path_lands_at_its_own_terminal():
    devices = ["XM0 sp g1 ap well sg13_lv_nmos w=264u l=0.13u ng=44",
               "XM1 x4 gate4 sn sn sg13_lv_nmos w=768u l=0.13u ng=128",
               "XR0 gate4 code4 vss rppd l=2u w=0.5u",
               "XC0 sp x4 cap_cmim l=6.8u w=6.8u", "XC1 sp x4 cap_cmim l=6.8u w=6.8u", "C0 x4 sn 1f"]
    out = extracted_netlist.insert_wiring(devices, PORTS, wiring_paths())
    assert "XM0 XM0_bar g1 XM0_antenna well sg13_lv_nmos w=264u l=0.13u ng=44" in out
    assert "XM1 XM1_drain gate4 XM1_source sn sg13_lv_nmos w=768u l=0.13u ng=128" in out
    resistors = {tuple(line.split()[1:4]) for line in out if line.startswith("RW")}
    assert ("XM0_antenna", "ap", "0.3") in resistors and ("XM0_bar", "sp", "0.3") in resistors
    assert ("XM1_drain", "x4", "0.25") in resistors and ("XM1_source", "sn", "0.1") in resistors
    assert ("x4_plates", "sp", "0.1") in resistors
    assert "XC0 x4_plates x4 cap_cmim l=6.8u w=6.8u" in out and "XC1 x4_plates x4 cap_cmim l=6.8u w=6.8u" in out
    assert "C0 x4 sn 1f" in out


def test_a_switch_with_swapped_terminals_keeps_its_sides():
    devices = ["XM1 sn gate4 x4 sn sg13_lv_nmos w=768u l=0.13u ng=128", "XR0 code4 gate4 vss rppd l=2u w=0.5u",
               "XC0 sp x4 cap_cmim l=6.8u w=6.8u"]
    out = extracted_netlist.insert_wiring(devices, PORTS, wiring_paths())
    resistors = {tuple(line.split()[1:4]) for line in out if line.startswith("RW")}
    assert ("XM1_drain", "x4", "0.25") in resistors and ("XM1_source", "sn", "0.1") in resistors


def test_resistor_values_follow_the_wiring_corner():
    value = extracted_netlist.spice_value((0.5, 1.0, 0.25))
    assert value.startswith("0.5 tc1=0.00353 ")
    assert "wire_corner>0?2:(wire_corner<0?0.5:1)" in value


@pytest.mark.parametrize("text", [
    WIRING.replace("bank 2 plate 0.1 0.12 0.08\n", ""),
    WIRING + "bank 2 plate 0.1 0.12 0.08\n",
    WIRING.replace("bank 3 drain 0.1", "bank 3 drain 0.1x"),
    WIRING.replace("cross sp ap bar 0.3", "cross sp ap 0.3"),
    WIRING.replace("bank 0 source 0.1", "bank 0 source -0.1"),
])
def test_missing_or_garbled_wiring_fails(text):
    with pytest.raises(ValueError):
        extracted_netlist.read_wiring_text(text)


def test_a_transistor_of_neither_kind_fails():
    with pytest.raises(ValueError):
        extracted_netlist.insert_wiring(["XM9 a g b b sg13_lv_nmos w=1u l=0.13u"], PORTS, wiring_paths())
