import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

from lodq import characterise, icarus, measure, model
from lodq.spice import (JOBS, KLU_LINE, PAD_CELLS, ROOT, SpiceError, Environment, bit_source, clock_source,
                        finished_run, instance_nodes, job_limit, level_source, pad_cells, run, subcircuit_lines,
                        write_deck)

UI = 125e-12
CLOCK = 2 * UI
WORD = 4 * UI
COMPARED = 127
PATTERN = measure.prbs7(COMPARED)
EDGE = 20e-12
DRAM_EDGE = 10e-12
CLOCK_START = 100e-12
RESET_AT = 225e-12
RAMP = 50e-12

# The read strobe out of the 64-stage delay line is not converged at a 5 ps step: against a 1.25 ps run it
# lands 9.0 ps late at 5 ps and 2.2 ps late at 2.5 ps (typical, dly_code 50). The write figures move by less
# than 0.1 ps, 1 mV and 0.2 % between 5 and 2.5 ps, so the writes keep the coarser step. The read sources
# carry no breakpoints, which saves a fifth of the Newton iterations and moves the strobe by 0.8 ps more.
STEPS = {"write": "5p", "read": "2.5p"}

# The idle decks carry no strobe, so they run at the write decks' step. The write idle deck drew the same
# currents at 10 ps as at 5 ps within 0.3 % at slow, but at typical it stopped at 39 ps, in the supply ramp,
# with the time step too small on both solvers, as it did at 20 ps at slow.
IDLE_STEPS = {"write": "5p", "read": "5p"}
BREAKPOINTS = {"write": True, "read": False}

# Each read deck holds every inner node of vref_dac and VrefDQ at the DAC's own operating point at the
# deck's code while the supplies come up, through a conductance that falls to zero at HOLD_RELEASE, before
# the DRAM drives at READ_START.
HOLD_RELEASE = 300e-12
HOLD_SIEMENS = 1e-3

# simulations at once, the bring-up and the characterisation's two decks among them, or LODQ_JOBS when it is set
PROCESSES = 5
CHARACTERISATION_SLOTS = 2
DECKS = {"write": 2, "read": 3}

# The lane's decks are most of the sign-off's CPU and its longest runs. It lowers its own priority and its
# children's by this much, so that the shorter benches that run beside it keep the processors they need to
# finish within their time limits, and it takes what they leave. No result depends on it.
NICENESS = 10

# Each write deck sends the PRBS bits that precede its compared bits, enough for the channel and the slice to
# forget the start-up. After 16 bits the first compared bit sits within 0.3 mV of a continuous stream at
# both pads, and 24 bits move the read eye by 0.3 mV and 0.008 UI (lane at typical).
PREAMBLE = 16

# write timing, in bits
WRITE_TAIL = 4
WRITE_WAIT = 14
HELD_HIGH = 32
HELD_SETTLE = 8
HELD_WINDOW = 16

# The supply current has not quite settled 8 bits after the last PRBS transition, so the deck that ends with
# DQ held high sends the same 9 bits after its compared ones as the first lane did, and its known answers
# see the same last transitions.
HELD_TAIL = 9

# A read strobe edge samples the bit launched about its insertion delay less two unit intervals earlier, and
# des4 shows a decision on its word outputs at most ten unit intervals later. Each read deck therefore leads
# with enough bits for the strobe to reach the slicers and run four edges, and at least READ_LEAD, and ends
# with enough for its last compared word to be read. The decks start from zero with the pump, the ladder's
# taps and VrefDQ at their settled levels (without the taps, VrefDQ took about 3.5 ns at slow to climb from
# 0.21 V while the taps charged, and each deck had to begin with 24 bits).
READ_START = 400e-12
READ_LEAD = 10
WARM_EDGES = 4
WORD_LATENCY = 12
EYE_SEARCH = (0.0, 1e-9)
EYE_STEP = 1e-12
LATENCY_SPREAD = 0.25

# The slicer's set-reset latch holds a decision from shortly after its clock edge to the next one. No strobe
# edge can reach the slicers within three unit intervals of the DRAM's first bit, so edges before that are the
# start-up of the supplies.
DECISION_AT = UI
FIRST_EDGE = 3 * UI

SLICE = "circuits/lodq_slice.sp"
LEVELS = ["circuits/pod_drv.sp", "circuits/pod_odt.sp", "circuits/zq_cal.sp", SLICE]
BOARD = ["benches/channel.sp", "benches/dram.sp", "benches/loads.sp"]
SUPPLIES = ["vdd", "vddq", "vdds", "vddqs", "vddq_dram", "vddqs_dram"]
STROBE_SUPPLIES = {"vdds", "vddqs", "vddqs_dram"}
WRITE_SUPPLIES = ["vdd", "vddq", "vddq_dram", "vdds", "vddqs", "vddqs_dram"]
READ_SUPPLIES = ["vdd", "vddq", "vdds", "vddqs", "vddqs_dram"]
PUMP_LEVELS = ("top", "reservoir", "vref")
CODES = ("pu", "pd", "vref", "dly", "parity")
RESET_CODES = {"vref": 64, "dly": 0}
REPLAY = ROOT / "tb" / "model" / "lodq_replay_tb.sv"

# the replay writes its waves from this many bits ahead of the compared ones, past the longest PRBS7 run
REPLAY_LEAD = 8
REPLAY_TOP = "lodq_replay_tb"

# Each direction's decks hold the blocks that carry or load that direction. Every pad keeps its driver, its
# termination and the receivers' input devices. The blocks that leave a direction go to that direction's idle
# deck, which runs them on the same sources so that their draw over the same windows joins the energy. inputs
# are the nets that a leaving block drives into one that stays, held at the level it gives in that direction,
# and outputs the nets driven the other way, held in the idle deck at the level the staying block gives.
DIRECTIONS = {
    "write": {"leave": ("vref_boost", "vref_dac", "dqs_dly", "dqs_gate", "slicer", "des4", "zq_cal"),
              "inputs": {"vref": "vss"}, "outputs": {"rx_p": "vdd", "rx_n": "vdd", "dqs_in": "vss"}, "loads": {}},
    "read": {"leave": ("ser4", "zq_cal"), "inputs": {"ser_dq": "vss", "ser_dqst": "vss", "ser_dqsc": "vss"},
             "outputs": {}, "loads": {"pod_drv": "xpre"}},
}
SLICE_SUPPLIES = ("vdd", "vddq", "vdds", "vddqs", "vss")
PADS = ("dq", "dqs_t", "dqs_c")
OUTPUTS = ("txclk", "rclk", "zq_out") + tuple(f"rxd_{half}{bit}" for half in ("even", "odd") for bit in range(4))

# a deck that KLU stops this way runs again without it
STOPPED_STEP = re.compile(r"timestep too small", re.I)


def split(count, decks):
    """(first, count) of each deck's compared bits: consecutive runs that cover range(count) exactly once."""
    if not isinstance(decks, int) or not 1 <= decks <= count:
        raise ValueError(f"{count} compared bits cannot go to {decks} decks")
    bounds = [round(index * count / decks) for index in range(decks + 1)]
    return [(bounds[index], bounds[index + 1] - bounds[index]) for index in range(decks)]


def sent_bits(first, count, before, after):
    """The periodic PRBS7 around compared bits first to first + count - 1, with before and after bits."""
    return np.array([PATTERN[(first - before + index) % COMPARED] for index in range(before + count + after)])


def slice_ports():
    text = (ROOT / "circuits" / "lodq_slice.sp").read_text().replace("\n+", " ")
    return re.search(r"(?im)^\.subckt\s+lodq_slice\s+(.*)$", text)[1].split()


def instance_lines(text, cell):
    """Ports and instance lines (name, nets, cell, words) of a subcircuit in text."""
    cells = subcircuit_lines(text)
    if cell not in cells:
        raise SpiceError(f"the netlist holds no {cell}")
    instances = []
    for words in cells[cell]["lines"]:
        if words[0][0] != "x":
            raise SpiceError(f"{cell} holds {words[0]}, and a part of it takes instances only")
        nets = instance_nodes(words)
        instances.append((words[0], nets[:-1], nets[-1], words))
    return cells[cell]["ports"], instances


def renamed(words, nets):
    return " ".join(nets.get(word, word) for word in words)


