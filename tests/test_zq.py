import os
import stat

import numpy as np
import pytest

from lodq import zq
from lodq.spice import SpiceError

VDDQ = 0.7
REF = VDDQ / 2


def comparator(pu_volts, pd_volts, offset=0.0):
    """A comparator core that decides inp - inn + offset > 0, with the swap switches around it."""

    def compare(sel, swap, pu, pd):
        node = pd_volts(pu, pd) if sel else pu_volts(pu)
        if swap:
            return not (REF - node + offset > 0)
        return node - REF + offset > 0

    return compare


def pu_line(pu):
    # zq rises 2 mV a code and crosses vddq/2 at code 15.6
    return REF + 0.002 * (pu - 15.6)


def pd_line(pu, pd):
    # zqi falls 3 mV a code and crosses vddq/2 at code 9.3 once pu is 15
    assert pu == 15
    return REF - 0.003 * (pd - 9.3)


def test_search_known_threshold():
    code, trials = zq.search(lambda code: code >= 22)
    assert code == 21
    assert [trial for trial, _ in trials] == [16, 24, 20, 22, 21]
    assert zq.search(lambda code: code >= 1)[0] == 0
    assert zq.search(lambda code: code >= 31)[0] == 30


def test_both_polarities():
    found = zq.calibrate_with(comparator(pu_line, pd_line))
    assert (found["pu_plain"], found["pu_swapped"], found["pu"]) == (15, 15, 15)
    assert (found["pd_plain"], found["pd_swapped"], found["pd"]) == (9, 9, 9)
    assert found["range_ends"] == []
    assert len(found["decisions"]) == 20
    assert {decision["step"] for decision in found["decisions"][10:]} == {"pd"}


@pytest.mark.parametrize("offset", [0.0101, -0.0101])
def test_swap_cancels_offset(offset):
    found = zq.calibrate_with(comparator(pu_line, pd_line, offset))
    # 10.1 mV moves the pull-up crossing by 5.05 codes and the pull-down one by 3.37
    plain, swapped = (10, 20) if offset > 0 else (20, 10)
    assert (found["pu_plain"], found["pu_swapped"]) == (plain, swapped)
    plain, swapped = (12, 5) if offset > 0 else (5, 12)
    assert (found["pd_plain"], found["pd_swapped"]) == (plain, swapped)
    assert (found["pu"], found["pd"]) == (15, 9)


def test_average_rounds_half_up():
    assert zq.average(10, 20) == 15
    assert zq.average(10, 21) == 16
    assert zq.average(21, 10) == 16
    assert zq.average(0, 31) == 16


@pytest.mark.parametrize("level, pu, pd", [(True, 0, 31), (False, 31, 0)])
def test_stuck_comparator_ends_at_range_end(level, pu, pd):
    found = zq.calibrate_with(lambda sel, swap, pu, pd: level)
    assert (found["pu_plain"], found["pu_swapped"], found["pu"]) == (pu, pu, pu)
    assert (found["pd_plain"], found["pd_swapped"], found["pd"]) == (pd, pd, pd)
    assert found["range_ends"] == ["pu_plain", "pu_swapped", "pd_plain", "pd_swapped"]


def out_wave(levels, vdd=0.7):
    """out holding levels[k] from 100 ps after each clk edge, read where decision() reads."""
    time = np.arange(0.0, 2.7e-9, 2e-12)
    value = np.zeros_like(time)
    for index, level in enumerate(levels):
        value[time > zq.FIRST_EDGE + index * zq.CLOCK + 100e-12] = level * vdd
    return time, value


def test_code_bits_known_answer():
    assert zq.code_bits("pu", 24) == (["pu0", "pu1", "pu2", "pu3", "pu4"], [0, 0, 0, 1, 1])
    assert zq.code_bits("pd", 6)[1] == [0, 1, 1, 0, 0]


