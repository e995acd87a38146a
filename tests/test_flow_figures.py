import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def run(slow="slow.log", fast="fast.log", typical="typical.log", route="route.log", drc="route_drc.rpt"):
    paths = [CASES / name if isinstance(name, str) else name for name in (slow, fast, typical, route, drc)]
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"),
                           "--slow", str(paths[0]), "--fast", str(paths[1]), "--typical", str(paths[2]),
                           "--route-log", str(paths[3]), "--drc-report", str(paths[4])],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


def variant(tmp_path, old, new, source="slow.log"):
    text = (CASES / source).read_text()
    assert old in text
    path = tmp_path / source
    path.write_text(text.replace(old, new))
    return path


# KNOWN ANSWER
def test_worst_of_both_corners():
    # setup is worst at slow (6.910 against 7.485), hold at fast (0.098 against 0.373)
    code, figures = run()
    assert code == 0
    assert figures == {"setup_slack_ns": 6.910, "hold_slack_ns": 0.098, "route_violations": 0, "power_mw": 0.6126}


def test_corners_in_either_order():
    code, figures = run(slow="fast.log", fast="slow.log")
    assert code == 0
    assert figures["setup_slack_ns"] == 6.910
    assert figures["hold_slack_ns"] == 0.098


def test_power_from_the_typical_corner_in_milliwatts():
    code, figures = run(typical="slow.log")
    assert code == 0
    assert figures["power_mw"] == 0.4881


def test_negative_slack_is_kept(tmp_path):
    code, figures = run(fast=variant(tmp_path, "worst slack min 0.098", "worst slack min -0.052", "fast.log"))
    assert code == 0
    assert figures["hold_slack_ns"] == -0.052


def test_final_violation_count():
    code, figures = run(route="route_unfinished.log", drc="route_unfinished_drc.rpt")
    assert code == 0
    assert figures["route_violations"] == 2


# MISSING OR GARBLED REPORTS
@pytest.mark.parametrize("which", ["slow", "fast", "typical", "route", "drc"])
def test_missing_report_fails(tmp_path, which):
    code, figures = run(**{which: tmp_path / "absent"})
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("name", ["slow_garbled.log", "slow_unconstrained.log"])
def test_garbled_timing_fails(name):
    code, figures = run(slow=name)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("old, new", [
    ("worst slack max 6.910", "worst slack max INF"),
    ("worst slack min 0.373\n", ""),
    ("worst slack min 0.373", "worst slack min 0.373\nworst slack min 0.412"),
    (" clkload1/Y", " count[3]$_DFFE_PN0P_/Q"),
    ("Found 0 partially", "Found 3 partially"),
    ("Power (Watts)", "Power (mW)"),
])
def test_doubtful_timing_fails(tmp_path, old, new):
    code, figures = run(slow=variant(tmp_path, old, new))
    assert code != 0
    assert figures == {}


def test_router_count_without_its_report_fails():
    code, figures = run(route="route_unfinished.log", drc="route_drc.rpt")
    assert code != 0


def test_router_log_without_count_fails(tmp_path):
    path = variant(tmp_path, "[INFO DRT-0199]", "[INFO DRT-0000]", "route.log")
    code, figures = run(route=path)
    assert code != 0
