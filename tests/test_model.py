import math
from pathlib import Path

import pytest

from lodq import icarus, model
from lodq.measure import MeasureError

UI = model.UI_PS
EDGES = model.LEAD_EDGES + model.KEPT_EDGES + model.TAIL_EDGES


def measurement(tag, phase, shifts, widths=None, edges=EDGES, start=0.0, outlier=None):
    """Record lines of one measurement whose lanes have edges shifted by shifts from eyes of widths.

    Crossings cycle through both ends and the middle of the crossing band, so each eye is exactly as
    wide as given, and each is listed between the two edges around it. outlier puts crossing number
    outlier of lane 0 30 ps past its band, into the eye.
    """
    widths = widths or [100.0] * len(shifts)
    lines = [f"measure {tag} {phase} {start / 1000:.3f} 25.0 0.7 0.7 10 9 " + " ".join(["50"] * model.LANES)]
    for lane, (shift, width) in enumerate(zip(shifts, widths)):
        band = (UI - width) / 2
        for number in range(-2, edges + 2):
            crossing = start + (number + 0.5) * UI + band * (number % 3 - 1)
            if lane == 0 and number == outlier:
                crossing = start + (number + 0.5) * UI + band + 30.0
            index = math.floor((crossing - start - shift) / UI)
            if 0 <= index < edges - 1:
                before = start + index * UI + shift
                lines.append(f"crossing {tag} {lane} {index} {before:.3f} {before + UI:.3f} {crossing:.3f}")
        lines.append(f"measured {tag} {lane} 9 {edges}")
    return lines


def ramp_log(trained, temp, supply, legs=()):
    """A run's text: a trained measurement, then one in each ramp phase, with periods and leg records."""
    lines = measurement(0, "trained", trained, start=0.0)
    lines += ["phase temp 40000.0", "period temp 1 41000.0"]
    lines += measurement(1, "temp", temp, start=45000e3)
    lines += ["period temp 2 42600.0", "period temp 3 44200.0", "phase supply 50000.0", "period supply 4 51000.0"]
    lines += measurement(2, "supply", supply, start=55000e3)
    lines += ["period supply 5 53400.0"]
    lines += list(legs) or ["legs temp 41000.0 60.0 0.7 0.7 10 9 240.0 241.0 239.0 240.5",
                            "legs supply 51000.0 25.0 0.69 0.69 10 9 240.0 241.0 239.0 240.5"]
    return "\n".join(lines + ["phase end 60000.0"]) + "\n"


def bringup_figures(**changes):
    figures = {"done": 1, "fail": 0, "cause": 0, "bringup_cycles": 17000, "pu_code": 10, "pd_code": 9,
               "ramp_failed": 0, "ramp_cause": 0, "warmup_interval_cycles": 800.0, "compression": 1.25e5,
               "temp_rate_c_per_us": 1.25, "supply_rate_v_per_us": 1.875e-3}
    for lane in range(model.LANES):
        figures.update({f"lane{lane}_vref_code": 57, f"lane{lane}_dly_code": 50, f"lane{lane}_parity": 0,
                        f"lane{lane}_vref_low": 31, f"lane{lane}_vref_high": 82, f"lane{lane}_dly_low": 35,
                        f"lane{lane}_dly_high": 65})
    figures.update(changes)
    return figures


# ramp timing

def test_compression_known_answer():
    assert model.compression(400) == pytest.approx(250000.0)
    assert model.compression(800) == pytest.approx(125000.0)
    with pytest.raises(MeasureError, match="above zero"):
        model.compression(0)


def test_ramp_rates():
    factor, temp_rate, supply_rate = model.ramp_rates(800, 10.0)
    assert factor == pytest.approx(1.25e5)
    assert temp_rate == pytest.approx(1.25)
    assert supply_rate == pytest.approx(1.875e-3)

    # between two runs 1.6 us apart the supply moves 3 mV, as in 200 ms at 15 mV a second
    assert supply_rate * 1.6 == pytest.approx(0.003)
    assert model.ramp_rates(800, 1.0)[1] * 1.6 == pytest.approx(0.2)
    with pytest.raises(MeasureError, match="further"):
        model.ramp_rates(800, 0.5)


