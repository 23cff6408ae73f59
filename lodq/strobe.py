import re
import sys

import numpy as np

from lodq import measure
from lodq.spice import SpiceError, Environment, cpu_seconds, pwl, run

UI = 125e-12

# Delays read long by about 0.85 ps times the square of the step in ps at code 0 at typical, and less
# at higher codes, since the kit's devices give ngspice no truncation error. The table runs take 2 ps.
# The drift runs take 3 ps, because only their differences are used.
STEP = "2p"
DRIFT_STEP = "3p"
SUPPLY_RAMP = 50e-12
CODE_EDGE = 20e-12
GATE_RESET = 100e-12
MIDDLE = 64

# The first pulse enters the line once its power-up ripple has gone, and every pulse waits for the
# code and supply to settle. A probe with no estimate looks this far for its output.
FIRST = 0.35e-9
LEAD = 100e-12
GUARD = 40e-12
PROBE = 1.2e-9

# delay against code over the code 64 delay, bounds that hold at every corner
SHAPE = (0.69, 0.74)
TOLERANCE = 1e-3

# specification ranges
VDD_RANGE = (0.665, 0.735)
TEMP_RANGE = (0.0, 100.0)

# The range row takes the pad eye at fast from an earlier run, not from this bench: the lane's read eye
# width at the DQ pad in the first lane's CI run, published with commit 1f96c45. That run did not record
# the commit it ran. The CI run of commit 695db56 read 0.760 UI.
EYE_FAST_UI = 0.784
MIN_RANGE_UI = 1.0

# Each des4 clock input is its 2-fin inverter loaded like its next stage. The full des4 cell moved the
# strobe by less than 0.01 ps at code 64 and tripled the run time.
LOADS = [
    "xslice_even data_p data_n strobe q_even q_even_b vdds 0 slicer",
    "xslice_odd data_p data_n strobe_b q_odd q_odd_b vdds 0 slicer",
    "ndes_even_n clock_even strobe 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}",
    "ndes_even_p clock_even strobe vdds vdds pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}",
    "ndes_odd_n clock_odd strobe_b 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}",
    "ndes_odd_p clock_odd strobe_b vdds vdds pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}",
    "cdes_even clock_even 0 {1f*cscale}",
    "cdes_odd clock_odd 0 {1f*cscale}",
]


def corner_temperature(environment):
    found = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", environment.header.read_text())
    if len(found) != 1:
        raise SpiceError(f"the header {environment.header} sets the temperature {len(found)} times, not once")
    return float(found[0])


class Pad:
    """Strobe pad levels and the normalised edge that carries them, from launch at the driver."""

    def __init__(self, low, high, step, spacing):
        step = np.asarray(step, dtype=float)
        if not (0 < low < high) or step.ndim != 1 or step.size < 10 or not np.all(np.isfinite(step)):
            raise SpiceError("a strobe pad needs 0 < low < high and a finite step of ten points or more")
        self.low, self.high, self.step, self.spacing = low, high, step, spacing

        middle = measure.crossings(np.arange(step.size) * spacing, step, 0.5, "rise")
        if middle.size != 1:
            raise SpiceError(f"a strobe pad edge must cross one half once, not {middle.size} times")
        self.middle = float(middle[0])

        # a pulse is drawn only while it differs from the low level by more than this share of the swing
        grid = np.arange(step.size + round(UI / spacing)) * spacing
        shape = np.abs(self.edge(grid) - self.edge(grid - UI))
        self.span = grid[np.nonzero(shape > 5e-4)[0][-1]] + 2 * spacing

    @classmethod
    def synthetic(cls, vddq, rise=60e-12, spacing=2e-12):
        """Ideal 34 ohm legs into 60 ohm with a raised-cosine edge, for benches without the channel."""
        time = np.arange(0, 2 * rise + spacing / 2, spacing)
        step = np.where(time < rise, 0.5 - 0.5 * np.cos(np.pi * np.clip(time / rise, 0, 1)), 1.0)
        return cls(vddq * 34 / 94, vddq, step, spacing)

    def edge(self, time):
        index = np.asarray(time) / self.spacing
        return np.interp(index, np.arange(self.step.size), self.step, left=0.0, right=1.0)

    def waveforms(self, crossings, stop):
        """dqs_t and dqs_c for a pulse of one UI whose rising edge crosses at each time, as (time, true, complement)."""
        starts = [crossing - self.middle for crossing in crossings]
        if starts[0] <= 0:
            raise SpiceError("the first strobe pulse starts before the run")
        times = [0.0]
        for start in starts:
            times.extend(np.arange(start, min(start + self.span, stop), self.spacing))
        times = np.unique(np.append(times, stop))
        pulse = np.zeros(times.size)
        for start in starts:
            pulse += self.edge(times - start) - self.edge(times - start - UI)
        true = self.low + (self.high - self.low) * pulse

        # every corner of a PWL source is a breakpoint that cuts the time step, so keep only those needed
        keep = simplify(times, true, TOLERANCE)
        return times[keep], true[keep], self.high + self.low - true[keep]


