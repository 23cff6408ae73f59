import os
import re
import subprocess
import sys

import numpy as np

from lodq import measure
from lodq.spice import (KLU_LINE, ROOT, Environment, SpiceError, bit_source, cpu_seconds, finished_run, level_source,
                        pad_cells, pwl_source, write_deck)

UI = 125e-12
WORD = 16 * UI
EDGE = 20e-12
DRAM_EDGE = 10e-12
RAMP = 50e-12

# The uic start sends a wave through each delay line, which leaves the gate's input at 1.09 ns at slow on code
# 94, after the first gate_en rises. The reset is released after it, as the lane's decks release it after
# gate_en rises, so the wave cannot open the gate.
RESET_RELEASE = 1.3e-9

# Word clock edges fall on GRID + n * WORD, and the DRAM launches each read a quarter word after one. Each read
# is a lead-in burst and the judged burst, seamless. gate_en rises on the edge before the launch and falls two
# word clocks later, which lies inside the judged burst at the gate while the strobe takes less than 12 UI from
# the DRAM's launch to the gate.
GRID = 1.0e-9
READS = (GRID + WORD / 4, GRID + 7 * WORD + WORD / 4)
BURSTS = 2
PREAMBLE = 2 * UI
POSTAMBLE = 2 * UI

# the DRAM's strobe driver turns on, driving low, one UI ahead of the preamble
DRIVE_LEAD = UI

# One burst of write strobe from the controller, at least 32 UI after the read's release at the pads, with a
# two-UI preamble and a one-UI postamble. The DRAM keeps its write termination on up to the next word-clock edge,
# so the last edges do not reflect from an open line end while the gate can open for the next read.
WRITE = (10.1e-9, 10.1e-9 + 2 * UI + WORD + UI)
WRITE_BITS = [0, 0] + [1, 0] * 8 + [0, 0]
DRAM_ODT_OFF = GRID + np.ceil((WRITE[1] - GRID) / WORD) * WORD

# time after the second read's postamble, for its last edges to pass the longest delay line of the corner
TAILS = {"typical": 1.0e-9, "slow": 1.5e-9, "fast": 1.0e-9}

# leg codes and the delay code that the logic trained in the lane at each corner
LANE_CODES = {
    "typical": {"pu": 10, "pd": 9, "dly": 46},
    "slow": {"pu": 24, "pd": 21, "dly": 45},
    "fast": {"pu": 2, "pd": 1, "dly": 60},
}

# Read centring keeps D + k s codes to both ends of the delay range, so the logic can train any code from the
# room up to the top code less the room. The designed chain takes the lane's code and the shifted chains the two
# ends, swapped at slow so that each idle polarity meets each end at some corner.
DRIFT_ROOM = {"typical": 42, "slow": 33, "fast": 46}
TOP_CODE = 127
HIGH_END = {"typical": "minus36", "slow": "plus36", "fast": "minus36"}

# threshold shift on dqs_rx's na_p, 3 sigma of a 12 mV pair either way
SHIFT = 0.036
CHAINS = {"designed": 0.0, "plus36": SHIFT, "minus36": -SHIFT}

# a delayed strobe further than this from its nearer rail, in percent of the supply, is between the rails
IDLE_OFF_RAIL = 20

# the slicers decide a fixed input, 50 mV apart about the amplifier's output level
SLICER_INPUT = (0.475, 0.425)

# pad differential that marks the DRAM's first strobe edge of a read, clear of the released level
PAD_THRESHOLD = 0.1

# At fast the deck stops under KLU with the time step too small at 8.02 ns, at a row decoder node of the delay
# line on code 60, as the lane's fast read decks did at 0.51 ns. It runs on ngspice's own sparse solver there,
# and a deck that KLU stops this way at another corner runs again on it.
SPARSE_CORNERS = ("fast",)
STOPPED_STEP = re.compile(r"timestep too small", re.I)

# Edges are only counted here, so the 5 ps step serves where the lane's read decks need 2.5 ps for timing.
STEP = "5p"

# the clock buffer of des4, the only part of the odd des4 that loads strobe_b
DES4_CLOCK = [
    ".subckt des4_clock clk clk_b ck vdd vss",
    "nck1_n clk_b clk vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}",
    "nck1_p clk_b clk vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}",
    "nck2_n ck clk_b vss vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)}",
    "nck2_p ck clk_b vdd vdd pmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)}",
    "cclk_b clk_b vss {cwire*cscale}",
    "cck ck vss {cwire*cscale}",
    ".ends des4_clock",
]


class GateError(RuntimeError):
    pass


