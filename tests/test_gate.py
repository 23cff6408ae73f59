import os

import numpy as np
import pytest

from lodq import gate, measure, spice
from lodq.spice import ROOT

VDD = 0.7
STEP = 1e-12
DELAY = 450e-12
PAD_DELAY = 300e-12
GATE_DELAY = 20e-12
ITERATIONS = 2647
POINTS = 655


def square(time, rises, falls, high=VDD):
    """A logic waveform with 10 ps edges at the given rising and falling times, low before the first."""
    edges = sorted([(at, 1) for at in rises] + [(at, 0) for at in falls])
    value = np.zeros_like(time)
    level = 0.0
    for at, state in edges:
        ramp = np.clip((time - at) / 10e-12, 0.0, 1.0)
        value = np.where(time >= at, level + (state * high - level) * ramp, value)
        level = state * high
    return value


def bursts(offset):
    """Rising and falling edge times of every read burst, offset from the DRAM's launch."""
    rises, falls = [], []
    for launch, _ in gate.read_bursts():
        rises += [launch + offset + 2 * index * gate.UI for index in range(8)]
        falls += [launch + offset + (2 * index + 1) * gate.UI for index in range(8)]
    return rises, falls


def chain(extra_strobe=(), extra_divider=(), drop_falling=None):
    """Pad differential, delayed strobe, gate outputs and divider flops of a gate that follows its rule."""
    time = np.arange(0.0, gate.stop_time(), STEP)
    rises, falls = bursts(PAD_DELAY)
    pad = square(time, rises, falls, 0.9) - 0.45
    delayed = square(time, [at + DELAY for at in rises], [at + DELAY for at in falls])
    out_rises = [at + DELAY + GATE_DELAY for at in rises]
    toggles = sorted([at + 60e-12 for at in out_rises[::2]] + list(extra_divider))
    out_rises += list(extra_strobe)
    out_falls = [at + DELAY + GATE_DELAY for at in falls] + [at + 30e-12 for at in extra_strobe]
    odd_falls = [at + DELAY + GATE_DELAY for at in rises]
    odd_rises = [at + DELAY + GATE_DELAY for at in falls]
    if drop_falling is not None:
        odd_rises.pop(drop_falling)
        odd_falls.pop(drop_falling + 1)
        out_rises.append(odd_rises[drop_falling] - 2 * gate.UI + 60e-12)
        out_falls.append(odd_rises[drop_falling] - 2 * gate.UI + 90e-12)
    strobe = square(time, out_rises, out_falls)
    strobe_b = VDD - square(time, odd_falls, odd_rises)
    divider = square(time, toggles[0::2], toggles[1::2])
    return time, pad, delayed, strobe, strobe_b, [divider, np.zeros_like(time)]


def test_gate_that_follows_its_rule():
    time, pad, delayed, strobe, strobe_b, divider = chain()
    result = gate.judge_chain(time, pad, delayed, strobe, strobe_b, divider, VDD)
    assert result["closed_edges"] == 0
    assert result["closed_steps"] == 0
    assert result["rising"] == [8, 8, 8, 8]
    assert result["falling"] == [8, 8, 8, 8]
    assert result["delays"][0] == pytest.approx(DELAY, abs=2e-12)
    assert gate.gate_en_misses(result) == []


def test_false_edge_and_divider_step_while_closed():
    idle = (gate.READS[0] + gate.BURSTS * gate.WORD + gate.WRITE[0]) / 2
    time, pad, delayed, strobe, strobe_b, divider = chain(extra_strobe=[idle], extra_divider=[idle + 50e-12])
    result = gate.judge_chain(time, pad, delayed, strobe, strobe_b, divider, VDD)
    assert result["closed_edges"] == 1
    assert result["closed_steps"] == 1
    assert result["rising"] == [8, 8, 8, 8]


