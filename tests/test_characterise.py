import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from lodq import characterise as ch
from lodq import strobe
from lodq.measure import MeasureError
from lodq.spice import SpiceError, Environment, read_data, run

CASES = Path(__file__).resolve().parent / "cases"
UI = 125e-12


def ramp(time, at, width, low=0.0, high=1.0):
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


# legs

def test_resistance_from_known_current():
    assert ch.resistance(0.35, 0.35 / 240) == pytest.approx(240)
    assert ch.resistance(0.35, 2 * 0.35 / 240) == pytest.approx(120)
    assert np.allclose(ch.resistance([0.35, 0.63], [0.35 / 240, 0.63 / 300]), [240, 300])


def test_resistance_refuses_wrong_way_or_missing_current():
    with pytest.raises(MeasureError):
        ch.resistance(0.35, -0.35 / 240)
    with pytest.raises(MeasureError):
        ch.resistance(0.35, 0.0)
    with pytest.raises(MeasureError):
        ch.resistance(0.35, float("nan"))


# edges and delays

def test_edge_time_after_a_known_edge_and_by_direction():
    time = np.arange(0, 400e-12, 1e-12)
    pulse = ramp(time, 100e-12, 20e-12) - ramp(time, 237e-12, 20e-12)
    assert ch.edge_time(time, pulse, 0.5, "rise") == pytest.approx(100e-12, abs=1e-14)
    assert ch.edge_time(time, pulse, 0.5, "fall", 100e-12) == pytest.approx(237e-12, abs=1e-14)
    with pytest.raises(MeasureError):
        ch.edge_time(time, pulse, 0.5, "rise", 100e-12)


def test_one_pole_from_known_exponential():
    time = np.arange(0, 600e-12, 0.5e-12)
    start, late, tau = 50e-12, 11e-12, 25e-12
    value = 0.1 + 0.4 * np.where(time > start + late, 1 - np.exp(-(time - start - late) / tau), 0)
    found_tau, found_delay = ch.one_pole(time, value, start, 0.1, 0.5)
    assert found_tau == pytest.approx(tau, rel=0.01)
    assert found_delay == pytest.approx(late, abs=0.3e-12)

    slower = 0.1 + 0.4 * np.where(time > start + late, 1 - np.exp(-(time - start - late) / (2 * tau)), 0)
    assert ch.one_pole(time, slower, start, 0.1, 0.5)[0] == pytest.approx(2 * tau, rel=0.01)


def test_one_pole_falling_step_through_negation():
    time = np.arange(0, 600e-12, 0.5e-12)
    value = 0.5 - 0.4 * np.where(time > 60e-12, 1 - np.exp(-(time - 60e-12) / 20e-12), 0)
    tau, late = ch.one_pole(time, -value, 50e-12, -0.5, -0.1)
    assert tau == pytest.approx(20e-12, rel=0.01)
    assert late == pytest.approx(10e-12, abs=0.3e-12)


def test_one_pole_refuses_flat_step():
    with pytest.raises(MeasureError):
        ch.one_pole([0, 1e-12, 2e-12], [0.2, 0.2, 0.2], 0, 0.2, 0.2)


# transfer curves and decisions

def test_balance_finds_offset_and_gain():
    x = np.linspace(-0.05, 0.05, 201)
    y = np.tanh(33 * (x - 0.0021) / 0.44) * 0.44
    crossing, slope = ch.balance(x, y)
    assert crossing == pytest.approx(0.0021, abs=1e-5)
    assert slope == pytest.approx(33, rel=0.01)
    assert ch.balance(x, -y)[1] == pytest.approx(-33, rel=0.01)


def test_balance_refuses_two_crossings_or_none():
    x = np.linspace(-1, 1, 41)
    with pytest.raises(MeasureError):
        ch.balance(x, x ** 2 - 0.25)
    with pytest.raises(MeasureError):
        ch.balance(x, x + 5)


def test_flip_in_both_orders():
    points = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert ch.flip(points, [False, False, True, True, True]) == (1.0, 2.0)
    assert ch.flip(points, [True, True, True, False, False]) == (2.0, 3.0)


