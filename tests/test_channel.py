from pathlib import Path

import numpy as np
import pytest

from lodq.channel import (ChannelError, check, compare, peak, pulse_response, pulse_shape, read_response, read_table,
                          simulate, trapezoid)

ROOT = Path(__file__).resolve().parents[1]
START, WIDTH, EDGE = 100e-12, 125e-12, 20e-12


def ramp_through_rc(time, tau):
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def trapezoid_through_rc(time, tau, start=START, width=WIDTH, edge=EDGE):
    return (ramp_through_rc(time - start, tau) - ramp_through_rc(time - start - edge, tau)
            - ramp_through_rc(time - start - width, tau) + ramp_through_rc(time - start - width - edge, tau)) / edge


def grid(spacing=20e6, top=200e9):
    return np.arange(0, top + spacing / 2, spacing)


def write_table(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


# inverse fft against closed forms

def test_rc_pulse_matches_closed_form():
    tau = 30e-12
    frequency = grid()
    time, value = pulse_response(frequency, 1 / (1 + 2j * np.pi * frequency * tau), START, WIDTH, EDGE)
    span = time < 2e-9
    exact = trapezoid_through_rc(time[span], tau)
    assert np.max(np.abs(value[span] - exact)) < 2e-3 * exact.max()
    peak_time, peak_value = peak(time[span], value[span])
    exact_time, exact_value = peak(time[span], exact)
    assert peak_value == pytest.approx(exact_value, rel=2e-3)
    assert peak_time == pytest.approx(exact_time, abs=0.5e-12)


def test_pure_delay_shifts_pulse_later():
    delay = 300e-12
    frequency = grid()
    time, value = pulse_response(frequency, 0.5 * np.exp(-2j * np.pi * frequency * delay), START, WIDTH, EDGE)
    span = time < 2e-9
    assert np.max(np.abs(value[span] - 0.5 * trapezoid(time[span], START + delay, WIDTH, EDGE))) < 0.01
    centre = np.sum(time[span] * value[span]) / np.sum(value[span])
    assert centre == pytest.approx(START + delay + (EDGE + WIDTH) / 2, abs=0.5e-12)


def test_pulse_height_scales_response():
    frequency = grid()
    response = 1 / (1 + 2j * np.pi * frequency * 30e-12)
    _, one = pulse_response(frequency, response, START, WIDTH, EDGE)
    _, two = pulse_response(frequency, response, START, WIDTH, EDGE, height=2.0)
    assert np.allclose(two, 2 * one)


def test_rejects_bad_grid():
    frequency = grid()
    response = np.ones(frequency.size, complex)
    with pytest.raises(ChannelError):
        pulse_response(frequency[1:], response[1:], START, WIDTH, EDGE)
    with pytest.raises(ChannelError):
        pulse_response(np.delete(frequency, 5), np.delete(response, 5), START, WIDTH, EDGE)
    with pytest.raises(ChannelError):
        pulse_response(frequency, np.where(frequency > 1e9, np.nan, response), START, WIDTH, EDGE)
    with pytest.raises(ChannelError):
        pulse_response(frequency, response, START, WIDTH, EDGE, step=10e-12)


# peak and comparison

def test_peak_takes_higher_bump_in_both_orders():
    time = np.arange(0, 1e-9, 1e-12)
    low = 0.3 * np.exp(-(((time - 300e-12) / 40e-12) ** 2))
    high = 0.5 * np.exp(-(((time - 700e-12) / 40e-12) ** 2))
    assert peak(time, low + high) == pytest.approx((700e-12, 0.5), rel=1e-3)
    mirrored = 0.5 * np.exp(-(((time - 300e-12) / 40e-12) ** 2)) + 0.3 * np.exp(-(((time - 700e-12) / 40e-12) ** 2))
    assert peak(time, mirrored) == pytest.approx((300e-12, 0.5), rel=1e-3)


def test_peak_between_samples():
    time = np.arange(0, 1e-9, 10e-12)
    value = 1 - ((time - 503e-12) / 100e-12) ** 2
    assert peak(time, value) == pytest.approx((503e-12, 1.0), rel=1e-6)


def test_compare_catches_scale_sign_and_shift():
    time = np.arange(0, 2e-9, 0.5e-12)
    reference = trapezoid_through_rc(time, 30e-12)
    assert compare(time, reference, time, reference)["rms_error"] == pytest.approx(0, abs=1e-12)
    assert compare(time, reference, time, 2 * reference)["rms_error"] > 0.1
    inverted = compare(time, reference, time, -reference)
    assert inverted["peak"] < 0.01 * inverted["reference_peak"]
    assert inverted["rms_error"] > 0.3
    shifted = compare(time, reference, time, trapezoid_through_rc(time - 20e-12, 30e-12))
    assert shifted["peak_time"] - shifted["reference_peak_time"] == pytest.approx(20e-12, abs=0.5e-12)
    assert shifted["rms_error"] > 0.05
    with pytest.raises(ChannelError):
        compare(time, -reference, time, reference)
    with pytest.raises(ChannelError):
        compare(time, reference, time[: time.size // 2], reference[: time.size // 2])


def test_pulse_shape_of_known_source():
    time = np.arange(0, 1e-9, 1e-12)
    start, width, edge, height = pulse_shape(time, trapezoid(time, START, WIDTH, EDGE, 0.8))
    assert (start, width, edge, height) == pytest.approx((START, WIDTH, EDGE, 0.8), rel=1e-6)
    lopsided = np.interp(time, [0, 100e-12, 120e-12, 225e-12, 265e-12, 1e-9], [0, 0, 1, 1, 0, 0])
    with pytest.raises(ChannelError):
        pulse_shape(time, lopsided)
    with pytest.raises(ChannelError):
        pulse_shape(time, np.clip((time - START) / EDGE, 0, 1))


# ngspice files

def test_read_table_rejects_missing_and_garbled(tmp_path):
    path = tmp_path / "data.txt"
    with pytest.raises(ChannelError, match="no such file"):
        read_table(path, 3)
    path.write_text("")
    with pytest.raises(ChannelError):
        read_table(path, 3)
    path.write_text(" 0.0 1.0 2.0\n 1.0 1.0\n")
    with pytest.raises(ChannelError, match="columns"):
        read_table(path, 3)
    path.write_text(" 0.0 1.0 2.0\n 1.0 1.0 x2.0\n")
    with pytest.raises(ChannelError, match="not a number"):
        read_table(path, 3)
    path.write_text(" 0.0 1.0 2.0\n 1.0 nan 2.0\n")
    with pytest.raises(ChannelError, match="finite"):
        read_table(path, 3)
    path.write_text(" 1.0 1.0 2.0\n 0.0 1.0 2.0\n")
    with pytest.raises(ChannelError, match="rise"):
        read_table(path, 3)
    path.write_text(" 0.0 1.0 2.0\n\n 1.0 3.0 4.0\n")
    assert read_table(path, 3).tolist() == [[0.0, 1.0, 2.0], [1.0, 3.0, 4.0]]


def test_read_response_divides_by_source(tmp_path):
    write_table(tmp_path / "ac.txt", [[1e9, 0.2, 0.4, 0.0, 2.0], [2e9, 0.1, 0.0, 1.0, 0.0]])
    write_table(tmp_path / "dc.txt", [[2.0, 0.9]])
    frequency, response = read_response(tmp_path / "ac.txt", tmp_path / "dc.txt")
    assert frequency.tolist() == [0.0, 1e9, 2e9]
    assert response == pytest.approx([0.45, 0.2 - 0.1j, 0.1])
    (tmp_path / "dc.txt").unlink()
    with pytest.raises(ChannelError):
        read_response(tmp_path / "ac.txt", tmp_path / "dc.txt")


RC_DECK = """rc pulse check
vsrc src 0 dc 0 ac 1 pulse(0 1 100p 20p 20p 105p)
rsrc src out 50
cload out 0 0.6p
.control
set wr_singlescale
ac lin 10000 20meg 200g
wrdata channel_ac.txt v(out) v(src)
dc vsrc 1 1 1
wrdata channel_dc.txt v(out)
tran 0.5p 1.5n
wrdata channel_tran.txt v(out) v(src)
.endc
.end
"""


def test_ngspice_rc_against_closed_form(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    simulate(tmp_path / "rc.sp", tmp_path / "run")
    result = check(tmp_path / "run")
    tran = read_table(tmp_path / "run" / "channel_tran.txt", 3)
    exact = trapezoid_through_rc(tran[:, 0], 30e-12)
    assert np.max(np.abs(tran[:, 1] - exact)) < 2e-3
    assert result["peak"] == pytest.approx(exact.max(), rel=2e-3)
    assert result["rms_error"] < 2e-3


def test_ngspice_failure_is_raised(tmp_path):
    (tmp_path / "bad.sp").write_text("bad deck\n.include no_such_file.sp\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(ChannelError):
        simulate(tmp_path / "bad.sp", tmp_path / "run")


def test_garbled_run_folder_fails(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    simulate(tmp_path / "rc.sp", tmp_path / "run")
    tran = tmp_path / "run" / "channel_tran.txt"
    tran.write_text(tran.read_text()[: len(tran.read_text()) // 2] + " 1.0e-9 garbage\n")
    with pytest.raises(ChannelError):
        check(tmp_path / "run")
    (tmp_path / "run" / "channel_ac.txt").unlink()
    with pytest.raises(ChannelError):
        check(tmp_path / "run")


# the channel itself

@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    simulate(ROOT / "benches" / "channel_bench.sp", folder)
    return folder


def test_channel_pulse_agrees_with_inverse_fft(channel_run):
    result = check(channel_run)
    assert result["peak"] == pytest.approx(result["reference_peak"], rel=0.01)
    assert result["peak_time"] == pytest.approx(result["reference_peak_time"], abs=2e-12)
    assert result["rms_error"] < 0.01
    assert 0.2 < result["reference_peak"] < 0.5


def test_channel_loss_and_dc(channel_run):
    frequency, response = read_response(channel_run / "channel_ac.txt", channel_run / "channel_dc.txt")
    loss = -20 * np.log10(np.abs(2 * np.interp(4e9, frequency, response.real) + 2j * np.interp(4e9, frequency, response.imag)))
    assert 4.9 <= loss <= 5.1
    assert 0.47 < response[0].real < 0.5
