import os
import stat
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from lodq import lane, measure, spice
from lodq.lane import Lane, UI, balanced_median, eye_levels, merged_centring, merged_eye, merged_latency
from lodq.lane import parse_pairs
from lodq.lane import compare_stream, error_pct, interleave, read_margins, replay_files, sent_bits, split
from lodq.lane import cell_nodes, hold_sources, operating_deck, placed_halves, shared_latency
from lodq.lane import word_bits, word_latency
from lodq.measure import MeasureError, prbs7
from lodq.spice import SpiceError


class Corner:
    params = {"vdd": 0.7, "vddq": 0.7}
    folder = Path(".")


# deck plan

def test_split_covers_every_compared_bit_exactly_once():
    for decks in (1, 2, 3, 4, 127):
        parts = split(127, decks)
        covered = [bit for first, count in parts for bit in range(first, first + count)]
        assert covered == list(range(127))
        counts = [count for first, count in parts]
        assert max(counts) - min(counts) <= 1
    assert split(127, 2) == [(0, 64), (64, 63)]


def test_split_refuses_impossible_deck_counts():
    for decks in (0, 128, -1, 2.0):
        with pytest.raises(ValueError):
            split(127, decks)


def test_sent_bits_carry_the_periodic_stream_around_the_compared_bits():
    pattern = prbs7(127)
    bits = sent_bits(120, 20, 16, 4)
    assert bits.size == 40
    assert np.array_equal(bits[16:36], np.concatenate((pattern[120:], pattern[:13])))
    assert np.array_equal(bits[:16], pattern[104:120])
    assert np.array_equal(bits[36:], pattern[13:17])

    # the first deck's bits before its compared ones are the end of the period
    assert np.array_equal(sent_bits(0, 10, 5, 0)[:5], pattern[-5:])


def test_write_and_read_plans_cover_the_compared_bits_once():
    for decks in ({"write": 1, "read": 1}, {"write": 2, "read": 3}, {"write": 3, "read": 2}, {"write": 4, "read": 4}):
        plan = Lane(Corner(), decks)
        plan.first_txclk = 0.93e-9
        writes, reads = plan.write_plan(), plan.read_plan(11, 17)
        for plans in (writes, reads):
            covered = sorted(bit for item in plans for bit in range(item["first"], item["first"] + item["count"]))
            assert covered == list(range(127))
        assert [item["held"] for item in writes] == [False] * (len(writes) - 1) + [True]
        assert all(len(item["bits"]) % 4 == 0 and item["before"] >= lane.PREAMBLE for item in writes)
        for item in writes + reads:
            assert np.array_equal(item["bits"][item["before"]:item["before"] + item["count"]],
                                  prbs7(127)[item["first"]:item["first"] + item["count"]])

        for item in reads:
            assert item["stop"] == pytest.approx(item["start"] + len(item["bits"]) * UI)

            # every read deck starts at an even position of the stream, with at least its lead before the compared bits
            assert (item["first"] - item["before"]) % 2 == 0 and item["before"] in (11, 12)
            assert len(item["bits"]) == item["before"] + item["count"] + 17

        # the held deck ends on the nine bits that the first lane sent before DQ went high
        assert np.array_equal(writes[-1]["bits"][-9:], prbs7(127)[:9])

    # two write decks of about equal length, the held one with fewer compared bits
    plan = Lane(Corner(), {"write": 2, "read": 2})
    plan.first_txclk = 0.93e-9
    writes = plan.write_plan()
    assert [item["count"] for item in writes] == [80, 47]
    assert abs(writes[0]["stop"] - writes[1]["stop"]) < 4 * UI
    plan.decks["write"] = 6
    assert [item["count"] for item in plan.write_plan()] == [21, 21, 22, 21, 21, 21]


def test_parse_pairs_reads_names_and_numbers():
    assert parse_pairs("pu=10, pd=24,vref=57", ("pu", "pd", "vref", "dly"), "--codes") == {"pu": 10, "pd": 24, "vref": 57}
    assert parse_pairs("", ("top",), "--levels") == {}
    assert parse_pairs("top=0.75", ("top", "reservoir"), "--levels") == {"top": 0.75}


@pytest.mark.parametrize("text", ["top", "top=", "top=abc", "top=0.7,top=0.8", "bottom=0.3", "top=nan", "top=0.7;reservoir=0.76"])
def test_parse_pairs_refuses_garbled_input(text):
    with pytest.raises(ValueError):
        parse_pairs(text, ("top", "reservoir", "vref"), "--levels")


def test_main_refuses_garbled_options():
    for argv in (["--levels", "top=0.75"], ["--codes", "pu=1.5"], ["--decks", "write=0"], ["--decks", "write=200"],
                 ["--codes", "pu=-1"], ["--codes", "pu=10,pd=9,vref=57,dly=50"],
                 ["--codes", "pu=10,pd=9,vref=57,dly=50,parity=2"], ["--params", "/no/such/file"]):
        with pytest.raises(SystemExit):
            lane.main(argv)


# merging

