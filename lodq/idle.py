import os
import sys

import numpy as np

from lodq import measure
from lodq.gate import DES4_CLOCK, LANE_CODES, SLICER_INPUT, bits
from lodq.spice import ROOT, Environment, SpiceError, cpu_seconds, level_source, pad_cells, pwl_source, run

UI = 125e-12
EDGE = 20e-12
DRAM_EDGE = 10e-12
RAMP = 50e-12
RESET_RELEASE = 0.3e-9
STEP = "5p"

# trip of each chain's dqs_rx with the bias off, in volts of pad difference at the released common mode
CHAINS = {"minus1": -1e-3, "zero": 0.0, "plus1": 1e-3}

# dc sweeps that find the planted shift, and the probe shift that gives the slope of trip against shift
SWEEP = (-0.15, 0.15, 0.1e-3)
PROBE_SHIFT = 0.01
TRIP_TOLERANCE = 0.1e-3

# The start-up wave of the delay lines leaves the gate inputs by 0.86 ns at slow, so the closed gate is judged
# from SETTLE over IDLE_UI of released strobe, with seeded noise on the pad difference throughout.
SETTLE = 1.2e-9
IDLE_UI = 34
NOISE_RMS = 2e-3
NOISE_STEP = 25e-12
NOISE_SEED = 1

# After the idle window gate_en rises and the DRAM drives a two-UI preamble and one strobe pulse, which must open
# the gate in the preamble with the bias still on. The run stops once that pulse has passed the slowest path.
GATE_EN = SETTLE + IDLE_UI * UI
DRIVE = GATE_EN + 2 * UI
PREAMBLE = 2 * UI
STOP = DRIVE + PREAMBLE + 1.6e-9

# a chain idles high while its dqs_rx output stays above this share of the supply
HIGH = 0.8

# bare receivers with the bias off and on, each loaded by a copy of the first stage of dqs_dly
BARE = {"plain": "0", "biased": "rx_en"}

# The first strobe edge is looked for once the pads have sat low in the preamble for a while, clear of any
# crossing of a receiver that rests near its trip.
EDGE_SEARCH = DRIVE + PREAMBLE + 100e-12


class IdleError(RuntimeError):
    pass


def trip(sweep, out, vdd, what="dqs_rx output"):
    """Pad difference at which out crosses half the supply, which it must do exactly once."""
    found = measure.crossings(sweep, out, vdd / 2, "both", what)
    if found.size != 1:
        raise measure.MeasureError(f"{what} crosses half the supply {found.size} times in the sweep, not once")
    return float(found[0])


def planted_shifts(plain, probed, probe=PROBE_SHIFT, targets=CHAINS):
    """Threshold shift on na_p that puts the trip at each target, from the trips at no shift and at probe."""
    slope = (probed - plain) / probe
    if not np.isfinite(slope) or abs(slope) < 0.5:
        raise measure.MeasureError(f"the trip moves {slope:.3g} V a volt of shift, so no shift can be planted")
    return {name: (target - plain) / slope for name, target in targets.items()}


def sweep_deck(vddq, instances):
    """dqs_rx copies on one swept pad difference at the common mode vddq, each as (name, shift, bias)."""
    lines = [f"vcm cm 0 {vddq:g}", "vdiff diff 0 0",
             "binp inp 0 v=v(cm)+v(diff)/2", "binn inn 0 v=v(cm)-v(diff)/2",
             "vsupply supply 0 {vdd}", "ven en 0 {vdd}", "voff off 0 0"]
    save = []
    for name, shift, bias in instances:
        lines.append(f"x{name} inp inn en {'en' if bias else 'off'} out_{name} supply 0 dqs_rx dvt_na_p={shift:.9g}")
        save.append(f"v(out_{name})")
    lines.append(f".dc vdiff {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}")
    return "\n".join(lines), save


def sweep_trips(environment, name, instances):
    vdd, vddq = environment.params["vdd"], environment.params["vddq"]
    body, save = sweep_deck(vddq, instances)
    data = run(environment, name, body, save)
    return {label: trip(data["time"], data[f"v(out_{label})"], vdd, f"{label} dqs_rx output")
            for label, shift, bias in instances}


def noise(seed=NOISE_SEED, stop=STOP, step=NOISE_STEP, rms=NOISE_RMS):
    """Times and values of a seeded white noise, one sample a step, held to rms."""
    generator = np.random.default_rng(seed)
    times = np.arange(0.0, stop + step, step)
    return times, rms * generator.standard_normal(times.size)