def slice_part(slice_text, level_text, direction, idle=False):
    """lodq_slice cut to one direction's deck, or to its idle deck, as a subcircuit with the slice's ports.

    Returns the subcircuit's lines and the set of ports that it uses. A net between blocks that stay and
    blocks that leave must be listed in the direction's inputs or outputs, so a changed slice fails here.
    """
    rules = DIRECTIONS[direction]
    ports, instances = instance_lines(slice_text, "lodq_slice")
    leaving = [item for item in instances if item[2] in rules["leave"]]
    staying = [item for item in instances if item[2] not in rules["leave"]]
    unknown = set(rules["leave"]) - {item[2] for item in instances}
    if unknown or not leaving or not staying:
        raise SpiceError(f"the slice holds no {', '.join(sorted(unknown)) or 'block to keep or to leave'}")

    # nets that both sides touch, apart from ports
    inner = [{net for item in side for net in item[1] if net not in ports} for side in (staying, leaving)]
    shared = inner[0] & inner[1]
    listed = set(rules["inputs"]) | set(rules["outputs"])
    if shared != listed:
        raise SpiceError(f"the {direction} decks list {', '.join(sorted(listed)) or 'no net'} between the blocks "
                         f"that stay and those that leave, and the slice has {', '.join(sorted(shared)) or 'none'}")

    name = f"lodq_slice_{direction}_idle" if idle else f"lodq_slice_{direction}"
    lines = [f".subckt {name} " + " ".join(ports)]
    chosen, ties = (leaving, rules["outputs"]) if idle else (staying, rules["inputs"])
    lines += [renamed(item[3], ties) for item in chosen]
    used = {ties.get(net, net) for item in chosen for net in item[1]}

    # the first stage of a staying block that a leaving one drives, as the idle deck's load
    if idle:
        for instance, nets, cell, words in staying:
            if cell in rules["loads"] and set(nets) & set(rules["inputs"]):
                cell_ports, children = instance_lines(level_text, cell)
                child = [item for item in children if item[0] == rules["loads"][cell]]
                if len(child) != 1:
                    raise SpiceError(f"{cell} holds no single {rules['loads'][cell]}")
                mapping = dict(zip(cell_ports, nets))
                copy = [f"{child[0][0]}_{instance[1:]}"]
                copy += [mapping.get(net, f"{instance}_{net}") for net in child[0][1]] + [child[0][2]]
                lines.append(" ".join(copy))
                used |= set(copy[1:-1])
    lines.append(f".ends {name}")
    return lines, used & set(ports)


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def parse_pairs(text, names, what):
    """NAME=NUMBER pairs separated by commas, each name one of names and given once."""
    found = {}
    for item in filter(None, (part.strip() for part in text.split(","))):
        key, sign, value = item.partition("=")
        if not sign or key not in names or key in found:
            raise ValueError(f"{what} takes {', '.join(names)} once each as NAME=NUMBER, not {item!r}")
        try:
            found[key] = float(value)
        except ValueError:
            raise ValueError(f"{what}: {item!r} holds no number") from None
        if not np.isfinite(found[key]):
            raise ValueError(f"{what}: {item!r} holds no finite number")
    return found


def read_margins(values, dly):
    """Bits a read deck sends before and after its compared ones, from the strobe's insertion delay at a code."""
    insertion = (values["dqs_rx_delay_ps"] + values["dly_ps"][dly]) * 1e-12
    lead = max(READ_LEAD, math.ceil(insertion / UI) + WARM_EDGES)
    return lead, math.ceil(insertion / UI) + WORD_LATENCY


def pump_levels(values, code):
    """Settled ladder top, pump reservoir and VrefDQ at a code, from the parameter file."""
    return {"top": float(values["vref_top_v"]), "reservoir": float(values["vref_pump_v"]),
            "vref": float(values["vref_top_v"] * values["vref_ratio"][code])}


def cell_nodes(text, cell, instance):
    """Every inner node of a cell and the cells it calls, as ngspice names them under an instance.

    A cell's ports are left out, and so are the ports of the cells it calls, which are nodes of the caller.
    """
    cells = {}
    for name, found in subcircuit_lines(text).items():
        cells[name] = entry = {"ports": found["ports"], "devices": []}
        for words in found["lines"]:
            if words[0][0] in "mn":
                entry["devices"].append((None, words[1:5]))
            elif words[0][0] in "rc":
                entry["devices"].append((None, words[1:3]))
            elif words[0][0] == "x":
                entry["devices"].append((words[0], instance_nodes(words)))
    if cell not in cells:
        raise SpiceError(f"the netlist holds no {cell}")
    found = []

    def walk(name, path, mapping):
        def where(node):
            return "0" if node in ("0", "gnd") else mapping.get(node, f"{path}.{node}")

        for child, nodes in cells[name]["devices"]:
            if child is None:
                names = [where(node) for node in nodes]
            else:
                kind, nodes = nodes[-1], nodes[:-1]
                if kind not in cells or len(nodes) != len(cells[kind]["ports"]):
                    raise SpiceError(f"{path}.{child} calls {kind}, which the netlist does not hold with {len(nodes)} ports")
                names = [where(node) for node in nodes]
                walk(kind, f"{path}.{child}", dict(zip(cells[kind]["ports"], names)))
            found.extend(node for node in names if node.startswith(f"{instance}.") and node not in found)

    walk(cell, instance, {port: f"port:{port}" for port in cells[cell]["ports"]})
    return found


def dac_instance(slice_text):
    """The name of the slice's vref_dac instance and its port nodes, from the slice's netlist."""
    cells = characterise.subcircuits(slice_text)
    if "lodq_slice" not in cells:
        raise SpiceError("the slice netlist holds no lodq_slice")
    dacs = [(name, nodes) for name, nodes, kind in cells["lodq_slice"]["instances"] if kind == "vref_dac"]
    if len(dacs) != 1:
        raise SpiceError(f"the slice holds {len(dacs)} vref_dac instances, not one")
    return dacs[0]


def operating_deck(nodes, code, top, vdd):
    """A deck of vref_dac alone, its top held at a level and its code set, that saves every inner node.

    A dc sweep of two points of a dummy source stands in for an operating point, since a saved run needs two rows.
    """
    lines = ["vvdd vdd 0 dc {vdd}", f"vtop top 0 dc {top:.9g}", "vsweep sweep 0 dc 0", "rsweep sweep 0 1k"]
    lines += [f"vc{bit} c{bit} 0 dc {vdd if code >> bit & 1 else 0:.6g}" for bit in range(7)]
    lines.append("xdac top c0 c1 c2 c3 c4 c5 c6 vref vdd 0 vref_dac")
    lines.append(".dc vsweep 0 1m 1m")
    return "\n".join(lines), ["v(vref)"] + [f"v({node})" for node in nodes]


def hold_sources(levels, release=HOLD_RELEASE, conductance=HOLD_SIEMENS):
    """Current sources that pull each node to its level with a conductance that falls to zero at release.

    Under uic, initial conditions on the ladder's nodes did not hold, even where a wire capacitor sits,
    because the devices' own charge starts from zero and the nodes fell back to recharge through the
    ladder. These sources give the nodes their levels while the supplies come up, and let go of them
    smoothly before the DRAM drives.
    """
    return [f"bhold{index} {node} 0 i=(v({node})-{volts:.9g})*{conductance:.6g}*max(0,1-time/{release:.6g})"
            for index, (node, volts) in enumerate(levels.items())]


# measurements