def nrz(bits, levels=(0.25, 0.65), edge=40e-12, delay=300e-12, start=0.0):
    """A waveform with linear edges carrying bits launched every UI from start, seen delay later."""
    times, values = [start], [levels[bits[0]]]
    for index in range(1, len(bits)):
        at = start + delay + index * UI - edge / 2
        times += [at, at + edge]
        values += [levels[bits[index - 1]], levels[bits[index]]]
    times.append(start + delay + (len(bits) + 20) * UI)
    values.append(levels[bits[-1]])
    return np.array(times), np.array(values)


def test_merged_eye_of_one_part_is_measure_eye():
    bits = prbs7(127)
    time, value = nrz(bits)
    launch = np.arange(127) * UI
    delays = np.arange(0, 1e-9 + 0.5e-12, 1e-12)
    found = merged_eye(delays, [eye_levels(time, value, launch, bits, delays)], 0.35)
    expected = measure.eye(time, value, launch, bits, 0.35, (0, 1e-9))
    assert found == pytest.approx(expected)

    # 0.4 V between edges 40 ps long: at a quarter of the swing, rising edges cross 10 ps in and falling ones
    # 30 ps in, which leaves the unit interval less 20 ps open (104 steps of 1 ps)
    assert found["height"] == pytest.approx(0.4)
    assert found["width"] == pytest.approx(104 / 125)
    assert 320e-12 <= found["delay"] <= 405e-12


def test_merged_eye_of_two_parts_is_the_eye_of_the_whole_in_either_order():
    bits = prbs7(127)
    delays = np.arange(0, 1e-9 + 0.5e-12, 1e-12)

    # the second half swings less, so the merged height is set by it alone
    first = nrz(bits[:64], levels=(0.25, 0.65))
    second = nrz(bits[64:], levels=(0.30, 0.62))
    parts = [eye_levels(*first, np.arange(64) * UI, bits[:64], delays),
             eye_levels(*second, np.arange(63) * UI, bits[64:], delays)]
    forward = merged_eye(delays, parts, 0.45)
    backward = merged_eye(delays, parts[::-1], 0.45)
    assert forward == backward
    assert forward["height"] == pytest.approx(0.32)
    alone = merged_eye(delays, parts[:1], 0.45)
    assert alone["height"] == pytest.approx(0.40)


def test_merged_eye_refuses_bad_parts():
    bits = prbs7(127)
    delays = np.arange(0, 1e-9 + 0.5e-12, 1e-12)
    good = eye_levels(*nrz(bits), np.arange(127) * UI, bits, delays)
    with pytest.raises(MeasureError):
        merged_eye(delays, [], 0.45)
    with pytest.raises(MeasureError):
        merged_eye(delays, [good, (good[0][:-1], good[1][:-1])], 0.45)
    with pytest.raises(MeasureError):
        merged_eye(delays, [(good[0] * np.nan, good[1])], 0.45)

    # an eye whose best opening sits at the end of the search is not trusted
    short = np.arange(0, 300e-12, 1e-12)
    with pytest.raises(MeasureError):
        merged_eye(short, [eye_levels(*nrz(bits), np.arange(127) * UI, bits, short)], 0.45)

    # a waveform that ends before the last sample fails rather than reads past its end
    time, value = nrz(bits)
    with pytest.raises(MeasureError):
        eye_levels(time[:-1], value[:-1], np.arange(127) * UI, bits, delays)
    with pytest.raises(MeasureError):
        eye_levels(time, value, np.arange(127) * UI, np.ones(127, dtype=int), delays)


def test_merged_centring_of_known_offsets():
    data = np.arange(0, 40) * UI
    late = (np.arange(1, 30) + 0.5) * UI + 10e-12
    early = (np.arange(1, 30) + 0.5) * UI - 4e-12
    assert merged_centring([(late, data)]) == pytest.approx(10e-12)
    assert merged_centring([(early, data)]) == pytest.approx(-4e-12)
    both = merged_centring([(late, data), (early, data)])
    assert both == pytest.approx(3e-12, abs=0.05e-12)
    assert merged_centring([(early, data), (late, data)]) == pytest.approx(both)


def test_merged_centring_keeps_each_run_to_its_own_data():
    # the second run's clock starts before its data, at times that overlap the first run's data
    first = ((np.arange(1, 20) + 0.5) * UI, np.arange(0, 20) * UI)
    second = ((np.arange(0, 20) + 0.5) * UI + 30e-12, np.arange(3, 23) * UI + 37e-12)
    found = merged_centring([first, second])
    offsets = [0.0] * 19 + [-7e-12] * 17
    assert found == pytest.approx(np.mean(offsets), abs=0.05e-12)


def test_merged_centring_refuses_empty_runs():
    with pytest.raises(MeasureError):
        merged_centring([])
    with pytest.raises(MeasureError):
        merged_centring([(np.array([1e-9]), np.array([]))])
    with pytest.raises(MeasureError):
        merged_centring([(np.array([]), np.arange(5) * UI)])


