import math
import re
import sys
import threading
from time import monotonic
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lodq import measure, strobe
from lodq.measure import MeasureError
from lodq.spice import (PAD_CELLS, ROOT, SpiceError, Environment, cpu_seconds, instance_nodes, level_source, pad_cells,
                        pwl, run, subcircuit_lines)
from lodq.vref_dac import START as PUMP_START

UI = 125e-12
TXD_GUARD = 60e-12
PARALLEL = 2
PARAMETER_FILE = "lodq_model.params"

LEG_CODES = 32
SHAPE_POINTS = (0.1, 0.3, 0.5, 0.7, 0.9)
SHAPE_CODE = 16
TEMP_STEP = 10.0
VDDQ_STEP = 0.01
LEG_TARGET = 240.0

VREF_CODES = 128
TREE_CHECKS = (48, 127)
TREE_LIMIT = 1e-3
PUMP_CLOCK = 2e-9
PUMP_WINDOW = 4e-9
PUMP_WINDOWS = 2
PUMP_TRIES = 3
PUMP_DRIFT = 1e-3

STEP_SPACING = 2e-12
STEP_SPAN = 2000e-12
STEP_MAX = 1024
CHANNEL_STEP = "5p"

GAIN_VREFS = (0.3, 0.4, 0.5, 0.6, 0.7)
RX_SWING = 0.15
RX_STEP = 2e-3

SLICER_STEP = 30e-3
SLICER_ROUNDS = 3
OFFSET_ROUNDS = 3
ZQ_ROUNDS = 2
GRID = 7

# table codes of dqs_dly, each run only adding loads, and codes kept out of the table to check it
ROWS_LOW = [16 * row for row in range(8)]
ROWS_HIGH = [16 * row + 15 for row in range(8)]
CHECKS_HIGH = [7]
CHECKS_LOW = [119]

POD = ["circuits/pod_drv.sp", "circuits/pod_odt.sp"]
BOARD = ["benches/channel.sp", "benches/dram.sp", "benches/loads.sp"]

# name and size of every entry of the parameter file, None for a step table of any length
PARAMETERS = [
    ("corner_vdd", 0), ("corner_vddq", 0), ("corner_temp", 0),
    ("leg_pu_ohm", LEG_CODES), ("leg_pd_ohm", LEG_CODES), ("leg_pu_shape", 5), ("leg_pd_shape", 5),
    ("leg_pu_tc", 0), ("leg_pd_tc", 0), ("leg_pu_vc", 0), ("leg_pd_vc", 0),
    ("dram_pu_ohm", 0), ("dram_pd_ohm", 0), ("dram_odt_ohm", 0), ("zq_offset_mv", 0),
    ("vref_pump_v", 0), ("vref_top_v", 0), ("vref_ratio", VREF_CODES),
    ("step_ps", 0), ("read_step", None), ("write_step", None), ("tx_delay_ps", 0),
    ("rx_gain_vref", 5), ("rx_gain", 5), ("rx_tau_ps", 0), ("rx_delay_ps", 0), ("rx_limit_v", 0), ("rx_offset_mv", 0),
    ("slicer_delay_ps", 0), ("slicer_aperture_ps", 0), ("slicer_offset_mv", 0),
    ("dqs_rx_delay_ps", 0), ("dly_ps", 128), ("dly_fall_ps", 0),
    ("strobe_vdd_ps_per_pct", 0), ("strobe_temp_ps_per_10c", 0),
]


# measurement

def vector(data, name, size=None):
    if name not in data:
        raise MeasureError(f"the run saved no {name}")
    values = np.asarray(data[name], dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)) or (size is not None and values.size != size):
        raise MeasureError(f"{name} is not {size or 'a run of'} finite values")
    return values


def resistance(volts, current):
    """Ohms of a leg that drops volts while carrying current the way it should flow."""
    volts, current = np.asarray(volts, dtype=float), np.asarray(current, dtype=float)
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(current))):
        raise MeasureError("a leg voltage or current is not a finite number")
    if np.any(volts <= 0) or np.any(current <= 0):
        raise MeasureError("a leg carries no current, or carries it the wrong way")
    return volts / current


def clear_of(falls, change, guard=TXD_GUARD):
    """True when a txd change comes after some txclk fall and no fall lies within the guard of it."""
    falls = np.asarray(falls, dtype=float)
    return bool(np.any(falls < change) and not np.any(np.abs(falls - change) < guard))


def edge_time(time, value, level, direction, after=None, name="waveform"):
    found = measure.crossings(time, value, level, direction, name)
    if after is not None:
        found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"{name} has no {direction} crossing of {level:.4g} V"
                           + ("" if after is None else f" after {after * 1e12:.1f} ps"))
    return float(found[0])


def one_pole(time, value, start, initial, final):
    """Time constant and delay of the one pole and delay that best meet a step response at 20 and 80 %.

    The step enters at start and moves value from initial to final.
    """
    if not final != initial:
        raise MeasureError("a step response needs different initial and final values")
    normal = (np.asarray(value, dtype=float) - initial) / (final - initial)
    low = edge_time(time, normal, 0.2, "rise", start, "step response") - start
    high = edge_time(time, normal, 0.8, "rise", start, "step response") - start
    tau = (high - low) / math.log(4)
    return tau, low - tau * math.log(1.25)