def chain_codes(corner):
    """Leg codes of the corner and the delay code of each chain."""
    if corner not in LANE_CODES:
        raise GateError(f"no lane codes for corner {corner!r}")
    room = DRIFT_ROOM[corner]
    high = HIGH_END[corner]
    low = next(name for name in CHAINS if name not in ("designed", high))
    codes = dict(LANE_CODES[corner])
    codes["dly"] = {"designed": LANE_CODES[corner]["dly"], low: room, high: TOP_CODE - room}
    if not room <= codes["dly"]["designed"] <= TOP_CODE - room:
        raise GateError(f"the lane's code {codes['dly']['designed']} lies outside the codes that centring can take")
    return codes


def read_bursts():
    """Launch time at the DRAM of every read burst, in order, and the read it belongs to."""
    return [(start + index * WORD, number) for number, start in enumerate(READS) for index in range(BURSTS)]


def gate_en_edges():
    """Rise and fall of gate_en for each read."""
    return [(start - WORD / 4, start - WORD / 4 + BURSTS * WORD) for start in READS]


def stop_time(tail=TAILS["typical"]):
    return READS[-1] + BURSTS * WORD + POSTAMBLE + tail


def strobe_levels(vddq):
    """DRAM strobe input, true side: preamble low, a 1010 stream, postamble low, and the times its driver is on."""
    times, values = [0.0], [0.0]
    enables = []
    for start in READS:
        first = start - PREAMBLE
        last = start + BURSTS * WORD + POSTAMBLE
        enables.append((first - DRIVE_LEAD, last))
        for index in range(BURSTS * 16):
            at = start + index * UI
            level = vddq if index % 2 == 0 else 0.0
            times += [at, at + DRAM_EDGE]
            values += [values[-1], level]
    return times, values, enables


def windows(pad_edge, delay, bursts=BURSTS):
    """(start, end) of each burst of one read at the gate, from the pad's first rising edge and the path delay.

    A window runs from a quarter UI before the burst's first delayed rising edge to a quarter UI before the next
    burst's, so seamless windows meet, and the gate's and the divider's own delays after the last edge stay in.
    """
    first = pad_edge + delay
    return [(first + index * WORD - UI / 4, first + (index + 1) * WORD - UI / 4) for index in range(bursts)]


def first_after(edges, after, what):
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > after]
    if later.size == 0:
        raise measure.MeasureError(f"no {what} after {after * 1e9:.3f} ns")
    return float(later[0])


def count_edges(edges, spans, start):
    """Edges inside each span, and those after start that fall in no span. A span of None holds nothing."""
    edges = np.asarray(edges, dtype=float)
    inside = [0 if span is None else int(np.count_nonzero((edges >= span[0]) & (edges <= span[1])))
              for span in spans]
    outside = edges[edges > start]
    for span in spans:
        if span is not None:
            outside = outside[(outside < span[0]) | (outside > span[1])]
    return inside, int(outside.size)


def judge_chain(time, pad, delayed, strobe, strobe_b, divider, vdd, reads=READS, start=RESET_RELEASE):
    """Edges of one receive chain while closed and in each read burst.

    pad is the strobe pad differential, delayed the gate's true input, strobe and strobe_b the gate's outputs, and
    divider a list of the even des4's divider flop outputs. Returns the closed slicer clock edges, the closed
    divider steps, each burst's rising and falling edges, the path delay of each read and its windows. A read
    whose delayed strobe does not rise 1 to 16 UI after the pad gets no delay and no windows, so its bursts get
    no edges and every edge of it counts as closed.
    """
    pad_rises = measure.crossings(time, pad, PAD_THRESHOLD, "rise", "strobe pad")
    delayed_rises = measure.crossings(time, delayed, vdd / 2, "rise", "delayed strobe")
    spans, delays = [], []
    for launch in reads:
        pad_edge = first_after(pad_rises, launch, "strobe pad rise")
        later = delayed_rises[delayed_rises > pad_edge] - pad_edge
        delay = float(later[0]) if later.size and UI < later[0] < WORD else None
        delays.append(delay)
        spans += [None] * BURSTS if delay is None else windows(pad_edge, delay)
    rising, closed_rising = count_edges(measure.crossings(time, strobe, vdd / 2, "rise", "strobe"), spans, start)
    falling, closed_falling = count_edges(measure.crossings(time, strobe_b, vdd / 2, "rise", "strobe_b"), spans, start)
    steps = 0
    for index, flop in enumerate(divider):
        steps += count_edges(measure.crossings(time, flop, vdd / 2, "both", f"divider flop {index}"), spans, start)[1]
    return {"closed_edges": closed_rising + closed_falling, "closed_steps": steps, "rising": rising,
            "falling": falling, "delays": delays, "spans": spans}


