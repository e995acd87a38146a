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
X5 slice/bank_0/bank_well_0.bring vdd vss rhigh l=17u w=0.5u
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
    f"XB{k} s_{k}/bank_0/bank_well_0.bring vdd vss rhigh l=17u w=0.5u\n" for k in range(4)) + ".ends\n"


# Every path, side and branch has its own value, so that two of them swapped changes the netlist
SHARED = "shared sp 0.0033 0.0038 0.0027\nshared sn 0.0021 0.0027 0.0013\n"
WIRING = """\
# path terminal: ohm at 27 C, typical high low
cross sp ap antenna 0.122 0.196 0.083
cross sp ap bar 0.191 0.293 0.132
cross sp an antenna 0.164 0.251 0.107
cross sp an bar 0.184 0.286 0.121
cross sn ap antenna 0.146 0.224 0.103
cross sn ap bar 0.182 0.29 0.117
cross sn an antenna 0.157 0.24 0.099
cross sn an bar 0.173 0.262 0.112
""" + "".join(f"bank {bit} plate 0.10{bit} 0.12{bit} 0.08{bit}\nbank {bit} drain 0.20{bit} 0.45{bit} 0.11{bit}\n"
              f"bank {bit} source 0.30{bit} 0.49{bit} 0.19{bit}\n" for bit in range(5)) + SHARED + """\
inductance bank0 1.64e-11
coupling bank0 bank4 0.579
coupling cross_sn bank0 -0.0496
inductance bank1 9.5e-12
coupling cross_sp bank1 0.0697
inductance bank2 5e-12
inductance bank3 5.4e-12
inductance bank4 3.4e-12
coupling bank4 cross_sp 0.135
inductance cross_an 2.36e-11
coupling cross_an cross_sn -0.26
inductance cross_ap 2.5e-12
inductance cross_sn 7.34e-11
inductance cross_sp 6.83e-11
"""


def run_script(tmp_path, magic_text, source=SOURCE, cell="phase_shifter", options=()):
    (tmp_path / "magic.spice").write_text(magic_text)
    (tmp_path / "source.spice").write_text(source)
    (tmp_path / "wiring.txt").write_text(WIRING)
    files = [tmp_path / name for name in ("magic.spice", "source.spice", "wiring.txt", "out.spice")]
    return subprocess.run([sys.executable, str(ROOT / "layout/extracted_netlist.py"), cell, *map(str, files), *options],
                          capture_output=True, text=True)


def test_slice_gets_its_isolboxes_and_loses_the_floating_piece(tmp_path):
    done = run_script(tmp_path, MAGIC)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out.spice").read_text()
    assert ".subckt phase_shifter ap an sp sn flip flip_b code0 code1 code2 code3 code4 vdd vss" in text
    assert "XDW0 slice/crossover_well_0.well slice/crossover_well_0.xring vss isolbox l=36.1u w=35.1u" in text
    assert "XDN0 sn slice/bank_0/bank_well_0.bring vss isolbox l=60.7u w=30.4u" in text
    assert "C0 sp vss 60f" in text and "FLOATING" not in text
    assert "piece" not in text


def test_core_banks_take_the_rings_of_their_own_slices(tmp_path):
    done = run_script(tmp_path, CORE_MAGIC, CORE_SOURCE, "shifter_array")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out.spice").read_text()
    for k in range(4):
        assert f"XDW{k} s_{k}/crossover_well_0.well s_{k}/crossover_well_0.xring vss isolbox l=36.1u" in text
    # s_3 holds element 1, whose bank's switch side is top
    assert "XDN0 top s_3/bank_0/bank_well_0.bring vss isolbox l=60.7u w=30.4u" in text
    assert "XDN1 B s_2/bank_0/bank_well_0.bring vss isolbox" in text
    assert "XDN2 B s_1/bank_0/bank_well_0.bring vss isolbox" in text
    assert "XDN3 bottom s_0/bank_0/bank_well_0.bring vss isolbox" in text