def test_flip_refuses_no_change_or_two():
    with pytest.raises(MeasureError):
        ch.flip([0, 1, 2], [True, True, True])
    with pytest.raises(MeasureError):
        ch.flip([0, 1, 2, 3], [False, True, False, True])
    with pytest.raises(MeasureError):
        ch.flip([0, 2, 1], [False, True, True])


# pump and steps

def first_order(share, tau, source_mean=0.76, spacing=10e-12, stop=20e-9, start_at=0.74):
    time = np.arange(0, stop, spacing)
    source = source_mean + 1e-3 * np.sign(np.sin(2 * np.pi * time / 2e-9))
    follow = np.empty(time.size)
    follow[0] = start_at
    for index in range(1, time.size):
        follow[index] = follow[index - 1] + spacing * (share * source[index - 1] - follow[index - 1]) / tau
    return time, source, follow


def test_follower_recovers_share_and_time_constant():
    time, source, follow = first_order(0.986, 7.5e-9)
    settled, share, tau, late, mean = ch.follower(time, source, follow, 2.5e-9, 16e-9, 19.9e-9)
    assert share == pytest.approx(0.986, rel=1e-3)
    assert tau == pytest.approx(7.5e-9, rel=0.02)
    assert settled == pytest.approx(0.986 * 0.76, abs=0.3e-3)
    assert late < settled


def test_follower_time_constant_factor_of_two():
    time, source, follow = first_order(0.986, 15e-9)
    assert ch.follower(time, source, follow, 2.5e-9, 16e-9, 19.9e-9)[2] == pytest.approx(15e-9, rel=0.02)


def test_follower_refuses_window_outside_run():
    time, source, follow = first_order(0.986, 7.5e-9)
    with pytest.raises(MeasureError):
        ch.follower(time, source, follow, 2.5e-9, 16e-9, 25e-9)


def test_normalised_step_rise_and_fall():
    time = np.arange(0, 3e-9, 1e-12)
    launch = 100e-12
    rise = 0.25 + 0.45 * np.where(time > launch + 200e-12, 1 - np.exp(-(time - launch - 200e-12) / 30e-12), 0)
    step = ch.normalised_step(time, rise, launch, 0.25, 0.7, True)
    assert step.size == round(ch.STEP_SPAN / ch.STEP_SPACING) + 1
    assert step[0] == pytest.approx(0) and step[-1] == pytest.approx(1, abs=1e-6)
    assert step[round(230e-12 / ch.STEP_SPACING)] == pytest.approx(1 - math.exp(-1), abs=1e-3)
    fall = 0.95 - rise
    assert np.allclose(ch.normalised_step(time, fall, launch, 0.25, 0.7, False), step)


def test_normalised_step_refuses_levels_upside_down():
    with pytest.raises(MeasureError):
        ch.normalised_step([0, 3e-9], [0, 1], 0, 0.7, 0.25, True)


# delay table

def test_code_table_interpolates_between_measured_codes():
    codes = [0, 15, 16, 127]
    table = ch.code_table(codes, [400.0, 450.0, 455.0, 850.0])
    assert table[0] == 400 and table[127] == 850
    assert table[8] == pytest.approx(400 + 50 * 8 / 15)
    assert table[16] == 455


def test_code_table_refuses_falling_delay_or_missing_end():
    with pytest.raises(MeasureError):
        ch.code_table([0, 64, 127], [400.0, 390.0, 850.0])
    with pytest.raises(MeasureError):
        ch.code_table([0, 64, 120], [400.0, 600.0, 850.0])


# parameter file

def parameters():
    values = {}
    for name, size in ch.PARAMETERS:
        values[name] = 1.5 if size == 0 else np.linspace(0, 1, 1001 if size is None else size)
    return values


def test_parameter_file_format(tmp_path):
    path = tmp_path / "model.params"
    ch.write_parameters(path, parameters())
    lines = path.read_text().splitlines()
    assert lines[0] == "corner_vdd 1.5"
    assert "leg_pu_ohm 31 1" in lines
    assert "read_step 1000 1" in lines
    assert len(lines) == sum(1 if size == 0 else 1001 if size is None else size for _, size in ch.PARAMETERS)


