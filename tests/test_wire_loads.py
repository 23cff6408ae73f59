import pytest

from lodq import wire_loads
from lodq.wire_loads import CORNERS, ReportError, compare, read_rows, read_values, worst

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, name, body):
    path = tmp_path / name
    path.write_text(HEADER + body)
    return path


def test_read_values_keeps_every_printed_value(tmp_path):
    path = values_file(tmp_path, "a.csv", "skew,typical,0.2,ps,schematic\nskew,typical,0.5,ps,schematic\n"
                                          "offset,slow,,mV,schematic\nloss,typical,5.0,dB,configured\n")
    values = read_values(path)
    assert values[("skew", "typical")] == ([0.2, 0.5], "ps", "schematic")
    assert ("offset", "slow") not in values
    assert values[("loss", "typical")][2] == "configured"


@pytest.mark.parametrize("body", ["skew,typical,abc,ps,schematic\n", "skew,typical,nan,ps,schematic\n",
                                  "skew,typical,0.2,ps\n", "skew,typical,0.2,ps,schematic\nskew,typical,0.3,ns,schematic\n",
                                  ""])
def test_read_values_refuses_garbled_files(tmp_path, body):
    with pytest.raises(ReportError):
        read_values(values_file(tmp_path, "a.csv", body))


def test_read_values_needs_the_header_and_the_file(tmp_path):
    path = tmp_path / "a.csv"
    path.write_text("row,where,value\nskew,typical,0.2\n")
    with pytest.raises(ReportError):
        read_values(path)
    with pytest.raises(ReportError):
        read_values(tmp_path / "missing.csv")


def test_worst_takes_the_value_nearest_its_limit_in_either_order():
    assert worst([3.0, 7.0], None, 10.0) == 7.0
    assert worst([7.0, 3.0], None, 10.0) == 7.0
    assert worst([3.0, 7.0], 1.0, None) == 3.0
    assert worst([7.0, 3.0], 1.0, None) == 3.0
    # a window: 9.5 is 0.5 from its top, 1.2 is 0.2 from its bottom
    assert worst([9.5, 1.2], 1.0, 10.0) == 1.2
    assert worst([1.2, 9.5], 1.0, 10.0) == 1.2
    assert worst([12.0, 1.2], 1.0, 10.0) == 12.0


def test_compare_gives_the_move_and_both_verdicts():
    limits = {"step": (None, 8.0, "", CORNERS), "range": (250.0, None, "", CORNERS), "loss": (4.9, 5.1, "", CORNERS)}
    base = {("step", "slow"): ([7.0], "ps", "schematic"), ("range", "fast"): ([260.0], "ps", "schematic"),
            ("loss", "typical"): ([5.0], "dB", "configured")}
    doubled = {("step", "slow"): ([8.5], "ps", "schematic"), ("range", "fast"): ([255.0], "ps", "schematic")}
    lines, skipped, absent = compare(base, doubled, limits)
    step, span = lines
    assert (step["row"], step["base"], step["doubled"]) == ("step", 7.0, 8.5)
    assert step["move"] == pytest.approx(1.5)
    assert (step["holds_base"], step["holds_doubled"]) == (True, False)
    assert span["move"] == pytest.approx(-5.0) and span["holds_doubled"] is True
    assert skipped == ["loss"] and absent == []


def test_compare_names_rows_missing_at_one_load_and_in_both():
    limits = {"step": (None, 8.0, "", CORNERS), "offset": (None, 45.0, "", CORNERS)}
    lines, skipped, absent = compare({("step", "slow"): ([7.0], "ps", "schematic")}, {}, limits)
    assert lines[0]["doubled"] is None and lines[0]["move"] is None and lines[0]["holds_doubled"] is None
    assert absent == ["offset"]
    text = wire_loads.report(lines, skipped, absent, "base", "doubled")
    assert "1 were not measured" in text and "offset" in text


def test_compare_refuses_a_row_the_configuration_does_not_hold():
    with pytest.raises(ReportError):
        compare({("ghost", "slow"): ([1.0], "ps", "schematic")}, {}, {"step": (None, 8.0, "", CORNERS)})


def test_read_limits_follows_includes(tmp_path):
    (tmp_path / "top.toml").write_text('include = ["part.toml"]\n[[spec]]\nname = "a"\nmax = 3\n')
    (tmp_path / "part.toml").write_text('[[spec]]\nname = "b"\nmin = 1\nmax = 2\n')
    assert read_rows(tmp_path / "top.toml", tmp_path)[0] == {"b": (1, 2, "", CORNERS), "a": (None, 3, "", CORNERS)}
    (tmp_path / "part.toml").write_text('[[spec]]\nmin = 1\n')
    with pytest.raises(ReportError):
        read_rows(tmp_path / "top.toml", tmp_path)


def test_the_wire_estimates_double_cwire_and_change_nothing_else():
    import re
    from lodq.spice import ROOT

    base = (ROOT / "circuits" / "estimates.spice").read_text()
    doubled = (ROOT / "circuits" / "estimates_wires.spice").read_text()
    values = [float(re.search(r"^\.param cwire=([0-9.]+)f$", text, re.M).group(1)) for text in (base, doubled)]
    assert values[1] == 2 * values[0]
    strip = lambda text: [line for line in text.splitlines() if line.strip() and not line.startswith(("*", ".param cwire"))]
    assert strip(base) == strip(doubled)