def test_balanced_median_sits_between_rising_and_falling_delays():
    rises = [27e-12] * 5
    falls = [25e-12] * 4
    assert balanced_median(rises, falls) == pytest.approx(26e-12)
    assert balanced_median(falls, rises) == pytest.approx(26e-12)
    with pytest.raises(MeasureError):
        balanced_median([27e-12] * 3, [25e-12] * 9)
    with pytest.raises(MeasureError):
        balanced_median([], [25e-12] * 9)


def test_merged_latency_needs_agreement():
    assert merged_latency([10.4, 10.45], "write") == pytest.approx(10.425)
    with pytest.raises(MeasureError):
        merged_latency([10.4, 11.4], "write")
    with pytest.raises(MeasureError):
        merged_latency([11.4, 10.4], "read")
    with pytest.raises(MeasureError):
        merged_latency([], "read")


def test_merged_energy_adds_windows_and_charges_an_eighth_of_the_strobe():
    corner = Lane(Corner())
    names = ["vdd", "vddq", "vdds"]

    # 1 pC a bit from vdd at 0.7 V is 0.7 pJ, and 8 pC from the strobe supply add another 0.7 pJ
    first = ({"vdd": 64e-12, "vddq": 0.0, "vdds": 512e-12}, 64, 64 * UI)
    second = ({"vdd": 63e-12, "vddq": 63e-12, "vdds": 504e-12}, 63, 63 * UI)
    energy = corner.merged_energy([first, second], names, "test")
    assert energy == pytest.approx((127 * 0.7 + 63 * 0.7 + 127 * 0.7) / 127)
    assert corner.merged_energy([second, first], names) == pytest.approx(energy)
    assert corner.figures["test_p_vdd_mw"] == pytest.approx(0.7 * 1e-12 / UI * 1e3)
    with pytest.raises(MeasureError):
        corner.merged_energy([], names)
    with pytest.raises(KeyError):
        corner.merged_energy([({"vdd": 1e-12}, 1, UI)], names)


def test_merged_energy_prints_each_supply_at_its_share():
    corner = Lane(Corner())
    names = ["vdd", "vddq", "vdds", "vddqs"]

    # 2 pC a bit from vddq is 1.4 pJ, and 8 pC from vddqs is 5.6 pJ, charged at an eighth
    parts = [({"vdd": 127e-12, "vddq": 254e-12, "vdds": 0.0, "vddqs": 1016e-12}, 127, 127 * UI)]
    energy = corner.merged_energy(parts, names, "read")
    assert corner.figures["read_energy_vdd_pj"] == pytest.approx(0.7)
    assert corner.figures["read_energy_vddq_pj"] == pytest.approx(1.4)
    assert corner.figures["read_energy_vdds_pj"] == pytest.approx(0.0)
    assert corner.figures["read_energy_vddqs_pj"] == pytest.approx(0.7)
    assert energy == pytest.approx(sum(corner.figures[f"read_energy_{name}_pj"] for name in names))
    assert not any(name.startswith("write_") for name in corner.figures)
    corner.merged_energy(parts, names)
    assert len(corner.figures) == 8


def test_merge_writes_needs_exactly_one_held_deck():
    part = {"errors": 0, "bits": 127, "latency": 10.4, "dram": ((np.arange(1, 9) + 0.5) * UI, np.arange(10) * UI),
            "pad": ((np.arange(1, 9) + 0.5) * UI, np.arange(10) * UI),
            "energy": ({name: 1e-12 for name in lane.WRITE_SUPPLIES}, 127, 127 * UI)}
    with pytest.raises(MeasureError):
        Lane(Corner()).merge_writes([part])
    held = dict(part, held={"dq_high_energy_pj": 0.1, "dq_high_dram_dq_pj": 0.0, "dq_high_termination_ratio": 1.0})
    with pytest.raises(MeasureError):
        Lane(Corner()).merge_writes([held, held])
    corner = Lane(Corner())
    corner.merge_writes([dict(part, bits=64, errors=1), dict(held, bits=63, errors=2)])
    assert corner.figures["write_errors"] == 3
    assert corner.figures["write_bits"] == 127
    assert corner.figures["write_skew_dram_ps"] == pytest.approx(0.0, abs=1e-6)


def test_with_idle_adds_the_idle_deck_over_the_same_window():
    corner = Lane(Corner())
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])

    # a deck draws 1 mA from vdd, its idle deck 0.1 mA from vdd and 0.2 mA from vdds, which the deck lacks
    data = {"time": time, "i(vvdd)": np.full(4, -1e-3)}
    corner.idle = {"write": {"time": time, "i(vvdd)": np.full(4, -1e-4), "i(vvdds)": np.full(4, -2e-4)}}
    drawn, idle = corner.with_idle("write", data, 1e-9, 2e-9, ["vdd", "vdds"])
    assert drawn == pytest.approx({"vdd": 1.1e-12, "vdds": 0.2e-12})
    assert idle == pytest.approx({"vdd": 0.1e-12, "vdds": 0.2e-12})
    with pytest.raises(MeasureError):
        corner.with_idle("write", data, 1e-9, 4e-9, ["vdd"])


def slice_text(extra=""):
    return (lane.ROOT / lane.SLICE).read_text().replace(".ends lodq_slice", extra + ".ends lodq_slice")


