import argparse
import re
import sys

import numpy as np

from lodq import measure
from lodq.spice import ROOT, SpiceError, Environment, bit_source, cpu_seconds, level_source, run

UI = 125e-12
CLOCK = 2 * UI
WORD = 4 * UI
COMPARED = 127
LEAD = 24
TAIL = 16
EDGE = 20e-12
DRAM_EDGE = 10e-12
CLOCK_START = 100e-12
RESET_AT = 225e-12

LEVELS = ["circuits/pod_drv.sp", "circuits/pod_odt.sp", "circuits/zq_cal.sp", "circuits/lodq_slice.sp"]
BOARD = ["benches/channel.sp", "benches/dram.sp", "benches/loads.sp"]
SUPPLIES = ["vdd", "vddq", "vdds", "vddqs", "vddq_dram", "vddqs_dram"]
STROBE_SUPPLIES = {"vdds", "vddqs", "vddqs_dram"}
WRITE_SUPPLIES = ["vdd", "vddq", "vddq_dram", "vdds", "vddqs", "vddqs_dram"]
READ_SUPPLIES = ["vdd", "vddq", "vdds", "vddqs", "vddqs_dram"]


def stream():
    """The bits sent each way: a periodic PRBS7 of which the 127 from LEAD on are compared."""
    total = LEAD + COMPARED + TAIL
    total += -total % 8
    pattern = measure.prbs7(COMPARED)
    return np.array([pattern[(index - LEAD) % COMPARED] for index in range(total)])


def slice_ports():
    text = (ROOT / "circuits" / "lodq_slice.sp").read_text().replace("\n+", " ")
    return re.search(r"(?im)^\.subckt\s+lodq_slice\s+(.*)$", text)[1].split()


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


