import os
import subprocess
import sys
from pathlib import Path

import numpy as np

AC_FILE = "channel_ac.txt"
DC_FILE = "channel_dc.txt"
TRAN_FILE = "channel_tran.txt"


class ChannelError(ValueError):
    pass


def read_table(path, columns, least=2):
    """Rows of an ngspice wrdata file written with wr_singlescale, scale first."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise ChannelError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ChannelError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < least:
        raise ChannelError(f"{path}: {len(rows)} rows, expected at least {least}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ChannelError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ChannelError(f"{path}: the scale does not rise")
    return table


def read_response(ac_path, dc_path):
    """Frequency from 0 and the ratio v(far)/v(src), with the dc point from its own sweep."""
    ac = read_table(ac_path, 5)
    dc = read_table(dc_path, 2, least=1)
    source = ac[:, 3] + 1j * ac[:, 4]
    if np.any(source == 0) or dc[-1, 0] == 0:
        raise ChannelError(f"{ac_path}: the source is zero")
    response = (ac[:, 1] + 1j * ac[:, 2]) / source
    return np.concatenate(([0.0], ac[:, 0])), np.concatenate(([dc[-1, 1] / dc[-1, 0]], response))


def crossing(time, value, level):
    """First time that value rises through level."""
    above = value >= level
    index = int(np.argmax(above))
    if not above[index] or index == 0:
        raise ChannelError(f"the source never rises through {level:.3g} V")
    return float(np.interp(level, value[index - 1 : index + 1], time[index - 1 : index + 1]))


def pulse_shape(time, source):
    """Start, 50 % width, edge and height of a single trapezoidal source pulse with equal edges."""
    time, source = np.asarray(time, float), np.asarray(source, float)
    height = source.max()
    if height <= 0 or abs(source[0]) > 1e-6 * height or abs(source[-1]) > 1e-6 * height:
        raise ChannelError("the source is not one positive pulse from and back to 0 V")
    peak_index = int(np.argmax(source))
    rise = [crossing(time[: peak_index + 1], source[: peak_index + 1], share * height) for share in (0.1, 0.5, 0.9)]
    fall = [crossing(time[peak_index:], -source[peak_index:], -share * height) for share in (0.9, 0.5, 0.1)]
    edge, fall_edge = (rise[2] - rise[0]) / 0.8, (fall[2] - fall[0]) / 0.8
    if abs(fall_edge - edge) > 0.01 * edge:
        raise ChannelError(f"the source edges differ ({edge * 1e12:.2f} and {fall_edge * 1e12:.2f} ps)")
    return rise[1] - edge / 2, fall[1] - rise[1], edge, height


def trapezoid(time, start, width, edge, height=1.0):
    """ngspice PULSE(0 height start edge edge width-edge), width taken at 50 %."""
    rise = np.clip((np.asarray(time, float) - start) / edge, 0, 1)
    fall = np.clip((np.asarray(time, float) - start - width) / edge, 0, 1)
    return height * (rise - fall)


def trapezoid_spectrum(frequency, start, width, edge, height=1.0):
    centre = start + edge / 2 + width / 2
    return height * width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)


def pulse_response(frequency, response, start, width, edge, height=1.0, step=0.5e-12):
    """Inverse FFT of the pulse spectrum times the response on the uniform grid 0, df, 2 df and so on.

    The response counts as zero past the last point and the result repeats every 1/df, so the grid must reach
    past the pulse's spectrum and the channel must settle well within 1/df.
    """
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise ChannelError("frequency and response must be equal 1-D arrays of three points or more")
    spacing = frequency[1]
    if frequency[0] != 0 or spacing <= 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise ChannelError("the frequency grid is not uniform from 0")
    if not np.all(np.isfinite(response)):
        raise ChannelError("the response holds a value that is not finite")
    points = 2 * int(np.ceil(0.5 / (spacing * step)))
    if points // 2 + 1 < frequency.size:
        raise ChannelError("the time step is too coarse for the frequency grid")
    spectrum = np.zeros(points // 2 + 1, complex)
    spectrum[: frequency.size] = trapezoid_spectrum(frequency, start, width, edge, height) * response
    value = np.fft.irfft(spectrum, points) * points * spacing
    return np.arange(points) / (points * spacing), value


def peak(time, value):
    """Time and value of the highest sample, refined by a parabola through its neighbours."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise ChannelError("a waveform must be equal 1-D arrays of three points or more")
    index = int(np.argmax(value))
    if 0 < index < value.size - 1:
        left, middle, right = value[index - 1 : index + 2]
        curve = left - 2 * middle + right
        if curve < 0:
            shift = 0.5 * (left - right) / curve
            return time[index] + shift * 0.5 * (time[index + 1] - time[index - 1]), middle - 0.25 * (left - right) * shift
    return time[index], value[index]


def compare(reference_time, reference, time, value):
    """Both peaks, and the RMS difference over the reference's span as a fraction of its peak."""
    reference_time, reference = np.asarray(reference_time, float), np.asarray(reference, float)
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time[0] > reference_time[0] or time[-1] < reference_time[-1]:
        raise ChannelError("the waveform does not cover the reference's span")
    reference_peak_time, reference_peak = peak(reference_time, reference)
    peak_time, peak_value = peak(time, value)
    if reference_peak <= max(0.0, -reference.min()):
        raise ChannelError("the reference is not a positive pulse")
    error = np.interp(reference_time, time, value) - reference
    return {
        "reference_peak": reference_peak,
        "reference_peak_time": reference_peak_time,
        "peak": peak_value,
        "peak_time": peak_time,
        "rms_error": float(np.sqrt(np.mean(error**2)) / reference_peak),
    }


def check(folder):
    """The transient pulse response in a run folder against the one from its ac and dc sweeps."""
    folder = Path(folder)
    frequency, response = read_response(folder / AC_FILE, folder / DC_FILE)
    tran = read_table(folder / TRAN_FILE, 3)
    start, width, edge, height = pulse_shape(tran[:, 0], tran[:, 2])
    time, value = pulse_response(frequency, response, start, width, edge, height)
    return compare(tran[:, 0], tran[:, 1], time, value)


def simulate(deck, folder):
    """Run a deck in batch, one thread, in the given folder, and fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0 or any(word in log for word in ("Error", "ERROR", "error:", "aborted", "Timestep too small")):
        raise ChannelError(f"ngspice failed on {deck}, see {folder / 'ngspice.log'}")
    return log


def main(argv):
    result = check(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    print(f"pulse_peak_mv = {result['reference_peak'] * 1e3:.3f}")
    print(f"pulse_peak_ps = {result['reference_peak_time'] * 1e12:.2f}")
    print(f"fft_peak_mv = {result['peak'] * 1e3:.3f}")
    print(f"fft_peak_ps = {result['peak_time'] * 1e12:.2f}")
    print(f"pulse_error_pct = {result['rms_error'] * 100:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ChannelError as error:
        sys.exit(f"Error: {error}")
