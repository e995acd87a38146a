import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import phase  # noqa: E402
import sampled  # noqa: E402
from burst import MeasurementError  # noqa: E402

F_RF = 12e9
STEP = 8e-12
VDD = 1.2
EMF = 10e-3
OMEGA = 2 * np.pi * F_RF
STATE_START = 65e-9
STATE_LENGTH = 20e-9
# Each element's settled transfer in every state: amplitude and phase in degrees
AMPLITUDE = {1: 3.0, 2: 2.5, 3: 2.0, 4: 1.5}
PHASE = {1: 10.0, 2: -40.0, 3: 75.0, 4: 160.0}


def settled_transfer(element, state):
    return AMPLITUDE[element] * np.exp(1j * np.radians(PHASE[element] + 7.0 * state))


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.10e", header=" ".join(names),
               comments=" ")


def unchanged(state, time):
    return np.ones_like(time)


def write_burst(path, element, change=unchanged, order=range(8)):
    """One element's burst record: its settled transfer in every window, times change(state, times from the
    state's start)."""
    time = np.arange(0.0, STATE_START + 8 * STATE_LENGTH + 1e-9, STEP)
    emf = EMF * np.cos(OMEGA * time)
    rfout = np.zeros_like(time)
    sample = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(3)]
    for slot, state in enumerate(order):
        start = STATE_START + slot * STATE_LENGTH
        inside = (time >= start) & (time < start + STATE_LENGTH)
        value = settled_transfer(element, state) * change(state, time[inside] - start)
        rfout[inside] = EMF * np.abs(value) * np.cos(OMEGA * time[inside] + np.angle(value))
        for bit in range(3):
            bits[bit][inside] = VDD * ((state >> bit) & 1)
        rising = start + STATE_LENGTH / 2
        sample += VDD * np.clip((time - rising) / 50e-12, 0, 1) * np.clip((start + STATE_LENGTH - time) / 50e-12, 0, 1)
    write(path, {"time": time, "rfout": rfout, "emf": emf, "sample": sample, "beam0": bits[0], "beam1": bits[1],
                 "beam2": bits[2], "vdd": np.full_like(time, VDD), "stack": np.full_like(time, 0.2)})


def write_settled(folder, element):
    time = np.arange(0.0, 3e-9 + STEP / 2, STEP)
    for state in range(8):
        value = settled_transfer(element, state)
        write(folder / f"settled{state}.txt", {"time": time, "rfout": EMF * abs(value) * np.cos(OMEGA * time + np.angle(value)),
                                               "emf": EMF * np.cos(OMEGA * time)})


def ac_lines(element, steered=1):
    """AC at the LNA input: element k's voltage leads by (k - 1) psi, so the four add in phase at the state's angle."""
    lines = []
    for state in range(8):
        voltage = 0.1 * np.exp(1j * steered * np.radians(phase.state_psi(state)) * (element - 1))
        current = voltage / 50
        lines.append(f"SETTLED {state} {voltage.real:.9e} {voltage.imag:.9e} {current.real:.9e} {current.imag:.9e}")
    return "\n".join(lines) + "\n"


def runs(tmp_path, changes=None, steered=1):
    """simulate()'s result for made-up records; changes[element] alters that element's burst."""
    found = {}
    for element in range(1, 5):
        folder = tmp_path / f"burst{element}"
        folder.mkdir()
        write_burst(folder / "sampled.txt", element, (changes or {}).get(element, unchanged))
        found["burst", element] = folder
        folder = tmp_path / f"settled{element}"
        folder.mkdir()
        write_settled(folder, element)
        (folder / "run.log").write_text(ac_lines(element, steered))
        found["settled", element] = folder
    return found


# Four in-phase elements of 0.1 V and 2 mA at the LNA input against 10 mW available
STEERED_LOSS = -10 * math.log10(0.5 * 0.4 * 0.008 / 0.01)


def test_settled_burst_reads_the_ac_loss_and_no_phase_error(tmp_path):
    losses, errors, stack = sampled.measure(runs(tmp_path))
    loss, error = sampled.worst(losses, errors)
    assert loss == pytest.approx(STEERED_LOSS, abs=0.005)
    assert abs(error) < 0.02
    assert stack[0] == pytest.approx(0.2)


def test_ac_elements_add_at_the_states_own_angle(tmp_path):
    """A sign slip in the angle would add them off the beam: here the AC itself is steered the wrong way."""
    losses, _, _ = sampled.measure(runs(tmp_path, steered=-1))
    assert min(min(values) for values in losses.values()) > STEERED_LOSS + 1