def levels_text():
    return "\n".join((lane.ROOT / path).read_text() for path in lane.LEVELS)


def part_cells(lines):
    return sorted(line.split()[-1] for line in lines[1:-1])


def test_direction_parts_split_the_slice_between_deck_and_idle_deck():
    for direction in ("write", "read"):
        deck, used = lane.slice_part(slice_text(), levels_text(), direction)
        idle, idle_used = lane.slice_part(slice_text(), levels_text(), direction, idle=True)
        everything = sorted(item[2] for item in lane.instance_lines(slice_text(), "lodq_slice")[1])
        assert not set(part_cells(deck)) & set(lane.DIRECTIONS[direction]["leave"])
        assert set(part_cells(idle)) - {"pod_predrv"} == set(lane.DIRECTIONS[direction]["leave"])
        assert sorted(part_cells(deck) + [cell for cell in part_cells(idle) if cell != "pod_predrv"]) == everything
        assert {"dq", "dqs_t", "dqs_c"} <= used and not {"dq", "dqs_t", "dqs_c"} & idle_used

    # the write decks keep the receivers' inputs on the pads, the read decks every driver and termination
    write = lane.slice_part(slice_text(), levels_text(), "write")[0]
    assert "xrx dq vss rx_en rx_p rx_n vdd vss rx_amp" in write
    assert "xdqs_rx dqs_t dqs_c rx_en dqs_in vdds vss dqs_rx" in write
    read = lane.slice_part(slice_text(), levels_text(), "read")[0]
    assert part_cells(read).count("pod_drv") == 3 and part_cells(read).count("pod_odt") == 3
    assert any(line.startswith("xdrv_dqst vss wr_en drv48 ") for line in read)

    # the read idle deck loads each serialiser with its own predriver, on that driver's supply
    idle = lane.slice_part(slice_text(), levels_text(), "read", idle=True)[0]
    assert "xpre_drv_dqst ser_dqst wr_en drv48 xdrv_dqst_pu_a xdrv_dqst_pu_b xdrv_dqst_pd_a xdrv_dqst_pd_b " \
           "vddqs vss pod_predrv" in idle


def test_direction_parts_refuse_a_slice_with_an_unlisted_net():
    spare = "xspare ser_dq vref strobe spare_p spare_n vdd vss slicer\n"
    lane.slice_part(slice_text(), levels_text(), "read")
    with pytest.raises(SpiceError, match="ser_dq"):
        lane.slice_part(slice_text(spare), levels_text(), "write")
    with pytest.raises(SpiceError, match="holds no"):
        lane.slice_part(slice_text().replace("ser4", "ser8"), levels_text(), "read")
    with pytest.raises(SpiceError, match="vbad"):
        lane.slice_part(slice_text("vbad vref 0 dc 0\n"), levels_text(), "write")


# running decks side by side

FAKE = """\
    #!{python}
    import os, re, sys, time
    deck = open(sys.argv[-1]).read()
    log = os.environ["FAKE_LOG"]
    with open(log, "a") as handle:
        handle.write(f"start {{time.time()}}\\n")
    time.sleep(float(re.search(r"sleep (\\S+)", deck)[1]))
    with open(log, "a") as handle:
        handle.write(f"end {{time.time()}}\\n")
    if "fail" in deck:
        print("Error: the fake run was told to fail")
        sys.exit(0)
    if "klustop" in deck and ".option klu" in deck.split("\\n"):
        print('doAnalyses: TRAN:  Timestep too small; time = 5.1e-10, timestep = 3.125e-24: trouble with node "a"')
        print("lodq_run_finished")
        sys.exit(0)
    name, vector = re.search(r"wrdata (\\S+) (\\S+)", deck).groups()
    with open(name, "w") as handle:
        handle.write(f"time {{vector}}\\n0 1\\n1 2\\n")
    print("Transient timepoints = 2")
    print("Transient iterations = 5")
    print("lodq_run_finished")
"""


class Folder:
    def __init__(self, path):
        self.folder = path

    def cells(self):
        return "* no cells\n"

    header = "header.spice"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(textwrap.dedent(FAKE.format(python=sys.executable)))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOG", str(tmp_path / "runs.log"))
    work = tmp_path / "work"
    work.mkdir()
    return Folder(work), tmp_path / "runs.log"


def most_at_once(log):
    running = most = 0
    for line in sorted(log.read_text().split("\n")[:-1], key=lambda line: float(line.split()[1])):
        running += 1 if line.startswith("start") else -1
        most = max(most, running)
    return most


def test_run_many_keeps_to_its_limit_and_its_order(fake_ngspice):
    environment, log = fake_ngspice
    jobs = [(f"deck{index}", f"* sleep {0.6 - 0.1 * index}", [f"v(n{index})"]) for index in range(5)]
    usage = {}
    results = spice.run_many(environment, jobs, limit=2, usage=usage)
    assert [list(result) for result in results] == [["time", f"v(n{index})"] for index in range(5)]
    assert most_at_once(log) == 2
    assert set(usage) == {f"deck{index}" for index in range(5)}
    assert all(item["wall"] > 0.05 and item["cpu"] >= 0 and item["iterations"] == 5 for item in usage.values())