def simplify(times, values, tolerance):
    """Indices of the fewest points whose straight lines stay within tolerance of every value."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise measure.MeasureError("a waveform to simplify needs two or more points")
    keep = np.zeros(times.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, times.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inside = np.arange(first + 1, last)
        line = np.interp(times[inside], times[[first, last]], values[[first, last]])
        worst = int(np.argmax(np.abs(values[inside] - line)))
        if abs(values[inside][worst] - line[worst]) > tolerance:
            middle = int(inside[worst])
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.nonzero(keep)[0]


class Plan:
    """Pulses of one run: a code and a supply scale each, and the times at which they happen."""

    def __init__(self, pulses, middle_ps=None, temp_offset=0.0, name="strobe", step=STEP):
        if not pulses:
            raise SpiceError("a strobe run needs a pulse")
        codes = [code for code, scale in pulses]
        for before, after in zip(codes, codes[1:]):
            # a load that turns off keeps its charge for nanoseconds, so codes may only add rows and fine loads
            if after >> 4 < before >> 4 or after & 15 < before & 15:
                raise SpiceError(f"code {after} after {before} turns a load off within a run")
        self.pulses = list(pulses)
        self.temp_offset = temp_offset
        self.name = name
        self.step = step
        self.launches, self.windows = [], []
        at = FIRST
        for code, scale in self.pulses:
            bound = PROBE if middle_ps is None else middle_ps * 1e-12 * (SHAPE[0] + SHAPE[1] * code / 127)
            self.launches.append(at)
            end = at + UI + bound + GUARD
            self.windows.append((at + (0.2e-9 if middle_ps is None else 0.5 * bound), end))
            at = end + LEAD
        self.stop = self.windows[-1][1]
        self.corner_temp = None

    def changes(self):
        """Times at which the code and supply move, LEAD ahead of each later pulse."""
        return [launch - LEAD for launch in self.launches[1:]]


def stepped(first, changes, values, rise_later=0.0):
    """PWL points that ramp up to the first value and step to each later one at its change time.

    A rising step can wait rise_later past the change time.
    """
    points = [(0.0, 0.0), (SUPPLY_RAMP, first)]
    for at, before, after in zip(changes, values, values[1:]):
        if after != before:
            at += rise_later if after > before else 0.0
            points += [(at, before), (at + CODE_EDGE, after)]
    return pwl(*zip(*points))


def deck(plan, pad, vdd):
    levels = [scale * vdd for code, scale in plan.pulses]
    lines = [f"vvdds vdds 0 {stepped(levels[0], plan.changes(), levels)}",
             "ven en_source 0 pwl(0 0 50p {vdd})", "ren en_source en 200"]

    # Code bits that fall move first and bits that rise follow, so that the decoders pass only through
    # codes with fewer loads on, which the idle line does not feel.
    codes = [code for code, scale in plan.pulses]
    for bit in range(7):
        values = [vdd * (code >> bit & 1) for code in codes]
        lines += [f"vc{bit} c{bit}_source 0 {stepped(values[0], plan.changes(), values, 2 * CODE_EDGE)}",
                  f"rc{bit} c{bit}_source c{bit} 200"]

    times, true, complement = pad.waveforms(plan.launches, plan.stop)
    lines += [f"vdqs_t dqs_t_source 0 {pwl(times, true)}", "rdqs_t dqs_t_source dqs_t 200",
              f"vdqs_c dqs_c_source 0 {pwl(times, complement)}", "rdqs_c dqs_c_source dqs_c 200"]
    lines += ["vdata_p data_p 0 dc {vdd*0.65}", "vdata_n data_n 0 dc {vdd*0.6}",
              "xrx dqs_t dqs_c en dqs_in vdds 0 dqs_rx",
              "xdly dqs_in c0 c1 c2 c3 c4 c5 c6 strobe_dly strobe_dly_b vdds 0 dqs_dly",
              "xgate strobe_dly strobe_dly_b gate_en gate_rst_b strobe strobe_b gate_closed vdds 0 dqs_gate"] + LOADS

    # the gate leaves reset once the supply is up and is held open, as over a read train
    lines += [f"vgate_rst_b gate_rst_b 0 pwl(0 0 {GATE_RESET:.6g} 0 {GATE_RESET + CODE_EDGE:.6g} {{vdd}})",
              f"vgate_en gate_en 0 pwl(0 0 {SUPPLY_RAMP:.6g} {{vdd}})"]
    if plan.temp_offset:
        lines.append(f".temp {plan.corner_temp + plan.temp_offset:g}")

    # The line does not find its operating point from zero, so the run starts from zero with the
    # supply ramping up, and the first pulse waits for the power-up ripple to leave the line.
    lines.append(f".tran {plan.step} {plan.stop:.6g} uic")
    return "\n".join(lines)


def edges(time, value, level, start, stop, direction, what):
    found = measure.crossings(time, value, level, direction, what)
    found = found[(found > start) & (found < stop)]
    if found.size != 1:
        raise SpiceError(f"{what}: {found.size} {direction} crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, not one")
    return float(found[0])


def analyse(plan, data, vdd):
    """Pad crossing to dqs_rx output and to the slicer clock, rising and falling, for every pulse."""
    time = data["time"]
    pad = data["v(dqs_t)"] - data["v(dqs_c)"]
    results = []
    for (code, scale), launch, (start, stop) in zip(plan.pulses, plan.launches, plan.windows):
        level = vdd * scale / 2
        where = f"{plan.name} code {code}"
        pad_rise = edges(time, pad, 0.0, launch - UI / 2, launch + UI / 2, "rise", f"{where} pad")
        pad_fall = edges(time, pad, 0.0, pad_rise, pad_rise + 1.5 * UI, "fall", f"{where} pad")
        rx_rise = edges(time, data["v(dqs_in)"], level, pad_rise, pad_fall, "rise", f"{where} dqs_rx")
        rx_fall = edges(time, data["v(dqs_in)"], level, pad_fall, stop, "fall", f"{where} dqs_rx")
        out_rise = edges(time, data["v(strobe)"], level, start, stop, "rise", f"{where} strobe")
        out_fall = edges(time, data["v(strobe)"], level, out_rise, stop, "fall", f"{where} strobe")
        if abs((out_fall - out_rise) - (pad_fall - pad_rise)) > 25e-12:
            raise SpiceError(f"{where}: the strobe pulse left the line {(out_fall - out_rise) * 1e12:.1f} ps wide "
                             f"from {(pad_fall - pad_rise) * 1e12:.1f} ps, so another edge met it")
        results.append({"code": code, "scale": scale, "rx_rise": rx_rise - pad_rise, "rx_fall": rx_fall - pad_fall,
                        "path_rise": out_rise - pad_rise, "path_fall": out_fall - pad_fall})
    return results


class StrobePath:
    """dqs_rx, dqs_dly, dqs_gate, both slicers and the des4 clock inputs, driven from strobe pad waveforms."""

    def __init__(self, environment, pad, launch=None):
        self.environment = environment
        self.pad = pad
        self.vdd = environment.params["vdd"]
        self.temp = corner_temperature(environment)
        self.launch = launch or (lambda name, body, save: run(environment, name, body, save))

    def run(self, plan):
        plan.corner_temp = self.temp
        data = self.launch(plan.name, deck(plan, self.pad, self.vdd), ["v(dqs_t)", "v(dqs_c)", "v(dqs_in)", "v(strobe)"])
        return analyse(plan, data, self.vdd)

    def probes(self, parallel):
        """Code 64 at 10 degC either side, each run alone, which also sizes the later runs."""
        plans = [Plan([(MIDDLE, 1.0)], temp_offset=offset, name=f"strobe_{'hot' if offset > 0 else 'cold'}", step=DRIFT_STEP)
                 for offset in (10.0, -10.0)]
        hot, cold = parallel([lambda plan=plan: self.run(plan) for plan in plans])
        return hot[0], cold[0]

    def supply(self, middle_ps):
        """Code 64 at VDD 1 % above and below the corner, in one run that steps the supply between pulses."""
        high, low = self.run(Plan([(MIDDLE, 1.01), (MIDDLE, 0.99)], middle_ps, name="strobe_supply", step=DRIFT_STEP))
        return high, low


def drift(hot, cold, low, high):
    """Coefficients of the whole path at code 64: ps per percent of VDD and ps per 10 degC."""
    return {"vdd_ps_per_pct": (high["path_rise"] - low["path_rise"]) / 2 * 1e12,
            "temp_ps_per_10c": (hot["path_rise"] - cold["path_rise"]) / 2 * 1e12,
            "vdd_fall_ps_per_pct": (high["path_fall"] - low["path_fall"]) / 2 * 1e12,
            "temp_fall_ps_per_10c": (hot["path_fall"] - cold["path_fall"]) / 2 * 1e12}


def range_need(vdd_ps_per_pct, temp_ps_per_10c, corner_vdd, eye_ui=EYE_FAST_UI):
    """Strobe drift D over the whole VDD and temperature range, and the delay range that centring needs."""
    if not all(np.isfinite([vdd_ps_per_pct, temp_ps_per_10c, corner_vdd])) or corner_vdd <= 0:
        raise measure.MeasureError("drift coefficients and the corner VDD must be finite, and VDD above zero")
    span_pct = 100 * (VDD_RANGE[1] - VDD_RANGE[0]) / corner_vdd
    drift_ps = abs(vdd_ps_per_pct) * span_pct + abs(temp_ps_per_10c) * (TEMP_RANGE[1] - TEMP_RANGE[0]) / 10
    return drift_ps, (MIN_RANGE_UI + eye_ui) * UI * 1e12 + 2 * drift_ps


def sequential(tasks):
    return [task() for task in tasks]


def main():
    try:
        environment = Environment()
        path = StrobePath(environment, Pad.synthetic(environment.params["vddq"]))
        hot, cold = path.probes(sequential)
        middle = (hot["path_rise"] + cold["path_rise"]) / 2 * 1e12
        high, low = path.supply(middle)
        ends = path.run(Plan([(0, 1.0), (MIDDLE, 1.0), (127, 1.0)], middle, name="strobe_ends"))
        figures = drift(hot, cold, low, high)
        figures["path_ps"] = ends[1]["path_rise"] * 1e12
        figures["dqs_rx_ps"] = ends[1]["rx_rise"] * 1e12
        figures["range_ps"] = (ends[2]["path_rise"] - ends[0]["path_rise"]) * 1e12
        figures["drift_ps"], figures["range_need_ps"] = range_need(figures["vdd_ps_per_pct"], figures["temp_ps_per_10c"],
                                                                   environment.params["vdd"])
        figures["range_margin_ps"] = figures["range_ps"] - figures["range_need_ps"]
        figures["eye_fast_ui"] = EYE_FAST_UI
    except (SpiceError, measure.MeasureError) as error:
        print(f"dqs_drift failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