def test_swapped_edge_is_a_split_error():
    assert gate.burst_figures([8, 8, 8, 8], [8, 8, 8, 8]) == (16, 16, 0)
    assert gate.burst_figures([9, 8, 8, 8], [7, 8, 8, 8]) == (16, 16, 1)
    assert gate.burst_figures([8, 8, 8, 8], [9, 8, 8, 8]) == (16, 17, 1)
    assert gate.burst_figures([8, 8, 8, 8], [8, 8, 4, 8]) == (12, 16, 1)


def test_lost_falling_edge_shows_in_its_burst():
    time, pad, delayed, strobe, strobe_b, divider = chain(drop_falling=20)
    result = gate.judge_chain(time, pad, delayed, strobe, strobe_b, divider, VDD)
    assert result["falling"] == [8, 8, 7, 8]
    assert result["rising"] == [8, 8, 9, 8]
    assert gate.burst_figures(result["rising"], result["falling"])[2] == 1


def test_count_edges_known_answer():
    inside, outside = gate.count_edges([1.0, 2.0, 2.5, 5.0, 9.0], [(1.5, 3.0), (4.0, 6.0)], start=1.2)
    assert inside == [2, 1]
    assert outside == 1


def test_windows_meet_and_follow_the_delay():
    spans = gate.windows(1e-9, 500e-12)
    assert spans[0][1] == pytest.approx(spans[1][0])
    assert spans[0][0] == pytest.approx(1.5e-9 - gate.UI / 4)
    assert spans[1][1] - spans[0][0] == pytest.approx(2 * gate.WORD)


def test_gate_en_outside_the_judged_burst_is_a_miss():
    time, pad, delayed, strobe, strobe_b, divider = chain()
    result = gate.judge_chain(time, pad, delayed, strobe, strobe_b, divider, VDD)
    early = [(rise, rise + gate.WORD) for rise, fall in gate.gate_en_edges()]
    assert len(gate.gate_en_misses(result, early)) == 2
    late = [(rise + 3 * gate.WORD, fall) for rise, fall in gate.gate_en_edges()]
    misses = gate.gate_en_misses(result, late)
    assert len(misses) == 2 and "rises" in misses[0]
    second_late = [gate.gate_en_edges()[0], (gate.gate_en_edges()[1][0], gate.gate_en_edges()[1][1] + gate.WORD)]
    assert [miss[:6] for miss in gate.gate_en_misses(result, second_late)] == ["read 1"]


def test_missing_delayed_strobe_counts_every_edge_as_closed():
    time, pad, delayed, strobe, strobe_b, divider = chain()
    result = gate.judge_chain(time, pad, np.zeros_like(time), strobe, strobe_b, divider, VDD)
    assert result["delays"] == [None, None]
    assert result["rising"] == [0, 0, 0, 0] and result["falling"] == [0, 0, 0, 0]
    assert result["closed_edges"] == 64
    assert result["closed_steps"] == 16
    assert gate.burst_figures(result["rising"], result["falling"]) == (0, 0, 4)
    assert gate.gate_en_misses(result) == []


def test_late_delayed_strobe_loses_only_its_read():
    time, pad, delayed, strobe, strobe_b, divider = chain()
    late = time > gate.READS[1]
    delayed = np.where(late, np.interp(time - gate.WORD, time, delayed), delayed)
    result = gate.judge_chain(time, pad, delayed, strobe, strobe_b, divider, VDD)
    assert result["delays"][0] == pytest.approx(DELAY, abs=2e-12) and result["delays"][1] is None
    assert result["rising"] == [8, 8, 0, 0]
    assert result["closed_edges"] == 32


def test_garbled_waveform_fails():
    time, pad, delayed, strobe, strobe_b, divider = chain()
    strobe = strobe.copy()
    strobe[100] = np.nan
    with pytest.raises(measure.MeasureError):
        gate.judge_chain(time, pad, delayed, strobe, strobe_b, divider, VDD)
    with pytest.raises(measure.MeasureError):
        gate.judge_chain(time[:-5], pad, delayed, strobe_b, strobe_b, divider, VDD)
    with pytest.raises(measure.MeasureError):
        gate.burst_figures([], [])


