import argparse
import re
import sys

import numpy as np

from lodq import measure
from lodq.spice import ROOT, SpiceError, Environment, bit_source, cpu_seconds, level_source, pwl, run, run_many

UI = 125e-12
CLOCK = 2 * UI
WORD = 4 * UI
COMPARED = 127
LEAD = 16
TAIL = 8
HELD_HIGH = 32
STEP = "5p"
DAC_SETTLE = 120e-9
EDGE = 20e-12
DRAM_EDGE = 10e-12
CLOCK_START = 100e-12
RESET_AT = 225e-12
RAMP = 50e-12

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

        # the full decks start from zero (uic), so the supplies ramp up before the clocks start
        lines += [f"v{name} {name} 0 pwl(0 0 {RAMP:.6g} {{{'vdd' if name in ('vdd', 'vdds') else 'vddq'}}})" for name in SUPPLIES]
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
        self.dac_points()
        if "vref" not in codes or "dly" not in codes:
            codes = self.read_codes(codes)
        self.figures["vref_code"], self.figures["dly_code"] = codes["vref"], codes["dly"]
        return codes

    def txclk_phase(self):
        """Time of the first txclk rise after the reset release, from the DQ serialiser alone."""
        lines = ["vvdd vdd 0 dc {vdd}", f'.include "{ROOT / "benches" / "loads.sp"}"']
        lines += [f"vck ck_source 0 pulse(0 {self.vdd} {CLOCK_START - EDGE / 2:.6g} {EDGE} {EDGE} {UI - EDGE:.6g} {CLOCK:.6g})",
                  "rck ck_source ck 200"]
        lines += bit_source("rst_b", "rst_b", [0, 1], RESET_AT - UI, UI, 0, self.vdd, EDGE)
        for bit in range(4):
            lines += level_source(f"d{bit}", f"d{bit}", 0)
        lines += ["xser ck rst_b d0 d1 d2 d3 txclk dout vdd 0 ser4", "xload_txclk txclk vdd 0 rtl_load",
                  "xload_dout dout vdd 0 rtl_load", f".tran {STEP} 2n"]
        data = run(self.environment, "txclk", "\n".join(lines), ["v(txclk)"])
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

    def read_deck(self, codes, bits, start, stop):
        controls = self.code_controls(codes, odt_en=1, rx_en=1, dram_oe=1)
        stimulus = self.dram_inputs(bits, start)
        stimulus["rst_b"] = bit_source("rst_b", "rst_b", [0, 1], start + 6 * UI - UI, UI, 0, self.vdd, EDGE)
        for bit in range(4):
            stimulus[f"txd{bit}"] = level_source(f"txd{bit}", f"txd{bit}", 0)
        deck = self.slice_deck(controls, stimulus)

        # the pump takes a hundred nanoseconds to charge its reservoir, so the run starts it at its settled level
        top = np.mean([point["top"] for point in self.dac.values()])
        reservoir = np.mean([point["xboost.pump"] for point in self.dac.values()])
        deck.append(f".ic v(xslice.vref_top)={top:.6g} v(xslice.xboost.pump)={reservoir:.6g} "
                    f"v(xslice.vref)={self.vref_of(codes['vref']):.6g}")
        deck.append(f".tran {STEP} {stop:.6g} uic")
        return "\n".join(deck)

    def read_codes(self, codes):
        """VrefDQ from the middle of the pad levels, and the delay code that centres the strobe in the data eye.

        Until the logic trains them, these codes come from this characterisation on transistors.
        """
        pattern = [0] * 8 + [1] * 8 + [0] * 8 + [1, 0] * 8
        start = 300e-12
        stop = start + len(pattern) * UI
        save = ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(xslice.rx_p)", "v(xslice.rx_n)"]
        codes = dict(codes)
        # a first VrefDQ near the middle of the POD levels into 60 ohm, so that rx_amp toggles
        step = (self.vref_of(127) - self.vref_of(0)) / 127
        guess = int(np.clip(round((0.68 * self.vddq - self.vref_of(0)) / step), 0, 127))
        first = dict(codes, vref=codes.get("vref", guess), dly=codes.get("dly", 0))
        data = run(self.environment, "levels", self.read_deck(first, pattern, start, stop), save)
        time = data["time"]
        flight = self.flight(time, data["v(dq)"], start)
        high = measure.sample(time, data["v(dq)"], [start + flight + 15.5 * UI])[0]
        low = measure.sample(time, data["v(dq)"], [start + flight + 23.5 * UI])[0]
        target = (high + low) / 2
        self.figures["read_high_v"], self.figures["read_low_v"] = high, low
        if "vref" not in codes:
            codes["vref"] = int(np.clip(round((target - self.vref_of(0)) / step), 0, 127))
        if "dly" in codes:
            return codes

        # strobe delay against code, replaying the strobe pads into the strobe path alone
        window = start + flight + 8 * UI
        transitions = measure.crossings(time, data["v(xslice.rx_p)"] - data["v(xslice.rx_n)"], 0.0)
        transitions = transitions[transitions > window]
        pad = measure.crossings(time, data["v(dqs_t)"] - data["v(dqs_c)"], 0.0, "rise")
        pad = pad[pad > start]
        if transitions.size < 2 or pad.size < 4:
            raise SpiceError("the read characterisation saw too few data or strobe edges")
        replay = (time, data["v(dqs_t)"], data["v(dqs_c)"], start + 24 * UI + flight)

        # a coarse pass over the whole line, then a fine one around the chosen code
        delays = self.strobe_delays(replay, pad[0], (0, 32, 64, 96, 127))
        late = self.late_edges
        reference = measure.centring(late[late > window], transitions)[0] - delays[0]
        offsets = {code: reference + delay for code, delay in delays.items()}
        coarse = self.choose_delay(offsets)
        fine = sorted({max(coarse - 6, 0), min(coarse + 6, 127)} - set(offsets))
        delays.update(self.strobe_delays(replay, pad[0], fine))
        offsets = {code: reference + delay for code, delay in delays.items()}
        self.figures["read_offset_code0_ps"] = offsets[0] * 1e12
        self.figures["strobe_insertion_ps"] = delays[0] * 1e12
        self.figures["strobe_range_ps"] = (delays[127] - delays[0]) * 1e12
        codes["dly"] = self.choose_delay(offsets)
        return codes

    def strobe_delays(self, replay, first, codes):
        """Delay from the first strobe edge at the pad to the first slicer clock edge, at each code.

        The first edge out of the delay line follows the first strobe edge at the pad at every code,
        which fixes the delay without the ambiguity of a whole strobe period.
        """
        delays = {}
        for code, found in self.strobe_edges(*replay, codes=codes).items():
            found = found[found > first]
            spacing = np.diff(found[:6])
            if found.size < 6 or np.any(np.abs(spacing - 2 * UI) > 10e-12):
                raise SpiceError(f"the delay line at code {code} does not pass every strobe edge")
            delays[code] = found[0] - first
            if code == 0:
                self.late_edges = found
        return delays

    def strobe_edges(self, time, strobe_t, strobe_c, stop, codes):
        """Rising slicer clock edges of dqs_rx and dqs_dly at a few codes, driven by recorded strobe pad waveforms.

        The slicers and deserialisers stay on the delay line as its load.
        """
        grid = np.arange(0, stop, 5e-12)
        jobs = []
        for code in codes:
            lines = ["vvdd vdd 0 dc {vdd}", "vvdds vdds 0 dc {vdd}"]
            lines += [f"vdqs_t dqs_t 0 {pwl(grid, np.interp(grid, time, strobe_t))}",
                      f"vdqs_c dqs_c 0 {pwl(grid, np.interp(grid, time, strobe_c))}"]
            lines += level_source("en", "en", self.vdd)
            for bit, value in enumerate(bits_of(code, 7)):
                lines += level_source(f"c{bit}", f"c{bit}", self.vdd if value else 0)
            lines += ["vdata data 0 dc {vdd/2}", "vhold hold 0 dc 0",
                      "xdqs_rx dqs_t dqs_c en dqs_in vdds 0 dqs_rx",
                      "xdly dqs_in c0 c1 c2 c3 c4 c5 c6 strobe strobe_b vdds 0 dqs_dly",
                      "xslice_even data data strobe q_even q_even_b vdd 0 slicer",
                      "xslice_odd data data strobe_b q_odd q_odd_b vdd 0 slicer",
                      "xdes_even strobe hold hold rclk rclk e0 e1 e2 e3 vdd 0 des4",
                      "xdes_odd strobe_b hold hold rclk wck_odd o0 o1 o2 o3 vdd 0 des4",
                      f".tran {STEP} {stop:.6g}"]
            jobs.append((f"strobe{code}", "\n".join(lines), ["v(strobe)"]))
        found = {}
        for code, data in zip(codes, run_many(self.environment, jobs)):
            found[code] = measure.crossings(data["time"], data["v(strobe)"], self.vdd / 2, "rise")
        return found

    @staticmethod
    def choose_delay(offsets):
        """The lowest code whose strobe sits in the middle of a bit, from offsets measured at a few codes.

        The offsets grow with the code and are taken modulo one unit interval between the measured codes.
        """
        codes = sorted(offsets)
        if any(offsets[after] <= offsets[before] for before, after in zip(codes, codes[1:])):
            raise SpiceError("the strobe delay does not grow with the delay code")
        fine = np.arange(128)
        offset = np.interp(fine, codes, [offsets[code] for code in codes])
        wrapped = np.mod(offset + UI / 2, UI) - UI / 2
        for code in fine[:-1]:
            if wrapped[code] <= 0 < wrapped[code + 1]:
                return int(code if -wrapped[code] <= wrapped[code + 1] else code + 1)
        raise SpiceError(f"no delay code centres the strobe: offsets {offsets}")

    def dac_points(self, codes=(0, 127)):
        """Settled ladder top and VrefDQ at a few codes, on the transistor pump and ladder."""
        jobs = []
        for code in codes:
            lines = ["vvddq vddq 0 dc {vddq}", "vvdd vdd 0 dc {vdd}"]
            lines += level_source("en", "en", self.vddq)
            lines += [f"vclk clk_source 0 pulse(0 {self.vdd} 1n {EDGE} {EDGE} {4 * CLOCK - EDGE:.6g} {8 * CLOCK:.6g})",
                      "rclk clk_source clk 200"]
            for bit, value in enumerate(bits_of(code, 7)):
                lines += level_source(f"c{bit}", f"c{bit}", self.vdd if value else 0)
            lines += ["xboost clk en top vddq 0 vref_boost",
                      "xdac top c0 c1 c2 c3 c4 c5 c6 vref vdd 0 vref_dac",
                      "vpad pad 0 dc {vddq*0.7}", "xrx pad vref en outp outn vdd 0 rx_amp"]

            # the reservoir starts at vddq rather than at its operating point, to shorten the settling
            lines += [".ic v(top)={vddq}", f".tran {STEP} {DAC_SETTLE:.6g}"]
            jobs.append((f"dac{code}", "\n".join(lines), ["v(top)", "v(vref)", "v(xboost.pump)"]))
        found = {}
        for code, data in zip(codes, run_many(self.environment, jobs)):
            late = np.linspace(0.9 * DAC_SETTLE, DAC_SETTLE, 41)
            found[code] = {name: float(np.mean(measure.sample(data["time"], data[f"v({name})"], late)))
                           for name in ("top", "vref", "xboost.pump")}
        self.dac = found
        return found

    def vref_of(self, code):
        """VrefDQ at a code, on the straight line through the characterised codes of the resistor ladder."""
        low, high = min(self.dac), max(self.dac)
        return self.dac[low]["vref"] + (code - low) * (self.dac[high]["vref"] - self.dac[low]["vref"]) / (high - low)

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
        # the PRBS is followed by DQ held high, whose energy is a known answer: the strobe share and switching
        bits = np.concatenate((self.bits, np.ones(HELD_HIGH, dtype=int)))
        launch = self.first_txclk + 2 * WORD
        stimulus = {"rst_b": bit_source("rst_b", "rst_b", [0, 1], RESET_AT - UI, UI, 0, self.vdd, EDGE)}
        words = len(bits) // 4
        for bit in range(4):
            column = [0] + [int(bits[4 * word + bit]) for word in range(words)] + [0]
            stimulus[f"txd{bit}"] = bit_source(f"txd{bit}", f"txd{bit}", column, launch + 40e-12 - WORD, WORD, 0,
                                               self.vdd, EDGE)
        stimulus.update(self.dram_inputs(None))
        controls = self.code_controls(codes, wr_en=1, dram_odt=1)
        stop = launch + (words + 3) * WORD + 0.3e-9
        deck = self.slice_deck(controls, stimulus) + [f".tran {STEP} {stop:.6g} uic"]
        save = ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(dq_far)", "v(dqs_t_far)", "v(dqs_c_far)", "v(txclk)"]
        save += [f"i(v{name})" for name in SUPPLIES]
        return ("write", "\n".join(deck), save), lambda data: self.compare_write(data, launch)

    def read(self, codes):
        bits = self.bits
        start = 400e-12
        stop = start + (len(bits) + 16) * UI + 0.8e-9
        save = ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(xslice.rx_p)", "v(xslice.rx_n)", "v(xslice.dqs_in)",
                "v(xslice.strobe)", "v(xslice.vref)", "v(rclk)"]
        save += [f"v(rxd_{half}{bit})" for half in ("even", "odd") for bit in range(4)]
        save += [f"i(v{name})" for name in SUPPLIES]
        padded = list(bits) + [int(bits[index % len(bits)]) for index in range(16)]
        return ("read", self.read_deck(codes, padded, start, stop), save), lambda data: self.compare_read(data, start)

    def run(self, codes):
        """The write and the read run side by side, each compared with the bits sent."""
        jobs = [self.write(codes), self.read(codes)]
        for (job, compare), data in zip(jobs, run_many(self.environment, [job for job, compare in jobs])):
            compare(data)

    # comparison

    def energy(self, data, start, stop, supplies, prefix=None):
        """Energy per bit in pJ drawn between start and stop, with one eighth of the strobe supplies."""
        total = 0.0
        for name in supplies:
            volts = self.vdd if name in ("vdd", "vdds") else self.vddq
            drawn = -measure.charge(data["time"], data[f"i(v{name})"], start, stop, name)
            share = 1 / 8 if name in STROBE_SUPPLIES else 1
            total += drawn * volts * share
            if prefix:
                self.figures[f"{prefix}_p_{name}_mw"] = drawn * volts / (stop - start) * 1e3
        return total / round((stop - start) / UI) * 1e12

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

        # DQ held high: no termination current flows on DQ, and the DRAM's strobe termination draws what its
        # pad voltages and 60 ohm give, so the energy holds two known answers
        held = start + (len(self.bits) - LEAD + 8) * UI
        stop = held + (HELD_HIGH - 16) * UI
        drop = 2 * self.vddq - data["v(dqs_t_far)"] - data["v(dqs_c_far)"]
        expected = self.vddq * measure.charge(time, drop / 60, held, stop) / (stop - held) * UI / 8 * 1e12
        self.figures["dq_high_energy_pj"] = self.energy(data, held, stop, WRITE_SUPPLIES)
        self.figures["dq_high_dram_dq_pj"] = self.energy(data, held, stop, ["vddq_dram"])
        self.figures["dq_high_termination_ratio"] = self.energy(data, held, stop, ["vddqs_dram"]) / expected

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
        lane.run(codes)
    except (SpiceError, measure.MeasureError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    lane.figures["cpu_seconds"] = cpu_seconds()
    for name, value in lane.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