def test_decision_deck_caps_step_and_runs_past_last_read():
    deck = zq.decision_deck(1, 0, 24, 6)
    tran = [line.split() for line in deck.split("\n") if line.startswith(".tran")]
    assert len(tran) == 1
    step, stop, start, largest = (float(word[:-1]) * 1e-12 if word.endswith("p") else float(word) for word in tran[0][1:])
    assert step == pytest.approx(2e-12)
    assert start == 0
    assert largest == pytest.approx(5e-12)
    assert zq.read_times()[-1] < stop < zq.read_times()[-1] + 0.1e-9
    assert "vpd1 pd1_source 0 dc {vdd}" in deck
    assert "vpd0 pd0_source 0 dc 0" in deck
    assert "vsel sel_source 0 dc {vdd}" in deck


def test_decision_reads_last_edge():
    assert zq.decision(*out_wave([0, 1]), 0.7) is True
    assert zq.decision(*out_wave([1, 0]), 0.7) is False


def test_decision_between_rails_fails():
    time, value = out_wave([1, 1])
    value[time > 2.3e-9] = 0.35
    with pytest.raises(zq.CalibrationError):
        zq.decision(time, value, 0.7)


def test_decision_garbled_or_short_run_fails():
    time, value = out_wave([1, 1])
    with pytest.raises(ValueError):
        zq.decision(time[time < 2e-9], value[time < 2e-9], 0.7)
    value[5] = np.nan
    with pytest.raises(ValueError):
        zq.decision(time, value, 0.7)
    with pytest.raises(ValueError):
        zq.decision([], [], 0.7)


def test_leg_resistances_and_sign():
    pull_up, pull_down = zq.leg_resistances((0.35 / 264, -0.35 / 216), 0.7)
    assert pull_up == pytest.approx(264)
    assert pull_down == pytest.approx(216)
    with pytest.raises(zq.CalibrationError):
        zq.leg_resistances((-0.35 / 264, -0.35 / 216), 0.7)
    with pytest.raises(zq.CalibrationError):
        zq.leg_resistances((0.35 / 264, 0.35 / 216), 0.7)
    with pytest.raises(zq.CalibrationError):
        zq.leg_resistances((float("nan"), -0.35 / 216), 0.7)


def test_curve_resistance_known_answers():
    # 34 ohm pull-up at 0.2 vddq, 48 ohm pull-down at 0.8 vddq, and a pull-up above vddq
    assert zq.curve_resistance("pu", 0.56 / 34, 0.14, 0.7) == pytest.approx(34)
    assert zq.curve_resistance("pd", -0.56 / 48, 0.56, 0.7) == pytest.approx(48)
    assert zq.curve_resistance("pu", -0.07 / 60, 0.77, 0.7) == pytest.approx(60)


@pytest.mark.parametrize("kind, current, pad", [
    ("pu", -0.56 / 34, 0.14),
    ("pd", 0.56 / 48, 0.56),
    ("pu", 0.07 / 60, 0.77),
    ("pd", 0.0, 0.35),
])
def test_curve_resistance_wrong_direction_fails(kind, current, pad):
    with pytest.raises(zq.CalibrationError):
        zq.curve_resistance(kind, current, pad, 0.7)


def test_silent_run_fails_curves(silent_ngspice):
    with pytest.raises(SpiceError):
        zq.measure_curves(*silent_ngspice, 10, 9)


def test_worst_error_either_order():
    assert zq.worst_error([252.0, 216.0]) == pytest.approx(10.0)
    assert zq.worst_error([216.0, 252.0]) == pytest.approx(10.0)
    assert zq.worst_error([264.0, 240.0]) == pytest.approx(10.0)
    with pytest.raises(zq.CalibrationError):
        zq.worst_error([])


@pytest.fixture
def silent_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints nothing and exits 0, and the files a bench is handed."""
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\nexit 0\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param vddq=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return header, netlist, tmp_path / "run"


def test_silent_run_fails_calibration(silent_ngspice):
    with pytest.raises(SpiceError):
        zq.calibrate(*silent_ngspice)


def test_silent_run_fails_leg_measurement(silent_ngspice):
    with pytest.raises(SpiceError):
        zq.measure_legs(*silent_ngspice, [(10, 9)])


def test_bench_exits_nonzero_on_silent_run(silent_ngspice, monkeypatch, capsys):
    header, netlist, folder = silent_ngspice
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert zq.main() == 1
    assert " = " not in capsys.readouterr().out
