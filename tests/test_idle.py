import numpy as np
import pytest

from lodq import idle, measure

VDD = 0.7
STEP = 1e-12


def ramp(time, at, start, end, edge=10e-12):
    return start + (end - start) * np.clip((time - at) / edge, 0.0, 1.0)


def pulses(time, rises, width=60e-12):
    value = np.zeros_like(time)
    for at in rises:
        value += ramp(time, at, 0.0, VDD) - ramp(time, at + width, 0.0, VDD)
    return value


def test_trip_of_a_known_sweep():
    sweep = np.linspace(-0.1, 0.1, 2001)
    out = VDD / 2 * (1 + np.tanh((sweep - 0.012) / 0.004))
    assert idle.trip(sweep, out, VDD) == pytest.approx(0.012, abs=1e-5)
    assert idle.trip(sweep, VDD - out, VDD) == pytest.approx(0.012, abs=1e-5)


def test_trip_that_crosses_twice_or_never_fails():
    sweep = np.linspace(-0.1, 0.1, 2001)
    with pytest.raises(measure.MeasureError):
        idle.trip(sweep, VDD * (np.abs(sweep) < 0.05), VDD)
    with pytest.raises(measure.MeasureError):
        idle.trip(sweep, np.full_like(sweep, VDD), VDD)


def test_garbled_sweep_fails():
    sweep = np.linspace(-0.1, 0.1, 11)
    out = np.where(sweep > 0, VDD, 0.0)
    out[3] = np.nan
    with pytest.raises(measure.MeasureError):
        idle.trip(sweep, out, VDD)
    with pytest.raises(measure.MeasureError):
        idle.trip(sweep[:5], out, VDD)


def test_planted_shifts_follow_the_slope_and_its_sign():
    # the trip falls 1 mV for each mV of shift and starts at -4 mV
    shifts = idle.planted_shifts(-4e-3, -14e-3, 10e-3, {"minus1": -1e-3, "zero": 0.0, "plus1": 1e-3})
    assert shifts["zero"] == pytest.approx(-4e-3)
    assert shifts["minus1"] == pytest.approx(-3e-3)
    assert shifts["plus1"] == pytest.approx(-5e-3)

    # a rising slope of 2 halves each shift and turns its sign
    shifts = idle.planted_shifts(-4e-3, 16e-3, 10e-3, {"zero": 0.0})
    assert shifts["zero"] == pytest.approx(2e-3)


def test_flat_slope_fails():
    with pytest.raises(measure.MeasureError):
        idle.planted_shifts(-4e-3, -4e-3, 10e-3)
    with pytest.raises(measure.MeasureError):
        idle.planted_shifts(-4e-3, float("nan"), 10e-3)


def test_closed_counts_only_inside_the_window():
    time = np.arange(0.0, 3e-9, STEP)
    strobe = pulses(time, [0.5e-9, 1.5e-9, 2.5e-9])
    strobe_b = pulses(time, [1.2e-9])
    divider = ramp(time, 1.6e-9, 0.0, VDD)
    edges, steps = idle.closed_counts(time, strobe, strobe_b, [divider, np.zeros_like(time)], VDD, 1e-9, 2e-9)
    assert (edges, steps) == (2, 1)
    edges, steps = idle.closed_counts(time, strobe, strobe_b, [divider], VDD, 0.0, 3e-9)
    assert (edges, steps) == (4, 1)
    with pytest.raises(measure.MeasureError):
        idle.closed_counts(time, strobe, strobe_b, [divider], VDD, 2e-9, 1e-9)


def test_idle_level_high_low_and_a_dip():
    time = np.arange(0.0, 2e-9, STEP)
    high = np.full_like(time, 0.69)
    assert idle.idle_level(time, high, VDD, 0.5e-9, 1.5e-9) == (1, pytest.approx(0.69))
    assert idle.idle_level(time, VDD - high, VDD, 0.5e-9, 1.5e-9)[0] == 0
    dip = high - 0.4 * np.exp(-(((time - 1e-9) / 20e-12) ** 2))
    level, lowest = idle.idle_level(time, dip, VDD, 0.5e-9, 1.5e-9)
    assert level == 0
    assert lowest == pytest.approx(0.29, abs=0.01)

    # a dip before the window does not count
    assert idle.idle_level(time, dip, VDD, 1.2e-9, 1.9e-9)[0] == 1