def eye_levels(time, value, launch, bits, delays):
    """Lowest one and highest zero of a waveform over its bits, at each delay after their launch times."""
    launch = np.asarray(launch, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if launch.shape != bits.shape or launch.size < 2:
        raise measure.MeasureError("launch times and bits must be equal arrays of two or more")
    if not (np.any(bits == 1) and np.any(bits == 0)) or not set(np.unique(bits)) <= {0, 1}:
        raise measure.MeasureError("an eye needs both ones and zeros, and nothing else")
    samples = measure.sample(time, value, (launch[None, :] + np.asarray(delays)[:, None]).ravel())
    samples = samples.reshape(len(delays), launch.size)
    return samples[:, bits == 1].min(axis=1), samples[:, bits == 0].max(axis=1)


def merged_eye(delays, parts, vref, step=EYE_STEP):
    """Height, width and delay of the eye over every part's bits, each part a (lowest one, highest zero) pair.

    This is measure.eye taken over the union of the parts' bits, so a split run gives the eye of the whole.
    """
    delays = np.asarray(delays, dtype=float)
    if not parts:
        raise measure.MeasureError("no eye to merge")
    for lowest, highest in parts:
        if np.shape(lowest) != delays.shape or np.shape(highest) != delays.shape:
            raise measure.MeasureError("every part of an eye must be sampled at the same delays")
    lowest_one = np.min([part[0] for part in parts], axis=0)
    highest_zero = np.max([part[1] for part in parts], axis=0)
    if not (np.all(np.isfinite(lowest_one)) and np.all(np.isfinite(highest_zero))):
        raise measure.MeasureError("an eye part holds a value that is not a finite number")
    heights = lowest_one - highest_zero
    best = int(np.argmax(heights))
    if best in (0, delays.size - 1):
        raise measure.MeasureError("the widest opening lies at an end of the delay search")
    open_at_vref = (lowest_one > vref) & (highest_zero < vref)
    width = 0.0
    if open_at_vref[best]:
        low = high = best
        while low > 0 and open_at_vref[low - 1]:
            low -= 1
        while high < delays.size - 1 and open_at_vref[high + 1]:
            high += 1
        if low == 0 or high == delays.size - 1:
            raise measure.MeasureError("the eye at vref reaches the end of the delay search, so its width is unknown")
        width = (high - low + 1) * step / UI
    return {"height": float(heights[best]), "width": float(width), "delay": float(delays[best])}


def merged_centring(parts):
    """Mean offset of strobe edges from the middle of their bits, over several runs of (strobe, data) edges.

    Each run is moved clear of the others before they are joined, and its strobe edges before its own first
    data transition are dropped, so that no edge is taken against another run's data.
    """
    if not parts:
        raise measure.MeasureError("no strobe edges to centre")
    strobes, transitions = [], []
    shift = 0.0
    for strobe, data in parts:
        strobe = np.asarray(strobe, dtype=float)
        data = np.sort(np.asarray(data, dtype=float))
        if data.size == 0 or strobe.size == 0:
            raise measure.MeasureError("a run has no strobe edges or no data transitions")
        strobe = strobe[strobe > data[0]]
        offset = shift - data[0]
        strobes.append(strobe + offset)
        transitions.append(data + offset)
        shift = max(strobe.max(initial=data[0]), data[-1]) + offset + 10 * UI
    return measure.centring(np.concatenate(strobes), np.concatenate(transitions))[0]


def balanced_median(rises, falls):
    """Median path delay over equal numbers of rising and falling edges.

    The strobe receiver's rising and falling delays differ by about 2 ps, so the median of an odd count of
    alternating edges would land on one of them rather than between.
    """
    count = min(len(rises), len(falls))
    if count < 4:
        raise measure.MeasureError("too few edges to measure a path delay")
    return float(np.median(list(rises[:count]) + list(falls[:count])))


def merged_latency(latencies, what):
    """The latency in UI that every deck shares, which a single start-up gives them all."""
    if not latencies:
        raise measure.MeasureError(f"no {what} latency to merge")
    if max(latencies) - min(latencies) > LATENCY_SPREAD:
        found = ", ".join(f"{value:.3f}" for value in latencies)
        raise measure.MeasureError(f"the decks disagree on the {what} latency: {found} UI")
    return float(np.mean(latencies))


def interleave(even, odd):
    """One stream of decisions in time order from each slicer's (times, bits), and which slicer took each.

    The slicers clock on opposite strobe edges, so their decisions must alternate. The stream starts with an
    even one. Returns times, bits and a flag that is True where the odd slicer decided.
    """
    times = np.concatenate((np.asarray(even[0], dtype=float), np.asarray(odd[0], dtype=float)))
    bits = np.concatenate((np.asarray(even[1], dtype=int), np.asarray(odd[1], dtype=int)))
    flags = np.concatenate((np.zeros(len(even[0]), dtype=bool), np.ones(len(odd[0]), dtype=bool)))
    if times.size != bits.size or times.size < 2 or not np.all(np.isfinite(times)):
        raise measure.MeasureError("each slicer needs as many finite decision times as decisions")
    order = np.argsort(times, kind="stable")
    times, bits, flags = times[order], bits[order], flags[order]
    if flags[0]:
        times, bits, flags = times[1:], bits[1:], flags[1:]
    if np.any(flags[1:] == flags[:-1]):
        at = times[1:][flags[1:] == flags[:-1]][0]
        raise measure.MeasureError(f"two decisions of one slicer follow each other at {at:.6g} s")
    return times, bits, flags


def compare_stream(bits, flags, sent, start, count, parity):
    """Lag and errors of a received stream against sent[start:start + count] under the logic's word parity.

    Parity 1 means that the odd slicer takes the bits at even positions of the DRAM's stream. sent starts at
    an even position and the stream with an even-slicer decision, so the parity fixes the lag's own parity.
    """
    if parity not in (0, 1):
        raise measure.MeasureError(f"a word parity is 0 or 1, not {parity!r}")
    if len(flags) != len(bits) or len(flags) == 0 or flags[0]:
        raise measure.MeasureError("the stream must start with an even-slicer decision and tag every bit")
    return measure.align(bits, sent, start, count, parity=parity)


def word_bits(words, edges, latency):
    """Map each des4 word onto its slicer's clock edges, taking its entry 0 as edge index latency back.

    words holds (sample time, four bits) pairs, edges the clock edge times of that slicer. Returns the edge
    time and bit of every word entry whose edge exists, in edge order.
    """
    times, bits = [], []
    for sampled, entries in words:
        last = int(np.searchsorted(edges, sampled, side="right")) - latency
        for entry, value in enumerate(entries):
            index = last + entry
            if 0 <= index < len(edges):
                times.append(edges[index])
                bits.append(int(value))
    return np.array(times), np.array(bits, dtype=int)


def shared_latency(fits):
    """The one des4 word latency of several fits {name: (latency, mismatches, entries)}, which must agree."""
    if not fits:
        raise measure.MeasureError("no des4 word latency to share")
    found = {fit[0] for fit in fits.values()}
    if len(found) != 1:
        listed = ", ".join(f"{name} {fit[0]}" for name, fit in fits.items())
        raise measure.MeasureError(f"the des4 halves or decks disagree on the word latency: {listed} edges")
    return found.pop()


def placed_halves(even, odd):
    """Both des4 halves placed at one word latency, counted on each slicer's own edges before the rclk sample.

    even and odd hold each half's (slicer edges, decisions, words), both halves' words sampled on the same rclk
    edges. An odd half framed a word apart from the even one fits four edges apart, and the logic, which takes
    both words on one edge, would pair bits eight unit intervals apart, so the halves must agree. Returns the
    latency, each half's fit and each half's (times, bits).
    """
    fits = {half: word_latency(words, edges, decisions)
            for half, (edges, decisions, words) in (("even", even), ("odd", odd))}
    latency = shared_latency(fits)
    streams = [word_bits(words, edges, latency) for edges, decisions, words in (even, odd)]
    return latency, fits, streams


def counted_samples(samples, edges):
    """The word samples taken no later than the last kept edge of every slicer.

    A word is placed by counting its slicer's edges before it. Edges too close to the end of a run to show a
    decision are dropped, so a word sampled after them would be placed one or more edges early.
    """
    edges = [np.asarray(times, dtype=float) for times in edges]
    if not edges or any(times.size == 0 or not np.all(np.isfinite(times)) for times in edges):
        raise measure.MeasureError("every slicer needs finite clock edges to place its words")
    samples = np.asarray(samples, dtype=float)
    return samples[samples <= min(times.max() for times in edges)]


def word_latency(words, edges, decisions, choices=range(3, 16)):
    """The edge offset at which des4 words repeat their slicer's decisions, with its mismatches.

    Of equal matches the smallest offset wins, and at least 16 entries must be compared.
    """
    best = None
    decided = dict(zip(np.asarray(edges, dtype=float), np.asarray(decisions, dtype=int)))
    for latency in choices:
        times, bits = word_bits(words, edges, latency)
        if bits.size < 16:
            continue
        wrong = int(np.count_nonzero(bits != np.array([decided[at] for at in times])))
        if best is None or wrong < best[1]:
            best = (latency, wrong, bits.size)
    if best is None:
        raise measure.MeasureError("too few des4 words to place against the slicer decisions")
    return best


# processes

class Processes:
    """Child processes started in the order added, taking at most `slots` at once, with their CPU seconds."""

    def __init__(self, slots=None):
        self.slots = slots or (job_limit() if os.environ.get(JOBS) else PROCESSES)
        self.waiting = []
        self.running = {}
        self.ended = {}
        self.usage = {}

    def add(self, name, command, folder, log, slots=1, environment=None):
        if name in self.running or name in self.ended or any(job[0] == name for job in self.waiting):
            raise SpiceError(f"two runs are called {name}")
        if not 1 <= slots <= self.slots:
            raise SpiceError(f"{name} takes {slots} slots of {self.slots}")
        self.waiting.append((name, command, folder, log, slots, environment))

    def taken(self):
        return sum(job["slots"] for job in self.running.values())

    def poll(self):
        """Reap what ended and start what fits; returns the names that ended."""
        ended = []
        for name, job in list(self.running.items()):
            pid, status, usage = os.wait4(job["process"].pid, os.WNOHANG)
            if pid:
                job["process"].returncode = os.waitstatus_to_exitcode(status)
                job["handle"].close()
                self.usage[name] = {"cpu": usage.ru_utime + usage.ru_stime, "wall": time.monotonic() - job["began"],
                                    "began": job["began"]}
                self.ended[name] = job["process"].returncode
                del self.running[name]
                ended.append(name)
        while self.waiting and self.taken() + self.waiting[0][4] <= self.slots:
            name, command, folder, log, slots, environment = self.waiting.pop(0)
            handle = open(log, "w")
            process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                       env=environment)
            self.running[name] = {"process": process, "handle": handle, "began": time.monotonic(), "slots": slots}
        return ended

    def wait(self, names, watch=None):
        """Poll until every run named has ended, calling watch() between polls; returns their exit codes."""
        names = list(names)
        while True:
            self.poll()
            if watch:
                watch()
            if all(name in self.ended for name in names):
                return {name: self.ended[name] for name in names}
            unknown = [name for name in names if name not in self.ended and name not in self.running
                       and not any(job[0] == name for job in self.waiting)]
            if unknown:
                raise SpiceError(f"no run is called {', '.join(unknown)}")
            time.sleep(0.2)

    def retry(self, name, kept):
        """Forget that run name ended, so that it can be added again, keeping its CPU seconds as run kept."""
        if name not in self.ended or kept in self.usage:
            raise SpiceError(f"{name} has not ended, or {kept} is taken")
        self.usage[kept] = self.usage.pop(name)
        del self.ended[name]

    def stop(self):
        self.waiting.clear()
        for job in self.running.values():
            if job["process"].poll() is None:
                job["process"].kill()
                job["process"].wait()
            job["handle"].close()
        self.running.clear()

    def cpu(self, names):
        return sum(self.usage[name]["cpu"] for name in names)