def balance(x, y):
    """The x at which y crosses zero once, and the slope of y there."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 3 or np.any(np.diff(x) <= 0):
        raise MeasureError("a transfer curve needs three or more points in rising order")
    signs = np.sign(y)
    changes = np.nonzero(signs[1:] != signs[:-1])[0]
    if changes.size != 1:
        raise MeasureError(f"the transfer curve crosses zero {changes.size} times, not once")
    index = changes[0]
    crossing = x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
    return float(crossing), float((y[index + 1] - y[index]) / (x[index + 1] - x[index]))


def flip(points, decisions):
    """The two neighbouring points between which a monotonic row of decisions changes."""
    points = np.asarray(points, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if points.size != decisions.size or points.size < 2 or np.any(np.diff(points) <= 0):
        raise MeasureError("decisions need two or more points in rising order")
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if changes.size == 0:
        raise MeasureError(f"no decision changes between {points[0]:.4g} and {points[-1]:.4g}")
    if changes.size > 1:
        raise MeasureError(f"the decisions change {changes.size} times, so they are not monotonic")
    return float(points[changes[0]]), float(points[changes[0] + 1])


def follower(time, source, follow, start, window, stop):
    """A node that follows another through one pole, fitted over start to stop.

    Fits d(follow)/dt = (share * source - follow) / tau and returns the level that follow settles to
    at the mean source from start to stop, share, tau, the mean of follow from window to stop and the
    mean source.
    """
    if start < time[0] or stop > time[-1] + 1e-12 or not start < window < stop:
        raise MeasureError("the fit window lies outside the run")
    grid = np.linspace(start, min(stop, time[-1]), 20001)
    source_grid, follow_grid = np.interp(grid, time, source), np.interp(grid, time, follow)
    slope = np.gradient(follow_grid, grid)
    (gain, rate), *_ = np.linalg.lstsq(np.vstack([source_grid, -follow_grid]).T, slope, rcond=None)
    if not (rate > 0 and gain > 0):
        raise MeasureError("the node does not follow its source as one pole")
    source_mean, follow_mean = float(np.mean(source_grid)), float(np.mean(follow_grid[grid >= window]))
    return gain / rate * source_mean, gain / rate, 1 / rate, follow_mean, source_mean


def normalised_step(time, value, launch, low, high, rising, span=STEP_SPAN, spacing=STEP_SPACING):
    """Step response from launch, 0 at the level before the edge and 1 at the level after it."""
    if not high > low:
        raise MeasureError("a step needs its high level above its low one")
    at = launch + np.arange(0, span + spacing / 2, spacing)
    levels = measure.sample(time, value, at, "step")
    return (levels - low) / (high - low) if rising else (high - levels) / (high - low)


def code_table(codes, values, size=128):
    """Every code's value, on straight lines between the measured codes, which must rise with the code."""
    order = np.argsort(codes)
    codes, values = np.asarray(codes)[order], np.asarray(values, dtype=float)[order]
    if codes[0] != 0 or codes[-1] != size - 1 or np.any(np.diff(codes) <= 0):
        raise MeasureError("the measured codes must be distinct and reach both ends of the code range")
    if np.any(np.diff(values) <= 0):
        raise MeasureError("the delay does not rise with the code")
    return np.interp(np.arange(size), codes, values)


# parameter file

def write_parameters(path, values):
    """Write every parameter in model order, refusing a missing, unknown, misshapen or non-finite value."""
    known = {name for name, size in PARAMETERS}
    unknown = sorted(set(values) - known)
    if unknown:
        raise MeasureError(f"no parameter is called {', '.join(unknown)}")
    lines = []
    for name, size in PARAMETERS:
        if name not in values:
            raise MeasureError(f"no value for {name}")
        value = np.asarray(values[name], dtype=float)
        if size == 0:
            if value.ndim != 0 or not math.isfinite(float(value)):
                raise MeasureError(f"{name} is {values[name]!r}, not one finite number")
            lines.append(f"{name} {float(value):.9g}")
            continue
        if value.ndim != 1 or (size is not None and value.size != size) or (size is None and not 2 <= value.size <= STEP_MAX):
            raise MeasureError(f"{name} holds {value.size} entries, not {size or f'2 to {STEP_MAX}'}")
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} holds a value that is not a finite number")
        lines += [f"{name} {index} {entry:.9g}" for index, entry in enumerate(value)]
    Path(path).write_text("\n".join(lines) + "\n")


# ladder taps