def test_idle_level():
    time = np.array([0.0, 1e-9])
    assert gate.idle_level(time, np.array([VDD, VDD]), VDD, 0.5e-9) == (1, 0.0)
    assert gate.idle_level(time, np.array([0.0, 0.0]), VDD, 0.5e-9) == (0, 0.0)
    assert gate.idle_level(time, np.array([0.0, 0.14]), VDD, 0.5e-9) == (0, pytest.approx(10.0))
    assert gate.idle_level(time, np.array([0.7, 0.56]), VDD, 0.5e-9) == (1, pytest.approx(10.0))
    level, distance = gate.idle_level(time, np.array([0.182, 0.182]), VDD, 0.5e-9)
    assert level is None and distance == pytest.approx(26.0)
    with pytest.raises(measure.MeasureError):
        gate.idle_level(time, np.array([0.0, np.nan]), VDD, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        gate.idle_level(time, np.array([0.0, 0.0]), VDD, 2e-9)


def test_off_rail_takes_the_worst_either_way():
    assert gate.off_rail([0.0, 0.07, 0.7], VDD) == pytest.approx(10.0)
    assert gate.off_rail([0.7, 0.63, 0.0], VDD) == pytest.approx(10.0)
    assert gate.off_rail([0.21, 0.035], VDD) == pytest.approx(30.0)
    assert gate.off_rail([0.035, 0.21], VDD) == pytest.approx(30.0)
    assert gate.off_rail([-0.01, 0.71], VDD) == pytest.approx(100 * 0.01 / VDD)
    with pytest.raises(measure.MeasureError):
        gate.off_rail([], VDD)
    with pytest.raises(measure.MeasureError):
        gate.off_rail([0.1, np.nan], VDD)


def test_strobe_between_the_rails_while_the_gate_can_open():
    time, pad, delayed, strobe, strobe_b, divider = chain()
    result = gate.judge_chain(time, pad, delayed, strobe, strobe_b, divider, VDD)
    assert gate.opening_off_rail(time, delayed, VDD, result) == 0.0
    rise = gate.gate_en_edges()[1][0]
    sagging = np.where((time > rise + 100e-12) & (time < rise + 200e-12), 0.25, delayed)
    assert gate.opening_off_rail(time, sagging, VDD, result) == pytest.approx(100 * 0.25 / VDD)
    before = np.where((time > rise - 200e-12) & (time < rise - 100e-12), 0.25, delayed)
    assert gate.opening_off_rail(time, before, VDD, result) == 0.0
    first = gate.READS[1] + PAD_DELAY + DELAY
    turning_on = np.where((time > first - 3.5 * gate.UI) & (time < first - 3 * gate.UI), 0.35, delayed)
    assert gate.opening_off_rail(time, turning_on, VDD, result) == 0.0
    earlier = np.where((time > first - 5 * gate.UI) & (time < first - 4.5 * gate.UI), 0.35, delayed)
    assert gate.opening_off_rail(time, earlier, VDD, result) == pytest.approx(50.0)
    in_reset = gate.gate_en_edges()[0][0] + 100e-12
    assert in_reset < gate.RESET_RELEASE
    wave = np.where((time > in_reset) & (time < in_reset + 50e-12), 0.35, delayed)
    assert gate.opening_off_rail(time, wave, VDD, result) == 0.0
    released = np.where((time > gate.RESET_RELEASE + 50e-12) & (time < gate.RESET_RELEASE + 100e-12), 0.1, delayed)
    assert gate.opening_off_rail(time, released, VDD, result) == pytest.approx(100 * 0.1 / VDD)


def test_transient_counts_known_log():
    text = (ROOT / "tests" / "cases" / "gate_rusage.log").read_text()
    assert gate.transient_counts(text) == {"iterations": ITERATIONS, "points": POINTS}


def test_transient_counts_missing_or_garbled_line_fails():
    text = (ROOT / "tests" / "cases" / "gate_rusage.log").read_text()
    with pytest.raises(gate.GateError):
        gate.transient_counts(text.replace("Transient iterations = ", "Transient iterations: "))
    with pytest.raises(gate.GateError):
        gate.transient_counts(text.replace("Transient timepoints = ", ""))
    with pytest.raises(gate.GateError):
        gate.transient_counts(text.replace(f"Transient iterations = {ITERATIONS}", "Transient iterations = 1e4"))
    with pytest.raises(gate.GateError):
        gate.transient_counts(text.replace(f"Transient timepoints = {POINTS}", "Transient timepoints = 6#1"))
    with pytest.raises(gate.GateError):
        gate.transient_counts(text + f"Transient iterations = {ITERATIONS}\n")
    with pytest.raises(gate.GateError):
        gate.transient_counts("")


def test_chain_codes_span_what_centring_can_take():
    for corner, (low, trained, high) in {"typical": (42, 46, 85), "slow": (33, 45, 94),
                                         "fast": (46, 60, 81)}.items():
        codes = gate.chain_codes(corner)
        assert sorted(codes["dly"].values()) == [low, trained, high]
        assert codes["dly"]["designed"] == trained
        assert (codes["pu"], codes["pd"]) == (gate.LANE_CODES[corner]["pu"], gate.LANE_CODES[corner]["pd"])
    assert gate.chain_codes("typical")["dly"]["minus36"] == 85
    assert gate.chain_codes("slow")["dly"]["plus36"] == 94
    with pytest.raises(gate.GateError):
        gate.chain_codes("nokit")


def leg_netlist():
    return "".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in spice.PARALLEL_CELLS)


