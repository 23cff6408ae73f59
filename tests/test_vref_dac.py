import re

import pytest

from lodq import vref_dac
from lodq.vref_dac import BenchError

FINISHED = """No. of Data Rows : 50102
bottom_v = 2.548737e-01
top_v = 7.197940e-01
step_mv = 3.976975e+00
reversals = 0.000000e+00
step_full_mv = 3.976975e+00
tap_error_mv = 2.315500e-01
boost_top_v = 7.498173e-01
ripple_mv = 1.951435e-01
rating_pair_v = 7.612000e-01
rating_forward_v = 3.100000e-02
rating_pair_at = 3.000000e+00
rating_forward_at = 1.000000e+00
"""

STALLED = """doAnalyses: TRAN:  Timestep too small; time = 4.90035e-07, timestep = 1.25e-23: trouble with node "clk"
run simulation(s) aborted
No. of Data Rows : 48901
bottom_v = 0.000000e+00
"""


def test_figures_of_a_finished_run():
    values = vref_dac.figures(FINISHED)
    assert values["step_mv"] == pytest.approx(3.976975)
    assert values["bottom_v"] == pytest.approx(0.2548737)
    assert values["reversals"] == 0
    assert len(values) == len(vref_dac.FIGURES)


def test_a_missing_figure_fails():
    with pytest.raises(BenchError, match="ripple_mv"):
        vref_dac.figures(FINISHED.replace("ripple_mv = 1.951435e-01\n", ""))


def test_a_garbled_figure_fails():
    with pytest.raises(BenchError, match="no number"):
        vref_dac.figures(FINISHED.replace("3.976975e+00\nreversals", "3.97x6975e+00\nreversals"))
    with pytest.raises(BenchError, match="nan"):
        vref_dac.figures(FINISHED.replace("tap_error_mv = 2.315500e-01", "tap_error_mv = nan"))


def test_a_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        vref_dac.figures(FINISHED + "top_v = 7.1e-01\n")


def test_verdicts():
    assert vref_dac.verdict(FINISHED) == "ok"
    assert vref_dac.verdict(STALLED) == "stalled"
    assert vref_dac.verdict("Error: unknown subckt: vref_dac\n") == "failed"
    assert vref_dac.verdict("bottom_v = 0.25\n") == "failed"


def test_a_stall_is_run_again_at_a_shorter_step():
    asked = []

    def simulate(step):
        asked.append(step)
        return STALLED if step == "100p" else FINISHED

    step, log = vref_dac.sweep(simulate)
    assert (step, asked) == ("50p", ["100p", "50p"])
    assert log == FINISHED


def test_a_failure_is_not_run_again():
    asked = []

    def simulate(step):
        asked.append(step)
        return "Error: no such vector vref\n"

    with pytest.raises(BenchError, match="failed at a 100p step"):
        vref_dac.sweep(simulate)
    assert asked == ["100p"]


def test_stalls_at_every_step_fail():
    with pytest.raises(BenchError, match="stalled at every step"):
        vref_dac.sweep(lambda step: STALLED)


def test_schedule_visits_every_code_once_one_bit_at_a_time():
    rows = vref_dac.schedule()
    codes = [code for code, _, _ in rows]
    assert codes[:6] == [127, 126, 124, 125, 121, 120]
    assert sorted(codes) == list(range(128))
    for (before, _, end), (after, start, _) in zip(rows, rows[1:]):
        assert bin(before ^ after).count("1") == 1
        assert start == end


def test_schedule_gives_longer_slots_to_higher_bit_flips():
    rows = vref_dac.schedule()
    assert rows[0][1:] == (0.0, vref_dac.SETTLE)
    for (before, _, _), (after, start, end) in zip(rows, rows[1:]):
        bit = (before ^ after).bit_length() - 1
        assert end - start == pytest.approx(vref_dac.SLOT + bit * vref_dac.SLOT_PER_BIT)
    flips = 64 * 0 + 32 * 1 + 16 * 2 + 8 * 3 + 4 * 4 + 2 * 5 + 1 * 6
    assert rows[-1][2] == pytest.approx(vref_dac.SETTLE + 127 * vref_dac.SLOT + flips * vref_dac.SLOT_PER_BIT)


def _level(points, time):
    pairs = list(zip(points[::2], points[1::2]))
    value = pairs[0][1]
    for when, level in pairs:
        if when <= time:
            value = level
    return value