def subcircuits(text):
    """Resistors and instances of every subcircuit of a netlist, by name, with its ports."""
    found = {}
    for name, cell in subcircuit_lines(text).items():
        found[name] = entry = {"ports": cell["ports"], "resistors": [], "instances": []}
        for words in cell["lines"]:
            if words[0][0] == "r":
                entry["resistors"].append((words[1], words[2]))
            elif words[0][0] == "x":
                nodes = instance_nodes(words)
                entry["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return found


def ladder_taps(text, cell="vref_dac", instance="xdac", ports=None):
    """Nodes of the resistor chain from the cell's vss port to its top port, in order, as named in ngspice."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"the netlist holds no {cell}")
    ports = ports or cells[cell]["ports"]
    edges = []

    def flatten(name, path, mapping):
        def where(node):
            return "0" if node in ("0", "gnd") else mapping.get(node, f"{path}.{node}")

        for a, b in cells[name]["resistors"]:
            edges.append((where(a), where(b)))
        for child, nodes, kind in cells[name]["instances"]:
            if kind not in cells or len(nodes) != len(cells[kind]["ports"]):
                raise MeasureError(f"{path}.{child} calls {kind}, which the netlist does not hold with {len(nodes)} ports")
            flatten(kind, f"{path}.{child}", {port: where(node) for port, node in zip(cells[kind]["ports"], nodes)})

    flatten(cell, instance, dict(zip(cells[cell]["ports"], ports)))
    neighbours = {}
    for a, b in edges:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    low, top = ports[cells[cell]["ports"].index("vss")], ports[cells[cell]["ports"].index("top")]
    if len(neighbours.get(low, [])) != 1:
        raise MeasureError("the ladder does not start with one resistor at vss")
    chain, before, node = [], low, neighbours[low][0]
    while node != top:
        others = [other for other in neighbours[node] if other != before]
        if len(others) != 1 or len(neighbours[node]) != 2:
            raise MeasureError(f"ladder node {node} joins {len(neighbours[node])} resistors, not two")
        chain.append(node)
        before, node = node, others[0]
    return chain


# runs

class Characterisation:
    """Every model parameter of one corner from block simulations on its header and cells."""

    def __init__(self, environment):
        self.environment = environment
        self.vdd = environment.params["vdd"]
        self.vddq = environment.params["vddq"]
        self.temp = strobe.corner_temperature(environment)
        self.values = {"corner_vdd": self.vdd, "corner_vddq": self.vddq, "corner_temp": self.temp}
        self.figures = {}
        self.slots = threading.Semaphore(PARALLEL)
        self.failed = threading.Event()
        self.lock = threading.Lock()
        self.seconds = {}

    def simulate(self, name, body, save):
        with self.slots:
            if self.failed.is_set():
                raise SpiceError(f"{name} not run after an earlier failure")
            start = monotonic()
            data = run(self.environment, name, body, save)
            with self.lock:
                self.seconds[name] = monotonic() - start
            return data

    def parallel(self, tasks):
        with ThreadPoolExecutor(len(tasks)) as pool:
            futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]

    def figure(self, name, value):
        with self.lock:
            self.figures[name] = float(value)

    def includes(self, paths):
        """Included files, with pod_drv and pod_odt given with their identical legs folded."""
        lines = pad_cells(self.environment.netlist.read_text()) if set(PAD_CELLS) <= set(paths) else []
        return lines + [f'.include "{ROOT / path}"' for path in paths if not lines or path not in PAD_CELLS]

    # legs

    def legs(self):
        lines = ["vvddq vddq 0 dc {vddq}", "vhalf half 0 dc {vddq/2}"]
        for code in range(LEG_CODES):
            bits = " ".join("vddq" if code >> bit & 1 else "0" for bit in range(5))
            lines += [f"xpu{code} vddq {bits} pu{code} vddq 0 pod_leg_pu", f"vpu{code} half pu{code} dc 0",
                      f"xpd{code} vddq {bits} pd{code} vddq 0 pod_leg_pd", f"vpd{code} half pd{code} dc 0"]
        bits = " ".join("{0}" if SHAPE_CODE >> bit & 1 else "0" for bit in range(5))
        for index, share in enumerate(SHAPE_POINTS):
            lines += [f"vshape{index} shape{index} 0 dc {{vddq*{share}}}",
                      f"xpus{index} vddq {bits.format('vddq')} pus{index} vddq 0 pod_leg_pu", f"vpus{index} shape{index} pus{index} dc 0",
                      f"xpds{index} vddq {bits.format('vddq')} pds{index} vddq 0 pod_leg_pd", f"vpds{index} shape{index} pds{index} dc 0"]
        for side, scale in (("high", 1 + VDDQ_STEP), ("low", 1 - VDDQ_STEP)):
            supply = f"vddq_{side}"
            lines += [f"v{supply} {supply} 0 dc {{vddq*{scale}}}", f"vhalf_{side} half_{side} 0 dc {{vddq*{scale / 2}}}",
                      f"xpuv_{side} {supply} {bits.format(supply)} puv_{side} {supply} 0 pod_leg_pu",
                      f"vpuv_{side} half_{side} puv_{side} dc 0",
                      f"xpdv_{side} {supply} {bits.format(supply)} pdv_{side} {supply} 0 pod_leg_pd",
                      f"vpdv_{side} half_{side} pdv_{side} dc 0"]

        save = [f"i(v{kind}{code})" for code in range(LEG_CODES) for kind in ("pu", "pd")]
        save += [f"i(v{kind}s{index})" for index in range(5) for kind in ("pu", "pd")]
        save += [f"i(v{kind}v_{side})" for side in ("high", "low") for kind in ("pu", "pd")]
        sweep = f".dc temp {self.temp - TEMP_STEP:g} {self.temp + TEMP_STEP:g} {TEMP_STEP:g}"

        # The DRAM legs, driving high, driving low and terminating, go in a deck of their own, because
        # with them the operating point of the controller legs takes several times as long.
        dram = self.includes(["benches/dram.sp"]) + ["vvddq vddq 0 dc {vddq}", "vhalf half 0 dc {vddq/2}"]
        for name, d, oe, odt in (("pu", "vddq", "vddq", "0"), ("pd", "0", "vddq", "0"), ("odt", "0", "0", "vddq")):
            dram += [f"xdram_{name} dram_{name} {d} {oe} {odt} vddq 0 dram_line", f"vdram_{name} half dram_{name} dc 0"]
        jobs = [lambda: self.simulate("char_legs", "\n".join(lines + [sweep]), save),
                lambda: self.simulate("char_dram_legs", "\n".join(dram + [sweep]),
                                      [f"i(vdram_{name})" for name in ("pu", "pd", "odt")])]
        legs, dram = self.parallel(jobs)
        data = dict(legs, **dram)
        for run_data in (legs, dram):
            temps = vector(run_data, "time", 3)
            if not np.allclose(temps, [self.temp - TEMP_STEP, self.temp, self.temp + TEMP_STEP]):
                raise MeasureError(f"a leg deck ran at {temps} degC")
        half = self.vddq / 2

        # a pull-up sources current into the pad and a pull-down sinks it, which flows back through the sensing source
        def pull_up(name, volts=half):
            return resistance(volts, -vector(data, f"i({name})", 3))

        def pull_down(name, volts=half):
            return resistance(volts, vector(data, f"i({name})", 3))

        values = self.values
        values["leg_pu_ohm"] = [pull_up(f"vpu{code}")[1] for code in range(LEG_CODES)]
        values["leg_pd_ohm"] = [pull_down(f"vpd{code}")[1] for code in range(LEG_CODES)]
        for kind, measure_leg in (("pu", pull_up), ("pd", pull_down)):
            middle = None
            shape = []
            for index, share in enumerate(SHAPE_POINTS):
                across = self.vddq * (1 - share) if kind == "pu" else self.vddq * share
                ohms = measure_leg(f"v{kind}s{index}", across)
                shape.append(ohms[1])
                if share == 0.5:
                    middle = ohms
            values[f"leg_{kind}_shape"] = [ohms / middle[1] for ohms in shape]
            values[f"leg_{kind}_tc"] = (middle[2] - middle[0]) / (2 * TEMP_STEP * middle[1])
            high = measure_leg(f"v{kind}v_high", self.vddq * (1 + VDDQ_STEP) / 2)[1]
            low = measure_leg(f"v{kind}v_low", self.vddq * (1 - VDDQ_STEP) / 2)[1]
            values[f"leg_{kind}_vc"] = (high - low) / (2 * VDDQ_STEP * self.vddq * middle[1])
        values["dram_pu_ohm"] = pull_up("vdram_pu")[1]
        values["dram_pd_ohm"] = pull_down("vdram_pd")[1]
        values["dram_odt_ohm"] = pull_up("vdram_odt")[1]

        # the codes that ZQ calibration would choose, for the channel runs
        self.pu_code = int(np.argmin(np.abs(np.array(values["leg_pu_ohm"]) - LEG_TARGET)))
        self.pd_code = int(np.argmin(np.abs(np.array(values["leg_pd_ohm"]) - LEG_TARGET)))
        self.figure("channel_pu_code", self.pu_code)
        self.figure("channel_pd_code", self.pd_code)
        odt = values["leg_pu_ohm"][self.pu_code] / 4
        self.read_low = self.vddq * values["dram_pd_ohm"] / (values["dram_pd_ohm"] + odt)
        self.vref_operating = (self.vddq + self.read_low) / 2
        self.figure("vref_operating_v", self.vref_operating)

    # VrefDQ

    def ladder(self):
        """Every tap of the ladder with its top held, and the tap tree's output at a few codes against it.

        The tree carries no DC current, so its output is the selected tap. Reading all taps from one
        operating point saves the 128 operating points of the tree, which converge slowly.
        """
        taps = ladder_taps(self.environment.netlist.read_text(), ports=["top"] + ["0"] * 7 + ["vref", "vdd", "0"])
        if len(taps) != VREF_CODES + 1:
            raise MeasureError(f"the ladder has {len(taps)} nodes between its end resistors, not {VREF_CODES + 1}")
        lines = ["vvdd vdd 0 dc {vdd}", f"vtop top 0 dc {{{PUMP_START['top']}*vddq}}", "vsweep sweep 0 dc 0", "rsweep sweep 0 1k"]
        lines.append("xdac top 0 0 0 0 0 0 0 vref vdd 0 vref_dac")
        for code in TREE_CHECKS:
            bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(7))
            lines.append(f"xcheck{code} top {bits} vref{code} vdd 0 vref_dac")

        # two points of a dummy sweep, since a saved run needs two rows
        lines.append(".dc vsweep 0 1m 1m")
        save = ["v(top)", "v(vref)"] + [f"v({node})" for node in taps[:VREF_CODES]] + [f"v(vref{code})" for code in TREE_CHECKS]
        data = self.simulate("char_ladder", "\n".join(lines), save)
        top = vector(data, "v(top)", 2)[0]
        ratio = np.array([vector(data, f"v({node})", 2)[0] for node in taps[:VREF_CODES]]) / top
        outputs = {0: vector(data, "v(vref)", 2)[0]}
        outputs.update({code: vector(data, f"v(vref{code})", 2)[0] for code in TREE_CHECKS})
        worst = max(abs(volts / top - ratio[code]) for code, volts in outputs.items())
        if worst > TREE_LIMIT:
            raise MeasureError(f"the tap tree output differs from its tap by {worst:.2g} of the top")
        if np.any(np.diff(ratio) <= 0):
            raise MeasureError("the ladder taps do not rise with the code")
        self.values["vref_ratio"] = ratio
        self.figure("vref_tree_error_mv", worst * top * 1e3)

    def pump(self):
        """The pump's settled node and ladder top, from a run started near its operating point.

        The top follows the pump node through the ripple filter as one pole, so a fit of its slope
        against both gives the filter's DC share and time constant, and the top that the mean pump
        node will settle to. The run is long enough when the top at its end lies within PUMP_DRIFT of that.
        """
        start = {"pump": PUMP_START["xboost.pump"] * self.vddq, "top": PUMP_START["top"] * self.vddq}
        settle = PUMP_CLOCK / 4 + PUMP_CLOCK
        stop = settle + PUMP_WINDOWS * PUMP_WINDOW
        for attempt in range(PUMP_TRIES):
            lines = ["vvddq vddq 0 dc {vddq}", "vvdd vdd 0 dc {vdd}"] + level_source("en", "en", self.vdd)
            lines += [f"vclk clk_source 0 pulse(0 {self.vdd} {PUMP_CLOCK / 4:.6g} 20p 20p {PUMP_CLOCK / 2 - 20e-12:.6g} "
                      f"{PUMP_CLOCK:.6g})", "rclk clk_source clk 200"]
            for bit in range(7):
                lines += level_source(f"c{bit}", f"c{bit}", self.vdd)
            lines += ["xboost clk en top vddq 0 vref_boost", "xdac top c0 c1 c2 c3 c4 c5 c6 vref vdd 0 vref_dac",
                      "vdata data_source 0 dc {vddq/2}", "rdata data_source data 200",
                      "xamp data vref en outp outn vdd 0 rx_amp",
                      f".ic v(xboost.pump)={start['pump']:.6g} v(top)={start['top']:.6g}",

                      # gear and a 10 ps step, finer than the vref_dac bench runs the pump
                      ".options method=gear", f".tran 10p {stop:.6g}"]
            data = self.simulate(f"char_pump{attempt}", "\n".join(lines), ["v(top)", "v(xboost.pump)"])
            time = vector(data, "time")
            settled, share, tau, top, pump = follower(time, vector(data, "v(xboost.pump)", time.size),
                                                      vector(data, "v(top)", time.size), settle, stop - PUMP_WINDOW, stop)
            self.figure("vref_top_drift_mv", (settled - top) * 1e3)
            if abs(settled - top) < PUMP_DRIFT:
                self.values["vref_top_v"] = top
                self.values["vref_pump_v"] = pump
                self.figure("vref_filter_share", share)
                self.figure("vref_filter_tau_ns", tau * 1e9)
                self.figure("vref_pump_runs", attempt + 1)
                return
            start = {"pump": pump, "top": settled}
        raise MeasureError(f"the ladder top still lies {(settled - top) * 1e3:.2f} mV from where it settles "
                           f"after {PUMP_TRIES} runs")

    # channel and driver

    def codes(self, pull_down=True):
        """The calibrated pull-up code, and the pull-down one after it, as vddq and 0 on the code pins."""
        codes = [self.pu_code, self.pd_code] if pull_down else [self.pu_code]
        return " ".join("vddq" if code >> bit & 1 else "0" for code in codes for bit in range(5))

    def slice_pad(self, pad, write):
        """The controller pad's legs, termination and receiver input at the calibrated codes."""
        return [f"xodt {'0' if write else 'vddq'} 0 {self.codes(False)} {pad} vddq 0 pod_odt",
                f"xdrv din {'vddq' if write else '0'} 0 {self.codes()} {pad} vddq 0 pod_drv",
                f"vref_rx vref_rx 0 dc {self.vref_operating:.6g}",
                f"xrx {pad} vref_rx {'0' if write else 'vdd'} rx_p rx_n vdd 0 rx_amp"]

    def channel(self, name, lines, far, launches, first, second):
        """A rise and a fall at the far pad, each from its launch at the driver, normalised and averaged.

        launches gives, for the rising and then the falling edge, the node that launches it and
        whether that node falls to do so.
        """
        stop = second + STEP_SPAN + UI
        nodes = sorted(set(node for node, inverted in launches))
        data = self.simulate(name, "\n".join(lines + [f".tran {CHANNEL_STEP} {stop:.6g}"]),
                             [f"v({far})"] + [f"v({node})" for node in nodes])
        time = vector(data, "time")
        value = vector(data, f"v({far})", time.size)
        found = []
        for (node, inverted), at in zip(launches, (first, second)):
            direction = "fall" if inverted else "rise"
            found.append(edge_time(time, vector(data, f"v({node})", time.size), self.vddq / 2, direction, at - UI, f"{name} launch"))
        rise_at, fall_at = found
        if not (rise_at < first + UI and fall_at < second + UI):
            raise MeasureError(f"{name}: the launches came at {rise_at * 1e12:.0f} and {fall_at * 1e12:.0f} ps")

        # the low level is the operating point before the first edge, and both drivers pull up to VDDQ
        low = float(value[0])
        if np.ptp(value[time < rise_at]) > 1e-3:
            raise MeasureError(f"{name}: the far pad moves before the first launch")
        rise = normalised_step(time, value, rise_at, low, self.vddq, True)
        fall = normalised_step(time, value, fall_at, low, self.vddq, False)
        for edge, trace in (("rise", rise), ("fall", fall)):
            if not (abs(trace[0]) < 0.02 and 0.97 < trace[-1] < 1.01):
                raise MeasureError(f"{name} {edge} runs from {trace[0]:.3f} to {trace[-1]:.3f}, not from 0 to 1")
        grid = np.arange(rise.size) * STEP_SPACING
        self.figure(f"{name}_rise_fall_worst", np.max(np.abs(rise - fall)))
        self.figure(f"{name}_rise_less_fall_ps", (edge_time(grid, rise, 0.5, "rise") - edge_time(grid, fall, 0.5, "rise")) * 1e12)
        self.figure(f"{name}_end", (rise[-1] + fall[-1]) / 2)
        return (rise + fall) / 2, low

    def read_channel(self):
        first, second = 0.1e-9, 0.1e-9 + STEP_SPAN + 2 * UI
        lines = self.includes(POD + BOARD) + ["vvddq vddq 0 dc {vddq}", "vvdd vdd 0 dc {vdd}", "vvddq_dram vddq_dram 0 dc {vddq}",
                                              "vdin din 0 dc 0"]
        lines += pulse_source("d", first, second, self.vddq)
        lines += ["xline far d vddq 0 vddq_dram 0 dram_line", "xchannel pad far 0 channel"] + self.slice_pad("pad", False)
        step, low = self.channel("char_read", lines, "pad", [("d", False), ("d", True)], first, second)
        self.values["read_step"] = step
        self.figure("read_low_v", low)

        # the strobe pads carry the same edge between the same levels
        self.pad = strobe.Pad(low, self.vddq, step, STEP_SPACING)

    def write_channel(self):
        first, second = 0.1e-9, 0.1e-9 + STEP_SPAN + 2 * UI
        lines = self.includes(POD + BOARD) + ["vvddq vddq 0 dc {vddq}", "vvdd vdd 0 dc {vdd}", "vvddq_dram vddq_dram 0 dc {vddq}"]
        lines += pulse_source("din", first, second, self.vddq) + self.slice_pad("pad", True)
        lines += ["xchannel pad far 0 channel", "xline far 0 0 vddq vddq_dram 0 dram_line"]
        step, low = self.channel("char_write", lines, "far", [("xdrv.pu_a", False), ("xdrv.pd_a", False)], first, second)
        self.values["write_step"] = step
        self.figure("write_low_v", low)

    def transmit(self):
        """ck edge to the launch at the legs' inputs, for the first bit of a word of ones and of zeros.

        A bit is launched where the predriver output that turns its legs on crosses VDDQ/2 (pu_a for
        a one, pd_a for a zero), as in the write channel run.

        The word on txd at a rising txclk is the one that the capture at the txclk fall before it
        took, and its first bit belongs to the ck edge that raised that txclk.

        txd changes at fixed times, which must be clear of the txclk falls. Where the divider's
        delay puts a fall within TXD_GUARD of one, the deck runs once more with both changes half a
        txclk period later, which leaves them at least a quarter period clear.
        """
        for shift in (0.0, 2 * UI):
            ones, zeros = 1.3e-9 + shift, 1.8e-9 + shift
            data, time, ck, rises, falls = self.transmit_run("char_transmit" if not shift else "char_transmit_shifted", ones, zeros)
            if all(clear_of(falls, change) for change in (ones, zeros)):
                break
        else:
            raise MeasureError(f"txd changes at {ones * 1e12:.0f} and {zeros * 1e12:.0f} ps are not clear of the txclk falls")
        delays = []
        out = None
        for change, node in ((ones, "pu_a"), (zeros, "pd_a")):
            capture = falls[falls > change][0]
            word = rises[rises > capture][0]
            edge = ck[ck < word][-1]
            if word - edge > 2 * UI:
                raise MeasureError("txclk lags its ck edge by more than a ck period")
            out = edge_time(time, vector(data, f"v(xdrv.{node})", time.size), self.vddq / 2, "rise", out or change, node)
            delays.append(out - edge)
        if abs(delays[0] - delays[1]) > UI / 4:
            raise MeasureError(f"the two words left {delays[0] * 1e12:.0f} and {delays[1] * 1e12:.0f} ps after their ck edges")
        self.values["tx_delay_ps"] = np.mean(delays) * 1e12
        self.figure("tx_delay_rise_less_fall_ps", (delays[0] - delays[1]) * 1e12)

    def transmit_run(self, name, ones, zeros):
        clock_start, release = 0.1e-9, 0.225e-9
        lines = self.includes(POD + ["benches/loads.sp"]) + ["vvddq vddq 0 dc {vddq}", "vvdd vdd 0 dc {vdd}"]
        lines += [f"vck ck_source 0 pulse(0 {self.vdd} {clock_start - 10e-12:.6g} 20p 20p {UI - 20e-12:.6g} {2 * UI:.6g})",
                  "rck ck_source ck 200"]
        lines += pulse_source("rst_b", release, 1.0, self.vdd, 20e-12)
        for bit in range(4):
            lines += pulse_source(f"txd{bit}", ones, zeros, self.vdd, 20e-12)
        lines += ["xser ck rst_b txd0 txd1 txd2 txd3 txclk dout vdd 0 ser4", "xload_txclk txclk vdd 0 rtl_load",
                  "xdrv dout vddq 0 " + self.codes() + " pad vddq 0 pod_drv",
                  "rpad pad half 60", "vhalf half 0 dc {vddq/2}", f".tran {CHANNEL_STEP} {zeros + 1.4e-9:.6g}"]
        data = self.simulate(name, "\n".join(lines), ["v(ck)", "v(txclk)", "v(xdrv.pu_a)", "v(xdrv.pd_a)"])
        time = vector(data, "time")
        ck = measure.crossings(time, vector(data, "v(ck)", time.size), self.vdd / 2, "rise")
        txclk = vector(data, "v(txclk)", time.size)
        rises = measure.crossings(time, txclk, self.vdd / 2, "rise")
        falls = measure.crossings(time, txclk, self.vdd / 2, "fall")
        return data, time, ck, rises, falls

    # receiver

    def amplifier(self):
        """Gain, offset and limit from a DC sweep, then the pole and delay from small steps, slicers as load."""
        vrefs = list(GAIN_VREFS) + [self.vref_operating]
        lines = ["vvdd vdd 0 dc {vdd}", "vsweep sweep 0 dc 0"]
        for index, vref in enumerate(vrefs):
            lines += [f"vref{index} ref{index} 0 dc {vref:.6g}", f"ein{index} in{index} ref{index} sweep 0 1",
                      f"xrx{index} in{index} ref{index} vdd outp{index} outn{index} vdd 0 rx_amp",
                      f"xeven{index} outp{index} outn{index} vdd qe{index} qeb{index} vdd 0 slicer",
                      f"xodd{index} outp{index} outn{index} 0 qo{index} qob{index} vdd 0 slicer"]
        lines.append(f".dc vsweep {-RX_SWING:g} {RX_SWING:g} 0.5m")
        save = [f"v({side}{index})" for index in range(len(vrefs)) for side in ("outp", "outn")]
        data = self.simulate("char_rx_dc", "\n".join(lines), save)
        sweep = vector(data, "time")
        gains, offsets = [], []
        for index, vref in enumerate(vrefs):
            out = vector(data, f"v(outp{index})", sweep.size) - vector(data, f"v(outn{index})", sweep.size)
            crossing, slope = balance(sweep, out)
            gains.append(slope)
            offsets.append(-crossing)
            if index == len(vrefs) - 1:
                self.values["rx_limit_v"] = (out[-1] - out[0]) / 2
                self.figure("rx_limit_asymmetry_v", out[-1] + out[0])
                common = (vector(data, f"v(outp{index})", sweep.size) + vector(data, f"v(outn{index})", sweep.size)) / 2
                self.slicer_common = float(np.interp(crossing, sweep, common))
        self.values["rx_gain_vref"] = list(GAIN_VREFS)
        self.values["rx_gain"] = gains[:len(GAIN_VREFS)]
        self.values["rx_offset_mv"] = offsets[-1] * 1e3
        self.figure("rx_gain_operating", gains[-1])
        self.figure("slicer_common_v", self.slicer_common)

        # steps of RX_STEP either side of the balance point, up and then down
        vrefs = [GAIN_VREFS[0], self.vref_operating, GAIN_VREFS[-1]]
        rise, fall, stop = 50e-12, 250e-12, 450e-12
        lines = ["vvdd vdd 0 dc {vdd}", ".options reltol=1e-4"]
        for index, vref in enumerate(vrefs):
            centre = vref - offsets[-1]
            times = [0, rise, rise + 5e-12, fall, fall + 5e-12]
            values = [centre - RX_STEP, centre - RX_STEP, centre + RX_STEP, centre + RX_STEP, centre - RX_STEP]
            lines += [f"vref{index} ref{index} 0 dc {vref:.6g}", f"vin{index} in{index}_source 0 {pwl(times, values)}",
                      f"rin{index} in{index}_source in{index} 200",
                      f"xrx{index} in{index} ref{index} vdd outp{index} outn{index} vdd 0 rx_amp",
                      f"xeven{index} outp{index} outn{index} vdd qe{index} qeb{index} vdd 0 slicer",
                      f"xodd{index} outp{index} outn{index} 0 qo{index} qob{index} vdd 0 slicer"]
        lines.append(f".tran 1p {stop:.6g}")
        save = [f"v({node}{index})" for index in range(len(vrefs)) for node in ("in", "outp", "outn")]
        data = self.simulate("char_rx_step", "\n".join(lines), save)
        time = vector(data, "time")
        for index, vref in enumerate(vrefs):
            out = vector(data, f"v(outp{index})", time.size) - vector(data, f"v(outn{index})", time.size)
            into = vector(data, f"v(in{index})", time.size)
            centre = vref - offsets[-1]
            before = float(np.mean(out[(time > rise - 20e-12) & (time < rise)]))
            high = float(np.mean(out[(time > fall - 20e-12) & (time < fall)]))
            up = edge_time(time, into, centre, "rise", None, "rx_amp input")
            down = edge_time(time, into, centre, "fall", up, "rx_amp input")
            fits = [one_pole(time, out, up, before, high), one_pole(time, -out, down, -high, -float(out[-1]))]
            tau, late = np.mean(fits, axis=0)
            name = ("low", "operating", "high")[index]
            self.figure(f"rx_tau_{name}_ps", tau * 1e12)
            self.figure(f"rx_delay_{name}_ps", late * 1e12)
            if name == "operating":
                self.values["rx_tau_ps"] = tau * 1e12
                self.values["rx_delay_ps"] = late * 1e12
                self.figure("rx_tau_rise_less_fall_ps", (fits[0][0] - fits[1][0]) * 1e12)

    # slicer and comparator

    def search(self, name, rounds, spans, deck, decide, grid=GRID):
        """Where each case's decision changes, on a grid of points narrowed to the change round by round.

        deck(points) gives a deck of every case at each of its points, and decide(data, case, index)
        the decision of one instance.
        """
        brackets = dict(spans)
        for attempt in range(rounds):
            points = {case: np.linspace(low, high, grid) for case, (low, high) in brackets.items()}
            body, save = deck(points)
            data = self.simulate(f"{name}{attempt}", body, save)
            for case, row in points.items():
                brackets[case] = flip(row, [decide(data, case, index) for index in range(grid)])
        return {case: (low + high) / 2 for case, (low, high) in brackets.items()}

    def slicer(self):
        """Sampling instant and aperture from input steps near the clock edge, and the offset from held inputs.

        A step from -A to +A flips the decision where it meets the middle of the aperture, and one
        from -A to +3A where it meets a quarter of the aperture past the middle, for a flat aperture.
        Rising and falling steps are averaged, which takes the offset out. Times are those of the
        sources, which lead the pins by 200 ohm on about a femtofarad.
        """
        edge, clock, late = 10e-12, 60e-12, 210e-12
        size = SLICER_STEP
        levels = {"up": (-size, size), "down": (size, -size), "up3": (-size, 3 * size), "down3": (size, -3 * size)}

        def deck(points):
            lines, save = ["vvdd vdd 0 dc {vdd}"], []
            for case, row in points.items():
                for index, point in enumerate(row):
                    name = f"{case}{index}"
                    if case == "held":
                        wave = [(0.0, point)]
                    else:
                        start, end = levels[case]
                        wave = [(0.0, start), (clock + point - edge / 2, start), (clock + point + edge / 2, end)]
                    times = [at for at, value in wave] + [late]
                    differential = [value for at, value in wave] + [wave[-1][1]]
                    for side, sign in (("p", 0.5), ("n", -0.5)):
                        values = [self.slicer_common + sign * value for value in differential]
                        lines += [f"v{side}{name} {side}{name}_source 0 {pwl(times, values)}",
                                  f"r{side}{name} {side}{name}_source {side}{name} 200"]
                    lines += [f"vclk{name} clk{name}_source 0 pwl(0 0 {clock - 10e-12:.6g} 0 {clock + 10e-12:.6g} {self.vdd:.6g})",
                              f"rclk{name} clk{name}_source clk{name} 200",
                              f"xs{name} p{name} n{name} clk{name} q{name} qb{name} vdd 0 slicer"]
                    save += [f"v(q{name})", f"v(qb{name})"]
            return "\n".join(lines + [f".tran 1p {late:.6g}"]), save

        def decide(data, case, index):
            time = vector(data, "time")
            q = vector(data, f"v(q{case}{index})", time.size) - vector(data, f"v(qb{case}{index})", time.size)
            value = float(q[-1])
            if abs(value) < 0.8 * self.vdd:
                raise MeasureError(f"slicer {case}{index} had not decided {(late - clock) * 1e12:.0f} ps after its clock")
            return value > 0

        found = self.search("char_slicer", SLICER_ROUNDS, {case: (-25e-12, 35e-12) for case in levels}, deck, decide)
        held = self.search("char_slicer_offset", OFFSET_ROUNDS, {"held": (-5e-3, 5e-3)}, deck, decide)
        self.values["slicer_offset_mv"] = -held["held"] * 1e3
        self.values["slicer_delay_ps"] = (found["up"] + found["down"]) / 2 * 1e12
        self.values["slicer_aperture_ps"] = 2 * ((found["up3"] - found["up"]) + (found["down3"] - found["down"])) * 1e12
        self.figure("slicer_up_less_down_ps", (found["up"] - found["down"]) * 1e12)

    def comparator(self):
        """ZQ comparator offset, plain and swapped, from the zq input level at which its decision flips.

        With no planted shift the pair is symmetric, and what remains comes from the select and
        swap switches and the reference divider.
        """
        clock, late = 0.1e-9, 0.7e-9

        def deck(points):
            lines = self.includes(["benches/loads.sp"]) + ["vvdd vdd 0 dc {vdd}", "vvddq vddq 0 dc {vddq}"]
            lines += [f"vclk clk_source 0 pwl(0 0 {clock - 10e-12:.6g} 0 {clock + 10e-12:.6g} {self.vdd:.6g})",
                      "rclk clk_source clk 200", "vhalf half 0 dc {vddq/2}"]
            save = []
            for case, row in points.items():
                swap = "vdd" if case == "swapped" else "0"
                for index, point in enumerate(row):
                    name = f"{case}{index}"
                    lines += [f"vzq{name} zq{name}_source 0 dc {self.vddq / 2 + point:.9g}", f"rzq{name} zq{name}_source zq{name} 120",
                              f"rzqi{name} half zqi{name} 120",
                              f"xcmp{name} zq{name} zqi{name} 0 {swap} clk out{name} vdd vddq 0 zq_cmp",
                              f"xload{name} out{name} vdd 0 rtl_load"]
                    save.append(f"v(out{name})")
            return "\n".join(lines + [".options reltol=1e-4", f".tran 2p {late:.6g}"]), save

        def decide(data, case, index):
            out = float(vector(data, f"v(out{case}{index})")[-1])
            if min(out, self.vdd - out) > 0.1 * self.vdd:
                raise MeasureError(f"comparator {case}{index} had not decided {(late - clock) * 1e9:.1f} ns after its clock")
            return out > self.vdd / 2

        found = self.search("char_zq", ZQ_ROUNDS, {"plain": (-2e-3, 2e-3), "swapped": (-2e-3, 2e-3)}, deck, decide)

        # the model's offset changes sign with the swap, and a shift of the reference does not
        self.values["zq_offset_mv"] = (found["swapped"] - found["plain"]) / 2 * 1e3
        self.figure("zq_reference_shift_mv", (found["swapped"] + found["plain"]) / 2 * 1e3)
        self.figure("zq_flip_plain_mv", found["plain"] * 1e3)

    # strobe path

    def strobe_path(self):
        path = strobe.StrobePath(self.environment, self.pad, launch=self.simulate)
        hot, cold = path.probes(self.parallel)
        middle = (hot["path_rise"] + cold["path_rise"]) / 2 * 1e12
        plans = [strobe.Plan([(code, 1.0) for code in ROWS_LOW + CHECKS_LOW], middle, name="char_strobe_low"),
                 strobe.Plan([(code, 1.0) for code in CHECKS_HIGH + ROWS_HIGH], middle, name="char_strobe_high")]
        tasks = [lambda plan=plan: path.run(plan) for plan in plans] + [lambda: path.supply(middle)]
        low, high, (raised, lowered) = self.parallel(tasks)

        nominal = low + high
        table = [pulse for pulse in nominal if pulse["code"] not in CHECKS_LOW + CHECKS_HIGH]
        receiver = float(np.mean([pulse["rx_rise"] for pulse in nominal]))
        codes = [pulse["code"] for pulse in table]
        dly = code_table(codes, [(pulse["path_rise"] - receiver) * 1e12 for pulse in table])
        checks = [pulse for pulse in nominal if pulse["code"] in CHECKS_LOW + CHECKS_HIGH]
        errors = [dly[pulse["code"]] - (pulse["path_rise"] - receiver) * 1e12 for pulse in checks]

        self.values["dqs_rx_delay_ps"] = receiver * 1e12
        self.values["dly_ps"] = dly
        self.values["dly_fall_ps"] = float(np.mean([pulse["path_fall"] - pulse["path_rise"] for pulse in nominal])) * 1e12
        coefficients = strobe.drift(hot, cold, lowered, raised)
        self.values["strobe_vdd_ps_per_pct"] = coefficients["vdd_ps_per_pct"]
        self.values["strobe_temp_ps_per_10c"] = coefficients["temp_ps_per_10c"]
        self.figure("dly_interpolation_error_ps", max(abs(error) for error in errors))
        for pulse, error in zip(checks, errors):
            self.figure(f"dly_check_{pulse['code']}_ps", error)
        self.figure("dly_range_ps", dly[127] - dly[0])
        self.figure("dly_step_max_ps", np.max(np.diff(dly)))
        self.figure("dqs_rx_fall_less_rise_ps", np.mean([pulse["rx_fall"] - pulse["rx_rise"] for pulse in nominal]) * 1e12)
        for name in ("vdd_fall_ps_per_pct", "temp_fall_ps_per_10c"):
            self.figure(f"strobe_{name}", coefficients[name])

    # all of it

    def run(self):
        """Every block, at most PARALLEL ngspice runs at a time, each chain after what it needs."""
        first = []

        def chain(*steps):
            def go():
                try:
                    for step in steps:
                        step()
                except Exception as error:
                    with self.lock:
                        first.append(error)
                    self.failed.set()
            return go

        self.legs()
        self.parallel([chain(self.read_channel, self.strobe_path), chain(self.amplifier, self.slicer),
                       chain(self.write_channel), chain(self.transmit), chain(self.pump), chain(self.comparator),
                       chain(self.ladder)])
        if first:
            raise first[0]
        self.values["step_ps"] = STEP_SPACING * 1e12


def printed(values, figures):
    """Scalars and short tables entry by entry, and the long tables by a few entries that place them."""
    lines = []
    for name, size in PARAMETERS:
        value = np.asarray(values[name], dtype=float)
        if size == 0:
            lines.append((name, float(value)))
        elif size is not None and size <= LEG_CODES:
            lines += [(f"{name}_{index}", float(entry)) for index, entry in enumerate(value)]
        elif size is not None:
            lines += [(f"{name}_{index}", float(value[index])) for index in (0, size // 2, size - 1)]
        else:
            grid = np.arange(value.size) * STEP_SPACING
            for share in (0.1, 0.5, 0.9):
                lines.append((f"{name}_{round(share * 100)}_ps", edge_time(grid, value, share, "rise") * 1e12))
    return lines + list(figures.items())


def pulse_source(node, rise, fall, high, edge=10e-12):
    """A level that rises at one time and falls at a later one, with linear edges, behind 200 ohm."""
    return [f"v{node} {node}_source 0 pwl(0 0 {rise - edge / 2:.6g} 0 {rise + edge / 2:.6g} {high:.6g} "
            f"{fall - edge / 2:.6g} {high:.6g} {fall + edge / 2:.6g} 0)", f"r{node} {node}_source {node} 200"]


def characterise(environment, name=PARAMETER_FILE):
    """Characterise the corner of an environment and write its parameter file into the run folder."""
    characterisation = Characterisation(environment)
    characterisation.run()
    path = environment.folder / name
    write_parameters(path, characterisation.values)
    return characterisation, path


def main():
    try:
        characterisation, path = characterise(Environment())
    except (SpiceError, MeasureError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    for name, value in printed(characterisation.values, characterisation.figures):
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"parameters written to {path}", file=sys.stderr)
    for name, seconds in characterisation.seconds.items():
        print(f"{name}: {seconds:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