def deck(vdd, vddq, codes, shifts, netlist):
    """Strobe pads under the controller's termination with the DRAM's lines released, and one chain per shift."""
    lines = pad_cells(netlist)
    lines += [f'.include "{ROOT / path}"' for path in ("benches/channel.sp", "benches/dram.sp", "benches/loads.sp")]

    # supplies
    for name, level in (("vdd", "vdd"), ("vdds", "vdd"), ("vddqs", "vddq"), ("vddqs_dram", "vddq")):
        lines.append(f"v{name} {name} 0 pwl(0 0 {RAMP:.6g} {{{level}}})")

    # controls
    for name, width, code in (("pu", 5, codes["pu"]), ("dly", 7, codes["dly"])):
        for bit, value in enumerate(bits(code, width)):
            lines += level_source(f"{name}{bit}", f"{name}{bit}", vdd if value else 0)
    lines += level_source("rx_en", "rx_en", vdd)
    lines += level_source("odt_en", "odt_en", vdd)
    lines += level_source("odt120", "odt120", 0)
    lines += level_source("dram_odt", "dram_odt", 0)
    lines += pwl_source("rst_b", "rst_b", [0, RESET_RELEASE, RESET_RELEASE + EDGE], [0, 0, vdd], breakpoints=False)
    lines += pwl_source("gate_en", "gate_en", [0, GATE_EN, GATE_EN + EDGE], [0, 0, vdd], breakpoints=False)

    # DRAM strobe, released up to the preamble, then one pulse and low
    rise = DRIVE + PREAMBLE
    times = [0, rise, rise + DRAM_EDGE, rise + UI, rise + UI + DRAM_EDGE]
    true = [0, 0, vddq, vddq, 0]
    lines += pwl_source("dram_s_t", "dram_s_t", times, true, breakpoints=False)
    lines += pwl_source("dram_s_c", "dram_s_c", times, [vddq - value for value in true], breakpoints=False)
    lines += pwl_source("dram_oe", "dram_oe", [0, DRIVE - EDGE, DRIVE], [0, 0, vddq], breakpoints=False)
    lines += ["xdram_t dqs_t_far dram_s_t dram_oe dram_odt vddqs_dram 0 dram_line",
              "xdram_c dqs_c_far dram_s_c dram_oe dram_odt vddqs_dram 0 dram_line",
              "xchannel_t dqs_t dqs_t_far 0 channel", "xchannel_c dqs_c dqs_c_far 0 channel"]

    # controller termination, its write drivers left out since they are off and alike on both pads
    codes_pu = " ".join(f"pu{bit}" for bit in range(5))
    lines += [f"xodt_t odt_en odt120 {codes_pu} dqs_t vddqs 0 pod_odt",
              f"xodt_c odt_en odt120 {codes_pu} dqs_c vddqs 0 pod_odt"]

    # noise on the pad difference, ahead of every receiver
    times, values = noise()
    points = ", ".join(f"{time:.6g}, {value:.6g}" for time, value in zip(times, values))
    lines.append(f"bnoise rx_t dqs_t v=pwl(time, {points})")

    # slicer inputs
    lines += level_source("rx_p", "rx_p", SLICER_INPUT[0])
    lines += level_source("rx_n", "rx_n", SLICER_INPUT[1])

    # receive chains, each dqs_rx biased from its own gate
    lines += DES4_CLOCK
    dly = " ".join(f"dly{bit}" for bit in range(7))
    save = ["v(dqs_t)", "v(dqs_c)", "v(rx_t)"]
    for name, shift in shifts.items():
        lines += [
            f"xrx_{name} rx_t dqs_c rx_en closed_{name} in_{name} vdds 0 dqs_rx dvt_na_p={shift:.9g}",
            f"xdly_{name} in_{name} {dly} dly_{name} dly_b_{name} vdds 0 dqs_dly",
            f"xgate_{name} dly_{name} dly_b_{name} gate_en rst_b strobe_{name} strobe_b_{name} closed_{name} vdds 0 dqs_gate",
            f"xslice_even_{name} rx_p rx_n strobe_{name} q_even_{name} q_even_b_{name} vdd 0 slicer",
            f"xslice_odd_{name} rx_p rx_n strobe_b_{name} q_odd_{name} q_odd_b_{name} vdd 0 slicer",
            f"xdes_even_{name} strobe_{name} q_even_{name} rst_b rclk_{name} rclk_{name} "
            + " ".join(f"even{bit}_{name}" for bit in range(4)) + " vdd 0 des4",
            f"xdes_odd_{name} strobe_b_{name} odd_clk_b_{name} odd_ck_{name} vdd 0 des4_clock",
        ]
        for output in [f"rclk_{name}"] + [f"even{bit}_{name}" for bit in range(4)]:
            lines.append(f"xload_{output} {output} vdd 0 rtl_load")
        save += [f"v(in_{name})", f"v(dly_{name})", f"v(strobe_{name})", f"v(strobe_b_{name})", f"v(closed_{name})",
                 f"v(xdes_even_{name}.div_a)", f"v(xdes_even_{name}.div_b)"]

    # The gate opens on the delayed strobe, so the first edges of a read pass dqs_rx with its bias still on.
    # Two bare receivers at the designed trip, one biased and one not, give the shift of those edges.
    for label, bias in BARE.items():
        lines += [f"xbare_{label} rx_t dqs_c rx_en {bias} bare_{label} vdds 0 dqs_rx",
                  f"nbare_{label}_p bare_{label}_b bare_{label} vdds vdds pmos_lvt l=20n nfin=5 "
                  "asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)}",
                  f"nbare_{label}_n bare_{label}_b bare_{label} 0 0 nmos_lvt l=20n nfin=4 "
                  "asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)}"]
        save.append(f"v(bare_{label})")

    lines.append(f".tran {STEP} {STOP:.6g} uic")
    return "\n".join(lines), save


