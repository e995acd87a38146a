import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import sequencer  # noqa: E402


def read_case(name):
    return sequencer.read_log((CASES / name).read_text())


def test_known_log_gives_its_checks_and_failures():
    checks, failures = read_case("logic_sequencer_two_failures.log")
    assert checks == 368
    assert len(failures) == 2
    assert failures[0].startswith("FAIL 125.0 ns, dwell 2: lna_en led")
    assert "sample differed" in failures[1]


def test_clean_log_gives_no_failures():
    assert sequencer.read_log("DONE 1080 checks 0 failures\n") == (1080, [])


@pytest.mark.parametrize("name", ["logic_sequencer_count_mismatch.log", "logic_sequencer_garbled.log",
                                  "logic_sequencer_no_summary.log", "logic_sequencer_stopped.log",
                                  "logic_sequencer_trailing.log"])
def test_bad_log_fails(name):
    with pytest.raises(sequencer.BenchError):
        read_case(name)


@pytest.mark.parametrize("text", ["", "\n\n", "DONE 10 checks 0 failures\nDONE 10 checks 0 failures\n",
                                  "DONE 0 checks 0 failures\n", "DONE 3 checks 4 failures\n" + "FAIL x\n" * 4])
def test_empty_repeated_or_impossible_summary_fails(text):
    with pytest.raises(sequencer.BenchError):
        sequencer.read_log(text)


def test_figure_printed_last(monkeypatch, capsys, tmp_path):
    text = (CASES / "logic_sequencer_two_failures.log").read_text()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["sequencer.py", "reset"])
    monkeypatch.setattr(sequencer, "simulate", lambda bench, work, parameters=None: text)
    sequencer.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "unknown_outputs = 2"
    assert sum(line.startswith("FAIL") for line in lines) == 2
    assert all("=" not in line for line in lines[:-1])


def test_log_without_summary_exits_non_zero(monkeypatch, capsys, tmp_path):
    text = (CASES / "logic_sequencer_no_summary.log").read_text()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["sequencer.py", "reset"])
    monkeypatch.setattr(sequencer, "simulate", lambda bench, work, parameters=None: text)
    with pytest.raises(SystemExit) as stop:
        sequencer.main()
    assert stop.value.code != 0
    assert "failures =" not in capsys.readouterr().out


def test_reset_test_runs_clean_in_icarus(tmp_path):
    checks, failures = sequencer.read_log(sequencer.simulate(sequencer.BENCHES["reset"], tmp_path))
    assert checks == 4 * 30 * 9
    assert failures == []
