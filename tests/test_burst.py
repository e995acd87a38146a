import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import burst  # noqa: E402

F_RF = 12e9
STEP = 8e-12
VDD = 1.2
VCC = 2.5
EMF = 10e-3
PSI = np.radians(54.55)

# Sequencer timing of the deck: start edge at 25 ns, 4 wake cycles, 2 cycles per state.
STATE_START = 65e-9
STATE_LENGTH = 20e-9


def write_record(path, gains_db, order=range(8), windows=8, end=None, supply=None):
    """A wrdata-style record with one state per 20 ns, sample high in the second half of each."""
    end = end or STATE_START + 8 * STATE_LENGTH + 20e-9
    time = np.arange(0.0, end, STEP)
    omega = 2 * np.pi * F_RF
    emfs = [EMF * np.cos(omega * time - k * PSI) for k in range(4)]
    available = 4 * EMF ** 2 / (8 * 50)

    rfout = np.zeros_like(time)
    sample = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(3)]
    for slot, state in enumerate(list(order)[:windows]):
        start = STATE_START + slot * STATE_LENGTH
        inside = (time >= start) & (time < start + STATE_LENGTH)
        amplitude = np.sqrt(2 * 50 * available * 10 ** (gains_db[state] / 10))
        rfout[inside] = 0.7 + amplitude * np.cos(omega * time[inside] + 0.3 * state)
        for bit in range(3):
            bits[bit][inside] = VDD * ((state >> bit) & 1)
        rising = start + STATE_LENGTH / 2
        sample += VDD * np.clip((time - rising) / 50e-12, 0, 1) * np.clip((start + STATE_LENGTH - time) / 50e-12, 0, 1)

    drawn_vcc, drawn_vdd = supply(time) if supply else (np.full_like(time, 6e-3), np.full_like(time, 0.3e-3))
    columns = {"time": time, "rfout": rfout, "sample": sample, "beam0": bits[0], "beam1": bits[1], "beam2": bits[2],
               "vdd": np.full_like(time, VDD), "vcc": np.full_like(time, VCC),
               "ivdd": -drawn_vdd, "ivcc": -drawn_vcc,
               "emf1": emfs[0], "emf2": emfs[1], "emf3": emfs[2], "emf4": emfs[3]}
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.10e", header=" ".join(names), comments=" ")
    return path


GAINS = [-20.0, -10.0, -5.0, -8.0, 4.0, 6.5, 3.0, -12.0]


def test_tone_gives_peak_amplitude_and_phase():
    time = np.arange(0.0, 3e-9, 2e-12)
    signal = 0.5 + 0.02 * np.cos(2 * np.pi * F_RF * time + 0.4) + 0.01 * np.cos(4 * np.pi * F_RF * time)
    value = burst.tone(time, signal, 0.1e-9, 2.9e-9)
    assert abs(value) == pytest.approx(0.02, rel=0.005)
    assert np.angle(value) == pytest.approx(0.4, abs=0.005)


def test_selectivity_and_gains(tmp_path):
    write_record(tmp_path / "burst.txt", GAINS)
    gains, selected, power, ratio = burst.measure(tmp_path)
    assert sorted(gains) == list(range(8))
    for state in range(8):
        assert gains[state] == pytest.approx(GAINS[state], abs=0.02)
    assert selected == pytest.approx(2.5, abs=0.02)
    assert power * 1e3 == pytest.approx(VCC * 6 + VDD * 0.3, rel=0.01)
    assert ratio == pytest.approx(1.0, abs=1e-6)


def test_other_state_largest_gives_negative_selectivity(tmp_path):
    swapped = list(GAINS)
    swapped[2] = 8.0
    write_record(tmp_path / "burst.txt", swapped)
    _, selected, _, _ = burst.measure(tmp_path)
    assert selected == pytest.approx(6.5 - 8.0, abs=0.02)


@pytest.mark.parametrize("runner_up", [4, 6])
def test_runner_up_before_or_after_the_steered_state(tmp_path, runner_up):
    gains = list(GAINS)
    gains[4], gains[6] = 3.0, 3.0
    gains[runner_up] = 5.0
    write_record(tmp_path / "burst.txt", gains)
    _, selected, _, _ = burst.measure(tmp_path)
    assert selected == pytest.approx(1.5, abs=0.02)


def test_states_in_any_order(tmp_path):
    order = [3, 7, 0, 5, 1, 6, 2, 4]
    write_record(tmp_path / "burst.txt", GAINS, order=order)
    gains, selected, _, _ = burst.measure(tmp_path)
    assert gains[5] == pytest.approx(6.5, abs=0.02)
    assert gains[0] == pytest.approx(-20.0, abs=0.02)
    assert selected == pytest.approx(2.5, abs=0.02)


def test_seven_windows_fail(tmp_path):
    write_record(tmp_path / "burst.txt", GAINS, windows=7)
    with pytest.raises(burst.MeasurementError, match="fewer than 8"):
        burst.measure(tmp_path)
    assert burst.main([str(tmp_path)]) != 0


def test_repeated_state_fails(tmp_path):
    write_record(tmp_path / "burst.txt", GAINS, order=[0, 1, 2, 3, 3, 5, 6, 7])
    with pytest.raises(burst.MeasurementError, match="more than once"):
        burst.measure(tmp_path)


