import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from lodq import characterise, icarus, strobe
from lodq.measure import MeasureError
from lodq.spice import ROOT, Environment, SpiceError, cpu_seconds, job_limit

BENCH = ROOT / "tb" / "bench" / "model_bench.sv"
TOP = "model_bench"

UI_PS = 125.0
WORD_CLOCK_S = 2e-9
LANES = 8
CODE_TOP = 127
LEG_OHM = 240.0
SIMULATIONS = 3

# steps of room beyond the drift (k in D + k s), for tracking's own step and its probes
ROOM_STEPS = 4

# drift that the periodic loops are designed for, and their period, in real time
REAL_PERIOD_S = 0.2
TEMP_RATE_C_PER_S = 1.0
SUPPLY_RATE_V_PER_S = 0.015

TEMP_LOW = 0.0
TEMP_HIGH = 100.0
SUPPLY_LOW = 0.665
SUPPLY_HIGH = 0.735

# The temperature ramp spans 1000 periodic runs at the real rates. A run with read tracking costs
# one to two CPU seconds, so with tracking on the ramp runs ten times faster than the loops' own
# compression, over 100 runs, which moves the strobe ten times as far between two trackings.
TIMER_CYCLES = 100
WARMUP_RUNS = 2
TEMP_EXTRA = {"tracking": 10.0, "fixed": 1.0}
MEASURE_TEMP = {"tracking": 10, "fixed": 100}
MEASURE_SUPPLY = 2
MEASURE_READS = 9

# slicer edges of a measurement train left out at its start (the opening burst and the strobe's
# preamble) and at its end (the released line), and the fewest kept, one PRBS7 period
LEAD_EDGES = 16
TAIL_EDGES = 8
KEPT_EDGES = 128

# fields of each record line that the bench prints: w a word, n a number
FIELDS = {"legs": "wnnnnnnnnnn", "crossing": "nnnnnn", "measure": "nwnnnnnn" + "n" * LANES, "measured": "nnnn",
          "period": "wnn", "phase": "wn"}


# timing of the ramps

def compression(interval_cycles):
    """How many times faster the simulated periodic runs follow each other than the real 200 ms ones."""
    if not interval_cycles > 0:
        raise MeasureError(f"the interval between periodic runs must be above zero, not {interval_cycles}")
    return REAL_PERIOD_S / (interval_cycles * WORD_CLOCK_S)


def ramp_rates(interval_cycles, temp_extra):
    """Compression and the simulated ramp rates (degC and V a microsecond) for an interval between runs.

    The supply moves at the real rate times the compression, so it moves as far between two runs
    as it would in 200 ms. The temperature moves temp_extra times as far.
    """
    if not temp_extra >= 1:
        raise MeasureError(f"the temperature ramp may only be compressed further, not by {temp_extra}")
    factor = compression(interval_cycles)
    return factor, TEMP_RATE_C_PER_S * factor * temp_extra * 1e-6, SUPPLY_RATE_V_PER_S * factor * 1e-6


def phase_runs(periods, phase):
    """Periodic runs that ended in a phase, and their mean interval in word clocks."""
    times = [time for name, number, time in periods if name == phase]
    if len(times) < 2:
        raise MeasureError(f"{len(times)} periodic runs ended in the {phase} phase, fewer than two")
    return len(times), (times[-1] - times[0]) / (len(times) - 1) * 1e-9 / WORD_CLOCK_S


# simulation output