def test_no_plain_newton_and_each_ring_starts_at_vdd_and_each_inner_well_at_zero(tmp_path):
    done = run_script(tmp_path, MAGIC)
    assert done.returncode == 0, done.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    starts = [line for line in lines if line.startswith(".nodeset")]
    # the bank's well is the port sn, which the bench holds, so it gets no start
    assert sorted(starts) == [".nodeset v(slice/bank_0/bank_well_0.bring)={vdd}",
                              ".nodeset v(slice/crossover_well_0.well)=0",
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
    (MAGIC.replace("slice/bank_0/bank_well_0.bring", "vdd"), SOURCE, "bank ring"),
    (MAGIC, SOURCE.replace("XD1 n ring vss isolbox l=60.7u w=30.4u\n", ""), "isolbox size"),
])
def test_broken_slice_fails(tmp_path, magic, source, message):
    done = run_script(tmp_path, magic, source)
    assert done.returncode != 0 and message in done.stderr


def test_two_wells_of_one_element_fail(tmp_path):
    magic = CORE_MAGIC.replace("A g3 a1n s_3/", "A g3 a2n s_3/")
    done = run_script(tmp_path, magic, CORE_SOURCE, "shifter_array")
    assert done.returncode != 0 and "elements" in done.stderr


def test_script_writes_the_netlist_without_inductors_beside_it(tmp_path):
    done = run_script(tmp_path, MAGIC, options=["--without-inductance", str(tmp_path / "rc.spice")])
    assert done.returncode == 0, done.stderr
    full = (tmp_path / "out.spice").read_text().splitlines()
    shorted = (tmp_path / "rc.spice").read_text().splitlines()
    assert ".param wire_l_scale=1" in full and starting(full, "L") and starting(full, "K")
    assert not any("wire_l_scale" in line for line in shorted)
    assert not starting(shorted, "L") and not starting(shorted, "K")
    isolboxes = [line for line in full if " isolbox " in line]
    assert len(isolboxes) == 2 and isolboxes == [line for line in shorted if " isolbox " in line]


# WIRING
PORTS = {0: {"ap": "ap", "an": "an", "sp": "sp", "sn": "sn", "codes": [f"code{bit}" for bit in range(5)]}}

# The four crossover devices and bits 0 and 4 of the bank, with XM1, XM3 and XM5 drawn the other way round
SLICE = ["XM0 sp g1 ap well sg13_lv_nmos w=264u l=0.13u ng=44", "XM1 an g2 sp well sg13_lv_nmos w=264u l=0.13u ng=44",
         "XM2 sn g3 ap well sg13_lv_nmos w=264u l=0.13u ng=44", "XM3 an g4 sn well sg13_lv_nmos w=264u l=0.13u ng=44",
         "XM4 x0 gate0 sn sn sg13_lv_nmos w=48u l=0.13u ng=8", "XM5 sn gate4 x4 sn sg13_lv_nmos w=768u l=0.13u ng=128",
         "XR0 gate0 code0 vss rppd l=2u w=0.5u", "XR1 code4 gate4 vss rppd l=2u w=0.5u",
         "XC0 sp x0 cap_cmim l=6.8u w=6.8u", "XC1 sp x4 cap_cmim l=6.8u w=6.8u", "XC2 sp x4 cap_cmim l=6.8u w=6.8u",
         "C0 x4 sn 1f"]

# from, to and typical ohm of each path
CROSS_RESISTORS = {("XM0_antenna", "ap_cross0", "0.122"), ("XM0_bar", "sp_cross0", "0.191"),
                   ("XM1_antenna", "an_cross0", "0.164"), ("XM1_bar", "sp_cross0", "0.184"),
                   ("XM2_antenna", "ap_cross0", "0.146"), ("XM2_bar", "sn_cross0", "0.182"),
                   ("XM3_antenna", "an_cross0", "0.157"), ("XM3_bar", "sn_cross0", "0.173")}
