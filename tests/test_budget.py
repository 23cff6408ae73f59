import pytest

from lodq import budget
from lodq.measure import MeasureError

# made-up shares in pJ, unequal so that a swapped supply, direction or factor shows
WRITE = {"vdd": 0.011, "vddq": 0.052, "vddq_dram": 0.29, "vdds": 0.002, "vddqs": 0.01, "vddqs_dram": 0.066}
READ = {"vdd": 0.031, "vddq": 0.357, "vdds": 0.008, "vddqs": 0.099, "vddqs_dram": 0.043}
SER4_PJ = 0.0096
PREDRIVER_PJ = 0.0144


def write_run(folder, lane_typical=None, lane_slow=None, params=None, step="step_ps = 7.0"):
    if lane_typical is None:
        lane_typical = [f"write_energy_{name}_pj = {value}" for name, value in WRITE.items()]
        lane_typical += [f"read_energy_{name}_pj = {value}" for name, value in READ.items()]
        lane_typical += [f"write_energy_pj = {sum(WRITE.values()):.6g}", f"read_energy_pj = {sum(READ.values()):.6g}"]
    if lane_slow is None:
        lane_slow = ["pad_eye_width_ui = 0.6", "read_margin_ps = 40.0"]
    if params is None:
        params = ["corner_vdd 0.7", "dly_ps 0 300.0", "strobe_vdd_ps_per_pct -8.0", "strobe_temp_ps_per_10c 5.0"]
    files = {"lane/typical/command.log": lane_typical, "lane/slow/command.log": lane_slow,
             "lane/slow/lodq_model.params": params, "dqs_delay/slow/run.log": ["code 1 rise 2.0 ps", step],
             "ser4/typical/run.log": ["rise_fall_ps = 0.38", f"energy_pj = {SER4_PJ}"],
             "pod_predrv/typical/run.log": ["predriver_pj = 0.0012", f"energy_pj = {PREDRIVER_PJ}"]}
    for name, lines in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    return folder


def by_label(lines):
    return {item["label"]: item for item in lines}


def test_energy_lines_of_known_shares(tmp_path):
    energy = budget.energy_lines(budget.energy_inputs(write_run(tmp_path)))
    write, read = by_label(energy["write"]), by_label(energy["read"])

    assert write["serialiser (ser4)"]["value"] == pytest.approx(SER4_PJ)
    assert write["rest of vdd"]["value"] == pytest.approx(WRITE["vdd"] - SER4_PJ)
    assert write["serialiser, predriver and leg gates"]["value"] == pytest.approx(WRITE["vdd"] + PREDRIVER_PJ)
    termination = write["termination current, 34 ohm into 60 ohm"]
    assert termination["value"] == pytest.approx(WRITE["vddq_dram"] + WRITE["vddq"] - PREDRIVER_PJ)
    assert termination["kind"] == "derived"
    strobe = "one eighth of the strobe path, with its termination"
    assert write[strobe]["value"] == pytest.approx(WRITE["vdds"] + WRITE["vddqs"] + WRITE["vddqs_dram"])
    assert write["total"]["value"] == pytest.approx(sum(WRITE.values()))
    assert sum(item["value"] for item in energy["write"][3:-1]) == pytest.approx(write["total"]["value"])

    assert read["termination current (pod_odt), with vref_boost"]["value"] == pytest.approx(READ["vddq"])
    assert read["rx_amp, vref_dac, slicers, des4 (vdd)"]["value"] == pytest.approx(READ["vdd"])
    assert read[strobe]["value"] == pytest.approx(READ["vdds"] + READ["vddqs"] + READ["vddqs_dram"])
    assert read["total"]["value"] == pytest.approx(sum(READ.values()))
    assert sum(item["value"] for item in energy["read"][:-1]) == pytest.approx(read["total"]["value"])


def test_energy_lines_name_their_figures(tmp_path):
    energy = budget.energy_lines(budget.energy_inputs(write_run(tmp_path)))
    write, read = by_label(energy["write"]), by_label(energy["read"])
    termination = write["termination current, 34 ohm into 60 ohm"]["source"]
    assert "write_energy_vddq_dram_pj" in termination and "pod_predrv/typical/run.log energy_pj" in termination
    assert read["total"]["source"] == "lane/typical/command.log read_energy_pj"
    assert "write_" not in " ".join(item["source"] for item in energy["read"])