def test_phase_runs():
    periods = [["warmup", 1, 100.0], ["temp", 2, 1700.0], ["temp", 3, 3300.0], ["temp", 4, 4900.0],
               ["supply", 5, 6500.0]]
    assert model.phase_runs(periods, "temp") == (3, pytest.approx(800.0))
    with pytest.raises(MeasureError, match="fewer than two"):
        model.phase_runs(periods, "supply")


# records

def test_parse_known_records():
    text = ("done = 1\nlegs temp 41000.0 60.0 0.7 0.7 10 9 240.0 241.0 239.0 240.5\n"
            "crossing 3 1 20 100.0 225.0 160.5\nperiod temp 4 1200.5\nsome other line\n")
    records = model.parse(text)
    assert records["legs"] == [["temp", 41000.0, 60.0, 0.7, 0.7, 10.0, 9.0, 240.0, 241.0, 239.0, 240.5]]
    assert records["crossing"] == [[3.0, 1.0, 20.0, 100.0, 225.0, 160.5]]
    assert records["period"] == [["temp", 4.0, 1200.5]]
    assert records["measure"] == []


@pytest.mark.parametrize("line, fault", [
    ("crossing 3 1 20 100.0 225.0", "needs 6 fields"),
    ("crossing 3 1 20 100.0 225.0 16O.5", "not a number"),
    ("legs temp 41000.0 60.0 0.7 0.7 10 9 nan 241.0 239.0 240.5", "not finite"),
    ("period temp 4", "needs 3 fields"),
])
def test_parse_garbled_fails(line, fault):
    with pytest.raises(MeasureError, match=fault):
        model.parse("period temp 1 10.0\n" + line + "\n", "tracking")


# legs

def test_leg_error_known_answer_both_orders():
    low = ["legs temp 1.0 0.0 0.7 0.7 10 9 230.4 241.0 239.0 240.0"]
    high = ["legs temp 2.0 100.0 0.7 0.7 10 9 240.0 241.0 239.0 252.0"]
    assert model.leg_error_pct(model.parse("\n".join(low + high))["legs"], "temp") == pytest.approx(5.0)
    assert model.leg_error_pct(model.parse("\n".join(high + low))["legs"], "temp") == pytest.approx(5.0)
    assert model.leg_error_pct(model.parse(low[0])["legs"], "temp") == pytest.approx(4.0)


def test_leg_error_keeps_to_its_phase():
    text = "legs temp 1.0 0.0 0.7 0.7 10 9 240.0 244.8 240.0 240.0\nlegs supply 2.0 25.0 0.7 0.7 10 9 120.0 240.0 240.0 240.0"
    assert model.leg_error_pct(model.parse(text)["legs"], "temp") == pytest.approx(2.0)
    assert model.leg_error_pct(model.parse(text)["legs"], "supply") == pytest.approx(50.0)


def test_leg_error_without_records_fails():
    with pytest.raises(MeasureError, match="no leg"):
        model.leg_error_pct([], "temp")
    with pytest.raises(MeasureError, match="positive"):
        model.leg_error_pct(model.parse("legs temp 1.0 0.0 0.7 0.7 10 9 0.0 240.0 240.0 240.0")["legs"], "temp")


# eye

def test_eye_centred_edge():
    shift, width = model.eye([-62.5 - 10, -62.5 + 10, 62.5 - 10, 62.5 + 10])
    assert shift == pytest.approx(0.0)
    assert width == pytest.approx(105.0)


def test_eye_late_and_early_edges():
    late = [-82.5 - 10, -82.5 + 10, 42.5 - 10, 42.5 + 10]
    shift, width = model.eye(late)
    assert shift == pytest.approx(20.0)
    assert width == pytest.approx(105.0)
    shift, width = model.eye([-offset for offset in late])
    assert shift == pytest.approx(-20.0)
    assert width == pytest.approx(105.0)


def test_eye_with_the_edge_on_a_crossing():
    # the crossing band straddles the edge, so the edge sits half a UI from the eye's middle
    shift, width = model.eye([-5.0, 5.0, 120.0, -120.0])
    assert abs(shift) == pytest.approx(62.5)
    assert width == pytest.approx(115.0)