class Lane:
    """One corner's lane: characterise, bring up on the model, run both ways on transistors, and compare."""

    def __init__(self, environment, decks=None, processes=None):
        self.environment = environment
        self.folder = environment.folder
        self.vdd = environment.params["vdd"]
        self.vddq = environment.params["vddq"]
        self.decks = dict(DECKS if decks is None else decks)
        self.processes = processes or Processes()
        self.figures = {}
        self.decks_run = {}
        self.values = None
        self.dac_levels = None
        self.levels = None
        self.trace = []
        self.windows = {}

    # deck pieces

    def includes(self):
        """The levels and board parts, with the identical legs of each driver and termination folded."""
        lines = pad_cells(self.environment.netlist.read_text())
        return lines + [f'.include "{ROOT / path}"' for path in LEVELS + BOARD if path not in PAD_CELLS]

    def slice_deck(self, controls, stimulus, stop, breakpoints=True, direction=None, idle=False):
        """The slice or a direction's part of it, with the channels, the DRAM model and the sources it takes.

        controls are {port: level 0 or 1}. A part without pads takes neither the board nor its sources.
        """
        lines = self.includes()
        ports = slice_ports()
        if direction is None:
            cell, used = "lodq_slice", set(ports)
        else:
            levels = "\n".join((ROOT / path).read_text() for path in LEVELS)
            part, used = slice_part((ROOT / SLICE).read_text(), levels, direction, idle)
            lines += part
            cell = part[0].split()[1]
        board = bool(used & set(PADS))

        # the full decks start from zero (uic), so the supplies ramp up before the clocks start
        for name in self.supplies(used):
            lines.append(f"v{name} {name} 0 pwl(0 0 {RAMP:.6g} {{{'vdd' if name in ('vdd', 'vdds') else 'vddq'}}})")
        lines.append("xslice " + " ".join(ports) + f" {cell}")

        # external calibration resistor, a precision part that no corner moves
        if "zq" in used:
            lines.append("rzq zq 0 240")

        if board:
            lines += ["xchannel_dq dq dq_far 0 channel", "xchannel_dqs_t dqs_t dqs_t_far 0 channel",
                      "xchannel_dqs_c dqs_c dqs_c_far 0 channel"]
            lines.append("xdram dq_far dqs_t_far dqs_c_far dram_d dram_s_t dram_s_c dram_oe dram_odt vddq_dram "
                         "vddqs_dram 0 dram")

        # register inputs of the logic as the loads of the slice outputs
        for output in OUTPUTS:
            if output in used:
                lines.append(f"xload_{output} {output} vdd 0 rtl_load")

        def wanted(port):
            return port in used if port in ports else board

        driven = {port for port in stimulus if wanted(port)}
        for port, level in controls.items():
            if wanted(port):
                lines += level_source(port, port, self.vddq if level else 0)
                driven.add(port)
        for port in ("ck_i", "ck_q", "zq_clk"):
            if port not in driven and port in used:
                middle = {"ck_i": CLOCK_START, "ck_q": CLOCK_START + UI / 2, "zq_clk": CLOCK_START}[port]
                period = 8 * CLOCK if port == "zq_clk" else CLOCK
                lines += clock_source(port, port, 0, self.vdd, middle, EDGE, period, stop, breakpoints=breakpoints)
                driven.add(port)
        for port, source in stimulus.items():
            if wanted(port):
                lines += source
        missing = [port for port in ports if port in used and port not in driven | set(SLICE_SUPPLIES) | set(PADS)
                   | {"zq"} | set(OUTPUTS)]
        if missing:
            raise SpiceError(f"the lane drives no source onto {', '.join(missing)}")
        lines.append("vvss vss 0 dc 0")
        return lines

    @staticmethod
    def supplies(used):
        """The supplies a deck holds: the slice's that its part uses, and the DRAM's where it has pads."""
        board = bool(used & set(PADS))
        return [name for name in SUPPLIES if name in used or (board and name.endswith("_dram"))]

    def idle_supplies(self, direction):
        return self.supplies(slice_part((ROOT / SLICE).read_text(),
                                        "\n".join((ROOT / path).read_text() for path in LEVELS), direction, True)[1])

    def code_controls(self, codes, **levels):
        controls = {}
        for name, width, code in (("pu_code", 5, codes["pu"]), ("pd_code", 5, codes["pd"]),
                                  ("zq_pu_try", 5, codes["pu"]), ("zq_pd_try", 5, codes["pd"]),
                                  ("vref_code", 7, codes["vref"]), ("dly_code", 7, codes["dly"])):
            for bit, value in enumerate(bits_of(code, width)):
                controls[f"{name}{bit}"] = value
        base = {"wr_en": 0, "drv48": 0, "odt_en": 0, "odt120": 0, "rx_en": 0, "gate_en": 0, "zq_en": 0, "zq_sel": 0,
                "zq_swap": 0, "dram_oe": 0, "dram_odt": 0}
        base.update(levels)
        controls.update(base)
        return controls

    def txclk_deck(self):
        """Deck of the DQ serialiser alone, whose first txclk rise after the reset release times the writes."""
        lines = ["vvdd vdd 0 dc {vdd}", f'.include "{ROOT / "benches" / "loads.sp"}"']
        lines += clock_source("ck", "ck", 0, self.vdd, CLOCK_START, EDGE, CLOCK, 2e-9)
        lines += bit_source("rst_b", "rst_b", [0, 1], RESET_AT - UI, UI, 0, self.vdd, EDGE)
        for bit in range(4):
            lines += level_source(f"d{bit}", f"d{bit}", 0)
        lines += ["xser ck rst_b d0 d1 d2 d3 txclk dout vdd 0 ser4", "xload_txclk txclk vdd 0 rtl_load",
                  "xload_dout dout vdd 0 rtl_load", f".tran {STEPS['write']} 2n"]
        return "txclk", "\n".join(lines), ["v(txclk)"]

    def txclk_phase(self, data):
        rises = measure.crossings(data["time"], data["v(txclk)"], self.vdd / 2, "rise")
        rises = rises[rises > RESET_AT]
        if rises.size < 2 or abs(rises[1] - rises[0] - 2 * CLOCK) > 5e-12:
            raise SpiceError(f"txclk does not toggle at 2 GHz after the reset release (rises at {rises})")
        return float(rises[0])

    def dram_inputs(self, bits, start=0.0, breakpoints=True):
        """DRAM model inputs: data and an edge-aligned strobe from start on, or idle when bits is None.

        The strobe is high on the even bits, so each even position of the stream starts with a rising edge.
        """
        high = self.vddq
        if bits is None:
            return {"dram_d": level_source("dram_d", "dram_d", 0), "dram_s_t": level_source("dram_s_t", "dram_s_t", 0),
                    "dram_s_c": level_source("dram_s_c", "dram_s_c", high)}
        strobe = [1 - index % 2 for index in range(len(bits))]
        return {name: bit_source(name, name, pattern, start, UI, 0, high, DRAM_EDGE, breakpoints=breakpoints)
                for name, pattern in (("dram_d", list(bits)), ("dram_s_t", strobe),
                                      ("dram_s_c", [1 - bit for bit in strobe]))}

    def read_deck(self, codes, levels, bits, start, stop, breakpoints=True, idle=False):
        controls = self.code_controls(codes, odt_en=1, rx_en=1, dram_oe=1)
        del controls["gate_en"]
        stimulus = self.dram_inputs(bits, start, breakpoints)
        stimulus["rst_b"] = bit_source("rst_b", "rst_b", [0, 1], start + 6 * UI - UI, UI, 0, self.vdd, EDGE,
                                       breakpoints=breakpoints)

        # gate_en rises a UI before the reset release and stays high over the train
        stimulus["gate_en"] = bit_source("gate_en", "gate_en", [0, 1], start + 5 * UI - UI, UI, 0, self.vdd, EDGE,
                                         breakpoints=breakpoints)
        for bit in range(4):
            stimulus[f"txd{bit}"] = level_source(f"txd{bit}", f"txd{bit}", 0)
        deck = self.slice_deck(controls, stimulus, stop, breakpoints, "read", idle)
        if idle:
            deck.append(f".tran {IDLE_STEPS['read']} {stop:.6g} uic")
            return "\n".join(deck)

        # The pump takes a hundred nanoseconds to charge its reservoir, so the run starts it at its settled level.
        # The ladder's taps and the tree would take nanoseconds to charge through the ladder's resistors and hold
        # VrefDQ low meanwhile, so they are held at the DAC's operating point until HOLD_RELEASE.
        deck.append(f".ic v(xslice.vref_top)={levels['top']:.6g} v(xslice.xboost.pump)={levels['reservoir']:.6g} "
                    f"v(xslice.vref)={levels['vref']:.6g}")
        deck += hold_sources(self.dac_levels)
        deck.append(f".tran {STEPS['read']} {stop:.6g} uic")
        return "\n".join(deck)

    def dac_operating_point(self, code, top):
        """Every inner node of the slice's vref_dac and VrefDQ at the DAC's operating point, by deck node name."""
        name, ports = dac_instance((ROOT / SLICE).read_text())
        netlist = self.environment.netlist.read_text()
        output = ports[characterise.subcircuits(netlist)["vref_dac"]["ports"].index("vref")]
        nodes = cell_nodes(netlist, "vref_dac", "xdac")
        if not nodes:
            raise SpiceError("vref_dac has no inner nodes to hold")
        body, save = operating_deck(nodes, code, top, self.vdd)
        data = run(self.environment, "dac_op", body, save)
        levels = {}
        for node, wanted in zip(["vref"] + nodes, save):
            volts = data[wanted]
            if not np.all(np.isfinite(volts)) or not -0.1 < volts[0] < 1.2 * self.vddq:
                raise SpiceError(f"the DAC's operating point puts {node} at {volts[0]} V")
            deck_node = f"xslice.{output}" if node == "vref" else f"xslice.{name}.{node[len('xdac.'):]}"
            levels[deck_node] = float(volts[0])
        return levels

    # plans

    def write_plan(self):
        """Each write deck's compared bits, the PRBS bits it sends and its stop time.

        The last deck ends with DQ held high.

        Bits go to the serialiser in words of four, and the words are filled out ahead of the preamble, so
        that every deck ends its PRBS as planned.
        """
        plans = []
        launch = self.first_txclk + WORD

        # the held deck takes fewer compared bits, so that every write deck runs about as long
        held_bits = HELD_TAIL + HELD_SETTLE + HELD_WINDOW
        counts = [count for first, count in split(COMPARED + held_bits, self.decks["write"])]
        counts[-1] -= held_bits
        if counts[-1] < 1:
            counts = [count for first, count in split(COMPARED, self.decks["write"])]
        parts = [(sum(counts[:index]), count) for index, count in enumerate(counts)]
        for index, (first, count) in enumerate(parts):
            held = index == len(parts) - 1
            after = HELD_TAIL if held else WRITE_TAIL
            before = PREAMBLE + (-(PREAMBLE + count + after) % 4)
            bits = sent_bits(first, count, before, after)
            if held:
                stop = launch + (len(bits) + HELD_SETTLE + HELD_WINDOW + WRITE_WAIT) * UI
            else:
                stop = launch + (before + count + WRITE_WAIT) * UI
            plans.append({"name": f"write{index}", "first": first, "count": count, "before": before, "bits": bits,
                          "held": held, "launch": launch, "stop": stop})
        return plans

    def read_plan(self, lead, tail):
        """Each read deck's compared bits and the bits it sends, the first of them at an even position."""
        plans = []
        for index, (first, count) in enumerate(split(COMPARED, self.decks["read"])):
            before = lead + (first - lead) % 2
            bits = sent_bits(first, count, before, tail)
            plans.append({"name": f"read{index}", "first": first, "count": count, "before": before, "bits": bits,
                          "start": READ_START, "stop": READ_START + len(bits) * UI})
        return plans

    # decks

    def write(self, codes, plan, idle=False):
        """One write deck, or the idle deck on its sources.

        The DQ held high after the PRBS of the last deck gives the known energy answers.
        """
        bits = np.concatenate((plan["bits"], np.ones(HELD_HIGH if plan["held"] else 0, dtype=int)))
        launch = plan["launch"]
        breakpoints = BREAKPOINTS["write"]
        stimulus = {"rst_b": bit_source("rst_b", "rst_b", [0, 1], RESET_AT - UI, UI, 0, self.vdd, EDGE,
                                        breakpoints=breakpoints)}
        words = len(bits) // 4
        for bit in range(4):
            column = [0] + [int(bits[4 * word + bit]) for word in range(words)] + [0]
            stimulus[f"txd{bit}"] = bit_source(f"txd{bit}", f"txd{bit}", column, launch + 40e-12 - WORD, WORD, 0,
                                               self.vdd, EDGE, breakpoints=breakpoints)
        stimulus.update(self.dram_inputs(None))
        controls = self.code_controls(codes, wr_en=1, dram_odt=1)
        deck = self.slice_deck(controls, stimulus, plan["stop"], breakpoints, "write", idle)
        if idle:
            # With rx_en low the pump is off and its precharge holds the ladder top and the reservoir at vddq.
            # From zero they take tens of nanoseconds to charge, and that current would count as write energy.
            deck.append(".ic v(xslice.vref_top)={vddq} v(xslice.xboost.pump)={vddq}")
            deck.append(f".tran {IDLE_STEPS['write']} {plan['stop']:.6g} uic")
            return "write_idle", "\n".join(deck), [f"i(v{name})" for name in self.idle_supplies("write")]
        deck.append(f".tran {STEPS['write']} {plan['stop']:.6g} uic")
        save = ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(dq_far)", "v(dqs_t_far)", "v(dqs_c_far)", "v(txclk)"]
        save += [f"i(v{name})" for name in SUPPLIES]
        return plan["name"], "\n".join(deck), save

    def read(self, codes, plan, idle=False):
        if idle:
            deck = self.read_deck(codes, self.levels, plan["bits"], plan["start"], plan["stop"], BREAKPOINTS["read"],
                                  idle=True)
            return "read_idle", deck, [f"i(v{name})" for name in self.idle_supplies("read")]
        save = ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(xslice.rx_p)", "v(xslice.rx_n)", "v(xslice.dqs_in)",
                "v(xslice.strobe)", "v(xslice.strobe_b)", "v(xslice.q_even)", "v(xslice.q_even_b)",
                "v(xslice.q_odd)", "v(xslice.q_odd_b)", "v(xslice.vref)", "v(rclk)"]
        save += [f"v(rxd_{half}{bit})" for half in ("even", "odd") for bit in range(4)]
        save += [f"i(v{name})" for name in SUPPLIES]
        deck = self.read_deck(codes, self.levels, plan["bits"], plan["start"], plan["stop"], BREAKPOINTS["read"])
        return plan["name"], deck, save

    def replay(self, vvp, codes, plan):
        """Plusargs of the model's replay of one read deck: the same bits, DRAM timing, codes and window."""
        bits = self.folder / f"{plan['name']}_model_bits.txt"
        bits.write_text("".join(f"{int(bit)}\n" for bit in plan["bits"]))
        window = (plan["start"] + max(plan["before"] - REPLAY_LEAD, 1) * UI, plan["stop"])
        arguments = [f"+params={self.parameters}", f"+bits={bits}", f"+wave={plan['name']}_model_wave.txt",
                     f"+edges={plan['name']}_model_edges.txt", f"+start_ps={plan['start'] * 1e12:.3f}",
                     f"+window_start_ps={window[0] * 1e12:.3f}", f"+window_stop_ps={window[1] * 1e12:.3f}",
                     f"+vref_code={codes['vref']}", f"+dly_code={codes['dly']}", f"+pu_code={codes['pu']}",
                     f"+pd_code={codes['pd']}", "+odt=60"]
        return ["vvp", "-n", str(vvp)] + arguments

    # runs

    def spice_job(self, name, body, save, slots=1):
        deck, data, log = write_deck(self.environment, name, body, save)
        self.processes.add(name, ["ngspice", "-b", deck.name], self.folder, log, slots)
        self.decks_run[name] = (data, log, save)

    def rerun_stopped(self, names):
        """Start again on ngspice's own sparse solver each deck of names that has ended stopped under KLU with the
        time step too small.

        The fast read decks with the strobe gate in the slice stopped at 0.51 ns under KLU, and a copy of one
        ran on through the same time with the sparse solver. The stopped run's CPU is kept apart.
        """
        for name in names:
            if name not in self.processes.ended or name in self.sparse:
                continue
            data, log, save = self.decks_run[name]
            deck = self.folder / f"{name}.sp"
            text = deck.read_text()
            if KLU_LINE not in text.split("\n") or not STOPPED_STEP.search(log.read_text(errors="replace")):
                continue
            log.rename(self.folder / f"{name}_klu.log")
            deck.rename(self.folder / f"{name}_klu.sp")
            deck.write_text("\n".join(line for line in text.split("\n") if line != KLU_LINE))
            data.unlink(missing_ok=True)
            self.processes.retry(name, f"{name}_klu")
            self.processes.add(name, ["ngspice", "-b", deck.name], self.folder, log)
            self.sparse.append(name)
            print(f"{name} stopped under KLU and runs again on the sparse solver", file=sys.stderr)

    def stopped_figures(self):
        self.figures["sparse_reruns"] = len(self.sparse)
        self.figures["klu_stopped_cpu_seconds"] = self.processes.cpu([f"{name}_klu" for name in self.sparse])

    def spice_result(self, name):
        data, log, save = self.decks_run[name]
        usage = {name: dict(self.processes.usage[name])}
        result = finished_run(name, self.processes.ended[name], data, log, save, usage)
        self.processes.usage[name] = usage[name]
        return result

    def icarus_result(self, name, log):
        text = log.read_text(errors="replace")
        trouble = icarus.TROUBLE.search(text)
        if self.processes.ended[name] != 0 or trouble:
            where = trouble.group(0).strip() if trouble else f"exit code {self.processes.ended[name]}"
            raise icarus.IcarusError(f"simulation {name} failed ({where}); see {log}")
        return text

    def compile(self, name, top, files):
        target = self.folder / f"{top}.vvp"
        command = ["iverilog", "-g2012", "-o", str(target), "-s", top] + [str(path) for path in files]
        self.processes.add(name, command, self.folder, self.folder / f"{name}.log")
        return target

    def compiled(self, name, target):
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if self.processes.ended[name] != 0 or not target.is_file():
            raise icarus.IcarusError(f"iverilog failed for {target.stem}: {text.strip()[:2000]}")

    def start(self, given, levels, parameters):
        """Characterisation (or a given parameter file), the serialiser's phase and both Icarus builds."""
        self.bench = self.compile("build_bench", model.TOP, icarus.sources(model.BENCH))
        self.replay_bench = self.compile("build_replay", REPLAY_TOP, model_sources(REPLAY))
        self.spice_job(*self.txclk_deck())
        names = ["build_bench", "build_replay", "txclk"]
        if parameters is None:
            slots = min(CHARACTERISATION_SLOTS, self.processes.slots)
            environment = dict(os.environ, SIGNOFF_DIR=str(self.folder), SIGNOFF_HEADER=str(self.environment.header),
                               SIGNOFF_NETLIST=str(self.environment.netlist), **{JOBS: str(slots)})
            self.processes.add("characterisation", [sys.executable, "-m", "lodq.characterise"], ROOT,
                               self.folder / "characterisation.log", slots, environment)
            names.append("characterisation")
            parameters = self.folder / "lodq_model.params"
        self.processes.wait(names)
        if "characterisation" in names:
            log = self.folder / "characterisation.log"
            if self.processes.ended["characterisation"] != 0:
                tail = log.read_text(errors="replace").strip().splitlines()[-3:]
                raise SpiceError(f"characterisation failed: {' '.join(tail)}")
            self.figures["characterisation_cpu_seconds"] = self.processes.cpu(["characterisation"])
        self.compiled("build_bench", self.bench)
        self.compiled("build_replay", self.replay_bench)
        self.first_txclk = self.txclk_phase(self.spice_result("txclk"))
        self.parameters = parameters
        self.values = model.read_parameters(parameters)
        self.given_levels = levels

    def bring_up(self, given):
        """Codes from the logic's bring-up on the model, or those given; write decks start once ZQ has ended."""
        if given:
            self.figures["logic_codes"] = 0
            self.codes = dict(given)
            self.start_writes(self.codes)
            return
        self.early = {}
        figures = []
        try:
            results = model.bring_up(self.environment, self.parameters, self.bench, {"bringup": {"ramps": 0}},
                                     figures, self.launch_bringup)
        finally:
            self.figures.update(figures)
        text, found = results["bringup"]
        self.figures["bringup_cpu_seconds"] = self.processes.cpu(["bringup"])
        self.figures["bringup_failures"] = model.bringup(found, "bringup")
        self.figures["bringup_cause"] = found["cause"]
        self.figures["bringup_cycles"] = model.need(found, "bringup_cycles", "bringup")
        self.trace = model.training_trace(text, "bringup")
        self.codes = model.lane_codes(found, "bringup")
        for key in ("vref_low", "vref_high", "dly_low", "dly_high"):
            self.windows[key] = model.need(found, f"lane0_{key}", "bringup")
            self.figures[f"{key.split('_')[0]}_window_{key.split('_')[1]}"] = self.windows[key]
        if self.early and (self.early["pu"], self.early["pd"]) != (self.codes["pu"], self.codes["pd"]):
            raise measure.MeasureError(f"the write decks ran on leg codes {self.early}, which bring-up changed later")
        self.figures["logic_codes"] = len(CODES)
        if not self.early:
            self.start_writes(self.codes)

    def launch_bringup(self, folder, vvp, runs):
        """Run model.bring_up's runs in the lane's own slots, starting the writes on the first live leg codes."""
        logs = {name: self.folder / f"{name}.log" for name in runs}
        for name, arguments in runs.items():
            self.processes.add(name, ["vvp", "-n", str(vvp)] + arguments, self.folder, logs[name])

        def watch():
            for log in logs.values():
                if self.early or not log.is_file():
                    return
                found = re.search(r"^zq_live (\d+) (\d+)\s*$", log.read_text(errors="replace"), re.M)
                if found:
                    self.early.update(pu=int(found[1]), pd=int(found[2]))
                    self.start_writes(self.early)

        self.processes.wait(list(runs), watch)
        results = {}
        for name in runs:
            text = self.icarus_result(name, logs[name])
            results[name] = (text, icarus.figures(text, name))
        return results

    def start_writes(self, codes):
        """Write decks on the live leg codes.

        The writes start as soon as bring-up has ended ZQ, before VrefDQ and the delay are trained, so they
        hold vref_code and dly_code at the logic's reset values. With rx_en low those codes only pick taps and
        loads that carry no signal.
        """
        codes = dict(RESET_CODES, pu=codes["pu"], pd=codes["pd"])
        self.writes = self.write_plan()
        for plan in sorted(self.writes, key=lambda plan: -plan["stop"]):
            self.spice_job(*self.write(codes, plan))
        self.spice_job(*self.write(codes, max(self.writes, key=lambda plan: plan["stop"]), idle=True))

    def run(self, given, levels, parameters):
        started = time.monotonic()
        try:
            self.start(given, levels, parameters)
            self.bring_up(given)
            for key in CODES:
                self.figures[f"{key}_code" if key != "parity" else "read_parity"] = self.codes[key]
            self.levels = dict(pump_levels(self.values, self.codes["vref"]), **(self.given_levels or {}))
            self.dac_levels = self.dac_operating_point(self.codes["vref"], self.levels["top"])
            lead, tail = read_margins(self.values, self.codes["dly"])
            self.reads = self.read_plan(lead, tail)
            for plan in sorted(self.reads, key=lambda plan: -plan["stop"]):
                self.spice_job(*self.read(self.codes, plan))
            self.spice_job(*self.read(self.codes, max(self.reads, key=lambda plan: plan["stop"]), idle=True))
            for plan in self.reads:
                name = f"{plan['name']}_model"
                self.processes.add(name, self.replay(self.replay_bench, self.codes, plan), self.folder,
                                   self.folder / f"{name}.log")
            names = [plan["name"] for plan in self.writes + self.reads] + ["write_idle", "read_idle"]
            models = [f"{plan['name']}_model" for plan in self.reads]
            self.sparse = []
            self.processes.wait(names + models, watch=lambda: self.rerun_stopped(names))
            self.stopped_figures()
        finally:
            self.processes.stop()
        self.figures["wall_seconds"] = time.monotonic() - started

        results = {name: self.spice_result(name) for name in names}
        self.idle = {direction: results[f"{direction}_idle"] for direction in ("write", "read")}
        self.compare_writes([(plan, results[plan["name"]]) for plan in self.writes])
        self.compare_reads([(plan, results[plan["name"]]) for plan in self.reads])
        for plan in self.reads:
            self.icarus_result(f"{plan['name']}_model", self.folder / f"{plan['name']}_model.log")
        self.compare_model()
        self.cpu_figures()
        self.write_summary()

    def write_summary(self):
        """The codes, windows, read plans and figures of the run, for the plots."""
        reads = [{key: plan[key] for key in ("name", "first", "count", "before", "start", "stop")}
                 | {"bits": [int(bit) for bit in plan["bits"]]} for plan in self.reads]
        summary = {"codes": self.codes, "windows": self.windows, "reads": reads,
                   "figures": {name: float(value) for name, value in self.figures.items()}}
        (self.folder / "lane_runs.json").write_text(json.dumps(summary, indent=1) + "\n")

    def cpu_figures(self):
        usage = self.processes.usage
        for direction, group in (("write", self.writes), ("read", self.reads)):
            runs = [usage[plan["name"]] for plan in group] + [usage[f"{direction}_idle"]]
            self.figures[f"{direction}_idle_cpu_seconds"] = usage[f"{direction}_idle"]["cpu"]
            self.figures[f"{direction}_cpu_seconds"] = sum(item["cpu"] for item in runs)
            self.figures[f"{direction}_wall_seconds"] = (max(item["began"] + item["wall"] for item in runs)
                                                         - min(item["began"] for item in runs))
        self.figures["model_cpu_seconds"] = self.processes.cpu(
            ["build_bench", "build_replay"] + [f"{plan['name']}_model" for plan in self.reads])
        self.figures["txclk_cpu_seconds"] = self.processes.cpu(["txclk"])

    # comparison

    @staticmethod
    def mean(time, value, start, stop):
        """Time average of a waveform between start and stop."""
        return measure.charge(time, value, start, stop, "average") / (stop - start)

    def charges(self, data, start, stop, supplies):
        """Charge drawn from each supply between start and stop, in coulombs, none from a supply data lacks."""
        return {name: -measure.charge(data["time"], data[f"i(v{name})"], start, stop, name)
                if f"i(v{name})" in data else 0.0 for name in supplies}

    def with_idle(self, direction, data, start, stop, supplies):
        """Charges of a deck between start and stop with those of its direction's idle deck over the same window,
        and the idle deck's alone."""
        idle = self.charges(self.idle[direction], start, stop, supplies)
        drawn = self.charges(data, start, stop, supplies)
        return {name: drawn[name] + idle[name] for name in supplies}, idle

    def merged_energy(self, parts, supplies, prefix=None):
        """Energy per bit in pJ over parts of (charges, bits, seconds), with one eighth of the strobe supplies."""
        if not parts:
            raise measure.MeasureError("no energy window to merge")
        bits = sum(part[1] for part in parts)
        seconds = sum(part[2] for part in parts)
        shares = {}
        for name in supplies:
            volts = self.vdd if name in ("vdd", "vdds") else self.vddq
            drawn = sum(part[0][name] for part in parts)
            share = 1 / 8 if name in STROBE_SUPPLIES else 1
            shares[name] = drawn * volts * share / bits * 1e12
            if prefix:
                self.figures[f"{prefix}_p_{name}_mw"] = drawn * volts / seconds * 1e3

        # each supply's energy per bit, the strobe supplies at their eighth
        if prefix:
            for name, share in shares.items():
                self.figures[f"{prefix}_energy_{name}_pj"] = share
        return sum(shares.values())

    def energy(self, data, start, stop, supplies, prefix=None):
        """Energy per bit in pJ drawn between start and stop, with one eighth of the strobe supplies."""
        return self.merged_energy([(self.charges(data, start, stop, supplies), round((stop - start) / UI),
                                    stop - start)], supplies, prefix)

    def write_part(self, plan, data):
        """One write deck against its own bits: errors, latency, strobe and data edges, and the energy window."""
        time = data["time"]
        launch = plan["launch"]
        far = data["v(dq_far)"]
        strobe = data["v(dqs_t_far)"] - data["v(dqs_c_far)"]
        edges = measure.crossings(time, strobe, 0.0)
        edges = edges[edges > launch]
        vref = (far[time > launch].max() + far[time > launch].min()) / 2
        received = (measure.sample(time, far, edges) > vref).astype(int)
        count = plan["count"]
        before = plan["before"]
        lag, errors = measure.align(received, plan["bits"], before, count)
        first, last = edges[before + lag], edges[before + lag + count - 1]
        part = {"errors": errors, "bits": count, "latency": (first - (launch + before * UI)) / UI, "vref": vref}

        # DQS against the DQ eye at the DRAM pad and at the controller pads, over the compared bits
        transitions = measure.crossings(time, far, vref)
        inside = edges[(edges > first - UI / 2) & (edges < last + UI / 2)]
        part["dram"] = (inside, transitions[transitions > launch])
        near = data["v(dq)"]
        pad_delay = self.pad_delay(time, near, far, launch, vref)
        start = first - pad_delay - UI / 2
        stop = start + count * UI
        near_edges = measure.crossings(time, data["v(dqs_t)"] - data["v(dqs_c)"], 0.0)
        near_transitions = measure.crossings(time, near, (near[time > launch].max() + near[time > launch].min()) / 2)
        part["pad"] = (near_edges[(near_edges > start) & (near_edges < stop)],
                       near_transitions[near_transitions > launch])

        # energy over the compared bits as they leave the controller pad, with the idle blocks over the same time
        drawn, idle = self.with_idle("write", data, start, stop, WRITE_SUPPLIES)
        part["energy"] = (drawn, count, stop - start)
        part["idle"] = (idle, count, stop - start)

        # DQ held high: no termination current flows on DQ, and the DRAM's strobe termination draws what its
        # pad voltages and 60 ohm give, so the energy holds two known answers
        if plan["held"]:
            held = start + (len(plan["bits"]) - before + HELD_SETTLE) * UI
            end = held + HELD_WINDOW * UI
            drop = 2 * self.vddq - data["v(dqs_t_far)"] - data["v(dqs_c_far)"]
            expected = self.vddq * measure.charge(time, drop / 60, held, end) / (end - held) * UI / 8 * 1e12
            drawn = self.with_idle("write", data, held, end, WRITE_SUPPLIES)[0]
            part["held"] = {"dq_high_energy_pj": self.merged_energy([(drawn, HELD_WINDOW, end - held)],
                                                                    WRITE_SUPPLIES),
                            "dq_high_dram_dq_pj": self.energy(data, held, end, ["vddq_dram"]),
                            "dq_high_termination_ratio": self.energy(data, held, end, ["vddqs_dram"]) / expected}
        return part

    def compare_writes(self, runs):
        parts = [self.write_part(plan, data) for plan, data in runs]
        self.merge_writes(parts)

        # eye at the DRAM pad over the compared bits, against their launch into the serialiser
        latency = self.figures["write_latency_ui"] * UI
        delays = np.arange(round((latency - UI) / EYE_STEP), round((latency + UI) / EYE_STEP) + 1) * EYE_STEP
        levels = []
        for (plan, data), part in zip(runs, parts):
            launch = plan["launch"] + (plan["before"] + np.arange(plan["count"])) * UI
            compared = plan["bits"][plan["before"]:plan["before"] + plan["count"]]
            levels.append(eye_levels(data["time"], data["v(dq_far)"], launch, compared, delays))
        vref = float(np.mean([part["vref"] for part in parts]))
        found = merged_eye(delays, levels, vref)
        self.figures["write_eye_height_mv"] = found["height"] * 1e3
        self.figures["write_eye_width_ui"] = found["width"]

    def merge_writes(self, parts):
        """Write figures over every deck: counts add, edges and energy windows join."""
        self.figures["write_errors"] = sum(part["errors"] for part in parts)
        self.figures["write_bits"] = sum(part["bits"] for part in parts)
        self.figures["write_latency_ui"] = merged_latency([part["latency"] for part in parts], "write")
        self.figures["write_skew_dram_ps"] = merged_centring([part["dram"] for part in parts]) * 1e12
        self.figures["write_skew_pad_ps"] = merged_centring([part["pad"] for part in parts]) * 1e12
        self.figures["write_energy_pj"] = self.merged_energy([part["energy"] for part in parts], WRITE_SUPPLIES,
                                                             "write")
        if all("idle" in part for part in parts):
            self.figures["write_idle_energy_pj"] = self.merged_energy([part["idle"] for part in parts],
                                                                      WRITE_SUPPLIES, "write_idle")
        held = [part["held"] for part in parts if "held" in part]
        if len(held) != 1:
            raise measure.MeasureError(f"exactly one write deck must hold DQ high, not {len(held)}")
        self.figures.update(held[0])

    def pad_delay(self, time, near, far, after, vref):
        near_edges = measure.crossings(time, near, (near[time > after].max() + near[time > after].min()) / 2)
        far_edges = measure.crossings(time, far, vref)
        near_edges = near_edges[near_edges > after]
        delays = [far_edges[far_edges > edge][0] - edge for edge in near_edges[:20] if np.any(far_edges > edge)]
        if not delays:
            raise SpiceError("no edge crossed the channel")
        return float(np.median(delays))

    def decisions(self, plan, data):
        """Each slicer's clock edges after the deck starts, and the decision its latch holds after each."""
        time = data["time"]
        found = []
        for clock, true, false in (("strobe", "q_even", "q_even_b"), ("strobe_b", "q_odd", "q_odd_b")):
            edges = measure.crossings(time, data[f"v(xslice.{clock})"], self.vdd / 2, "rise")
            edges = edges[(edges > plan["start"] + FIRST_EDGE) & (edges + DECISION_AT < time[-1])]
            held = data[f"v(xslice.{true})"] - data[f"v(xslice.{false})"]
            found.append((edges, (measure.sample(time, held, edges + DECISION_AT) > 0).astype(int)))
        return found

    def read_part(self, plan, data, parity):
        """One read deck: des4 words placed on their slicer's edges, and the stream compared at the parity."""
        time = data["time"]
        rclk = measure.crossings(time, data["v(rclk)"], self.vdd / 2, "rise")
        rclk = rclk[rclk > plan["start"]]
        (even_edges, even_bits), (odd_edges, odd_bits) = self.decisions(plan, data)
        rclk = counted_samples(rclk, (even_edges, odd_edges))
        words = {half: [(at, [int(measure.sample(time, data[f"v(rxd_{half}{bit})"], [at])[0] > self.vdd / 2)
                              for bit in range(4)]) for at in rclk] for half in ("even", "odd")}
        latency, latencies, streams = placed_halves((even_edges, even_bits, words["even"]),
                                                    (odd_edges, odd_bits, words["odd"]))
        times, bits, odd = interleave(*streams)
        lag, errors = compare_stream(bits, odd, plan["bits"], plan["before"], plan["count"], parity)
        chosen = slice(plan["before"] + lag, plan["before"] + lag + plan["count"])
        if chosen.start < 0 or chosen.stop > times.size:
            raise measure.MeasureError(f"{plan['name']} ends before its last compared word is read")
        edges = times[chosen]
        launch = plan["start"] + plan["before"] * UI
        return {"errors": errors, "lag": lag, "edges": edges, "latencies": latencies, "word_latency": latency,
                "latency": (edges[0] - launch) / UI}

    def compare_reads(self, runs):
        """Read figures over every deck at the logic's parity: errors, eye, margin, edges and energy joined."""
        parity = self.codes["parity"]
        parts = [self.read_part(plan, data, parity) for plan, data in runs]
        self.read_parts = parts
        self.figures["read_errors"] = sum(part["errors"] for part in parts)
        self.figures["read_bits"] = sum(plan["count"] for plan, data in runs)
        self.figures["read_sample_latency_ui"] = merged_latency([part["latency"] for part in parts], "read")
        self.figures["des4_word_latency"] = shared_latency(
            {f"{plan['name']} {half}": part["latencies"][half] for (plan, data), part in zip(runs, parts)
             for half in ("even", "odd")})
        for half in ("even", "odd"):
            self.figures[f"des4_{half}_mismatches"] = sum(part["latencies"][half][1] for part in parts)

        # eye at the controller pad, against the DRAM's launch times and at the VrefDQ of the compared bits
        self.eye_delays = np.arange(EYE_SEARCH[0], EYE_SEARCH[1] + EYE_STEP / 2, EYE_STEP)
        levels, vrefs = [], []
        for plan, data in runs:
            time = data["time"]
            launch = plan["start"] + (plan["before"] + np.arange(plan["count"])) * UI
            vrefs.append(self.mean(time, data["v(xslice.vref)"], launch[0], launch[-1] + UI) * plan["count"])
            compared = plan["bits"][plan["before"]:plan["before"] + plan["count"]]
            levels.append(eye_levels(time, data["v(dq)"], launch, compared, self.eye_delays))
        vref = sum(vrefs) / sum(plan["count"] for plan, data in runs)
        self.figures["read_vref_v"] = vref
        result = merged_eye(self.eye_delays, levels, vref)
        self.figures["pad_eye_height_mv"] = result["height"] * 1e3
        self.figures["pad_eye_width_ui"] = result["width"]
        self.figures["pad_eye_delay_ps"] = result["delay"] * 1e12

        # sampling margin at the slicer input over the compared bits' clock edges
        margins = [measure.sampling_margin(data["time"], data["v(xslice.rx_p)"] - data["v(xslice.rx_n)"],
                                           part["edges"])["margin"] for (plan, data), part in zip(runs, parts)]
        self.figures["read_margin_ps"] = min(margins) * 1e12

        # strobe against data at the slicers, the matched receive paths and the energy, over the compared bits
        slicer, energy, idle_energy = [], [], []
        data_paths, strobe_paths = ([], []), ([], [])
        for (plan, data), part in zip(runs, parts):
            time = data["time"]
            after = plan["start"] + plan["before"] * UI + result["delay"]
            window = (after, after + plan["count"] * UI)
            difference = data["v(xslice.rx_p)"] - data["v(xslice.rx_n)"]
            transitions = measure.crossings(time, difference, 0.0)
            slicer.append((part["edges"], transitions[transitions > part["edges"][0] - 2 * UI]))
            window = (window[0] - UI / 2, window[1] - UI / 2)
            for paths, source, target, level in ((data_paths, data["v(dq)"] - vref, difference, 0.0),
                                                 (strobe_paths, data["v(dqs_t)"] - data["v(dqs_c)"],
                                                  data["v(xslice.dqs_in)"], self.vdd / 2)):
                for edge, delays in zip(("rise", "fall"), paths):
                    delays += self.path_delays(time, source, target, level, window, edge)
            drawn, idle = self.with_idle("read", data, window[0], window[1], READ_SUPPLIES)
            energy.append((drawn, plan["count"], window[1] - window[0]))
            idle_energy.append((idle, plan["count"], window[1] - window[0]))
        self.figures["read_skew_slicer_ps"] = merged_centring(slicer) * 1e12
        data_path, strobe_path = balanced_median(*data_paths), balanced_median(*strobe_paths)
        self.figures["read_data_path_ps"] = data_path * 1e12
        self.figures["read_strobe_path_ps"] = strobe_path * 1e12
        self.figures["read_path_mismatch_ps"] = (strobe_path - data_path) * 1e12
        self.figures["read_energy_pj"] = self.merged_energy(energy, READ_SUPPLIES, "read")
        self.figures["read_idle_energy_pj"] = self.merged_energy(idle_energy, READ_SUPPLIES, "read_idle")

    @staticmethod
    def path_delays(time, source, target, level, window, edge="both"):
        """Delay from each zero crossing of source inside window to the next crossing of target through level."""
        inputs = measure.crossings(time, source, 0.0, edge)
        outputs = measure.crossings(time, target, level)
        inputs = inputs[(inputs > window[0]) & (inputs < window[1])]
        return [float(outputs[outputs > edge][0] - edge) for edge in inputs if np.any(outputs > edge)]

    def compare_model(self):
        """The model's replay of every read deck against the transistors: pad eye and sampling margin."""
        parity = self.codes["parity"]
        levels, margins, errors = [], [], 0
        for plan in self.reads:
            wave, edges = replay_files(self.folder / f"{plan['name']}_model_wave.txt",
                                       self.folder / f"{plan['name']}_model_edges.txt")
            time = wave[:, 0] * 1e-12
            even = edges[edges[:, 1] == 0]
            odd = edges[edges[:, 1] == 1]
            times, bits, flags = interleave((even[:, 0] * 1e-12, even[:, 2]), (odd[:, 0] * 1e-12, odd[:, 2]))
            lag, wrong = compare_stream(bits, flags, plan["bits"], plan["before"], plan["count"], parity)
            errors += wrong
            chosen = times[plan["before"] + lag:plan["before"] + lag + plan["count"]]
            if chosen.size != plan["count"]:
                raise measure.MeasureError(f"the model's replay of {plan['name']} ends before its compared bits")
            margins.append(measure.sampling_margin(time, wave[:, 2], chosen, name="model slicer input")["margin"])
            launch = plan["start"] + (plan["before"] + np.arange(plan["count"])) * UI
            compared = plan["bits"][plan["before"]:plan["before"] + plan["count"]]
            levels.append(eye_levels(time, wave[:, 1], launch, compared, self.eye_delays))
        vref = pump_levels(self.values, self.codes["vref"])["vref"]
        eye = merged_eye(self.eye_delays, levels, vref)
        self.figures["model_read_errors"] = errors
        self.figures["model_pad_eye_height_mv"] = eye["height"] * 1e3
        self.figures["model_pad_eye_width_ui"] = eye["width"]
        self.figures["model_pad_eye_delay_ps"] = eye["delay"] * 1e12
        self.figures["model_margin_ps"] = min(margins) * 1e12
        self.figures["model_height_error_pct"] = error_pct(self.figures["model_pad_eye_height_mv"],
                                                           self.figures["pad_eye_height_mv"])
        self.figures["model_margin_error_pct"] = error_pct(self.figures["model_margin_ps"],
                                                           self.figures["read_margin_ps"])