def test_window_cut_by_stop_time_fails(tmp_path):
    write_record(tmp_path / "burst.txt", GAINS, end=STATE_START + 7 * STATE_LENGTH + 15e-9)
    with pytest.raises(burst.MeasurementError, match="still high"):
        burst.measure(tmp_path)


def test_power_counts_only_the_windows(tmp_path):
    # The LNA draws 0.1 mA until lna_en at 25 ns and 6 mA from 50 ns, so a whole-record mean would read low.
    def supply(time):
        drawn = np.where(time < 25e-9, 0.1e-3, 6e-3)
        drawn = np.where((time >= 25e-9) & (time < 50e-9), 3e-3, drawn)
        return drawn, np.full_like(time, 0.3e-3)

    write_record(tmp_path / "burst.txt", GAINS, supply=supply)
    _, _, power, _ = burst.measure(tmp_path)
    assert power * 1e3 == pytest.approx(VCC * 6 + VDD * 0.3, rel=0.01)


def test_power_step_inside_the_burst(tmp_path):
    # A step in the middle of the fourth window leaves 3.5 windows at 2 mA and 4.5 at 6 mA.
    step = STATE_START + 3 * STATE_LENGTH + 15e-9

    def supply(time):
        return np.where(time < step, 2e-3, 6e-3), np.zeros_like(time)

    write_record(tmp_path / "burst.txt", GAINS, supply=supply)
    _, _, power, _ = burst.measure(tmp_path)
    assert power * 1e3 == pytest.approx(VCC * 4.25, rel=0.01)


def test_cli_prints_figures(tmp_path, capsys):
    write_record(tmp_path / "burst.txt", GAINS)
    assert burst.main([str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["selectivity_db"]) == pytest.approx(2.5, abs=0.02)
    assert float(lines["power_mw"]) == pytest.approx(15.36, rel=0.01)
    assert float(lines["gain_state5_db"]) == pytest.approx(6.5, abs=0.02)
    assert float(lines["first_window_current_ratio"]) == pytest.approx(1.0, abs=1e-4)


# FIRST WINDOW AGAINST THE LAST
def scaled_slots(first=1.0, last=1.0):
    """6 mA from vcc, scaled in the first and the last state slot of the record."""
    def supply(time):
        drawn = np.full_like(time, 6e-3)
        drawn[(time >= STATE_START) & (time < STATE_START + STATE_LENGTH)] *= first
        drawn[(time >= STATE_START + 7 * STATE_LENGTH) & (time < STATE_START + 8 * STATE_LENGTH)] *= last
        return drawn, np.full_like(time, 0.3e-3)

    return supply


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_first_window_one_percent_low_passes(tmp_path, capsys):
    write_record(tmp_path / "burst.txt", GAINS, supply=scaled_slots(first=0.99))
    assert burst.measure(tmp_path)[3] == pytest.approx(0.99, abs=1e-4)
    assert burst.main([str(tmp_path)]) == 0
    assert float(figures(capsys)["first_window_current_ratio"]) == pytest.approx(0.99, abs=1e-4)


@pytest.mark.parametrize("first,last", [(0.97, 1.0), (1.0, 1.03), (1.03, 1.0), (1.0, 0.97)])
def test_first_and_last_windows_three_percent_apart_fail(tmp_path, capsys, first, last):
    write_record(tmp_path / "burst.txt", GAINS, supply=scaled_slots(first, last))
    assert burst.main([str(tmp_path)]) != 0
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(printed["first_window_current_ratio"]) == pytest.approx(first / last, abs=1e-4)
    assert "not settled by the first state" in output.err


def test_first_window_is_first_in_time(tmp_path):
    # State 3 comes first here, so its window is the one held against the last.
    write_record(tmp_path / "burst.txt", GAINS, order=[3, 7, 0, 5, 1, 6, 2, 4], supply=scaled_slots(first=0.97))
    assert burst.measure(tmp_path)[3] == pytest.approx(0.97, abs=1e-4)
    assert burst.main([str(tmp_path)]) != 0


def test_current_of_the_wrong_sign_fails(tmp_path):
    def supply(time):
        return np.full_like(time, -6e-3), np.full_like(time, 0.3e-3)

    write_record(tmp_path / "burst.txt", GAINS, supply=supply)
    with pytest.raises(burst.MeasurementError, match="last window"):
        burst.measure(tmp_path)
    assert burst.main([str(tmp_path)]) != 0


@pytest.mark.parametrize("case", ["logic_burst_garbled.txt", "logic_burst_no_emf.txt", "logic_burst_header_only.txt",
                                  "logic_burst_no_vcc_current.txt"])
def test_bad_records_fail(tmp_path, case):
    (tmp_path / "burst.txt").write_text((CASES / case).read_text())
    with pytest.raises(burst.MeasurementError):
        burst.measure(tmp_path)
    assert burst.main([str(tmp_path)]) != 0


def test_missing_record_fails(tmp_path):
    with pytest.raises(burst.MeasurementError, match="cannot read"):
        burst.measure(tmp_path)
    assert burst.main([str(tmp_path)]) != 0