def test_half_amplitude_while_sampled_adds_six_db(tmp_path):
    half = {element: (lambda state, time: np.full_like(time, 0.5 if state == 0 else 1.0)) for element in range(1, 5)}
    losses, _, _ = sampled.measure(runs(tmp_path, half))
    assert max(losses[0]) == pytest.approx(STEERED_LOSS + 20 * math.log10(2), abs=0.01)
    assert max(losses[1]) == pytest.approx(STEERED_LOSS, abs=0.01)


def test_phase_error_early_in_the_window(tmp_path):
    """Element 2 is 3 degrees ahead for the first 11.5 ns of state 3, which sample sees from 10 ns."""
    early = {2: lambda state, time: np.where((state == 3) & (time < 11.5e-9), np.exp(1j * np.radians(3.0)), 1.0)}
    losses, errors, _ = sampled.measure(runs(tmp_path, early))
    _, error = sampled.worst(losses, errors)
    assert error == pytest.approx(3.0, abs=0.05)
    assert errors[2][3][0] == pytest.approx(3.0, abs=0.05)
    assert abs(errors[2][3][-1]) < 0.02
    assert abs(errors[1][3][0]) < 0.02


@pytest.mark.parametrize("first, second", [(2.0, -4.0), (-4.0, 2.0)])
def test_worst_phase_error_is_the_largest_in_either_order(tmp_path, first, second):
    tilt = {1: lambda state, time: np.full_like(time, np.exp(1j * np.radians(first)) if state == 5 else 1.0, complex),
            4: lambda state, time: np.full_like(time, np.exp(1j * np.radians(second)) if state == 6 else 1.0, complex)}
    losses, errors, _ = sampled.measure(runs(tmp_path, tilt))
    assert sampled.worst(losses, errors)[1] == pytest.approx(-4.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.8, 0.5), (0.5, 0.8)])
def test_worst_loss_is_the_largest_in_either_order(tmp_path, first, second):
    drop = {element: (lambda state, time: np.full_like(time, first if state == 2 else (second if state == 7 else 1.0)))
            for element in range(1, 5)}
    losses, errors, _ = sampled.measure(runs(tmp_path, drop))
    assert sampled.worst(losses, errors)[0] == pytest.approx(STEERED_LOSS + 20 * math.log10(2), abs=0.01)


def test_report_prints_both_figures(tmp_path, capsys):
    early = {3: lambda state, time: np.full_like(time, np.exp(-1j * np.radians(2.5)) if state == 0 else 1.0, complex)}
    losses, errors, stack = sampled.measure(runs(tmp_path, early))
    sampled.report(losses, errors, stack)
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(values["loss_db"]) == pytest.approx(max(losses[0]), abs=1e-4)
    assert max(losses[0]) > STEERED_LOSS + 0.01
    assert float(values["phase_error_deg"]) == pytest.approx(2.5, abs=0.05)
    assert "state 0: stack at +200.0 mV" in printed


def test_ten_ns_window_gives_nine_pieces():
    found = sampled.pieces(75e-9, 85e-9)
    assert len(found) == 9
    assert found[0][0] == pytest.approx(75.1e-9)
    assert found[-1][1] == pytest.approx(84.1e-9)


def test_short_window_fails():
    with pytest.raises(MeasurementError):
        sampled.pieces(75e-9, 76e-9)


def test_seven_windows_fail(tmp_path):
    found = runs(tmp_path)
    write_burst(found["burst", 3] / "sampled.txt", 3, order=range(7))
    with pytest.raises(MeasurementError):
        sampled.measure(found)


def test_missing_settled_record_fails(tmp_path):
    found = runs(tmp_path)
    (found["settled", 2] / "settled5.txt").unlink()
    with pytest.raises(MeasurementError):
        sampled.measure(found)


@pytest.mark.parametrize("text", [
    "".join(ac_lines(1).splitlines(keepends=True)[:7]),
    ac_lines(1).replace("SETTLED 4 ", "SETTLED 4 x"),
    ac_lines(1) + ac_lines(1).splitlines(keepends=True)[2],
    ac_lines(1).replace("SETTLED 6 ", "SETTLED 6 nan "),
])
def test_garbled_ac_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        sampled.read_ac(path)


def test_missing_ac_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sampled.read_ac(tmp_path / "run.log")


def test_deck_takes_the_corner_after_its_own_defaults(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 105\n.param vdd=1.08 vcc=2.375 wire_corner=1\n")
    text = sampled.deck("sampled_burst.sp", header, tmp_path / "cells.spice", tmp_path / "run", {"element": 3})
    lines = text.splitlines()
    assert lines[1] == f".include {header}"
    assert lines[-3:] == [".param vdd=1.08 vcc=2.375 wire_corner=1", ".param element=3", ".end"]
    assert "$ROOT" not in text and ".include receiver.spice" not in text
    assert text.count(".subckt receiver") == 1
    assert 'sim_args=["./sequencer.vvp"]' in text
    assert (tmp_path / "run" / "sequencer.vvp").is_symlink()