def error_pct(model_figure, transistor_figure):
    """Distance of a model figure from the transistor figure, in percent of the transistor figure."""
    if not transistor_figure > 0:
        raise measure.MeasureError(f"a transistor figure of {transistor_figure} leaves no relative error")
    return 100 * abs(model_figure - transistor_figure) / transistor_figure


def replay_files(wave_path, edges_path):
    """The replay bench's wave (time_ps, pad_v, rx_v) and edges (time_ps, 0 even or 1 odd, decision) as arrays."""
    tables = []
    for path, columns in ((wave_path, 3), (edges_path, 3)):
        rows = []
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise measure.MeasureError(f"the replay wrote no {path.name}: {error}") from None
        for number, line in enumerate(lines, 1):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            if path is edges_path and len(words) == 3:
                words[1] = {"even": "0", "odd": "1"}.get(words[1], "x")
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise measure.MeasureError(f"{path.name}, line {number}: {line.strip()!r} is not a record") from None
            if len(row) != columns or not all(math.isfinite(value) for value in row):
                raise measure.MeasureError(f"{path.name}, line {number}: {line.strip()!r} is not a record")
            rows.append(row)
        if len(rows) < 2:
            raise measure.MeasureError(f"{path.name} holds fewer than two records")
        tables.append(np.array(rows))
    return tables