def parse(text, name="simulation"):
    """The bench's record lines by kind, each as the list of its fields after the kind.

    A line that starts with a record kind must carry exactly the fields of that kind, a word where
    FIELDS has w and a number where it has n.
    """
    records = {kind: [] for kind in FIELDS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in FIELDS:
            continue
        kind, fields, shape = words[0], words[1:], FIELDS[words[0]]
        if len(fields) != len(shape):
            raise MeasureError(f"{name}, line {number}: a {kind} record needs {len(shape)} fields, not {len(fields)}")
        try:
            values = [field if sort == "w" else float(field) for field, sort in zip(fields, shape)]
        except ValueError:
            raise MeasureError(f"{name}, line {number}: a {kind} record holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values if not isinstance(value, str)):
            raise MeasureError(f"{name}, line {number}: a {kind} record holds a number that is not finite")
        records[kind].append(values)
    return records


def leg_error_pct(legs, phase):
    """Worst distance of a live leg from 240 ohm, in percent, over the legs records of one phase.

    A record holds phase, time, temperature, vdd, vddq, pu_code, pd_code and the lowest and
    highest pull-up and pull-down resistances that it saw.
    """
    ohms = [record[7:11] for record in legs if record[0] == phase]
    if not ohms:
        raise MeasureError(f"no leg was sampled in the {phase} phase")
    ohms = np.asarray(ohms, dtype=float)
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise MeasureError(f"a leg sampled in the {phase} phase has no finite positive resistance")
    return float(np.max(np.abs(ohms / LEG_OHM - 1)) * 100)


def eye(offsets, ui=UI_PS):
    """Where a slicer clock edge sits in its eye, from the data crossings around it.

    offsets are crossing times less the times of the slicer edges next to them, in ps, both sides
    of the edge. Folded into one unit interval they leave one widest gap, the eye. Returns the shift
    of the edge from the middle of that gap (positive when the edge is late) and the gap's width.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasureError("an eye needs two or more finite crossing times")
    phases = np.sort(np.mod(offsets, ui))
    gaps = np.diff(np.append(phases, phases[0] + ui))
    widest = int(np.argmax(gaps))
    centre = phases[widest] + gaps[widest] / 2
    shift = math.remainder(-centre, ui)
    return shift, float(gaps[widest])


def measurements(records, name="simulation"):
    """Each measurement's phase and, per lane, the edge's shift from the eye middle and the eye width."""
    found = {}
    for tag, phase, time_ns, temp, vdd, vddq, pu_code, pd_code, *dly in records["measure"]:
        found[int(tag)] = {"phase": phase, "time_ns": time_ns, "temp": temp, "vdd": vdd, "dly": dly,
                           "offsets": {lane: [] for lane in range(LANES)}, "edges": {}}
    for tag, lane, reads, edges in records["measured"]:
        if int(tag) not in found:
            raise MeasureError(f"{name}: measurement {tag:.0f} closed without being opened")
        if reads != MEASURE_READS:
            raise MeasureError(f"{name}: measurement {tag:.0f} got {reads:.0f} of its {MEASURE_READS} host reads")
        found[int(tag)]["edges"][int(lane)] = int(edges)
    for tag, lane, index, before, after, crossing in records["crossing"]:
        if int(tag) not in found or not 0 <= int(lane) < LANES:
            raise MeasureError(f"{name}: a crossing of measurement {tag:.0f}, lane {lane:.0f}, that was never opened")
        if not before < crossing < after:
            raise MeasureError(f"{name}: a crossing at {crossing} ps lies outside its edges {before} and {after}")
        last = found[int(tag)]["edges"].get(int(lane), 0) - TAIL_EDGES
        if LEAD_EDGES <= index and index + 1 < last:
            found[int(tag)]["offsets"][int(lane)] += [crossing - after, crossing - before]
    for tag, measurement in found.items():
        for lane, offsets in measurement["offsets"].items():
            edges = measurement["edges"].get(lane, 0)
            if edges < LEAD_EDGES + KEPT_EDGES + TAIL_EDGES:
                raise MeasureError(f"{name}: measurement {tag} saw {edges} slicer edges on lane {lane}, "
                                   f"fewer than {LEAD_EDGES + KEPT_EDGES + TAIL_EDGES}")
            if len(offsets) < 4:
                raise MeasureError(f"{name}: measurement {tag} found {len(offsets) // 2} data crossings on lane {lane}")
            measurement[lane] = eye(offsets)
    return [found[tag] for tag in sorted(found)]


def unwrap(shifts, ui=UI_PS):
    """Shifts taken one unit interval apart at most, continued across the wrap at half a UI."""
    result = []
    for shift in shifts:
        if result:
            shift += ui * round((result[-1] - shift) / ui)
        result.append(shift)
    return result


def margin_loss(series, phase, ui=UI_PS):
    """Worst loss of sampling margin over one phase, against the first measurement, with its lane.

    The sampling margin of a lane is half the eye width less the edge's distance from the eye's
    middle. The loss is the largest drop of it from the first measurement (the end of bring-up) to
    any measurement of the phase, zero when it never drops. series is measurements() in time order.
    """
    if not series or series[0]["phase"] != "trained":
        raise MeasureError("the first measurement must be the one at the end of bring-up")
    if not any(measurement["phase"] == phase for measurement in series):
        raise MeasureError(f"no measurement was made in the {phase} phase")
    worst, worst_lane = 0.0, 0
    for lane in range(LANES):
        shifts = unwrap([measurement[lane][0] for measurement in series], ui)
        margins = [width / 2 - abs(shift) for shift, (_, width) in zip(shifts, (m[lane] for m in series))]
        for measurement, margin in zip(series, margins):
            if measurement["phase"] == phase and margins[0] - margin > worst:
                worst, worst_lane = margins[0] - margin, lane
    return worst, worst_lane


def trained_margin(series):
    """The smallest sampling margin over the lanes at the end of bring-up."""
    first = series[0]
    return min(first[lane][1] / 2 - abs(first[lane][0]) for lane in range(LANES))


def window_ends(figures, prefix=""):
    """How many VrefDQ window edges of the lanes sit at code 0 or at the top code."""
    count = 0
    for lane in range(LANES):
        for edge in ("low", "high"):
            name = f"{prefix}lane{lane}_vref_{edge}"
            if name not in figures:
                raise MeasureError(f"the run printed no {name}")
            count += figures[name] in (0, CODE_TOP)
    return count


def need(figures, key, name):
    if key not in figures:
        raise MeasureError(f"{name} printed no {key}")
    return figures[key]


def bringup(figures, name):
    """0 when bring-up ended in done, 1 when it ended in fail; a run that ended in neither is an error."""
    for key in ("done", "fail", "cause"):
        if key not in figures:
            raise MeasureError(f"{name} printed no {key}")
    if figures["done"] == 1 and figures["fail"] == 0:
        return 0
    if figures["fail"] == 1:
        return 1
    raise MeasureError(f"{name}: bring-up ended in neither done nor fail within its limit")


# parameter file and read centring

def read_parameters(path):
    """The parameter file's values by name: a number for a scalar, an array for a table.

    Every parameter of the model must be there exactly once, with every entry of its table.
    """
    sizes = dict(characterise.PARAMETERS)
    entries = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the parameter file {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        name, where = words[0], f"{path}, line {number}"
        if name not in sizes:
            raise MeasureError(f"{where}: no parameter is called {name}")
        if len(words) != (2 if sizes[name] == 0 else 3):
            raise MeasureError(f"{where}: {name} needs {'a value' if sizes[name] == 0 else 'an index and a value'}")
        try:
            index = 0 if sizes[name] == 0 else int(words[1])
            value = float(words[-1])
        except ValueError:
            raise MeasureError(f"{where}: {' '.join(words[1:])} is not a number") from None
        if not math.isfinite(value) or index < 0 or (sizes[name] and index >= sizes[name]):
            raise MeasureError(f"{where}: {name} {' '.join(words[1:])} is out of range or not finite")
        if (name, index) in entries:
            raise MeasureError(f"{where}: {name} given twice")
        entries[(name, index)] = value
    values = {}
    for name, size in characterise.PARAMETERS:
        indices = sorted(index for key, index in entries if key == name)
        if not indices or indices != list(range(len(indices))) or (size and len(indices) != size):
            raise MeasureError(f"{path}: {name} is missing or incomplete")
        values[name] = entries[(name, 0)] if size == 0 else np.array([entries[(name, index)] for index in indices])
    return values


def drift_room(values):
    """Room for strobe drift that read centring leaves to both code ends, from the corner's parameters.

    D is the strobe path's drift at a middle code over the whole supply range (10 %) and 0 to 100 degC,
    s the mean delay step. The room is D in steps, rounded up, plus ROOM_STEPS. Returns
    D (ps), s (ps) and the room (codes).
    """
    dly = np.asarray(values["dly_ps"], dtype=float)
    if dly.size != CODE_TOP + 1:
        raise MeasureError(f"the delay table holds {dly.size} codes, not {CODE_TOP + 1}")
    drift = 10 * abs(values["strobe_vdd_ps_per_pct"]) + 10 * abs(values["strobe_temp_ps_per_10c"])
    step = float(dly[CODE_TOP] - dly[0]) / CODE_TOP
    if not (math.isfinite(drift) and math.isfinite(step) and step > 0):
        raise MeasureError(f"no drift room follows from a drift of {drift} ps and a step of {step} ps")
    room = math.ceil(drift / step) + ROOM_STEPS
    if room > CODE_TOP // 2:
        raise MeasureError(f"a drift room of {room} codes leaves no centre in a range of {CODE_TOP} codes")
    return drift, step, room


# runs

# cause codes of the logic's status register
CAUSES = {0: "none", 1: "clock", 2: "zq_timeout", 3: "zq_open", 4: "zq_pu_weak", 5: "gate", 6: "vref_none",
          7: "vref_range", 8: "centre_none", 9: "centre_range", 10: "frame", 11: "track_range", 12: "vref_timeout",
          13: "centre_timeout", 14: "frame_timeout", 15: "track_timeout", 16: "zq_pu_strong", 17: "zq_pd_weak",
          18: "zq_pd_strong"}

LANE_FIGURES = ("vref_code", "dly_code", "parity", "vref_low", "vref_high", "dly_low", "dly_high")


def plusargs(environment, parameters, **settings):
    values = {"params": parameters, "vdd": environment.params["vdd"], "vddq": environment.params["vddq"],
              "temp": strobe.corner_temperature(environment), "period": TIMER_CYCLES, "warmup": WARMUP_RUNS,
              "real_period": REAL_PERIOD_S, "real_temp_rate": TEMP_RATE_C_PER_S,
              "real_supply_rate": SUPPLY_RATE_V_PER_S, "temp_low": TEMP_LOW, "temp_high": TEMP_HIGH,
              "supply_low": SUPPLY_LOW, "supply_high": SUPPLY_HIGH, "measure_supply": MEASURE_SUPPLY,
              "measure_reads": MEASURE_READS}
    values.update(settings)
    return [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}" for key, value in values.items()]


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulations():
    """Icarus runs at once: SIMULATIONS, or fewer when LODQ_JOBS says so."""
    return min(SIMULATIONS, job_limit())


def simulate(folder, vvp, runs):
    """Run the bench once for each entry of runs, simulations() at a time, and return each log's text and figures."""
    results, queue, started, limit = {}, list(runs.items()), [], simulations()
    try:
        while queue or started:
            while queue and len(started) < limit:
                name, arguments = queue.pop(0)
                log = folder / f"model_{name}.log"
                started.append((name, log, *icarus.start(vvp, arguments, log)))
            name, log, process, handle = started.pop(0)
            # only reaped children count, so the change across one wait is that run's own time
            before = children_seconds()
            figures = icarus.finish(process, handle, log, name)
            figures["cpu_seconds"] = children_seconds() - before
            results[name] = (log.read_text(errors="replace"), figures)
    finally:
        for name, log, process, handle in started:
            if process.poll() is None:
                process.kill()
                process.wait()
            handle.close()
    return results


def bring_up(environment, parameters, vvp, runs, figures, launch=None):
    """Bring the byte up on the model at the environment's corner, once for each entry of runs.

    runs maps a run's name to the settings it adds to a bring-up, such as its ramps. Every run gets
    drift_room programmed from the parameter file before bring-up starts, so every bench that brings
    the byte up here sees the same codes at the same corner. D, s and the room are appended to
    figures, and each run's log text and figures are returned as simulate() gives them. launch, in
    place of simulate(), runs the plusargs of each run in a caller's own way.
    """
    drift, step, room = drift_room(read_parameters(parameters))
    figures += [("strobe_drift_ps", drift), ("dly_step_ps", step), ("drift_room", room)]
    arguments = {name: plusargs(environment, parameters, drift_room=room, **settings) for name, settings in runs.items()}
    results = (launch or simulate)(environment.folder, vvp, arguments)
    for name, (text, found) in results.items():
        if need(found, "drift_room", name) != room:
            raise MeasureError(f"{name} programmed drift_room {found['drift_room']:.0f}, not {room}")
    return results


def lane_codes(found, name, lane=0):
    """The live leg codes and one lane's VrefDQ code, delay code and word parity after bring-up.

    A bring-up that ended in fail leaves no codes, and is an error that names its cause.
    """
    if bringup(found, name):
        raise MeasureError(f"bring-up on the model ended in fail with cause {found['cause']:.0f} "
                           f"({CAUSES.get(int(found['cause']), 'unknown')}), so there are no codes")
    codes = {"pu": need(found, "pu_code", name), "pd": need(found, "pd_code", name)}
    for key in ("vref", "dly", "parity"):
        codes[key] = need(found, f"lane{lane}_{key}{'' if key == 'parity' else '_code'}", name)
    if any(value != int(value) or value < 0 for value in codes.values()) or codes["parity"] > 1:
        raise MeasureError(f"{name} printed codes that are not codes: {codes}")
    return {key: int(value) for key, value in codes.items()}


def training_trace(text, name="simulation"):
    """Lane 0's training trains during bring-up: (step, VrefDQ code, delay code, passed) for each."""
    trains = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "train":
            continue
        if len(words) != 5 or not all(word.isdigit() for word in words[1:]):
            raise MeasureError(f"{name}, line {number}: a train record needs four whole numbers")
        step, vref, dly, passed = (int(word) for word in words[1:])
        if step not in (6, 7) or vref > CODE_TOP or dly > CODE_TOP or passed > 1:
            raise MeasureError(f"{name}, line {number}: {line.strip()} is not a training train")
        trains.append((step, vref, dly, bool(passed)))
    return trains


def report(results, figures):
    """Every figure of the bench, appended to figures in print order, so that those found before a fault stay."""
    text, tracked = results["tracking"]
    fixed_text, fixed = results["fixed"]
    wide = results["odt120"][1]

    # bring-up at 60 ohm
    failed = bringup(tracked, "tracking")
    figures.append(("bringup_failures", failed))
    for key in ("cause", "bringup_cycles", "pu_code", "pd_code"):
        figures.append((key, need(tracked, key, "tracking")))
    for lane in range(LANES):
        for key in LANE_FIGURES:
            figures.append((f"lane{lane}_{key}", need(tracked, f"lane{lane}_{key}", "tracking")))
    if bringup(fixed, "fixed") != failed or any(need(fixed, f"lane{lane}_{key}", "fixed") != tracked[f"lane{lane}_{key}"]
                                               for lane in range(LANES) for key in LANE_FIGURES):
        raise MeasureError("the two bring-ups at 60 ohm ended differently, so the model or logic is not repeatable")

    # bring-up at 120 ohm
    figures.append(("odt120_bringup_failures", bringup(wide, "odt120")))
    figures.append(("odt120_cause", wide["cause"]))
    for lane in range(LANES):
        for edge in ("low", "high"):
            figures.append((f"odt120_lane{lane}_vref_{edge}", need(wide, f"lane{lane}_vref_{edge}", "odt120")))
    figures.append(("odt120_window_ends", window_ends(wide)))
    if failed:
        # A flagged failure is a result, so the bench ends cleanly and the bring-up row reads it. The
        # rows over the ramps get no figure and fail.
        cause = int(tracked["cause"])
        print(f"bring-up at 60 ohm ended in fail with cause {cause} ({CAUSES.get(cause, 'unknown')}), "
              "so nothing was ramped", file=sys.stderr)
        return

    # ramps
    figures.append(("timer_period_cycles", TIMER_CYCLES))
    for name in ("tracking", "fixed", "odt120"):
        if "cpu_seconds" in results[name][1]:
            figures.append((f"{name}_cpu_seconds", results[name][1]["cpu_seconds"]))
    loops = {}
    for name, run_text, run in (("tracking", text, tracked), ("fixed", fixed_text, fixed)):
        if run.get("ramp_failed", 1) != 0:
            raise MeasureError(f"the {name} ramp ended in fail with cause {run.get('ramp_cause', -1):.0f}")
        for key in ("warmup_interval_cycles", "compression", "temp_rate_c_per_us", "supply_rate_v_per_us"):
            if key not in run:
                raise MeasureError(f"the {name} run printed no {key}")
        expected = ramp_rates(run["warmup_interval_cycles"], TEMP_EXTRA[name])
        printed = (run["compression"], run["temp_rate_c_per_us"], run["supply_rate_v_per_us"])
        if not np.allclose(printed, expected, rtol=1e-4, atol=0):
            raise MeasureError(f"the {name} run's ramp rates {printed} do not follow from its interval: {expected}")
        records = parse(run_text, name)
        figures.append((f"{name}_compression", run["compression"]))
        figures.append((f"{name}_temp_extra_compression", TEMP_EXTRA[name]))
        for phase in ("temp", "supply"):
            runs, interval = phase_runs(records["period"], phase)
            rate = expected[1] * 1e6 if phase == "temp" else expected[2] * 1e9
            figures.append((f"{name}_{phase}_runs", runs))
            figures.append((f"{name}_{phase}_{'c' if phase == 'temp' else 'mv'}_per_run", rate * interval * WORD_CLOCK_S))
        loops[name] = (records, measurements(records, name))

    figures.append(("zq_drift_pct", leg_error_pct(loops["fixed"][0]["legs"], "temp")))
    figures.append(("zq_drift_tracking_pct", leg_error_pct(loops["tracking"][0]["legs"], "temp")))
    figures.append(("zq_drift_supply_pct", leg_error_pct(loops["fixed"][0]["legs"], "supply")))
    figures.append(("trained_margin_ps", trained_margin(loops["tracking"][1])))
    for name in ("tracking", "fixed"):
        for phase in ("temp", "supply"):
            loss, lane = margin_loss(loops[name][1], phase)
            figures.append((f"margin_loss_{phase}_{name}_ps", loss))
            figures.append((f"margin_loss_{phase}_{name}_lane", lane))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodq.model")
    parser.add_argument("--params", help="a parameter file to use in place of characterisation")
    options = parser.parse_args(argv)
    figures = []
    try:
        environment = Environment()
        if options.params:
            parameters = Path(options.params).resolve()
            if not parameters.is_file():
                raise MeasureError(f"no parameter file {parameters}")
        else:
            parameters = characterise.characterise(environment)[1]
            figures.append(("characterisation_cpu_seconds", cpu_seconds()))
        vvp = icarus.compile(TOP, icarus.sources(BENCH), environment.folder)
        runs = {name: {"tracking": int(name == "tracking"), "temp_extra": TEMP_EXTRA[name],
                       "measure_temp": MEASURE_TEMP[name]} for name in ("tracking", "fixed")}
        runs["odt120"] = {"odt120": 1, "ramps": 0}
        results = bring_up(environment, parameters, vvp, runs, figures)
        report(results, figures)
        status = 0
    except (SpiceError, MeasureError, icarus.IcarusError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        status = 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