@pytest.mark.parametrize("change", [
    lambda values: values.pop("rx_tau_ps"),
    lambda values: values.update(rx_tau_ps=float("nan")),
    lambda values: values.update(dly_ps=np.append(np.ones(127), float("inf"))),
    lambda values: values.update(leg_pu_ohm=np.ones(31)),
    lambda values: values.update(read_step=np.ones(ch.STEP_MAX + 1)),
    lambda values: values.update(rx_gain=3.0),
    lambda values: values.update(dram_read_latency=8),
])
def test_parameter_file_refuses_missing_or_bad_value(tmp_path, change):
    values = parameters()
    change(values)
    with pytest.raises(MeasureError):
        ch.write_parameters(tmp_path / "model.params", values)
    assert not (tmp_path / "model.params").exists()


# ladder walk

def test_ladder_taps_walk_the_chain_in_order():
    text = (CASES / "char_cells.spice").read_text()
    taps = ch.ladder_taps(text, ports=["top", "c0", "vref", "vdd", "0"])
    assert taps == ["xdac.t0", "xdac.xa.mid", "xdac.t2", "xdac.xb.mid", "xdac.t4"]


def test_ladder_taps_refuse_a_branch_or_a_missing_cell():
    with pytest.raises(MeasureError):
        ch.ladder_taps((CASES / "char_branch.spice").read_text(), ports=["top", "c0", "vref", "vdd", "0"])
    with pytest.raises(MeasureError):
        ch.ladder_taps((CASES / "char_cells.spice").read_text(), cell="nocell")


# strobe path

def test_corner_temperature_read_once():
    environment = Environment(CASES / "char_header.spice", CASES / "char_cells.spice", CASES)
    assert strobe.corner_temperature(environment) == 25
    twice = Environment(CASES / "char_two_temps.spice", CASES / "char_cells.spice", CASES)
    with pytest.raises(SpiceError):
        strobe.corner_temperature(twice)


def test_pad_pulse_crosses_where_planned():
    pad = strobe.Pad.synthetic(0.7)
    times, true, complement = pad.waveforms([0.5e-9, 1.5e-9], 2.5e-9)
    crossings = ch.measure.crossings(times, true - complement, 0.0)
    assert np.allclose(crossings, [0.5e-9, 0.5e-9 + UI, 1.5e-9, 1.5e-9 + UI], atol=0.2e-12)
    assert np.max(true) == pytest.approx(0.7, abs=1e-3) and np.min(true) == pytest.approx(0.7 * 34 / 94, abs=1e-3)


def test_simplify_keeps_within_tolerance():
    times = np.linspace(0, 1e-9, 2001)
    values = 0.45 + 0.2 * np.tanh((times - 0.5e-9) / 30e-12)
    keep = strobe.simplify(times, values, 1e-3)
    assert keep.size < 100
    assert np.max(np.abs(np.interp(times, times[keep], values[keep]) - values)) <= 1e-3


def test_plan_refuses_a_load_turning_off():
    strobe.Plan([(0, 1.0), (16, 1.0), (32, 1.0), (127, 1.0)], 600)
    with pytest.raises(SpiceError):
        strobe.Plan([(15, 1.0), (16, 1.0)], 600)
    with pytest.raises(SpiceError):
        strobe.Plan([(32, 1.0), (16, 1.0)], 600)


def strobe_run(path_delay, width=UI, receiver=23e-12):
    plan = strobe.Plan([(64, 1.0)], 600, name="test")
    launch = plan.launches[0]
    time = np.arange(0, plan.stop, 0.5e-12)
    pad = 0.2 * (ramp(time, launch, 20e-12) - ramp(time, launch + UI, 20e-12)) - 0.1
    data = {"time": time, "v(dqs_t)": 0.5 + pad / 2, "v(dqs_c)": 0.5 - pad / 2,
            "v(dqs_in)": 0.7 * (ramp(time, launch + receiver, 10e-12) - ramp(time, launch + UI + receiver, 10e-12)),
            "v(strobe)": 0.7 * (ramp(time, launch + path_delay, 10e-12) - ramp(time, launch + path_delay + width, 10e-12))}
    return plan, data


def test_strobe_analysis_known_delays():
    plan, data = strobe_run(640e-12)
    result = strobe.analyse(plan, data, 0.7)[0]
    assert result["rx_rise"] == pytest.approx(23e-12, abs=0.1e-12)
    assert result["path_rise"] == pytest.approx(640e-12, abs=0.1e-12)
    assert result["path_fall"] == pytest.approx(640e-12, abs=0.1e-12)