class Lane:
    """One corner's lane: characterise, run both ways on transistors, and compare."""

    def __init__(self, environment):
        self.environment = environment
        self.vdd = environment.params["vdd"]
        self.vddq = environment.params["vddq"]
        self.bits = stream()
        self.figures = {}

    # deck pieces

    def includes(self):
        return [f'.include "{ROOT / path}"' for path in LEVELS + BOARD]

    def slice_deck(self, controls, stimulus):
        """The slice, three channels, the DRAM model and every source, with controls {port: level 0 or 1}."""
        lines = self.includes()
        lines += [f"v{name} {name} 0 dc {{{'vdd' if name in ('vdd', 'vdds') else 'vddq'}}}" for name in SUPPLIES]
        ports = slice_ports()
        lines.append("xslice " + " ".join(ports) + " lodq_slice")

        # external calibration resistor, a precision part that no corner moves
        lines.append("rzq zq 0 240")

        lines += ["xchannel_dq dq dq_far 0 channel", "xchannel_dqs_t dqs_t dqs_t_far 0 channel",
                  "xchannel_dqs_c dqs_c dqs_c_far 0 channel"]
        lines.append("xdram dq_far dqs_t_far dqs_c_far dram_d dram_s_t dram_s_c dram_oe dram_odt vddq_dram vddqs_dram 0 dram")

        # register inputs of the logic as the loads of the slice outputs
        for output in ["txclk", "rclk", "zq_out"] + [f"rxd_{half}{bit}" for half in ("even", "odd") for bit in range(4)]:
            lines.append(f"xload_{output} {output} vdd 0 rtl_load")

        driven = set(stimulus)
        for port, level in controls.items():
            lines += level_source(port, port, self.vddq if level else 0)
            driven.add(port)
        for port in ("ck_i", "ck_q", "zq_clk"):
            if port not in driven:
                delay = {"ck_i": CLOCK_START, "ck_q": CLOCK_START + UI / 2, "zq_clk": CLOCK_START}[port]
                period = 8 * CLOCK if port == "zq_clk" else CLOCK
                lines += [f"v{port} {port}_source 0 pulse(0 {self.vdd} {delay - EDGE / 2:.6g} {EDGE} {EDGE} "
                          f"{period / 2 - EDGE:.6g} {period:.6g})", f"r{port} {port}_source {port} 200"]
                driven.add(port)
        for port, source in stimulus.items():
            lines += source
        missing = [port for port in ports if port not in driven | set(SUPPLIES) | {"vss", "dq", "dqs_t", "dqs_c", "zq"}
                   and not port.startswith(("rxd_", "txclk", "rclk", "zq_out"))]
        if missing:
            raise SpiceError(f"the lane drives no source onto {', '.join(missing)}")
        lines.append("vvss vss 0 dc 0")
        return lines

    def code_controls(self, codes, **levels):
        controls = {}
        for name, width, code in (("pu_code", 5, codes["pu"]), ("pd_code", 5, codes["pd"]),
                                  ("zq_pu_try", 5, codes["pu"]), ("zq_pd_try", 5, codes["pd"]),
                                  ("vref_code", 7, codes["vref"]), ("dly_code", 7, codes["dly"])):
            for bit, value in enumerate(bits_of(code, width)):
                controls[f"{name}{bit}"] = value
        base = {"wr_en": 0, "drv48": 0, "odt_en": 0, "odt120": 0, "rx_en": 0, "zq_en": 0, "zq_sel": 0, "zq_swap": 0,
                "dram_oe": 0, "dram_odt": 0}
        base.update(levels)
        controls.update(base)
        return controls

    # characterisation

    def characterise(self, given):
        codes = dict(given)
        if "pu" not in codes or "pd" not in codes:
            from lodq import zq
            found = zq.calibrate(self.environment.header, self.environment.netlist, self.environment.folder / "zq")
            codes["pu"], codes["pd"] = found["pu"], found["pd"]
        self.figures["zq_pu_code"], self.figures["zq_pd_code"] = codes["pu"], codes["pd"]
        self.first_txclk = self.txclk_phase()
        if "vref" not in codes or "dly" not in codes:
            codes = self.read_codes(codes)
        self.figures["vref_code"], self.figures["dly_code"] = codes["vref"], codes["dly"]
        return codes

    def txclk_phase(self):
        """Time of the first txclk rise after the reset release, from a run of the write path alone."""
        codes = {"pu": 16, "pd": 16, "vref": 64, "dly": 0}
        stimulus = {"rst_b": bit_source("rst_b", "rst_b", [0, 1], RESET_AT - UI, UI, 0, self.vdd, EDGE)}
        for bit in range(4):
            stimulus[f"txd{bit}"] = level_source(f"txd{bit}", f"txd{bit}", 0)
        stimulus.update(self.dram_inputs(None))
        deck = self.slice_deck(self.code_controls(codes), stimulus)
        deck.append(".tran 1p 2n")
        data = run(self.environment, "txclk", "\n".join(deck), ["v(txclk)"])
        rises = measure.crossings(data["time"], data["v(txclk)"], self.vdd / 2, "rise")
        rises = rises[rises > RESET_AT]
        if rises.size < 2 or abs(rises[1] - rises[0] - 2 * CLOCK) > 5e-12:
            raise SpiceError(f"txclk does not toggle at 2 GHz after the reset release (rises at {rises})")
        return float(rises[0])

    def dram_inputs(self, bits, start=0.0):
        """DRAM model inputs: data and an edge-aligned strobe from start on, or idle when bits is None."""
        high = self.vddq
        if bits is None:
            return {"dram_d": level_source("dram_d", "dram_d", 0), "dram_s_t": level_source("dram_s_t", "dram_s_t", 0),
                    "dram_s_c": level_source("dram_s_c", "dram_s_c", high)}
        strobe = [1 - index % 2 for index in range(len(bits))]
        return {"dram_d": bit_source("dram_d", "dram_d", list(bits), start, UI, 0, high, DRAM_EDGE),
                "dram_s_t": bit_source("dram_s_t", "dram_s_t", strobe, start, UI, 0, high, DRAM_EDGE),
                "dram_s_c": bit_source("dram_s_c", "dram_s_c", [1 - bit for bit in strobe], start, UI, 0, high, DRAM_EDGE)}

    def read_run(self, name, codes, bits, start, stop, save):
        controls = self.code_controls(codes, odt_en=1, rx_en=1, dram_oe=1)
        stimulus = self.dram_inputs(bits, start)
        stimulus["rst_b"] = bit_source("rst_b", "rst_b", [0, 1], start + 6 * UI - UI, UI, 0, self.vdd, EDGE)
        for bit in range(4):
            stimulus[f"txd{bit}"] = level_source(f"txd{bit}", f"txd{bit}", 0)
        deck = self.slice_deck(controls, stimulus)
        deck.append(f".tran 1p {stop:.6g}")
        return run(self.environment, name, "\n".join(deck), save)

    def read_codes(self, codes):
        """VrefDQ from the middle of the pad levels, and the delay code that centres the strobe in the data eye.

        Until the logic trains them, these codes come from this characterisation on transistors.
        """
        pattern = [0] * 8 + [1] * 8 + [0] * 8 + [1, 0] * 8
        start = 300e-12
        stop = start + len(pattern) * UI
        save = ["v(dq)", "v(xslice.vref)", "v(xslice.rx_p)", "v(xslice.rx_n)", "v(xslice.strobe)"]
        codes = dict(codes)
        first = dict(codes, vref=codes.get("vref", 64), dly=codes.get("dly", 0))
        data = self.read_run("levels", first, pattern, start, stop, save)
        time = data["time"]
        flight = self.flight(time, data["v(dq)"], start)
        high = measure.sample(time, data["v(dq)"], [start + flight + 15.5 * UI])[0]
        low = measure.sample(time, data["v(dq)"], [start + flight + 23.5 * UI])[0]
        target = (high + low) / 2
        self.figures["read_high_v"], self.figures["read_low_v"] = high, low
        if "vref" not in codes:
            dac = self.dac_points([0, 127])
            step = (dac[127] - dac[0]) / 127
            codes["vref"] = int(np.clip(round((target - dac[0]) / step), 0, 127))
        if "dly" in codes:
            return codes

        # strobe delay against code, from the delay line in the read path itself
        delays = {}
        for code in (0, 64, 127):
            data = self.read_run(f"strobe{code}", dict(codes, dly=code), pattern, start, stop, save)
            time = data["time"]
            window = start + flight + 24 * UI
            difference = data["v(xslice.rx_p)"] - data["v(xslice.rx_n)"]
            transitions = measure.crossings(time, difference, 0.0)
            edges = measure.crossings(time, data["v(xslice.strobe)"], self.vdd / 2)
            transitions = transitions[transitions > window]
            edges = edges[edges > window + UI]
            if transitions.size < 4 or edges.size < 4:
                raise SpiceError(f"the strobe characterisation at code {code} saw too few edges")
            delays[code] = measure.centring(edges, transitions)[0]
        codes["dly"] = self.choose_delay(delays)
        return codes

    @staticmethod
    def choose_delay(offsets):
        """The lowest code whose strobe sits in the middle of a bit, from offsets measured at a few codes.

        The offset from the middle of the bit grows with the code and wraps every unit interval, so the
        measured offsets are unwrapped before the line between them is solved for zero.
        """
        codes = sorted(offsets)
        unwrapped = [offsets[codes[0]]]
        for code in codes[1:]:
            turn = offsets[code] - unwrapped[-1]
            unwrapped.append(unwrapped[-1] + turn - UI * round(turn / UI))
        slope = np.polyfit(codes, unwrapped, 1)[0]
        if slope <= 0:
            raise SpiceError("the strobe delay does not grow with the delay code")
        fine = np.arange(128)
        offset = np.interp(fine, codes, unwrapped)
        for shift in (UI * turns for turns in range(0, 6)):
            for code in fine:
                here, after = offset[code] - shift, offset[min(code + 1, 127)] - shift
                if here <= 0 < after:
                    return int(code if -here <= after else code + 1)
        raise SpiceError(f"no delay code centres the strobe: offsets {offsets}")

    def dac_points(self, codes):
        """VrefDQ at a few codes on the transistor pump and ladder, settled."""
        found = {}
        for code in codes:
            lines = [f"vvddq vddq 0 dc {{vddq}}", "vvdd vdd 0 dc {vdd}"]
            lines += level_source("en", "en", self.vddq)
            lines += [f"vclk clk_source 0 pulse(0 {self.vdd} 1n {EDGE} {EDGE} {4 * CLOCK - EDGE:.6g} {8 * CLOCK:.6g})",
                      "rclk clk_source clk 200"]
            for bit, value in enumerate(bits_of(code, 7)):
                lines += level_source(f"c{bit}", f"c{bit}", self.vdd if value else 0)
            lines += ["xboost clk en top vddq 0 vref_boost",
                      "xdac top c0 c1 c2 c3 c4 c5 c6 vref vdd 0 vref_dac",
                      "vpad pad 0 dc {vddq*0.7}", "xrx pad vref en outp outn vdd 0 rx_amp",
                      ".tran 5p 200n"]
            data = run(self.environment, f"dac{code}", "\n".join(lines), ["v(vref)"], step="5p")
            time = data["time"]
            found[code] = float(np.mean(measure.sample(time, data["v(vref)"], np.linspace(180e-9, 200e-9, 41))))
        return found

    def flight(self, time, pad, start):
        """Delay from the DRAM's first bit to the first crossing at the controller pad."""
        middle = (np.max(pad) + np.min(pad)) / 2
        edges = measure.crossings(time, pad, middle)
        edges = edges[edges > start]
        if edges.size == 0:
            raise SpiceError("no edge reached the controller pad")
        return float(edges[0] - start - 8 * UI)

    # runs

    def write(self, codes):
        bits = self.bits
        launch = self.first_txclk + 2 * WORD
        stimulus = {"rst_b": bit_source("rst_b", "rst_b", [0, 1], RESET_AT - UI, UI, 0, self.vdd, EDGE)}
        words = len(bits) // 4
        for bit in range(4):
            column = [0] + [int(bits[4 * word + bit]) for word in range(words)] + [0]
            stimulus[f"txd{bit}"] = bit_source(f"txd{bit}", f"txd{bit}", column, launch + 40e-12 - WORD, WORD, 0,
                                               self.vdd, EDGE)
        stimulus.update(self.dram_inputs(None))
        controls = self.code_controls(codes, wr_en=1, dram_odt=1)
        stop = launch + (words + 3) * WORD + 1.5e-9
        deck = self.slice_deck(controls, stimulus) + [f".tran 1p {stop:.6g}"]
        save = ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(dq_far)", "v(dqs_t_far)", "v(dqs_c_far)", "v(txclk)"]
        save += [f"i(v{name})" for name in SUPPLIES]
        data = run(self.environment, "write", "\n".join(deck), save)
        self.compare_write(data, launch)

    def read(self, codes):
        bits = self.bits
        start = 400e-12
        stop = start + (len(bits) + 16) * UI + 1.5e-9
        save = ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(xslice.rx_p)", "v(xslice.rx_n)", "v(xslice.dqs_in)",
                "v(xslice.strobe)", "v(xslice.vref)", "v(rclk)"]
        save += [f"v(rxd_{half}{bit})" for half in ("even", "odd") for bit in range(4)]
        save += [f"i(v{name})" for name in SUPPLIES]
        padded = list(bits) + [int(bits[index % len(bits)]) for index in range(16)]
        data = self.read_run("read", codes, padded, start, stop, save)
        self.compare_read(data, start)

    # comparison

    def energy(self, data, start, stop, supplies, prefix):
        total = 0.0
        for name in supplies:
            volts = self.vdd if name in ("vdd", "vdds") else self.vddq
            drawn = -measure.charge(data["time"], data[f"i(v{name})"], start, stop, name)
            share = 1 / 8 if name in STROBE_SUPPLIES else 1
            total += drawn * volts * share
            self.figures[f"{prefix}_p_{name}_mw"] = drawn * volts / (stop - start) * 1e3
        return total / COMPARED * 1e12

    def compare_write(self, data, launch):
        time = data["time"]
        far = data["v(dq_far)"]
        strobe = data["v(dqs_t_far)"] - data["v(dqs_c_far)"]
        edges = measure.crossings(time, strobe, 0.0)
        edges = edges[edges > launch]
        vref = (far[time > launch].max() + far[time > launch].min()) / 2
        received = (measure.sample(time, far, edges) > vref).astype(int)
        lag, errors = measure.align(received, self.bits, LEAD, COMPARED)
        self.figures["write_errors"] = errors
        self.figures["write_bits"] = COMPARED
        first = edges[LEAD + lag]
        launched = launch + (LEAD // 4) * WORD + (LEAD % 4) * UI
        self.figures["write_latency_ui"] = (first - launched) / UI

        # DQS against the DQ eye at the DRAM pad and at the controller pads
        transitions = measure.crossings(time, far, vref)
        self.figures["write_skew_dram_ps"] = measure.centring(edges, transitions[transitions > launch])[0] * 1e12
        near = data["v(dq)"]
        near_edges = measure.crossings(time, data["v(dqs_t)"] - data["v(dqs_c)"], 0.0)
        near_transitions = measure.crossings(time, near, (near[time > launch].max() + near[time > launch].min()) / 2)
        self.figures["write_skew_pad_ps"] = measure.centring(near_edges[near_edges > launch],
                                                             near_transitions[near_transitions > launch])[0] * 1e12

        # energy over the 127 compared bits as they leave the controller pad
        pad_delay = self.pad_delay(time, near, far, launch, vref)
        start = first - pad_delay - UI / 2
        self.figures["write_energy_pj"] = self.energy(data, start, start + COMPARED * UI, WRITE_SUPPLIES, "write")

    def pad_delay(self, time, near, far, after, vref):
        near_edges = measure.crossings(time, near, (near[time > after].max() + near[time > after].min()) / 2)
        far_edges = measure.crossings(time, far, vref)
        near_edges = near_edges[near_edges > after]
        delays = [far_edges[far_edges > edge][0] - edge for edge in near_edges[:20] if np.any(far_edges > edge)]
        if not delays:
            raise SpiceError("no edge crossed the channel")
        return float(np.median(delays))

    def compare_read(self, data, start):
        time = data["time"]
        rclk = measure.crossings(time, data["v(rclk)"], self.vdd / 2, "fall")
        rclk = rclk[rclk > start]
        words = [[measure.sample(time, data[f"v(rxd_{half}{bit})"], rclk) > self.vdd / 2 for bit in range(4)]
                 for half in ("even", "odd")]

        # which word holds the earlier bit of each pair depends on the strobe delay, as the logic's parity bit does
        best = None
        for parity in (0, 1):
            received = []
            for index in range(rclk.size):
                for bit in range(4):
                    pair = [int(words[0][bit][index]), int(words[1][bit][index])]
                    received += pair[::-1] if parity else pair
            lag, errors = measure.align(received, self.bits, LEAD, COMPARED)
            if best is None or errors < best[2]:
                best = (parity, lag, errors)
        self.figures["read_parity"], lag, self.figures["read_errors"] = best
        self.figures["read_latency_ui"] = (rclk[(LEAD + lag) // 8] - (start + LEAD * UI)) / UI
        self.figures["read_bits"] = COMPARED

        # eye at the controller pad, against the DRAM's launch times
        launch = start + (LEAD + np.arange(COMPARED)) * UI
        vref = float(np.mean(data["v(xslice.vref)"][time > start]))
        self.figures["read_vref_v"] = vref
        result = measure.eye(time, data["v(dq)"], launch, self.bits[LEAD:LEAD + COMPARED], vref, (0, 2.5e-9))
        self.figures["pad_eye_height_mv"] = result["height"] * 1e3
        self.figures["pad_eye_width_ui"] = result["width"]

        # strobe against data at the slicers, and the matched receive paths
        difference = data["v(xslice.rx_p)"] - data["v(xslice.rx_n)"]
        after = start + LEAD * UI
        transitions = measure.crossings(time, difference, 0.0)
        strobes = measure.crossings(time, data["v(xslice.strobe)"], self.vdd / 2)
        self.figures["read_skew_slicer_ps"] = measure.centring(strobes[strobes > after], transitions[transitions > after])[0] * 1e12
        data_path = self.path_delay(time, data["v(dq)"] - vref, difference, 0.0, after)
        strobe_path = self.path_delay(time, data["v(dqs_t)"] - data["v(dqs_c)"], data["v(xslice.dqs_in)"], self.vdd / 2, after)
        self.figures["read_data_path_ps"] = data_path * 1e12
        self.figures["read_strobe_path_ps"] = strobe_path * 1e12
        self.figures["read_path_mismatch_ps"] = (strobe_path - data_path) * 1e12

        first = start + result["delay"] + LEAD * UI - UI / 2
        self.figures["read_energy_pj"] = self.energy(data, first, first + COMPARED * UI, READ_SUPPLIES, "read")

    @staticmethod
    def path_delay(time, source, target, level, after):
        """Median delay from each zero crossing of source to the next crossing of target through level."""
        inputs = measure.crossings(time, source, 0.0)
        outputs = measure.crossings(time, target, level)
        inputs = inputs[inputs > after]
        delays = [outputs[outputs > edge][0] - edge for edge in inputs if np.any(outputs > edge)]
        if len(delays) < 8:
            raise SpiceError("too few edges to measure a path delay")
        return float(np.median(delays))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodq.lane")
    parser.add_argument("--standin", default="", help="leaf blocks to replace by their behavioural stand-ins")
    parser.add_argument("--codes", default="", help="codes to use in place of characterisation, as pu=N,pd=N,vref=N,dly=N")
    arguments = parser.parse_args(argv)
    standin = [name for name in arguments.standin.split(",") if name]
    given = {}
    for item in filter(None, arguments.codes.split(",")):
        key, _, value = item.partition("=")
        if key not in ("pu", "pd", "vref", "dly") or not value.isdigit():
            parser.error(f"--codes takes pu, pd, vref and dly as NAME=NUMBER, not {item!r}")
        given[key] = int(value)
    try:
        lane = Lane(Environment(standin=standin))
        codes = lane.characterise(given)
        lane.write(codes)
        lane.read(codes)
    except (SpiceError, measure.MeasureError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    lane.figures["cpu_seconds"] = cpu_seconds()
    for name, value in lane.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