def test_run_many_takes_its_limit_from_the_environment(fake_ngspice, monkeypatch):
    environment, log = fake_ngspice
    monkeypatch.setenv("LODQ_JOBS", "1")
    spice.run_many(environment, [(f"deck{index}", "* sleep 0.2", ["v(a)"]) for index in range(3)])
    assert most_at_once(log) == 1
    for text in ("0", "two", "-3", ""):
        monkeypatch.setenv("LODQ_JOBS", text)
        with pytest.raises(SpiceError):
            spice.run_many(environment, [("deck", "* sleep 0.1", ["v(a)"])])


def test_run_many_fails_on_a_failed_run_and_stops_the_others(fake_ngspice):
    environment, log = fake_ngspice
    jobs = [("good", "* sleep 3", ["v(a)"]), ("bad", "* sleep 0.1 fail", ["v(a)"]), ("late", "* sleep 0.1", ["v(a)"])]
    with pytest.raises(SpiceError, match="bad"):
        spice.run_many(environment, jobs, limit=2)
    ends = [line for line in log.read_text().split("\n") if line.startswith("end")]
    assert len(ends) == 1
    with pytest.raises(SpiceError):
        spice.run_many(environment, [("same", "* sleep 0.1", ["v(a)"]), ("same", "* sleep 0.1", ["v(a)"])])


def test_sources_without_breakpoints_replay_the_same_corners():
    plain = spice.bit_source("d", "d", [0, 1, 1, 0], 1e-9, UI, 0, 0.7, 20e-12)
    replay = spice.bit_source("d", "d", [0, 1, 1, 0], 1e-9, UI, 0, 0.7, 20e-12, breakpoints=False)
    assert plain[0] == "vd d_source 0 pwl(0 0 1.125e-09 0 1.145e-09 0.7 1.375e-09 0.7 1.395e-09 0)"
    assert replay[0] == ("bd d_source 0 v=pwl(time, 0, 0, 1.125e-09, 0, 1.145e-09, 0.7, 1.375e-09, 0.7, 1.395e-09, 0, "
                         "1, 0)")
    assert plain[1] == replay[1] == "rd d_source d 200"

    clock = spice.clock_source("ck", "ck", 0, 0.7, 100e-12, 20e-12, 250e-12, 400e-12, breakpoints=False)
    assert clock[0] == ("bck ck_source 0 v=pwl(time, 0, 0, 9e-11, 0, 1.1e-10, 0.7, 2.15e-10, 0.7, 2.35e-10, 0, "
                        "3.4e-10, 0, 3.6e-10, 0.7, 4.65e-10, 0.7, 4.85e-10, 0, 1, 0)")
    pulse = spice.clock_source("ck", "ck", 0, 0.7, 100e-12, 20e-12, 250e-12, 400e-12)
    assert pulse[0] == "vck ck_source 0 pulse(0 0.7 9e-11 2e-11 2e-11 1.05e-10 2.5e-10)"


# the read stream at the logic's word parity

def decided(sent, parity, first=3, offset=40e-12):
    """Each slicer's (edge times, decisions) when the odd slicer takes the even positions at parity 1."""
    even, odd = ([], []), ([], [])
    for position in range(first, len(sent)):
        side = odd if (position % 2 == 0) == (parity == 1) else even
        side[0].append(position * UI + offset)
        side[1].append(int(sent[position]))
    return even, odd


@pytest.mark.parametrize("parity", [0, 1])
def test_stream_at_the_right_parity_has_no_errors_and_the_wrong_one_half(parity):
    sent = sent_bits(0, 127, 12, 17)
    times, bits, odd = interleave(*decided(sent, parity))
    assert not odd[0] and np.all(odd[1:] != odd[:-1])
    assert np.all(np.diff(times) > 0)
    lag, errors = compare_stream(bits, odd, sent, 12, 127, parity)
    assert errors == 0

    # one position off is a shifted PRBS7, which differs from the sent bits in 64 of the 127
    lag, errors = compare_stream(bits, odd, sent, 12, 127, 1 - parity)
    assert 56 <= errors <= 70


def test_stream_of_a_split_deck_keeps_the_parity():
    # a deck whose compared bits start at position 64 sends from an even position, so the parity holds
    for lead in (11, 12):
        plan = Lane(Corner(), {"write": 2, "read": 2})
        second = plan.read_plan(lead, 17)[1]
        even, odd = decided(second["bits"], 1)
        times, bits, flags = interleave(even, odd)
        assert compare_stream(bits, flags, second["bits"], second["before"], second["count"], 1)[1] == 0
        assert compare_stream(bits, flags, second["bits"], second["before"], second["count"], 0)[1] > 20