def test_merge_joins_reruns_and_refuses_a_row_measured_twice():
    first = {("zq_cmp_decisions", "slow"): ([0.0], "", "schematic")}
    rerun = {("leg_error", "slow"): ([4.0], "%", "schematic")}
    merged = wire_loads.merge([("run", first), ("rerun", rerun)])
    assert merged == {**first, **rerun}
    with pytest.raises(wire_loads.ReportError, match="leg_error at slow"):
        wire_loads.merge([("run", rerun), ("rerun", rerun)])


def test_compare_keeps_each_row_to_its_own_corners():
    limits = {"energy": (None, 1.2, "", ("typical",)), "step": (None, 8.0, "", CORNERS)}
    base = {("energy", "typical"): ([0.5], "pJ", "schematic"), ("step", "slow"): ([7.0], "ps", "schematic")}
    doubled = {("energy", "typical"): ([0.6], "pJ", "schematic"), ("energy", "slow"): ([0.4], "pJ", "schematic"),
               ("step", "slow"): ([7.5], "ps", "schematic")}
    lines, skipped, absent = compare(base, doubled, limits)
    assert [(line["row"], line["corner"]) for line in lines] == [("energy", "typical"), ("step", "slow")]


def test_rows_left_out_of_values_csv_come_from_the_command_logs(tmp_path):
    values_file(tmp_path, "values.csv", "offset_3sigma,slow,36.4,mV,schematic\n")
    for corner, text in (("typical", "bringup_failures = 0\ncause = 0\n"), ("fast", "model bench failed: x\n"),
                         ("slow", "bringup_failures = 1\n")):
        (tmp_path / "model" / corner).mkdir(parents=True)
        (tmp_path / "model" / corner / "command.log").write_text(text)
    (tmp_path / "offset" / "slow").mkdir(parents=True)
    (tmp_path / "offset" / "slow" / "command.log").write_text("offset_3sigma_mv = 99\n")
    figures = {"model_bringup": ("model", "bringup_failures", "failures"), "offset_3sigma": ("offset", "offset_3sigma_mv", "mV")}
    found = wire_loads.read_run(tmp_path, figures)
    assert found[("model_bringup", "typical")] == ([0.0], "failures", "schematic")
    assert found[("model_bringup", "slow")] == ([1.0], "failures", "schematic")
    assert ("model_bringup", "fast") not in found
    # a row that values.csv holds is taken from there alone
    assert found[("offset_3sigma", "slow")] == ([36.4], "mV", "schematic")


def test_a_garbled_figure_in_a_command_log_fails(tmp_path):
    values_file(tmp_path, "values.csv", "offset_3sigma,slow,36.4,mV,schematic\n")
    (tmp_path / "model" / "slow").mkdir(parents=True)
    (tmp_path / "model" / "slow" / "command.log").write_text("bringup_failures = one\n")
    with pytest.raises(ReportError, match="not a number"):
        wire_loads.read_run(tmp_path, {"model_bringup": ("model", "bringup_failures", "failures")})


def test_read_rows_gives_each_row_its_bench_and_figure(tmp_path):
    (tmp_path / "top.toml").write_text('[[spec]]\nname = "a"\nfigure = "model.bringup_failures"\nmax = 0\nunit = "failures"\n')
    limits, figures = wire_loads.read_rows(tmp_path / "top.toml", tmp_path)
    assert figures == {"a": ("model", "bringup_failures", "failures")}
    assert limits == {"a": (None, 0, "", CORNERS)}


def test_a_bench_run_on_its_own_joins_the_base_run(tmp_path):
    config = tmp_path / "top.toml"
    config.write_text('[[spec]]\nname = "step"\nfigure = "delay.step_ps"\nmax = 8\nunit = "ps"\n'
                      '[[spec]]\nname = "edges"\nfigure = "gate.closed_edges"\nmax = 0\nunit = "edges"\n')
    folders = {}
    for name, body in (("base", "step,slow,7.0,ps,schematic\n"), ("gate", "edges,slow,0,edges,schematic\n"),
                       ("doubled", "step,slow,8.5,ps,schematic\nedges,slow,2,edges,schematic\n")):
        folders[name] = tmp_path / name
        folders[name].mkdir()
        values_file(folders[name], "values.csv", body)
    out = tmp_path / "report.rst"
    arguments = [str(folders["base"]), str(folders["doubled"]), "--base-also", str(folders["gate"]),
                 "--config", str(config), "--out", str(out)]
    assert wire_loads.main(arguments) == 0
    text = out.read_text()
    assert f"{folders['base']} and {folders['gate']}" in text
    assert "Of 2 rows and corners, 2 miss at 0.30 fF" in text

    # the same row and corner in two base folders is refused
    values_file(folders["gate"], "values.csv", "edges,slow,0,edges,schematic\nstep,slow,7.1,ps,schematic\n")
    out.unlink()
    assert wire_loads.main(arguments) == 1
    assert not out.exists()