def test_eye_needs_crossings():
    with pytest.raises(MeasureError, match="two or more"):
        model.eye([10.0])
    with pytest.raises(MeasureError, match="finite"):
        model.eye([10.0, math.nan])


def test_measurements_known_answer():
    shifts = [-8.0, 3.0, 0.0, 12.5, -20.0, 5.0, 1.0, -1.0]
    widths = [100.0, 90.0, 80.0, 110.0, 100.0, 100.0, 60.0, 100.0]
    found = model.measurements(model.parse("\n".join(measurement(0, "trained", shifts, widths))))
    assert len(found) == 1
    for lane in range(model.LANES):
        assert found[0][lane][0] == pytest.approx(shifts[lane], abs=1e-3)
        assert found[0][lane][1] == pytest.approx(widths[lane], abs=1e-3)
    assert model.trained_margin(found) == pytest.approx(30.0 - 1.0, abs=1e-3)


def test_measurements_leave_out_the_lead_and_tail_edges():
    shifts = [0.0] * model.LANES
    for outlier in (0, model.LEAD_EDGES - 1, EDGES - model.TAIL_EDGES - 1):
        found = model.measurements(model.parse("\n".join(measurement(0, "trained", shifts, outlier=outlier))))
        assert found[0][0][1] == pytest.approx(100.0, abs=1e-3)
    found = model.measurements(model.parse("\n".join(measurement(0, "trained", shifts, outlier=model.LEAD_EDGES))))
    assert found[0][0][1] == pytest.approx(100.0 - 30.0, abs=1e-3)


def test_measurements_with_missing_or_stray_records_fail():
    short = "\n".join(measurement(0, "trained", [0.0] * model.LANES, edges=EDGES - 1))
    with pytest.raises(MeasureError, match="fewer than"):
        model.measurements(model.parse(short))
    stray = "\n".join(measurement(0, "trained", [0.0] * model.LANES) + ["crossing 5 0 20 0.0 125.0 60.0"])
    with pytest.raises(MeasureError, match="never opened"):
        model.measurements(model.parse(stray))
    outside = "\n".join(measurement(0, "trained", [0.0] * model.LANES) + ["crossing 0 0 20 0.0 125.0 130.0"])
    with pytest.raises(MeasureError, match="outside its edges"):
        model.measurements(model.parse(outside))
    refused = "\n".join(measurement(0, "trained", [0.0] * model.LANES)).replace("measured 0 3 9", "measured 0 3 8")
    with pytest.raises(MeasureError, match="8 of its 9 host reads"):
        model.measurements(model.parse(refused))


# margin loss

def test_unwrap_continues_past_half_a_ui():
    assert model.unwrap([50.0, -60.0, -40.0]) == pytest.approx([50.0, 65.0, 85.0])
    assert model.unwrap([-50.0, 60.0]) == pytest.approx([-50.0, -65.0])
    assert model.unwrap([10.0, 20.0]) == pytest.approx([10.0, 20.0])


def series(trained, temp, supply):
    return model.measurements(model.parse(ramp_log(trained, temp, supply)))


def test_margin_loss_known_answer_both_orders():
    trained = [0.0] * model.LANES
    temp = [4.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -9.0]
    loss, lane = model.margin_loss(series(trained, temp, trained), "temp")
    assert (loss, lane) == (pytest.approx(9.0, abs=1e-3), 7)
    loss, lane = model.margin_loss(series(trained, temp[::-1], trained), "temp")
    assert (loss, lane) == (pytest.approx(9.0, abs=1e-3), 0)
    assert model.margin_loss(series(trained, temp, trained), "supply")[0] == pytest.approx(0.0, abs=1e-3)


def test_margin_loss_is_against_the_trained_shift():
    # an edge trained 6 ps early loses nothing in the middle or 6 ps late, and 12 ps at 18 ps late
    trained = [-6.0] * model.LANES
    found = series(trained, [0.0] * model.LANES, [6.0] + [0.0] * 7)
    assert model.margin_loss(found, "temp")[0] == pytest.approx(0.0, abs=1e-3)
    assert model.margin_loss(found, "supply")[0] == pytest.approx(0.0, abs=1e-3)
    loss, lane = model.margin_loss(series(trained, [0.0] * model.LANES, [18.0] + [0.0] * 7), "supply")
    assert (loss, lane) == (pytest.approx(12.0, abs=1e-3), 0)