def test_supply_shares_must_add_up_to_the_lane_total(tmp_path):
    lines = [f"write_energy_{name}_pj = {value}" for name, value in WRITE.items()]
    lines += [f"read_energy_{name}_pj = {value}" for name, value in READ.items()]

    # a total printed without the eighth of the strobe supplies
    whole = sum(READ.values()) + 7 * (READ["vdds"] + READ["vddqs"] + READ["vddqs_dram"])
    lines += [f"write_energy_pj = {sum(WRITE.values()):.6g}", f"read_energy_pj = {whole:.6g}"]
    with pytest.raises(MeasureError, match="read supply shares"):
        budget.energy_lines(budget.energy_inputs(write_run(tmp_path, lane_typical=lines)))


def test_timing_lines_of_known_figures(tmp_path):
    timing = by_label(budget.timing_lines(budget.timing_inputs(write_run(tmp_path))))
    offset = 36 / 7.6

    # 15 mV/s for 0.2 s is 3 mV, 0.4286 % of 0.7 V, and 1 degC/s for 0.2 s is 0.2 degC
    drift = 8.0 * 0.3 / 0.7 + 5.0 * 0.02
    assert timing["pad eye width"]["value"] == pytest.approx(75.0)
    assert timing["each side"]["value"] == pytest.approx(25.0)
    assert timing["strobe drift between trackings"]["value"] == pytest.approx(-drift)
    assert timing["one delay step, tracking's dead band"]["value"] == pytest.approx(-7.0)
    assert timing["left each side"]["value"] == pytest.approx(25.0 - 7.0 - offset - drift)
    assert timing["left each side"]["budget"] == pytest.approx(25.0 - 8.0 - offset - 4.0)
    margin = timing["margin less half the aperture, a step, the offset and the drift"]
    assert margin["value"] == pytest.approx(40.0 - 5.0 - 7.0 - offset - drift)


@pytest.mark.parametrize("signs", [(-8.0, 5.0), (8.0, -5.0), (-8.0, -5.0)])
def test_drift_counts_both_coefficients_as_slowing(tmp_path, signs):
    params = ["corner_vdd 0.7", f"strobe_vdd_ps_per_pct {signs[0]}", f"strobe_temp_ps_per_10c {signs[1]}"]
    timing = by_label(budget.timing_lines(budget.timing_inputs(write_run(tmp_path, params=params))))
    assert timing["strobe drift between trackings"]["value"] == pytest.approx(-(8.0 * 0.3 / 0.7 + 5.0 * 0.02))


def test_main_prints_the_budget(tmp_path, capsys):
    assert budget.main([str(write_run(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert "dqs_delay/slow/run.log step_ps" in text
    assert "vddqs_dram (1/8)" in text


@pytest.mark.parametrize("file, lines", [
    ("lane/typical/command.log", [f"write_energy_{name}_pj = {value}" for name, value in WRITE.items()]),
    ("lane/slow/command.log", ["pad_eye_width_ui = 0.6"]),
    ("lane/slow/lodq_model.params", ["corner_vdd 0.7", "strobe_vdd_ps_per_pct -8.0"]),
    ("dqs_delay/slow/run.log", ["range_ps = 720"]),
    ("ser4/typical/run.log", ["rise_fall_ps = 0.38"]),
])
def test_a_missing_figure_fails(tmp_path, capsys, file, lines):
    folder = write_run(tmp_path)
    (folder / file).write_text("\n".join(lines) + "\n")
    assert budget.main([str(folder)]) == 1
    error = capsys.readouterr().err
    assert file in error and "no " in error


@pytest.mark.parametrize("file, line", [
    ("lane/slow/command.log", "read_margin_ps = 4x.2"),
    ("lane/slow/command.log", "read_margin_ps = nan"),
    ("lane/typical/command.log", f"write_energy_vddq_pj = {WRITE['vddq']}"),
    ("pod_predrv/typical/run.log", "energy_pj ="),
    ("lane/slow/lodq_model.params", "strobe_temp_ps_per_10c 5.0 1.0"),
    ("lane/slow/lodq_model.params", "corner_vdd zero"),
])
def test_a_garbled_or_repeated_line_fails(tmp_path, capsys, file, line):
    folder = write_run(tmp_path)
    path = folder / file
    path.write_text(path.read_text() + line + "\n")
    assert budget.main([str(folder)]) == 1
    assert f"{file}, line" in capsys.readouterr().err


def test_a_missing_run_folder_or_file_fails(tmp_path, capsys):
    assert budget.main([str(tmp_path / "none")]) == 1
    folder = write_run(tmp_path)
    (folder / "dqs_delay" / "slow" / "run.log").unlink()
    assert budget.main([str(folder)]) == 1
    assert "dqs_delay/slow/run.log" in capsys.readouterr().err