def test_interleave_refuses_slicers_out_of_step():
    even = ([1e-9, 1.25e-9, 1.3e-9], [1, 0, 1])
    odd = ([1.125e-9, 1.375e-9], [0, 1])
    with pytest.raises(MeasureError, match="follow each other"):
        interleave(even, odd)
    with pytest.raises(MeasureError):
        interleave(([1e-9], [1, 0]), odd)
    with pytest.raises(MeasureError):
        interleave(([], []), ([], []))

    # a first odd decision is dropped, so the stream starts with an even one
    times, bits, flags = interleave(([1e-9, 1.25e-9], [1, 0]), ([0.875e-9, 1.125e-9], [0, 1]))
    assert list(bits) == [1, 1, 0] and list(flags) == [False, True, False]
    with pytest.raises(MeasureError):
        compare_stream(bits, ~flags, bits, 0, 2, 1)
    with pytest.raises(MeasureError):
        compare_stream(bits, flags, bits, 0, 2, 2)


def test_des4_words_found_on_their_slicer_edges():
    edges = np.arange(40) * 2 * UI
    decisions = prbs7(40)

    # a word read after edge k holds the decisions of edges k - 6 to k - 3
    words = [(edges[k] + UI / 2, list(decisions[k - 6:k - 2])) for k in range(8, 40, 4)]
    latency, wrong, compared = word_latency(words, edges, decisions)
    assert (latency, wrong) == (7, 0) and compared == 32
    times, bits = word_bits(words, edges, latency)
    assert np.array_equal(bits, decisions[np.searchsorted(edges, times)])
    assert np.array_equal(times, edges[2:34])

    # a bit flipped inside des4 stays a mismatch at the best latency
    words[3][1][2] ^= 1
    assert word_latency(words, edges, decisions)[:2] == (7, 1)
    with pytest.raises(MeasureError):
        word_latency(words[:2], edges, decisions)


def framed(sent, parity, even_latency, odd_latency):
    """Slicer edges, decisions and des4 words of a read at a parity, each half framed at its own latency.

    Both halves are sampled on the same edges, half a unit interval after every fourth even edge.
    """
    halves = decided(sent, parity)
    samples = np.asarray(halves[0][0])[3::4] + UI / 2
    found = []
    for (edges, bits), latency in zip(halves, (even_latency, odd_latency)):
        edges, bits = np.asarray(edges), np.asarray(bits)
        words = []
        for sampled in samples:
            first = int(np.searchsorted(edges, sampled, side="right")) - latency
            words.append((sampled, [int(bits[max(first + entry, 0)]) for entry in range(4)]))
        found.append((edges, bits, words))
    return found


@pytest.mark.parametrize("parity", [0, 1])
def test_des4_halves_at_one_word_latency_carry_the_stream(parity):
    sent = sent_bits(0, 127, 12, 17)
    even, odd = framed(sent, parity, 9, 9)
    latency, fits, streams = placed_halves(even, odd)
    assert latency == 9 and fits["even"][:2] == (9, 0) and fits["odd"][:2] == (9, 0)
    times, bits, flags = interleave(*streams)
    assert compare_stream(bits, flags, sent, 12, 127, parity)[1] == 0


@pytest.mark.parametrize("late", ["odd", "even"])
def test_des4_half_framed_one_word_late_fails(late):
    sent = sent_bits(0, 127, 12, 17)
    even, odd = framed(sent, 0, 13 if late == "even" else 9, 13 if late == "odd" else 9)

    # each half alone still repeats its own slicer's decisions without a mismatch
    fits = [word_latency(words, edges, bits)[:2] for edges, bits, words in (even, odd)]
    assert fits == ([(13, 0), (9, 0)] if late == "even" else [(9, 0), (13, 0)])

    with pytest.raises(MeasureError, match="disagree"):
        placed_halves(even, odd)


def test_shared_latency_needs_every_deck_to_agree():
    assert shared_latency({"read0 even": (9, 0, 40), "read0 odd": (9, 2, 40), "read1 even": (9, 0, 36)}) == 9
    for fits in ({"read0 even": (9, 0, 40), "read1 even": (10, 0, 40)},
                 {"read0 even": (10, 0, 40), "read1 even": (9, 0, 40)}):
        with pytest.raises(MeasureError, match="read0 even"):
            shared_latency(fits)
    with pytest.raises(MeasureError):
        shared_latency({})


def test_read_margins_follow_the_insertion_delay():
    values = {"dqs_rx_delay_ps": 27.5, "dly_ps": np.linspace(400, 2600, 128)}
    # 27.5 + 400 ps is 3.4 UI: the bits before take the least of 10, the tail 4 + 12
    assert read_margins(values, 0) == (10, 16)
    # 27.5 + 1006.3 ps is 8.27 UI: 9 + 4 before, 9 + 12 after
    assert read_margins(values, 35) == (13, 21)
    # 27.5 + 2600 ps is 21.02 UI: 22 + 4 before, 22 + 12 after
    assert read_margins(values, 127) == (26, 34)


