import re
import shutil
import subprocess

import pytest

from lodq.spice import FAULTS, ROOT

CASES = ROOT / "tests" / "cases"
VDD = 0.7
FIRST = 200e-12
PERIOD = 500e-12
WIDTH = 200e-12
EDGE = 20e-12
CODES = 128
ROWS = 8
PULSES = CODES // ROWS


def staircase(first, step, extra=None):
    """Delay in ps at every code: first plus step a code, with each code in extra stepping by that much more."""
    extra = extra or {}
    delays, delay = [], first
    for code in range(CODES):
        if code:
            delay += step + extra.get(code, 0.0)
        delays.append(delay)
    return delays


def ramps(starts, rise_first):
    """PWL points of linear edges that start at the given times and alternate, rising first or falling first."""
    points = [(0.0, 0 if rise_first else 1)]
    level = points[0][1]
    for start in starts:
        points += [(start, level), (start + EDGE, 1 - level)]
        level = 1 - level
    return points


def source(name, node, points, level):
    body = " ".join(f"{at:.9e} {{{level}*{value}}}" for at, value in points)
    return f"{name} {node} pwl({body})"


def sources(rise, fall, rows=range(ROWS), outb=True, vdds=True, lost=(), inverted=False, skew=None):
    """Strobe edges of each coarse row's run, with rise and fall in ps at every code.

    Each row's out and outb come from its own pair of sources in series, live only while the deck's
    param row names that row. Codes in lost give no out pulse, and skew moves outb's falling and
    rising edge of a code by a pair of times in ps.
    """
    skew = skew or {}
    starts = [FIRST + pulse * PERIOD for pulse in range(PULSES)]
    lines = [f"vsupply vdds 0 {VDD}" if vdds else "",
             source("vin", "in 0", ramps([at + shift for at in starts for shift in (0, WIDTH)], True), VDD),
             "rin in 0 1meg", "rout out_0 0 1meg", "routb outb_0 0 1meg"]
    for row in range(ROWS):
        lines.append(f".param level{row} = {{row == {row} ? {VDD} : 0}}")
        edges, complement = [], []
        for pulse, at in enumerate(starts):
            code = PULSES * row + pulse
            if row in rows and code not in lost:
                edges += [at + rise[code] * 1e-12, at + WIDTH + fall[code] * 1e-12]
                late = skew.get(code, (0.0, 0.0))
                complement += [edges[-2] + late[0] * 1e-12, edges[-1] + late[1] * 1e-12]
        upper = "out" if row == ROWS - 1 else f"out_{row + 1}"
        lines.append(source(f"vout{row}", f"{upper} out_{row}", ramps(edges, not inverted), f"level{row}"))
        if outb:
            upper = "outb" if row == ROWS - 1 else f"outb_{row + 1}"
            lines.append(source(f"voutb{row}", f"{upper} outb_{row}", ramps(complement, inverted), f"level{row}"))
    return "\n".join(lines) + "\n"


def simulate(tmp_path, text, deck="dqs_delay_rows.sp"):
    shutil.copy(CASES / deck, tmp_path / deck)
    (tmp_path / "sources.spi").write_text(text)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^(range_ps|step_ps|reversals) = (\S+)\s*$", log):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def delays(log):
    return {int(code): (float(rise), float(fall))
            for code, rise, fall in re.findall(r"(?m)^code (\d+) rise (\S+) ps fall (\S+) ps\s*$", log)}