def closed_counts(time, strobe, strobe_b, dividers, vdd, start, stop):
    """Rising slicer clock edges and divider flop changes between start and stop."""
    if not start < stop:
        raise measure.MeasureError("the closed window must end after it starts")
    edges = 0
    for value, what in ((strobe, "strobe"), (strobe_b, "strobe_b")):
        found = measure.crossings(time, value, vdd / 2, "rise", what)
        edges += int(np.count_nonzero((found >= start) & (found <= stop)))
    steps = 0
    for index, value in enumerate(dividers):
        found = measure.crossings(time, value, vdd / 2, "both", f"divider flop {index}")
        steps += int(np.count_nonzero((found >= start) & (found <= stop)))
    return edges, steps


def idle_level(time, out, vdd, start, stop):
    """1 where out stays above HIGH of the supply from start to stop, else 0, and its lowest value there."""
    time, out = measure.waveform(time, out, "dqs_rx output")
    if not (time[0] <= start < stop <= time[-1]):
        raise measure.MeasureError(f"the idle window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("the idle window holds fewer than two points")
    lowest = float(out[inside].min())
    return int(lowest > HIGH * vdd), lowest


def preamble_opening(time, delayed, closed, strobe, vdd, after):
    """Times at which the preamble reaches the gate, the gate opens and the first delayed rising edge arrives.

    The gate opens in the preamble when closed falls after the delayed strobe does and before its next rise, and
    that rise passes to strobe within half a UI. Returns the three times and whether it did.
    """
    preamble = measure.crossings(time, delayed, vdd / 2, "fall", "delayed strobe")
    preamble = preamble[preamble > after]
    opened = measure.crossings(time, closed, vdd / 2, "fall", "gate closed")
    opened = opened[opened > after]
    if preamble.size == 0:
        raise measure.MeasureError("the preamble never reaches the gate")
    if opened.size == 0:
        return float(preamble[0]), None, None, False
    rises = measure.crossings(time, delayed, vdd / 2, "rise", "delayed strobe")
    rises = rises[rises > preamble[0]]
    if rises.size == 0:
        raise measure.MeasureError("no delayed rising edge follows the preamble")
    passed = measure.crossings(time, strobe, vdd / 2, "rise", "strobe")
    passed = passed[(passed >= rises[0]) & (passed < rises[0] + UI / 2)]
    good = bool(preamble[0] < opened[0] < rises[0] and passed.size == 1)
    return float(preamble[0]), float(opened[0]), float(rises[0]), good


def first_edges(time, value, vdd, after):
    """First rising crossing of half the supply after after, and the falling one that follows it."""
    rises = measure.crossings(time, value, vdd / 2, "rise", "receiver output")
    rises = rises[rises > after]
    if rises.size == 0:
        raise measure.MeasureError(f"no rising edge after {after * 1e9:.3f} ns")
    falls = measure.crossings(time, value, vdd / 2, "fall", "receiver output")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasureError(f"no falling edge after {rises[0] * 1e9:.3f} ns")
    return float(rises[0]), float(falls[0])


def biased_edges(lead, ui=UI):
    """Strobe edges of a read train, one a UI from its first rising edge, that leave dqs_rx within lead of it."""
    if not np.isfinite(lead):
        raise measure.MeasureError("the bias lead must be a finite time")
    return 0 if lead < 0 else int(np.floor(lead / ui)) + 1


def judge(data, vdd, names):
    time = data["time"]
    figures = {}
    for name in names:
        edges, steps = closed_counts(time, data[f"v(strobe_{name})"], data[f"v(strobe_b_{name})"],
                                     [data[f"v(xdes_even_{name}.div_a)"], data[f"v(xdes_even_{name}.div_b)"]],
                                     vdd, SETTLE, GATE_EN)
        high, lowest = idle_level(time, data[f"v(in_{name})"], vdd, SETTLE, GATE_EN)
        preamble, opened, first, good = preamble_opening(time, data[f"v(dly_{name})"], data[f"v(closed_{name})"],
                                                          data[f"v(strobe_{name})"], vdd, GATE_EN)
        if opened is not None:
            late, more = closed_counts(time, data[f"v(strobe_{name})"], data[f"v(strobe_b_{name})"],
                                       [data[f"v(xdes_even_{name}.div_a)"], data[f"v(xdes_even_{name}.div_b)"]],
                                       vdd, GATE_EN, opened)
            edges, steps = edges + late, steps + more
        figures[f"{name}_closed_edges"] = edges
        figures[f"{name}_closed_steps"] = steps
        figures[f"{name}_idle_high"] = high
        figures[f"{name}_idle_low_v"] = lowest
        figures[f"{name}_preamble_opens"] = int(good)
        if opened is not None:
            figures[f"{name}_open_to_edge_ps"] = (first - opened) * 1e12
            received = first_edges(time, data[f"v(in_{name})"], vdd, EDGE_SEARCH)[0]
            figures[f"{name}_bias_lead_ps"] = (opened - received) * 1e12
            figures[f"{name}_biased_edges"] = biased_edges(opened - received)

    plain = first_edges(time, data["v(bare_plain)"], vdd, EDGE_SEARCH)
    biased = first_edges(time, data["v(bare_biased)"], vdd, EDGE_SEARCH)
    figures["bias_rise_shift_ps"] = (plain[0] - biased[0]) * 1e12
    figures["bias_fall_shift_ps"] = (biased[1] - plain[1]) * 1e12
    return figures


def main():
    start = cpu_seconds()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        if corner not in LANE_CODES:
            raise IdleError(f"no lane codes for corner {corner!r}")
        environment = Environment()
        environment.folder.mkdir(parents=True, exist_ok=True)
        vdd, vddq = environment.params["vdd"], environment.params["vddq"]

        probe = sweep_trips(environment, "dqs_idle_probe", [("plain", 0.0, False), ("probed", PROBE_SHIFT, False)])
        shifts = planted_shifts(probe["plain"], probe["probed"])
        instances = [(name, shift, False) for name, shift in shifts.items()]
        instances += [(f"{name}_idle", shift, True) for name, shift in shifts.items()]
        trips = sweep_trips(environment, "dqs_idle_trips", instances)
        for name, target in CHAINS.items():
            if abs(trips[name] - target) > TRIP_TOLERANCE:
                raise IdleError(f"{name}: the planted shift put the trip at {trips[name] * 1e3:.3f} mV, "
                                f"not {target * 1e3:.3f} mV")

        body, save = deck(vdd, vddq, LANE_CODES[corner], shifts, environment.netlist.read_text())
        data = run(environment, "dqs_idle", body, save)
        figures = judge(data, vdd, CHAINS)
    except (SpiceError, IdleError, measure.MeasureError) as error:
        print(f"dqs_idle bench failed: {error}", file=sys.stderr)
        return 1
    for name in CHAINS:
        figures[f"{name}_shift_mv"] = shifts[name] * 1e3
        figures[f"{name}_trip_mv"] = trips[name] * 1e3
        figures[f"{name}_trip_idle_mv"] = trips[f"{name}_idle"] * 1e3
    figures["idle_ui"] = IDLE_UI
    figures["cpu_seconds"] = cpu_seconds() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