def test_strobe_analysis_unequal_delays_both_ways():
    plan, data = strobe_run(640e-12)
    early = strobe.analyse(plan, data, 0.7)[0]["path_rise"]
    plan, data = strobe_run(620e-12)
    assert strobe.analyse(plan, data, 0.7)[0]["path_rise"] - early == pytest.approx(-20e-12, abs=0.1e-12)
    plan, data = strobe_run(700e-12)
    with pytest.raises(SpiceError):
        strobe.analyse(plan, data, 0.7)


def test_strobe_analysis_refuses_a_shrunk_pulse():
    plan, data = strobe_run(640e-12, width=80e-12)
    with pytest.raises(SpiceError):
        strobe.analyse(plan, data, 0.7)


def test_strobe_analysis_refuses_an_output_before_its_pad_or_inverted():
    plan, data = strobe_run(640e-12)
    launch = plan.launches[0]
    data["v(strobe)"] = 0.7 * (ramp(data["time"], launch - 30e-12, 10e-12) - ramp(data["time"], launch + UI - 30e-12, 10e-12))
    with pytest.raises(SpiceError):
        strobe.analyse(plan, data, 0.7)
    plan, data = strobe_run(640e-12)
    data["v(strobe)"] = 0.7 - data["v(strobe)"]
    with pytest.raises(SpiceError):
        strobe.analyse(plan, data, 0.7)


def test_drift_and_range_need_known_answer():
    hot, cold = {"path_rise": 640e-12, "path_fall": 638e-12}, {"path_rise": 630e-12, "path_fall": 629e-12}
    low, high = {"path_rise": 643e-12, "path_fall": 641e-12}, {"path_rise": 627e-12, "path_fall": 626e-12}
    found = strobe.drift(hot, cold, low, high)
    assert found["vdd_ps_per_pct"] == pytest.approx(-8.0)
    assert found["temp_ps_per_10c"] == pytest.approx(5.0)
    drift, need = strobe.range_need(-8.0, 4.7, 0.7)
    assert drift == pytest.approx(80 + 47)
    assert need == pytest.approx(125 * 1.784 + 254)
    assert strobe.range_need(8.0, -4.7, 0.7) == pytest.approx((drift, need))
    assert strobe.range_need(-8.0, 4.7, 0.735)[0] == pytest.approx(8 * 100 * 0.07 / 0.735 + 47)


# ngspice output

def test_garbled_output_fails():
    with pytest.raises(SpiceError):
        read_data(CASES / "char_garbled.data", ["v(a)"])


def test_missing_or_unfinished_vector_fails():
    with pytest.raises(MeasureError):
        ch.vector({"time": np.zeros(3)}, "v(a)")
    with pytest.raises(MeasureError):
        ch.vector({"v(a)": np.array([0.1, float("nan")])}, "v(a)")
    with pytest.raises(MeasureError):
        ch.vector({"v(a)": np.zeros(3)}, "v(a)", 4)


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


@pytest.mark.parametrize("script", [
    "exit 0\n",
    "echo lodq_run_finished\nprintf 'time v(a)\\n0 0.1\\n1e-12 nope\\n' > x.data\n",
    "echo lodq_run_finished\n",
])
def test_run_without_a_finished_readable_output_fails(tmp_path, monkeypatch, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, script)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    environment = Environment(CASES / "char_header.spice", CASES / "char_cells.spice", tmp_path)
    with pytest.raises(SpiceError):
        run(environment, "x", "r1 a 0 1k\n.tran 1p 2p", ["v(a)"])


def test_txd_change_clear_of_txclk_falls():
    falls = [0.55e-9, 1.05e-9, 1.55e-9, 2.05e-9]
    assert ch.clear_of(falls, 1.3e-9)
    assert not ch.clear_of(falls, 1.08e-9)
    assert not ch.clear_of(falls, 1.02e-9)
    # a change before the first fall has no capture to belong to
    assert not ch.clear_of(falls, 0.3e-9)
    # half a txclk period later always clears a change that was too near a fall
    assert ch.clear_of(falls, 1.08e-9 + 250e-12)