def test_margin_loss_past_half_a_ui():
    # 40 then 70 ps late: the second wraps to -55 in one measurement and is unwrapped
    trained = [0.0] * model.LANES
    loss, lane = model.margin_loss(series(trained, [40.0] + [0.0] * 7, [70.0] + [0.0] * 7), "supply")
    assert (loss, lane) == (pytest.approx(70.0, abs=1e-3), 0)


def test_margin_loss_needs_its_measurements():
    found = series([0.0] * model.LANES, [0.0] * model.LANES, [0.0] * model.LANES)
    with pytest.raises(MeasureError, match="end of bring-up"):
        model.margin_loss(found[1:], "temp")
    with pytest.raises(MeasureError, match="no measurement"):
        model.margin_loss(found[:2], "supply")


# bring-up and windows

def test_bringup_and_window_ends():
    assert model.bringup(bringup_figures(), "run") == 0
    assert model.bringup(bringup_figures(done=0, fail=1, cause=7), "run") == 1
    with pytest.raises(MeasureError, match="neither"):
        model.bringup(bringup_figures(done=0), "run")
    with pytest.raises(MeasureError, match="no cause"):
        model.bringup({"done": 1, "fail": 0}, "run")
    assert model.window_ends(bringup_figures()) == 0
    assert model.window_ends(bringup_figures(lane2_vref_low=0, lane5_vref_high=127, lane6_vref_high=126)) == 2
    figures = bringup_figures()
    del figures["lane3_vref_high"]
    with pytest.raises(MeasureError, match="lane3_vref_high"):
        model.window_ends(figures)


# the whole report

def results(tracking_text=None, fixed_changes=None):
    trained = [-5.0] * model.LANES
    tracking_text = tracking_text or ramp_log(trained, [-2.0] * model.LANES, [-9.0, -5.0, -5.0, -5.0, -5.0, -5.0,
                                                                              -5.0, 3.0])
    fixed_text = ramp_log(trained, [15.0] * model.LANES, [-40.0] * model.LANES,
                          legs=["legs temp 41000.0 60.0 0.7 0.7 10 9 240.0 264.0 239.0 240.5",
                                "legs supply 51000.0 25.0 0.69 0.69 10 9 240.0 241.0 239.0 240.5"])
    fixed_changes = {"temp_rate_c_per_us": 0.125, **(fixed_changes or {})}
    return {"tracking": (tracking_text, bringup_figures()), "fixed": (fixed_text, bringup_figures(**fixed_changes)),
            "odt120": ("", bringup_figures(lane0_vref_low=0))}


def test_report_known_answers():
    figures = []
    model.report(results(), figures)
    found = dict(figures)
    assert found["bringup_failures"] == 0
    assert found["odt120_window_ends"] == 1
    assert found["zq_drift_pct"] == pytest.approx(10.0)
    assert found["zq_drift_tracking_pct"] == pytest.approx(100 * 1.0 / 240)
    assert found["trained_margin_ps"] == pytest.approx(45.0, abs=1e-3)
    assert found["margin_loss_temp_tracking_ps"] == pytest.approx(0.0, abs=1e-3)
    assert found["margin_loss_supply_tracking_ps"] == pytest.approx(4.0, abs=1e-3)
    assert found["margin_loss_temp_fixed_ps"] == pytest.approx(10.0, abs=1e-3)
    assert found["margin_loss_supply_fixed_ps"] == pytest.approx(35.0, abs=1e-3)
    assert found["tracking_compression"] == pytest.approx(1.25e5)
    assert found["tracking_temp_runs"] == 3
    assert found["tracking_temp_c_per_run"] == pytest.approx(2.0)
    assert found["tracking_supply_mv_per_run"] == pytest.approx(1.875 * 2.4)
    assert found["fixed_temp_c_per_run"] == pytest.approx(0.2)