def burst_figures(rising, falling):
    """Fewest and most edges a burst got, and the bursts that did not get exactly 8 rising and 8 falling."""
    if not rising or len(rising) != len(falling):
        raise measure.MeasureError("each burst needs a rising and a falling count")
    totals = [up + down for up, down in zip(rising, falling)]
    split = sum(1 for up, down in zip(rising, falling) if up != 8 or down != 8)
    return min(totals), max(totals), split


def off_rail(values, vdd):
    """Largest distance of any value from its nearer rail, in percent of the supply."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite level to judge against the rails")
    return float(100 * np.max(np.minimum(np.abs(values), np.abs(vdd - values))) / vdd)


def idle_level(time, delayed, vdd, at):
    """1 where the delayed strobe sits high at time at, 0 where low, None between the rails, and its distance
    from the nearer rail in percent of the supply."""
    value = float(measure.sample(time, delayed, [at], "delayed strobe")[0])
    distance = off_rail([value], vdd)
    if distance > IDLE_OFF_RAIL:
        return None, distance
    return int(value > vdd / 2), distance


def opening_off_rail(time, delayed, vdd, result, edges=None, start=RESET_RELEASE):
    """Largest distance of the delayed strobe from a rail while the gate can open ahead of each read's strobe.

    That is from the later of gate_en's rise and the reset release to a UI before the DRAM's driver, turning on
    ahead of the preamble, reaches the gate. A strobe between the rails there can open the gate half way.
    """
    edges = edges or gate_en_edges()
    time = np.asarray(time, dtype=float)
    worst = 0.0
    for number, (rise, fall) in enumerate(edges):
        lead = result["spans"][BURSTS * number]
        if lead is None:
            continue
        end = lead[0] + UI / 4 - PREAMBLE - DRIVE_LEAD - UI
        inside = (time >= max(rise, start) + EDGE) & (time <= end)
        if np.any(inside):
            worst = max(worst, off_rail(np.asarray(delayed)[inside], vdd))
    return worst


def gate_en_misses(result, edges=None):
    """Reads whose gate_en does not rise before the preamble reaches the gate or fall inside the judged burst."""
    edges = edges or gate_en_edges()
    spans = result["spans"]
    misses = []
    for number, (rise, fall) in enumerate(edges):
        lead, judged = spans[BURSTS * number], spans[BURSTS * number + BURSTS - 1]
        if lead is None or judged is None:
            continue
        preamble = lead[0] + UI / 4 - PREAMBLE
        first = judged[0] + UI / 4
        last = first + 15 * UI
        if not rise + EDGE < preamble:
            misses.append(f"read {number}: gate_en rises at {rise * 1e9:.3f} ns, after the preamble reaches the gate")
        elif not (first < fall and fall + EDGE < last):
            misses.append(f"read {number}: gate_en falls at {fall * 1e9:.3f} ns, outside the judged burst "
                          f"({first * 1e9:.3f} to {last * 1e9:.3f} ns)")
    return misses


def transient_counts(text):
    """Newton iterations and time points of the transient, from the rusage lines of an ngspice log."""
    counts = {}
    for key, label in (("iterations", "Transient iterations"), ("points", "Transient timepoints")):
        found = re.findall(rf"^{label} = (.*?)\s*$", text, re.M)
        if len(found) != 1:
            raise GateError(f"the ngspice log holds {len(found)} lines of {label.lower()}, not one")
        if not found[0].isdigit():
            raise GateError(f"the ngspice log gives {label.lower()} as {found[0]!r}")
        counts[key] = int(found[0])
    return counts


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def deck(vdd, vddq, codes, netlist, tail=TAILS["typical"]):
    """The strobe pads, channel and DRAM lines, the write strobe, and one receive chain for each planted shift."""
    stop = stop_time(tail)
    lines = pad_cells(netlist)
    lines += [f'.include "{ROOT / path}"' for path in ("benches/channel.sp", "benches/dram.sp", "benches/loads.sp")]

    # supplies
    for name, level in (("vdd", "vdd"), ("vdds", "vdd"), ("vddqs", "vddq"), ("vddqs_dram", "vddq")):
        lines.append(f"v{name} {name} 0 pwl(0 0 {RAMP:.6g} {{{level}}})")

    # controls
    sources = [("pu", 5, codes["pu"]), ("pd", 5, codes["pd"])]
    sources += [(f"dly_{name}_", 7, codes["dly"][name]) for name in CHAINS]
    for name, width, code in sources:
        for bit, value in enumerate(bits(code, width)):
            lines += level_source(f"{name}{bit}", f"{name}{bit}", vdd if value else 0)
    lines += level_source("rx_en", "rx_en", vdd)
    lines += level_source("drv48", "drv48", 0)
    lines += level_source("odt120", "odt120", 0)
    lines += bit_source("rst_b", "rst_b", [0, 1], RESET_RELEASE - UI, UI, 0, vdd, EDGE, breakpoints=False)
    enable_times = [0.0]
    enable_values = [0.0]
    for rise, fall in gate_en_edges():
        enable_times += [rise, rise + EDGE, fall, fall + EDGE]
        enable_values += [0.0, vdd, vdd, 0.0]
    lines += pwl_source("gate_en", "gate_en", enable_times, enable_values, breakpoints=False)
    lines += pwl_source("wr_en", "wr_en", [0, WRITE[0], WRITE[0] + EDGE, WRITE[1], WRITE[1] + EDGE],
                        [0, 0, vdd, vdd, 0], breakpoints=False)
    lines += pwl_source("odt_en", "odt_en", [0, WRITE[0], WRITE[0] + EDGE, WRITE[1], WRITE[1] + EDGE],
                        [vdd, vdd, 0, 0, vdd], breakpoints=False)
    lines += pwl_source("dram_odt", "dram_odt", [0, WRITE[0], WRITE[0] + EDGE, DRAM_ODT_OFF, DRAM_ODT_OFF + EDGE],
                        [0, 0, vddq, vddq, 0], breakpoints=False)

    # DRAM strobe, driven only over each read
    times, values, enables = strobe_levels(vddq)
    lines += pwl_source("dram_s_t", "dram_s_t", times, values, breakpoints=False)
    lines += pwl_source("dram_s_c", "dram_s_c", times, [vddq - value for value in values], breakpoints=False)
    oe_times, oe_values = [0.0], [0.0]
    for on, off in enables:
        oe_times += [on, on + EDGE, off, off + EDGE]
        oe_values += [0.0, vddq, vddq, 0.0]
    lines += pwl_source("dram_oe", "dram_oe", oe_times, oe_values, breakpoints=False)
    lines += ["xdram_t dqs_t_far dram_s_t dram_oe dram_odt vddqs_dram 0 dram_line",
              "xdram_c dqs_c_far dram_s_c dram_oe dram_odt vddqs_dram 0 dram_line",
              "xchannel_t dqs_t dqs_t_far 0 channel", "xchannel_c dqs_c dqs_c_far 0 channel"]

    # controller pads: termination and the write strobe's predrivers and legs as the slice has them
    # A source at each predriver input stands in for the ser4 outputs.
    codes_pu = " ".join(f"pu{bit}" for bit in range(5))
    codes_pd = " ".join(f"pd{bit}" for bit in range(5))
    lines += bit_source("ser_t", "ser_t", WRITE_BITS, WRITE[0], UI, 0, vdd, EDGE, breakpoints=False)
    lines += bit_source("ser_c", "ser_c", [1 - bit for bit in WRITE_BITS], WRITE[0], UI, 0, vdd, EDGE,
                        breakpoints=False)
    lines += [f"xodt_t odt_en odt120 {codes_pu} dqs_t vddqs 0 pod_odt",
              f"xodt_c odt_en odt120 {codes_pu} dqs_c vddqs 0 pod_odt",
              f"xdrv_t ser_t wr_en drv48 {codes_pu} {codes_pd} dqs_t vddqs 0 pod_drv",
              f"xdrv_c ser_c wr_en drv48 {codes_pu} {codes_pd} dqs_c vddqs 0 pod_drv"]

    # slicer inputs
    lines += level_source("rx_p", "rx_p", SLICER_INPUT[0])
    lines += level_source("rx_n", "rx_n", SLICER_INPUT[1])

    # receive chains on the same pads
    # The odd des4 holds no divider (its rst_b is tied low in the slice), so only its clock buffer stands
    # on strobe_b here, which is all the load that the gate sees from it.
    lines += DES4_CLOCK
    save = ["v(dqs_t)", "v(dqs_c)", "v(gate_en)"]
    for name, shift in CHAINS.items():
        dly = " ".join(f"dly_{name}_{bit}" for bit in range(7))
        lines += [
            f"xrx_{name} dqs_t dqs_c rx_en in_{name} vdds 0 dqs_rx dvt_na_p={shift:g}",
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
        save += [f"v(dly_{name})", f"v(strobe_{name})", f"v(strobe_b_{name})", f"v(closed_{name})",
                 f"v(xdes_even_{name}.div_a)", f"v(xdes_even_{name}.div_b)"]

    lines.append(f".tran {STEP} {stop:.6g} uic")
    return "\n".join(lines), save


def simulate(environment, body, save, sparse=False):
    """Run the deck, on the sparse solver or first under KLU, and return its vectors and each run's counts."""
    counts = []
    if not sparse:
        deck_path, data, log = write_deck(environment, "dqs_gate", body, save)
        returncode = spice_run(environment, deck_path, log)
        text = log.read_text(errors="replace")
        if not STOPPED_STEP.search(text):
            result = finished_run("dqs_gate", returncode, data, log, save, None)
            return result, [transient_counts(text)]
        counts.append(transient_counts(text))
        log.rename(environment.folder / "dqs_gate_klu.log")
        print("dqs_gate stopped under KLU and runs again on the sparse solver", file=sys.stderr)
    deck_path, data, log = write_deck(environment, "dqs_gate", body, save)
    deck_path.write_text("\n".join(line for line in deck_path.read_text().split("\n") if line != KLU_LINE))
    returncode = spice_run(environment, deck_path, log)
    result = finished_run("dqs_gate", returncode, data, log, save, None)
    counts.append(transient_counts(log.read_text(errors="replace")))
    return result, counts