def test_stimulus_holds_each_code_through_its_slot():
    rows = vref_dac.schedule()
    text = " ".join(vref_dac.stimulus(rows)).replace("+ ", "")
    bits = []
    for bit in range(7):
        body = re.search(rf"vc{bit} c{bit}_src 0 pwl\((.*?)\)", text).group(1).split()
        times = [0.0 if word == "0" else float(word[:-1]) * 1e-12 for word in body[::2]]
        levels = [1 if word == "{vdd}" else 0 for word in body[1::2]]
        points = [value for pair in zip(times, levels) for value in pair]
        assert times == sorted(times)
        bits.append(points)
    for code, start, end in rows:
        middle = (start + end) / 2
        assert sum(_level(bits[bit], middle) << bit for bit in range(7)) == code
        assert sum(_level(bits[bit], end - vref_dac.GUARD) << bit for bit in range(7)) == code


def test_control_measures_every_code():
    lines = vref_dac.control(vref_dac.schedule())
    assert sum(line.startswith("let codes[") for line in lines) == 128
    assert lines[0] == f".tran 10p {vref_dac.schedule()[-1][2] * 1e12:.1f}p 0 {{step}}"
    assert lines[-2] == "print " + " ".join(vref_dac.LEVEL_FIGURES)


def test_build_sets_the_step_and_the_includes():
    deck = vref_dac.build("title\nvdd vdd 0 {vdd}\n", "/h/header.spice", "/h/cells.spice", "2.5p")
    assert deck.splitlines()[0].startswith("* vref_dac")
    assert '.include "/h/header.spice"' in deck and '.include "/h/cells.spice"' in deck
    assert ".param step=2.5p" in deck and "title" not in deck
    assert deck.rstrip().endswith(".end")
    with pytest.raises(BenchError, match="circuit only"):
        vref_dac.build("title\n.tran 10p 1n\n", "h", "n", "5p")


def test_the_testbench_builds():
    deck = vref_dac.build(vref_dac.DECK.read_text(), "h", "n", "5p")
    assert deck.count("xdac ") == 1 and deck.count(".control") == 1


NETLIST = """.subckt inner a b vss
nn1 a b vss vss nmos_lvt l=20n nfin=1
np1 a b mid a pmos_lvt l=20n nfin=1
.ends
.subckt outer top in out vss
x1 top in vss inner
+ 
nn2 out in vss vss nmos_lvt l=20n nfin=2
.ends
"""


def test_devices_are_named_as_ngspice_names_them():
    found = vref_dac.devices(NETLIST, {"xdut": ("outer", ["vtop", "code", "vref", "0"])})
    assert found == [("xdut.x1.nn1", "n", {"d": "vtop", "g": "code", "s": "0", "b": "0"}),
                     ("xdut.x1.np1", "p", {"d": "vtop", "g": "code", "s": "xdut.x1.mid", "b": "vtop"}),
                     ("xdut.nn2", "n", {"d": "vref", "g": "code", "s": "0", "b": "0"})]


def test_devices_of_a_wrong_call_fail():
    with pytest.raises(BenchError, match="3 ports, not 4"):
        vref_dac.devices(NETLIST, {"xdut": ("outer", ["vtop", "code", "vref"])})
    with pytest.raises(BenchError, match="no other"):
        vref_dac.devices(NETLIST, {"xdut": ("other", ["a"])})
    with pytest.raises(BenchError, match="calls inner"):
        vref_dac.devices(NETLIST.replace("x1 top in vss inner", "x1 top in inner"), {"xdut": ("outer", ["a", "b", "c", "0"])})


def test_rating_pairs_every_terminal_and_junction_once():
    found = vref_dac.devices(NETLIST, {"xdut": ("outer", ["vtop", "code", "vref", "0"])})
    lines, labels = vref_dac.rating(found)
    assert "xdut.x1.nn1 d-g" in labels and "xdut.x1.np1 s-b" in labels
    assert sum(line.startswith("let worst = vecmax(abs(") for line in lines) == len(set(
        tuple(sorted((nodes[a], nodes[b]))) for _, _, nodes in found for a, b in vref_dac.PAIRS if nodes[a] != nodes[b]))
    assert "let worst = vecmax(v(xdut.x1.mid) - v(vtop))" in lines
    assert "let worst = vecmax(0 - v(vref))" in lines
    assert lines[-1].startswith("print rating_pair_v rating_forward_v")


def test_the_testbench_rates_the_pump_and_the_dac():
    text = (vref_dac.ROOT / "circuits" / "vref_boost.sp").read_text() + (vref_dac.ROOT / "circuits" / "vref_dac.sp").read_text()
    found = vref_dac.devices(text, vref_dac.instances(vref_dac.DECK.read_text()))
    names = {name for name, _, _ in found}
    assert "xboost.xhigh.nprefill" in names and "xboost.xlow.npdump" in names
    assert "xdac.xshift6.npsel" in names and "xdac.xmux.nphigh" in names
    assert len(found) > 300