def worst(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(skew_worst_ps|duty_worst_ps) = (\S+)\s*$", log)}


def clean(log):
    assert not FAULTS.search(log), log[-3000:]
    return figures(log)


def failed(log):
    assert re.search(r"(?m)^Error: dqs_delay ", log)
    assert figures(log) == {}


# known staircases
def test_every_code_gets_its_own_delays(tmp_path):
    rise = staircase(100, 3.0, {40: 4.0})
    fall = staircase(112, 3.2, {20: 2.8})
    log = simulate(tmp_path, sources(rise, fall))
    clean(log)
    found = delays(log)
    assert sorted(found) == list(range(CODES))
    for code in range(CODES):
        assert found[code] == pytest.approx((rise[code], fall[code]), abs=1e-6)


def test_range_step_and_reversals_of_a_staircase(tmp_path):
    rise = staircase(100, 3.0, {40: 4.0})
    fall = staircase(112, 3.2, {20: 2.8})
    result = clean(simulate(tmp_path, sources(rise, fall)))
    assert result["range_ps"] == pytest.approx(127 * 3.0 + 4.0, abs=1e-6)
    assert result["step_ps"] == pytest.approx(7.0, abs=1e-6)
    assert result["reversals"] == 0


@pytest.mark.parametrize("shorter", ["rise", "fall"])
def test_range_is_the_shorter_edge(tmp_path, shorter):
    short, long = staircase(100, 2.5), staircase(130, 3.5)
    rise, fall = (short, long) if shorter == "rise" else (long, short)
    assert clean(simulate(tmp_path, sources(rise, fall)))["range_ps"] == pytest.approx(127 * 2.5, abs=1e-6)


@pytest.mark.parametrize("worse", ["rise", "fall"])
@pytest.mark.parametrize("codes", [(40, 90), (90, 40)], ids=["largest_first", "largest_second"])
def test_largest_step_in_both_orders(tmp_path, worse, codes):
    largest, second = codes
    stepped = staircase(100, 3.0, {largest: 5.0, second: 3.0})
    other = staircase(110, 3.0, {64: 3.5})
    rise, fall = (stepped, other) if worse == "rise" else (other, stepped)
    assert clean(simulate(tmp_path, sources(rise, fall)))["step_ps"] == pytest.approx(8.0, abs=1e-6)


# worst skew and duty change of the sweep, read from its tables
@pytest.mark.parametrize("side", [0, 1], ids=["outb_fall", "outb_rise"])
@pytest.mark.parametrize("codes", [(100, 5), (5, 100)], ids=["largest_last", "largest_first"])
def test_worst_skew_on_either_outb_edge(tmp_path, side, codes):
    largest, other = codes
    planted = {largest: (-2.5, 1.5) if side == 0 else (1.5, -2.5), other: (2.0, 0.5)}
    log = simulate(tmp_path, sources(staircase(100, 3.0), staircase(110, 3.0), skew=planted), "dqs_delay_worst.sp")
    assert not FAULTS.search(log)
    assert worst(log)["skew_worst_ps"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("rise, fall, duty", [
    (staircase(100, 3.0), staircase(112, 3.2), 12 + 0.2 * 127),
    (staircase(100, 3.2), staircase(140, 3.0), 40.0),
    (staircase(140, 3.0), staircase(100, 3.2), 40.0)], ids=["largest_last", "largest_first", "narrower"])
def test_worst_duty_change(tmp_path, rise, fall, duty):
    log = simulate(tmp_path, sources(rise, fall), "dqs_delay_worst.sp")
    assert not FAULTS.search(log)
    assert worst(log)["duty_worst_ps"] == pytest.approx(duty, abs=1e-6)


# reversals next to both ends of the code range
@pytest.mark.parametrize("edge, codes, count", [
    ("rise", [1], 1), ("rise", [127], 1), ("fall", [1], 1), ("fall", [127], 1), ("both", [1, 127], 4)])
def test_reversals_at_the_range_ends(tmp_path, edge, codes, count):
    back = {code: -5.0 for code in codes}
    rise = staircase(100, 3.0, back if edge in ("rise", "both") else None)
    fall = staircase(110, 3.0, back if edge in ("fall", "both") else None)
    assert clean(simulate(tmp_path, sources(rise, fall)))["reversals"] == pytest.approx(count, abs=1e-9)


# inputs that must fail
def test_an_inverted_output_fails(tmp_path):
    log = simulate(tmp_path, sources(staircase(100, 3.0), staircase(110, 3.0), inverted=True))
    failed(log)
    assert "out of order" in log


def test_a_missing_vector_fails(tmp_path):
    failed(simulate(tmp_path, sources(staircase(100, 3.0), staircase(110, 3.0), outb=False)))


def test_a_missing_supply_fails(tmp_path):
    failed(simulate(tmp_path, sources(staircase(100, 3.0), staircase(110, 3.0), vdds=False)))


def test_a_missing_pulse_fails_and_keeps_no_old_edge(tmp_path):
    log = simulate(tmp_path, sources(staircase(100, 3.0), staircase(110, 3.0), lost=[95]))
    failed(log)
    assert "code 95 has no edge 16" in log
    assert 95 not in delays(log) and 94 in delays(log)


def test_a_row_without_pulses_fails(tmp_path):
    log = simulate(tmp_path, sources(staircase(100, 3.0), staircase(110, 3.0), rows=[0, 1, 2, 3, 4, 6, 7]))
    failed(log)
    assert not any(80 <= code < 96 for code in delays(log))


def test_a_row_left_out_of_the_sweep_fails(tmp_path):
    log = simulate(tmp_path, sources(staircase(100, 3.0), staircase(110, 3.0)), deck="dqs_delay_row_skipped.sp")
    failed(log)
    assert "no delay at some codes" in log


def test_a_sweep_without_its_first_row_fails(tmp_path):
    log = simulate(tmp_path, sources(staircase(100, 3.0), staircase(110, 3.0)), deck="dqs_delay_first_row_skipped.sp")
    failed(log)
    assert "measured before row 0" in log