BANK_RESISTORS = {("XM4_drain", "x0", "0.2"), ("XM4_source", "sn_bank0", "0.3"), ("x0_plates_l", "sp_bank0", "0.1"),
                  ("XM5_drain", "x4", "0.204"), ("XM5_source", "sn_bank0", "0.304"),
                  ("x4_plates_l", "sp_bank0", "0.104"), ("sp_bank0", "sp", "0.0033"), ("sn_bank0", "sn", "0.0021")}


def wired(devices=SLICE, text=WIRING, ports=PORTS):
    return extracted_netlist.insert_wiring(devices, ports, extracted_netlist.read_wiring_text(text))


def resistors(lines):
    return sorted(tuple(line.split()[1:4]) for line in lines if line.startswith("RW"))


def starting(lines, letter):
    return {line for line in lines if line.startswith(letter)}


def test_wiring_file_reads_every_kind_of_line():
    paths = extracted_netlist.read_wiring_text(WIRING)
    assert paths[("cross", "sn", "an", "bar")] == (0.173, 0.262, 0.112)
    assert paths[("bank", 3, "source", None)] == (0.303, 0.493, 0.193)
    assert paths[("shared", "sn", None, None)] == (0.0021, 0.0027, 0.0013)
    assert paths[("L", "cross_sp", None, None)] == 6.83e-11
    assert paths[("K", "bank1", "cross_sp", None)] == 0.0697


def test_each_path_lands_at_its_own_terminal():
    out = wired()
    assert "XM0 XM0_bar g1 XM0_antenna well sg13_lv_nmos w=264u l=0.13u ng=44" in out
    assert "XM1 XM1_antenna g2 XM1_bar well sg13_lv_nmos w=264u l=0.13u ng=44" in out
    assert "XM4 XM4_drain gate0 XM4_source sn sg13_lv_nmos w=48u l=0.13u ng=8" in out
    assert "XM5 XM5_source gate4 XM5_drain sn sg13_lv_nmos w=768u l=0.13u ng=128" in out
    assert resistors(out) == sorted(CROSS_RESISTORS | BANK_RESISTORS)
    assert "XC0 x0_plates x0 cap_cmim l=6.8u w=6.8u" in out and "XC2 x4_plates x4 cap_cmim l=6.8u w=6.8u" in out
    assert "C0 x4 sn 1f" in out


def test_a_switch_with_swapped_terminals_keeps_its_sides():
    devices = ["XM1 sn gate4 x4 sn sg13_lv_nmos w=768u l=0.13u ng=128", "XR0 code4 gate4 vss rppd l=2u w=0.5u",
               "XC0 sp x4 cap_cmim l=6.8u w=6.8u"]
    found = resistors(wired(devices))
    assert ("XM1_drain", "x4", "0.204") in found and ("XM1_source", "sn_bank0", "0.304") in found


def test_without_shared_lines_the_bits_end_at_the_ports():
    out = wired(text=WIRING.replace(SHARED, ""))
    assert resistors(out) == sorted(CROSS_RESISTORS | {
        ("XM4_drain", "x0", "0.2"), ("XM4_source", "sn", "0.3"), ("x0_plates_l", "sp", "0.1"),
        ("XM5_drain", "x4", "0.204"), ("XM5_source", "sn", "0.304"), ("x4_plates_l", "sp", "0.104")})


def test_each_branch_has_its_inductor():
    assert starting(wired(), "L") == {
        "L0_bank0 x0_plates x0_plates_l {wire_l_scale*1.64e-11}",
        "L0_bank4 x4_plates x4_plates_l {wire_l_scale*3.4e-12}",
        "L0_cross_ap ap_cross0 ap {wire_l_scale*2.5e-12}", "L0_cross_an an_cross0 an {wire_l_scale*2.36e-11}",
        "L0_cross_sp sp_cross0 sp {wire_l_scale*6.83e-11}", "L0_cross_sn sn_cross0 sn {wire_l_scale*7.34e-11}"}