def test_report_with_garbled_or_missing_output_fails():
    garbled = ramp_log([0.0] * model.LANES, [0.0] * model.LANES, [0.0] * model.LANES).replace("period temp 2 42600.0",
                                                                                              "period temp 2 42600.0 7")
    figures = []
    with pytest.raises(MeasureError, match="needs 3 fields"):
        model.report(results(tracking_text=garbled), figures)
    assert dict(figures)["bringup_failures"] == 0

    broken = results()
    del broken["tracking"][1]["done"]
    with pytest.raises(MeasureError, match="no done"):
        model.report(broken, [])

    empty = results(tracking_text="phase temp 1.0\n")
    with pytest.raises(MeasureError, match="periodic runs"):
        model.report(empty, [])

    with pytest.raises(MeasureError, match="ended differently"):
        model.report(results(fixed_changes={"lane4_dly_code": 51}), [])

    # a bench that ramped twice as fast as its interval allows
    with pytest.raises(MeasureError, match="do not follow"):
        model.report(results(fixed_changes={"supply_rate_v_per_us": 3.75e-3}), [])


def test_report_after_a_failed_bringup(capsys):
    failed = {"tracking": ("", bringup_figures(done=0, fail=1, cause=7)),
              "fixed": ("", bringup_figures(done=0, fail=1, cause=7)),
              "odt120": ("", bringup_figures(lane1_vref_high=127))}
    figures = []
    model.report(failed, figures)
    found = dict(figures)
    assert (found["bringup_failures"], found["cause"], found["odt120_window_ends"]) == (1, 7, 1)
    assert not any(name.startswith(("margin_loss", "zq_drift", "tracking_", "fixed_")) for name in found)
    assert "cause 7 (vref_range), so nothing was ramped" in capsys.readouterr().err

    missing = results()
    del missing["tracking"][1]["lane2_vref_code"]
    with pytest.raises(MeasureError, match="printed no lane2_vref_code"):
        model.report(missing, [])


# the runner, on a small bench of its own

BENCH = """`timescale 1ps/1fs
module runner_tb;
  int value;
  initial begin
    if ($test$plusargs("fatal")) $fatal(1, "broken run");
    if ($value$plusargs("value=%d", value)) $display("value = %0d", value);
    $display("period temp 1 2.0");
  end
endmodule
"""


def test_simulate_runs_and_fails(tmp_path):
    source = tmp_path / "runner_tb.sv"
    source.write_text(BENCH)
    vvp = icarus.compile("runner_tb", [source], tmp_path)
    runs = {f"run{index}": [f"+value={index * 3}"] for index in range(4)}
    found = model.simulate(tmp_path, vvp, runs)
    assert sorted(found) == sorted(runs)
    for index in range(4):
        text, figures = found[f"run{index}"]
        assert figures["value"] == index * 3
        assert figures["cpu_seconds"] >= 0
        assert model.parse(text)["period"] == [["temp", 1.0, 2.0]]
    with pytest.raises(icarus.IcarusError, match="failed"):
        model.simulate(tmp_path, vvp, {"good": ["+value=1"], "bad": ["+fatal"]})
    with pytest.raises(icarus.IcarusError, match="no figure"):
        model.simulate(tmp_path, vvp, {"silent": []})


# parameter file and drift room

CASES = Path(__file__).parent / "cases"


def test_read_parameters_of_the_bench_set():
    values = model.read_parameters(CASES / "params_bench.txt")
    assert values["dly_ps"][0] == 300 and values["dly_ps"][127] == 808
    assert values["strobe_temp_ps_per_10c"] == 5
    assert values["vref_ratio"].size == 128


@pytest.mark.parametrize("name", ["params_missing.txt", "params_number.txt", "params_range.txt",
                                  "params_repeated.txt", "params_unknown.txt", "no_such_file.txt"])
def test_read_parameters_of_a_garbled_set_fails(name):
    with pytest.raises(MeasureError):
        model.read_parameters(CASES / name)