def test_error_pct():
    assert error_pct(240.0, 200.0) == pytest.approx(20.0)
    assert error_pct(160.0, 200.0) == pytest.approx(20.0)
    assert error_pct(36.0, 40.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        error_pct(10.0, 0.0)
    with pytest.raises(MeasureError):
        error_pct(10.0, float("nan"))


def test_replay_files_known_and_garbled(tmp_path):
    wave, edges = tmp_path / "wave.txt", tmp_path / "edges.txt"
    wave.write_text("# time_ps pad_v rx_v\n1000.0 0.5 -0.1\n1001.0 0.51 -0.09\n")
    edges.write_text("# time_ps slicer decision\n1500.000 even 1\n1625.000 odd 0\n")
    found_wave, found_edges = replay_files(wave, edges)
    assert found_wave.shape == (2, 3) and found_edges.tolist() == [[1500.0, 0.0, 1.0], [1625.0, 1.0, 0.0]]
    for text in ("1500.000 even\n1625.000 odd 0\n", "1500.000 middle 1\n1625.000 odd 0\n",
                 "1500.000 even 1\n1625.000 odd nan\n", "1500.000 even 1\n"):
        edges.write_text(text)
        with pytest.raises(MeasureError):
            replay_files(wave, edges)
    edges.unlink()
    with pytest.raises(MeasureError):
        replay_files(wave, edges)


def test_pump_levels_from_the_parameters():
    values = {"vref_top_v": 0.75, "vref_pump_v": 0.76, "vref_ratio": np.linspace(0.3, 0.9, 128)}
    levels = lane.pump_levels(values, 127)
    assert levels == {"top": 0.75, "reservoir": 0.76, "vref": pytest.approx(0.675)}


# the lane's own process slots

def test_processes_keep_to_their_slots_and_order(fake_ngspice):
    environment, log = fake_ngspice
    processes = lane.Processes(3)
    folder = environment.folder
    for index, sleep in enumerate((0.6, 0.4, 0.3, 0.2, 0.2)):
        (folder / f"deck{index}.sp").write_text(f"* sleep {sleep}\nwrdata deck{index}.data v(a)\n")
        processes.add(f"deck{index}", ["ngspice", "-b", f"deck{index}.sp"], folder, folder / f"deck{index}.log")
    assert processes.wait([f"deck{index}" for index in range(5)]) == {f"deck{index}": 0 for index in range(5)}
    assert most_at_once(log) == 3
    assert all(processes.usage[f"deck{index}"]["wall"] > 0.1 for index in range(5))

    # a run that takes two slots of two leaves none for the next until it ends
    log.unlink()
    processes = lane.Processes(2)
    for index, slots in ((5, 2), (6, 1)):
        (folder / f"deck{index}.sp").write_text(f"* sleep 0.3\nwrdata deck{index}.data v(a)\n")
        processes.add(f"deck{index}", ["ngspice", "-b", f"deck{index}.sp"], folder, folder / f"deck{index}.log", slots)
    processes.wait(["deck5", "deck6"])
    assert most_at_once(log) == 1
    with pytest.raises(SpiceError):
        processes.add("deck5", ["true"], folder, folder / "again.log")
    with pytest.raises(SpiceError):
        processes.add("wide", ["true"], folder, folder / "wide.log", 3)
    with pytest.raises(SpiceError):
        processes.wait(["never_added"])


def test_processes_report_a_failed_run_and_stop_the_rest(fake_ngspice):
    environment, log = fake_ngspice
    processes = lane.Processes(2)
    folder = environment.folder
    for name, text in (("bad", "* sleep 0.1 fail"), ("slow", "* sleep 5")):
        (folder / f"{name}.sp").write_text(text + f"\nwrdata {name}.data v(a)\n")
        processes.add(name, ["ngspice", "-b", f"{name}.sp"], folder, folder / f"{name}.log")
    processes.wait(["bad"])
    assert "told to fail" in (folder / "bad.log").read_text()
    processes.stop()
    assert not processes.running
    assert len([line for line in log.read_text().split("\n") if line.startswith("end")]) == 1


def test_counted_samples_drop_words_after_the_last_kept_edge():
    even = np.arange(10) * 250e-12
    odd = even[:-2] + 125e-12
    samples = np.array([1.0e-9, 2.0e-9, 2.1e-9, 2.3e-9])
    assert list(lane.counted_samples(samples, (even, odd))) == [1.0e-9]
    assert list(lane.counted_samples(samples, (odd, even))) == [1.0e-9]
    assert list(lane.counted_samples(samples, (even, even))) == [1.0e-9, 2.0e-9, 2.1e-9]


def test_counted_samples_keep_the_placement_of_the_last_word():
    # the last edge of the run shows no decision, so a word sampled after it would land one edge early
    edges = np.arange(1, 21) * 250e-12
    bits = np.arange(20) % 3 == 0
    samples = edges[3::4] + 100e-12
    words = [(at, [int(bits[index - 7 + entry]) for entry in range(4)])
             for at, index in zip(samples, range(4, 21, 4)) if index - 7 >= 0]
    kept = edges[:-1]
    placed = lane.word_bits(words, kept, 7)
    assert np.count_nonzero(np.diff(placed[0]) == 0) > 0
    counted = [(at, entries) for at, entries in words if at in lane.counted_samples([at for at, _ in words], [kept])]
    times, values = lane.word_bits(counted, kept, 7)
    assert np.all(np.diff(times) > 0)
    assert list(values) == [int(bits[int(round(at / 250e-12)) - 1]) for at in times]


@pytest.mark.parametrize("edges", [(), (np.array([]), np.arange(3.0)), (np.array([1.0, np.nan]),)])
def test_counted_samples_refuse_missing_edges(edges):
    with pytest.raises(measure.MeasureError):
        lane.counted_samples([1.0], edges)


NETLIST = """
.subckt inner a b out top vss
na out a top vss nmos_lvt l=20n nfin=1
rmid a mid {250*rscale}
cmid mid vss 1f
.ends inner
.subckt outer top c0 vref vdd vss params: k=1
rbottom t0 vss 1k
x1 t0 t1 vref top vss inner
+ k=2
rtop t1 top 1k
.ends outer
"""


def test_cell_nodes_names_inner_nodes_once_and_no_port():
    nodes = cell_nodes(NETLIST, "outer", "xdac")
    assert nodes == ["xdac.t0", "xdac.x1.mid", "xdac.t1"]
    # a port of the called cell is the caller's node, not a node of its own
    assert "xdac.x1.a" not in nodes and "xdac.vref" not in nodes


def test_cell_nodes_fails_on_a_missing_or_short_cell():
    with pytest.raises(SpiceError):
        cell_nodes(NETLIST, "vref_dac", "xdac")
    with pytest.raises(SpiceError):
        cell_nodes(NETLIST.replace("x1 t0 t1 vref top vss inner", "x1 t0 t1 vref inner"), "outer", "xdac")


def test_hold_sources_pull_to_the_level_and_let_go():
    line, = hold_sources({"xslice.xdac.t0": 0.25}, release=300e-12, conductance=1e-3)
    name, node, ground, expression = line.split(" ", 3)
    assert (node, ground) == ("xslice.xdac.t0", "0")
    # the current leaves the node when it sits above its level, with 1 mS at the start and none after release
    function = expression[2:].replace("v(xslice.xdac.t0)", "volts").replace("max(", "max_(").replace("1-time/", "1-t/")
    current = lambda volts, t: eval(function, {"max_": max, "volts": volts, "t": t, "p": 1})
    assert current(0.35, 0.0) == pytest.approx(1e-4)
    assert current(0.15, 0.0) == pytest.approx(-1e-4)
    assert current(0.35, 150e-12) == pytest.approx(0.5e-4)
    assert current(0.35, 300e-12) == 0 and current(0.35, 1e-9) == 0


def test_operating_deck_sets_the_code_bits_lowest_first():
    body, save = operating_deck(["xdac.t0"], 0b1000001, 0.7, 0.7)
    assert "vc0 c0 0 dc 0.7" in body and "vc6 c6 0 dc 0.7" in body and "vc1 c1 0 dc 0" in body
    assert save == ["v(vref)", "v(xdac.t0)"]


def test_a_deck_that_klu_stops_runs_again_without_klu(fake_ngspice):
    environment, log = fake_ngspice
    folder = environment.folder
    runner = type("Runner", (), {})()
    runner.folder, runner.processes, runner.figures, runner.decks_run = folder, lane.Processes(2), {}, {}
    for name, text in (("stopped", "* sleep 0.1 klustop"), ("clean", "* sleep 0.1")):
        deck, data, deck_log = spice.write_deck(environment, name, text, ["v(a)"])
        runner.processes.add(name, ["ngspice", "-b", deck.name], folder, deck_log)
        runner.decks_run[name] = (data, deck_log, ["v(a)"])
    runner.sparse = []
    runner.processes.wait(["stopped", "clean"], watch=lambda: Lane.rerun_stopped(runner, ["stopped", "clean"]))
    Lane.stopped_figures(runner)
    assert runner.figures["sparse_reruns"] == 1 and runner.sparse == ["stopped"]
    assert ".option klu" in (folder / "stopped_klu.sp").read_text().split("\n")
    assert ".option klu" not in (folder / "stopped.sp").read_text().split("\n")
    assert ".option klu" in (folder / "clean.sp").read_text().split("\n")
    assert "Timestep too small" in (folder / "stopped_klu.log").read_text()
    assert "stopped_klu" in runner.processes.usage and not (folder / "clean_klu.sp").exists()
    assert list(Lane.spice_result(runner, "stopped")) == ["time", "v(a)"]

    # a deck that stops on the sparse solver too is not run a third time, and fails
    (folder / "stopped.sp").write_text("* sleep 0.1 klustop\n.option klu\nwrdata stopped.data v(a)\n")
    runner.processes.retry("stopped", "stopped_first")
    runner.processes.add("stopped", ["ngspice", "-b", "stopped.sp"], folder, folder / "stopped.log")
    runner.processes.wait(["stopped"])
    (folder / "stopped.sp").write_text("* sleep 0.1 klustop\nwrdata stopped.data v(a)\n")
    (folder / "stopped.log").write_text("Timestep too small\n")
    runner.sparse = []
    Lane.rerun_stopped(runner, ["stopped"])
    assert runner.sparse == [] and "stopped" in runner.processes.ended
    with pytest.raises(SpiceError):
        Lane.spice_result(runner, "stopped")