def test_idle_level_outside_the_run_or_garbled_fails():
    time = np.arange(0.0, 2e-9, STEP)
    high = np.full_like(time, 0.69)
    with pytest.raises(measure.MeasureError):
        idle.idle_level(time, high, VDD, 0.5e-9, 2.5e-9)
    with pytest.raises(measure.MeasureError):
        idle.idle_level(time, high[:-1], VDD, 0.5e-9, 1.5e-9)


def opening(open_at):
    """A delayed strobe idling high, a preamble from 1 ns, a rise at 1.25 ns, and closed falling at open_at."""
    time = np.arange(0.0, 2e-9, STEP)
    delayed = VDD - ramp(time, 1e-9, 0.0, VDD) + ramp(time, 1.25e-9, 0.0, VDD) - ramp(time, 1.375e-9, 0.0, VDD)
    closed = VDD - ramp(time, open_at, 0.0, VDD)
    strobe = np.where(time > open_at, delayed, 0.0) if open_at < 2e-9 else np.zeros_like(time)
    return time, delayed, closed, strobe


def test_gate_that_opens_in_the_preamble():
    time, delayed, closed, strobe = opening(1.1e-9)
    preamble, opened, first, good = idle.preamble_opening(time, delayed, closed, strobe, VDD, 0.5e-9)
    assert preamble == pytest.approx(1.005e-9, abs=2e-12)
    assert opened == pytest.approx(1.105e-9, abs=2e-12)
    assert first == pytest.approx(1.255e-9, abs=2e-12)
    assert good


def test_gate_that_opens_late_or_never():
    time, delayed, closed, strobe = opening(1.3e-9)
    assert not idle.preamble_opening(time, delayed, closed, strobe, VDD, 0.5e-9)[3]
    time, delayed, closed, strobe = opening(3e-9)
    assert idle.preamble_opening(time, delayed, closed, strobe, VDD, 0.5e-9)[1:] == (None, None, False)


def test_no_preamble_fails():
    time = np.arange(0.0, 2e-9, STEP)
    high = np.full_like(time, VDD)
    with pytest.raises(measure.MeasureError):
        idle.preamble_opening(time, high, high, np.zeros_like(time), VDD, 0.5e-9)


def test_noise_is_seeded_and_sized():
    first = idle.noise(seed=1, stop=100e-9)
    again = idle.noise(seed=1, stop=100e-9)
    assert np.array_equal(first[1], again[1])
    assert np.std(first[1]) == pytest.approx(idle.NOISE_RMS, rel=0.1)
    assert not np.array_equal(first[1], idle.noise(seed=2, stop=100e-9)[1])


def test_first_edges_after_a_time():
    time = np.arange(0.0, 2e-9, STEP)
    value = pulses(time, [0.3e-9, 1.0e-9], width=100e-12)
    rise, fall = idle.first_edges(time, value, VDD, 0.5e-9)
    assert rise == pytest.approx(1.005e-9, abs=2e-12)
    assert fall == pytest.approx(1.105e-9, abs=2e-12)
    assert idle.first_edges(time, value, VDD, 0.0)[0] == pytest.approx(0.305e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        idle.first_edges(time, value, VDD, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        idle.first_edges(time, ramp(time, 1e-9, 0.0, VDD), VDD, 0.5e-9)


def test_biased_edges_from_the_lead():
    assert idle.biased_edges(-10e-12) == 0
    assert idle.biased_edges(0.0) == 1
    assert idle.biased_edges(338e-12) == 3
    assert idle.biased_edges(609e-12) == 5
    with pytest.raises(measure.MeasureError):
        idle.biased_edges(float("nan"))