def test_drift_room_known_answers():
    # 80 ps over the supply range and 50 ps over temperature, steps of 508/127 = 4 ps: 32.5 steps, so 33 + 4
    values = model.read_parameters(CASES / "params_bench.txt")
    drift, step, room = model.drift_room(values)
    assert (drift, step, room) == (pytest.approx(130.0), pytest.approx(4.0), 37)

    # the same drift on a line twice as long in steps twice as coarse needs half the codes
    coarse = dict(values, dly_ps=values["dly_ps"][0] + 2 * (values["dly_ps"] - values["dly_ps"][0]))
    assert model.drift_room(coarse) == (pytest.approx(130.0), pytest.approx(8.0), 21)

    # a drift of either sign is a drift
    turned = dict(values, strobe_vdd_ps_per_pct=8.0, strobe_temp_ps_per_10c=-5.0)
    assert model.drift_room(turned)[2] == 37


def test_drift_room_refuses_what_leaves_no_centre():
    values = model.read_parameters(CASES / "params_bench.txt")
    with pytest.raises(MeasureError, match="no centre"):
        model.drift_room(dict(values, strobe_vdd_ps_per_pct=-30.0))
    with pytest.raises(MeasureError):
        model.drift_room(dict(values, dly_ps=values["dly_ps"][::-1]))
    with pytest.raises(MeasureError):
        model.drift_room(dict(values, dly_ps=values["dly_ps"][:64]))


def test_lane_codes_after_bringup():
    found = bringup_figures(lane0_dly_code=44, lane0_parity=1, pu_code=11)
    assert model.lane_codes(found, "run") == {"pu": 11, "pd": 9, "vref": 57, "dly": 44, "parity": 1}
    with pytest.raises(MeasureError, match="cause 9 \\(centre_range\\)"):
        model.lane_codes(bringup_figures(done=0, fail=1, cause=9), "run")
    missing = bringup_figures()
    del missing["lane0_parity"]
    with pytest.raises(MeasureError, match="lane0_parity"):
        model.lane_codes(missing, "run")
    with pytest.raises(MeasureError, match="not codes"):
        model.lane_codes(bringup_figures(lane0_parity=2), "run")


def test_training_trace():
    text = "train 6 0 0 0\nsomething else\ntrain 6 8 0 1\ntrain 7 57 35 1\n"
    assert model.training_trace(text) == [(6, 0, 0, False), (6, 8, 0, True), (7, 57, 35, True)]
    for line in ("train 6 8 0", "train 6 8 0 x", "train 5 8 0 1", "train 6 128 0 1", "train 7 57 35 2"):
        with pytest.raises(MeasureError):
            model.training_trace(line + "\n")


BRINGUP_BENCH = """`timescale 1ps/1fs
module model_bench;
  int room;
  initial begin
    if (!$value$plusargs("drift_room=%d", room)) room = 8;
    if ($test$plusargs("wrong")) room = room + 1;
    $display("drift_room = %0d", room);
    $display("done = 1");
  end
endmodule
"""


def test_bring_up_programs_the_drift_room(tmp_path):
    source = tmp_path / "bench.sv"
    source.write_text(BRINGUP_BENCH)
    vvp = icarus.compile("model_bench", [source], tmp_path)

    class Corner:
        params = {"vdd": 0.7, "vddq": 0.7}
        header = tmp_path / "header.spice"
        folder = tmp_path

    Corner.header.write_text(".temp 25\n")
    figures = []
    found = model.bring_up(Corner(), CASES / "params_bench.txt", vvp, {"one": {}, "two": {"ramps": 0}}, figures)
    assert dict(figures) == {"strobe_drift_ps": pytest.approx(130.0), "dly_step_ps": pytest.approx(4.0),
                             "drift_room": 37}
    assert found["one"][1]["drift_room"] == found["two"][1]["drift_room"] == 37
    with pytest.raises(MeasureError, match="not 37"):
        model.bring_up(Corner(), CASES / "params_bench.txt", vvp, {"bad": {"wrong": 1}}, [])


def test_simulations_follow_lodq_jobs(monkeypatch):
    monkeypatch.delenv("LODQ_JOBS", raising=False)
    assert model.simulations() == model.SIMULATIONS
    monkeypatch.setenv("LODQ_JOBS", "2")
    assert model.simulations() == 2
    monkeypatch.setenv("LODQ_JOBS", "none")
    with pytest.raises(model.SpiceError):
        model.simulations()