def leg_counts(text):
    counts = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("x") and words[-2].endswith("_parallel"):
            cell = words[-2][: -len("_parallel")]
            counts[cell] = counts.get(cell, 0) + int(words[-1].split("=")[1])
    return counts


def test_folded_driver_keeps_every_leg():
    driver = (ROOT / "circuits" / "pod_drv.sp").read_text()
    folded = spice.folded(driver)
    assert leg_counts(folded) == {"pod_leg_pu": 7, "pod_leg_pd": 7}
    assert "xpu0 pu_a pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu_parallel legs=5" in folded
    assert "xpu5 pu_b pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu_parallel legs=2" in folded
    assert "xpre din wr_en drv48 pu_a pu_b pd_a pd_b vddq vss pod_predrv" in folded
    termination = spice.folded((ROOT / "circuits" / "pod_odt.sp").read_text())
    assert leg_counts(termination) == {"pod_leg_pu": 4}


def test_folded_keeps_legs_on_other_nodes_apart():
    text = "\n".join([".subckt two a b c vdd vss", "x1 a c vdd vss pod_leg_pu", "x2 b c vdd vss pod_leg_pu",
                      "x3 a c vdd vss pod_leg_pu", "x4 a c vdd vss other", "x5 a c vdd vss other", ".ends two"])
    lines = spice.folded(text).split("\n")
    assert lines[1] == "x1 a c vdd vss pod_leg_pu_parallel legs=2"
    assert lines[2] == "x2 b c vdd vss pod_leg_pu_parallel legs=1"
    assert lines[3:5] == ["x4 a c vdd vss other", "x5 a c vdd vss other"]


def test_multiplied_leg_has_every_element_once():
    netlist = leg_netlist()
    for name in spice.PARALLEL_CELLS:
        lines = spice.multiplied_cell(netlist, name)
        assert lines[0].startswith(f".subckt {name}_parallel ") and lines[0].endswith(" legs=1")
        assert lines[-1] == f".ends {name}_parallel"
        elements = [line for line in lines[1:-1] if line.split() and line[0] in "nrc"]
        original = [line for line in (ROOT / "circuits" / f"{name}.sp").read_text().split("\n")
                    if line.split() and line[0] in "nrc"]
        assert len(elements) == len(original)
        assert all(line.endswith(" m={legs}") and "$" not in line for line in elements)