def test_couplings_only_between_branches_that_are_present():
    # bits 1 to 3 are missing, so cross_sp couples with bank4 only
    assert starting(wired(), "K") == {
        "K0_bank0_bank4 L0_bank0 L0_bank4 0.579", "K0_bank0_cross_sn L0_bank0 L0_cross_sn -0.0496",
        "K0_bank4_cross_sp L0_bank4 L0_cross_sp 0.135", "K0_cross_an_cross_sn L0_cross_an L0_cross_sn -0.26"}


def test_core_slices_keep_their_inductors_and_couplings_apart():
    # slices 1 and 2 share their sp net A, and no slice has a bank here
    devices = [line for line in CORE_MAGIC.splitlines() if " sg13_lv_nmos " in line]
    out = wired(devices, ports=extracted_netlist.slice_ports(CORE_SOURCE, "shifter_array"))
    assert {"L1_cross_sp A_cross1 A {wire_l_scale*6.83e-11}",
            "L2_cross_sp A_cross2 A {wire_l_scale*6.83e-11}"} <= starting(out, "L")
    assert starting(out, "K") == {f"K{n}_cross_an_cross_sn L{n}_cross_an L{n}_cross_sn -0.26" for n in range(1, 5)}


def test_shorted_inductors_leave_the_same_circuit():
    out = wired()
    shorted = extracted_netlist.without_inductance(out)
    assert not starting(shorted, "L") and not starting(shorted, "K")
    assert len(shorted) == len(out) - len(starting(out, "L")) - len(starting(out, "K"))
    assert starting(out, "XM") <= set(shorted)
    assert "XC0 x0_plates_l x0 cap_cmim l=6.8u w=6.8u" in shorted
    assert "XC2 x4_plates_l x4 cap_cmim l=6.8u w=6.8u" in shorted
    assert resistors(shorted) == sorted(
        {(first, second.replace("_cross0", ""), value) for first, second, value in CROSS_RESISTORS} | BANK_RESISTORS)


def test_resistor_values_follow_the_wiring_corner():
    value = extracted_netlist.spice_value((0.5, 1.0, 0.25))
    assert value.startswith("0.5 tc1=0.00353 ")
    assert "wire_corner>0?2:(wire_corner<0?0.5:1)" in value


@pytest.mark.parametrize("text", [
    WIRING.replace("bank 2 plate 0.102 0.122 0.082\n", ""),
    WIRING + "bank 2 plate 0.102 0.122 0.082\n",
    WIRING.replace("bank 3 drain 0.203", "bank 3 drain 0.203x"),
    WIRING.replace("cross sp ap bar 0.191", "cross sp ap 0.191"),
    WIRING.replace("bank 0 source 0.300", "bank 0 source -0.300"),
    WIRING.replace("inductance cross_sn 7.34e-11\n", ""),
    WIRING + "inductance bank2 5e-12\n",
    WIRING.replace("inductance bank3 5.4e-12", "inductance bank3 0"),
    WIRING.replace("inductance bank1 9.5e-12", "inductance bank1 9.5p"),
    WIRING + "coupling bank4 bank0 0.5\n",
    WIRING + "coupling bank2 bank2 0.1\n",
    WIRING + "coupling bank2 bank5 0.1\n",
    WIRING + "coupling bank2 bank3 1\n",
    WIRING + "coupling bank2 bank3 -1.2\n",
    WIRING + "coupling bank2 bank3 0.1.2\n",
    WIRING + "shared xx 0.1 0.1 0.1\n",
])
def test_missing_or_garbled_wiring_fails(text):
    with pytest.raises(ValueError):
        extracted_netlist.read_wiring_text(text)


def test_a_transistor_of_neither_kind_fails():
    with pytest.raises(ValueError):
        wired(["XM9 a g b b sg13_lv_nmos w=1u l=0.13u"])
