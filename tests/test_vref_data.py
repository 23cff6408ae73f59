import math
import re

import numpy as np
import pytest

from lodq import measure, vref_data
from lodq.measure import MeasureError
from lodq.spice import SpiceError


def exponential(start, before, after, tau, stop=80e-9, step=10e-12):
    time = np.arange(0.0, stop, step)
    value = np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("before, after", [(0.25, 0.68), (0.68, 0.25)])
def test_settling_of_a_known_exponential(before, after):
    tau = 5e-9
    time, value = exponential(1e-9, before, after, tau)
    level, settle = vref_data.settled(time, value, 1e-9, 80e-9 - 20e-12)
    assert level == pytest.approx(after, abs=1e-6)
    band = 1.7e-3
    assert settle(band) == pytest.approx(tau * math.log(abs(after - before) / band), rel=0.01)


def test_a_doubled_time_constant_doubles_the_settling():
    band = 1.7e-3
    times = []
    for tau in (4e-9, 8e-9):
        time, value = exponential(1e-9, 0.25, 0.68, tau, stop=200e-9)
        times.append(vref_data.settled(time, value, 1e-9, 200e-9 - 20e-12)[1](band))
    assert times[1] / times[0] == pytest.approx(2.0, rel=0.01)


def test_a_late_excursion_sets_the_settling():
    time, value = exponential(1e-9, 0.25, 0.68, 2e-9)
    value = value.copy()
    value[(time > 50e-9) & (time < 50.5e-9)] += 5e-3
    level, settle = vref_data.settled(time, value, 1e-9, 80e-9 - 20e-12)
    assert settle(1.7e-3) == pytest.approx(49.5e-9, abs=20e-12)


def test_a_code_that_never_settles_reads_the_whole_slot():
    time = np.arange(0.0, 80e-9, 10e-12)
    value = 0.4 + 0.01 * np.sin(2 * np.pi * time / 3e-9)
    level, settle = vref_data.settled(time, value, 1e-9, 80e-9 - 20e-12)
    assert settle(1e-3) > 75e-9


def test_settling_windows_outside_the_run_fail():
    time, value = exponential(1e-9, 0.25, 0.68, 2e-9)
    with pytest.raises(MeasureError):
        vref_data.settled(time, value, 1e-9, 90e-9)
    with pytest.raises(MeasureError):
        vref_data.settled(time[:0], value[:0], 1e-9, 50e-9)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        vref_data.settled(time, garbled, 1e-9, 50e-9)


@pytest.mark.parametrize("up, down", [(2e-3, -3e-3), (3e-3, -2e-3)])
def test_deviation_picks_the_larger_excursion_either_way(up, down):
    time = np.arange(0.0, 40e-9, 10e-12)
    value = np.full(time.size, 0.45)
    value[(time > 10e-9) & (time < 11e-9)] += up
    value[(time > 20e-9) & (time < 21e-9)] += down
    worst, reference = vref_data.deviation(time, value, 3e-9, 3e-9, 39e-9)
    assert reference == pytest.approx(0.45)
    assert worst == pytest.approx(3e-3)


def test_deviation_is_taken_from_the_quiet_level():
    time = np.arange(0.0, 40e-9, 10e-12)
    value = np.where(time < 3e-9, 0.45, 0.452)
    worst, reference = vref_data.deviation(time, value, 3e-9, 3e-9, 39e-9)
    assert worst == pytest.approx(2e-3)


def test_deviation_windows_outside_the_run_fail():
    time = np.arange(0.0, 40e-9, 10e-12)
    value = np.full(time.size, 0.45)
    with pytest.raises(MeasureError):
        vref_data.deviation(time, value, 3e-9, 3e-9, 45e-9)
    with pytest.raises(MeasureError):
        vref_data.deviation(time, value, 0.0, 3e-9, 39e-9)


def test_the_eye_code_lies_at_the_eye_centre():
    vddq = 0.7
    code = vref_data.eye_code(vddq)
    offset, span = vref_data.LADDER
    level = vref_data.START["top"] * vddq * (offset + code) / span
    centre = (vddq + vddq * 34 / 94) / 2
    assert abs(level - centre) <= vref_data.START["top"] * vddq / span / 2
    assert 50 < code < 70


def _level(line, time):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    value = body[1]
    for when, level in zip(body[::2], body[1::2]):
        if float(when) <= time:
            value = level
    return value != "0"


def test_code_sources_hold_each_code():
    changes = [(0.0, 0), (1e-9, 127), (69e-9, 0), (137e-9, 58)]
    lines = vref_data.code_sources(changes)
    assert len(lines) == 7
    for (when, code), end in zip(changes, [1e-9, 69e-9, 137e-9, 200e-9]):
        for at in (when + 0.1e-9, end - 0.1e-9):
            assert sum(_level(lines[bit], at) << bit for bit in range(7)) == code


def test_data_source_sends_prbs7_a_bit_a_unit_interval():
    bits = measure.prbs7(20)
    line = vref_data.data_source(bits, 3e-9)
    for index, bit in enumerate(bits):
        at = 3e-9 + (index + 0.5) * vref_data.UI
        assert _level(line, at) == bool(bit)
    assert _level(line, 1e-9) == bool(bits[0])


def test_the_decks_hold_the_circuit_and_the_pump_levels():
    levels = {"v(top)": 0.7123, "v(xboost.pump)": 0.7134}
    deck, stop = vref_data.data_deck(vref_data.DECK.read_text(), 58, levels, "10p")
    assert deck.count("xdac ") == 1 and deck.count("xamp ") == 1 and deck.count(".tran") == 1
    assert ".ic v(top)=0.7123 v(xboost.pump)=0.7134" in deck and deck.count("xchannel ") == 1
    assert stop == pytest.approx(vref_data.QUIET + vref_data.BITS * vref_data.UI + vref_data.TAIL)
    deck, stop = vref_data.steps_deck(vref_data.STEPS_DECK.read_text(), "100p")
    assert "xchannel" not in deck and deck.count(".ic ") == 1
    assert stop == pytest.approx(vref_data.STEP_AT + 2 * (vref_data.DWELL + vref_data.FINAL))
    with pytest.raises(SpiceError, match="circuit only"):
        vref_data.circuit("title\n.tran 1p 1n\n")