def test_multiplied_leg_refuses_what_a_multiplier_misses():
    with pytest.raises(spice.SpiceError):
        spice.multiplied_cell(".subckt pod_leg_pu a b\nx1 a b inner\n.ends pod_leg_pu\n", "pod_leg_pu")
    with pytest.raises(spice.SpiceError):
        spice.multiplied_cell(".subckt other a b\n.ends other\n", "pod_leg_pu")


def test_deck_carries_three_chains_and_the_codes():
    body, save = gate.deck(0.7, 0.7, gate.chain_codes("typical"), leg_netlist())
    lines = [line for line in body.split("\n") if line.endswith(("dqs_rx dvt_na_p=0", "dqs_rx dvt_na_p=0.036",
                                                                "dqs_rx dvt_na_p=-0.036"))]
    assert len(lines) == 3
    assert body.count(" dqs_gate\n") == 3
    assert body.count(" dqs_dly\n") == 3
    assert "vdly_designed_1 dly_designed_1_source 0 dc 0.7" in body
    assert "vdly_designed_0 dly_designed_0_source 0 dc 0" in body
    assert "vdly_plus36_1 dly_plus36_1_source 0 dc 0.7" in body and "vdly_plus36_2 dly_plus36_2_source 0 dc 0" in body
    assert "vdly_minus36_0 dly_minus36_0_source 0 dc 0.7" in body
    assert "vdly_minus36_6 dly_minus36_6_source 0 dc 0.7" in body
    assert "xdly_plus36 in_plus36 " + " ".join(f"dly_plus36_{bit}" for bit in range(7)) + " dly_plus36 " in body
    assert "vpu1 pu1_source 0 dc 0.7" in body and "vpu0 pu0_source 0 dc 0" in body
    assert len(save) == 3 + 6 * len(gate.CHAINS)
    assert "pod_drv.sp" not in body and "pod_odt.sp" not in body
    assert leg_counts(body) == {"pod_leg_pu": 11, "pod_leg_pd": 7}


FAKE_NGSPICE = """#!/usr/bin/env python3
import pathlib
import sys

deck = pathlib.Path(sys.argv[-1]).read_text().split("\\n")
if any("broken" in line for line in deck):
    print("Error: unknown subckt broken")
elif ".option klu" in deck:
    print("doAnalyses: TRAN:  Timestep too small; time = 8.01781e-09")
    print("Transient iterations = 25634")
    print("Transient timepoints = 1637")
    print("lodq_run_finished")
else:
    pathlib.Path("dqs_gate.data").write_text("time v(a)\\n0 0\\n1e-09 0.7\\n")
    print("Transient iterations = 19001")
    print("Transient timepoints = 4165")
    print("lodq_run_finished")
"""


def fake_environment(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE_NGSPICE)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param vddq=0.7\n.param rscale=1\n.param cscale=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    run = tmp_path / "run"
    run.mkdir()
    return spice.Environment(header=header, netlist=netlist, folder=run)


def test_deck_stopped_under_klu_runs_again_on_the_sparse_solver(tmp_path, monkeypatch):
    environment = fake_environment(tmp_path, monkeypatch)
    data, counts = gate.simulate(environment, "* body", ["v(a)"])
    assert counts == [{"iterations": 25634, "points": 1637}, {"iterations": 19001, "points": 4165}]
    assert list(data["v(a)"]) == [0.0, 0.7]
    assert "Timestep too small" in (environment.folder / "dqs_gate_klu.log").read_text()
    assert spice.KLU_LINE not in (environment.folder / "dqs_gate.sp").read_text().split("\n")


def test_sparse_corner_runs_once_and_a_broken_deck_fails(tmp_path, monkeypatch):
    environment = fake_environment(tmp_path, monkeypatch)
    data, counts = gate.simulate(environment, "* body", ["v(a)"], sparse=True)
    assert counts == [{"iterations": 19001, "points": 4165}]
    assert not (environment.folder / "dqs_gate_klu.log").exists()
    with pytest.raises(spice.SpiceError):
        gate.simulate(environment, "xbroken a b broken", ["v(a)"])