def spice_run(environment, deck_path, log):
    with open(log, "w") as handle:
        return subprocess.run(["ngspice", "-b", deck_path.name], cwd=environment.folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode


def judge(data, vdd):
    """Figures of every chain, each chain's idle level (None between the rails), and the gate_en misses."""
    time = data["time"]
    pad = data["v(dqs_t)"] - data["v(dqs_c)"]
    figures, levels, misses = {}, [], []
    idle_at = (READS[0] + BURSTS * WORD + POSTAMBLE + WRITE[0]) / 2
    for name in CHAINS:
        delayed = data[f"v(dly_{name})"]
        result = judge_chain(time, pad, delayed, data[f"v(strobe_{name})"], data[f"v(strobe_b_{name})"],
                             [data[f"v(xdes_even_{name}.div_a)"], data[f"v(xdes_even_{name}.div_b)"]], vdd)
        misses += [f"{name}, {miss}" for miss in gate_en_misses(result)]
        fewest, most, split = burst_figures(result["rising"], result["falling"])
        level, distance = idle_level(time, delayed, vdd, idle_at)
        levels.append(level)
        figures[f"{name}_closed_edges"] = result["closed_edges"]
        figures[f"{name}_closed_steps"] = result["closed_steps"]
        figures[f"{name}_burst_edges_min"] = fewest
        figures[f"{name}_burst_edges_max"] = most
        figures[f"{name}_burst_split_errors"] = split
        figures[f"{name}_idle_off_rail"] = max(distance, opening_off_rail(time, delayed, vdd, result))
        if result["delays"][0] is not None:
            figures[f"{name}_strobe_path_ps"] = result["delays"][0] * 1e12
    figures["idle_polarities"] = len({level for level in levels if level is not None})
    figures["gate_en_misses"] = len(misses)
    return figures, levels, misses


def main():
    start = cpu_seconds()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        codes = chain_codes(corner)
        environment = Environment()
        environment.folder.mkdir(parents=True, exist_ok=True)
        vdd, vddq = environment.params["vdd"], environment.params["vddq"]
        body, save = deck(vdd, vddq, codes, environment.netlist.read_text(), TAILS[corner])
        data, counts = simulate(environment, body, save, corner in SPARSE_CORNERS)
        figures, levels, misses = judge(data, vdd)
    except (SpiceError, GateError, measure.MeasureError, OSError) as error:
        print(f"dqs_gate bench failed: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"dqs_gate: {miss}", file=sys.stderr)
    words = {None: "between the rails", 0: "low", 1: "high"}
    print("idle level of the delayed strobe: " + ", ".join(f"{name} at code {codes['dly'][name]} {words[level]}"
                                                           for name, level in zip(CHAINS, levels)), file=sys.stderr)
    for name in CHAINS:
        figures[f"{name}_dly_code"] = codes["dly"][name]
    figures["transient_iterations"] = sum(count["iterations"] for count in counts)
    figures["transient_points"] = sum(count["points"] for count in counts)
    figures["solver_runs"] = len(counts)
    figures["cpu_seconds"] = cpu_seconds() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