def model_sources(bench):
    """The model package first, the rest of the model, then a bench, for a build without the logic."""
    return [path for path in icarus.sources(bench) if path not in icarus.RTL]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodq.lane")
    parser.add_argument("--standin", default="", help="leaf blocks to replace by their behavioural stand-ins")
    parser.add_argument("--params", help="a parameter file to use in place of characterisation (debug runs)")
    parser.add_argument("--codes", default="",
                        help="codes to use in place of the logic's bring-up, as pu=N,pd=N,vref=N,dly=N,parity=N "
                             "(debug runs)")
    parser.add_argument("--levels", default="",
                        help="settled pump levels in volts in place of the parameter file's, as top=V,reservoir=V,vref=V "
                             "(debug runs)")
    parser.add_argument("--decks", default="", help="decks a direction, as write=N,read=N")
    arguments = parser.parse_args(argv)
    standin = [name for name in arguments.standin.split(",") if name]
    try:
        given = parse_pairs(arguments.codes, CODES, "--codes")
        levels = parse_pairs(arguments.levels, PUMP_LEVELS, "--levels") or None
        decks = dict(DECKS, **parse_pairs(arguments.decks, tuple(DECKS), "--decks"))
    except ValueError as error:
        parser.error(str(error))
    if any(value != int(value) or value < 0 for value in given.values()):
        parser.error(f"--codes takes whole numbers, not {arguments.codes!r}")
    if given and len(given) != len(CODES):
        parser.error(f"--codes takes all of {', '.join(CODES)}")
    if given and given["parity"] > 1:
        parser.error("--codes takes a parity of 0 or 1")
    if levels is not None and len(levels) != len(PUMP_LEVELS):
        parser.error(f"--levels takes all of {', '.join(PUMP_LEVELS)}")
    if any(value != int(value) or not 1 <= value <= COMPARED for value in decks.values()):
        parser.error(f"--decks takes whole numbers from 1 to {COMPARED}, not {arguments.decks!r}")
    given = {name: int(value) for name, value in given.items()}
    decks = {name: int(value) for name, value in decks.items()}
    parameters = None
    if arguments.params:
        parameters = os.path.abspath(arguments.params)
        if not os.path.isfile(parameters):
            parser.error(f"no parameter file {parameters}")
    os.nice(NICENESS)
    lane = None
    try:
        lane = Lane(Environment(standin=standin), decks)
        lane.run(given, levels, parameters)
        status = 0
    except (SpiceError, measure.MeasureError, icarus.IcarusError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        status = 1
    if lane is None:
        return status
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    lane.figures["cpu_seconds"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    for name, value in lane.figures.items():
        print(f"{name} = {value:.6g}")
    for plan in getattr(lane, "writes", []) + getattr(lane, "reads", []):
        item = lane.processes.usage.get(plan["name"])
        if item:
            print(f"{plan['name']}: compared bits {plan['first']} to {plan['first'] + plan['count'] - 1}, "
                  f"{plan['stop'] * 1e9:.2f} ns simulated, {item.get('points', 0)} time points, "
                  f"{item.get('iterations', 0)} iterations, {item['cpu']:.0f} CPU s, {item['wall']:.0f} s wall",
                  file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
