import csv
import itertools
import math
import os
import sys
from pathlib import Path

from lodq import measure
from lodq.spice import ROOT, Environment, SpiceError, cpu_seconds, level_source, run

BITS = 5
TARGET_OHM = 240.0
CLOCK = 2e-9
FIRST_EDGE = 0.1e-9
EDGES = 2
READ_DELAY = 0.5e-9
EDGE = 20e-12
# a 5 ps cap holds the comparator threshold within 3 uV of a 2 ps run at every corner, while 8 ps
# moves it by 0.2 mV at fast
MAX_STEP = 5e-12
SHIFT = 0.036
# pad levels of the I-V print, as fractions of vddq, and the legs of each calibrated setting
CURVE_FRACTIONS = (0.2, 0.5, 0.8, 1.1)
CURVE_SETTINGS = {"drv34_pu": ("pu", 7), "drv34_pd": ("pd", 7), "odt60": ("pu", 4)}
SHIFTS = {"dvt_a_plus": (SHIFT, 0.0), "dvt_a_minus": (-SHIFT, 0.0), "dvt_b_plus": (0.0, SHIFT), "dvt_b_minus": (0.0, -SHIFT)}


class CalibrationError(RuntimeError):
    pass


def search(too_strong, bits=BITS):
    """Successive approximation: the largest code that too_strong() does not reject, and every trial."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        strong = bool(too_strong(trial))
        trials.append((trial, strong))
        if not strong:
            code = trial
    return code, trials


def average(plain, swapped):
    # each search stops on the last code still too weak, so the mean lies up to one step below
    # the crossing. Rounding half up picks the nearer code whenever the sum is odd.
    return (plain + swapped + 1) // 2


def calibrate_with(compare, bits=BITS):
    """Both searches, plain and swapped, on compare(sel, swap, pu, pd), which is True while out is high."""
    top = (1 << bits) - 1
    found = {"decisions": [], "range_ends": []}

    def decide(step, swap, pu, pd):
        out = bool(compare(sel=int(step == "pd"), swap=swap, pu=pu, pd=pd))
        found["decisions"].append({"step": step, "swap": swap, "pu": pu, "pd": pd, "out": out})
        return out

    # pull-up against the external resistor, too strong while out is high
    for swap, name in ((0, "pu_plain"), (1, "pu_swapped")):
        found[name], _ = search(lambda code: decide("pu", swap, code, 0), bits)
    found["pu"] = average(found["pu_plain"], found["pu_swapped"])

    # pull-down against the trimmed pull-up, too strong while out is low
    for swap, name in ((0, "pd_plain"), (1, "pd_swapped")):
        found[name], _ = search(lambda code: not decide("pd", swap, found["pu"], code), bits)
    found["pd"] = average(found["pd_plain"], found["pd_swapped"])

    for name in ("pu_plain", "pu_swapped", "pd_plain", "pd_swapped"):
        if found[name] in (0, top):
            found["range_ends"].append(name)
    return found


def code_bits(prefix, code, bits=BITS):
    return [f"{prefix}{bit}" for bit in range(bits)], [(code >> bit) & 1 for bit in range(bits)]


def read_times():
    return [FIRST_EDGE + EDGE / 2 + index * CLOCK + READ_DELAY for index in range(EDGES)]


def decision(time, out, vdd):
    """The last decision of a run, after checking that every decision landed on a rail."""
    values = measure.sample(time, out, read_times(), "zq_cal out")
    for at, value in zip(read_times(), values):
        if 0.1 * vdd < value < 0.9 * vdd:
            raise CalibrationError(f"out sits at {value:.3f} V at {at * 1e9:.2f} ns, between the rails")
    return bool(values[-1] > vdd / 2)


def decision_deck(sel, swap, pu, pd, dvt_a=0.0, dvt_b=0.0):
    lines = [
        f'.include "{ROOT / "circuits" / "zq_cal.sp"}"',
        f'.include "{ROOT / "benches" / "loads.sp"}"',
        "* mV decisions need a tighter Newton tolerance than the default",
        ".options reltol=1e-4",
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vddq}",
        f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} {EDGE:.6g} {EDGE:.6g} {CLOCK / 2 - EDGE:.6g} {CLOCK:.6g})",
        "rclk clk_source clk 200",
    ]
    levels = {"en": 1, "sel": sel, "swap": swap}
    for prefix, code in (("pu", pu), ("pd", pd)):
        names, values = code_bits(prefix, code)
        levels.update(zip(names, values))
    for node, level in levels.items():
        lines += level_source(node, node, "{vdd}" if level else 0)
    pins = " ".join(code_bits("pu", 0)[0] + code_bits("pd", 0)[0])
    lines += [
        "* a precision part off the die, so it does not follow rscale",
        f"rext zq 0 {TARGET_OHM:g}",
        f"xcal en clk sel swap out {pins} zq vdd vddq 0 zq_cal dvt_a={dvt_a:g} dvt_b={dvt_b:g}",
        "xload out vdd 0 rtl_load",
        f".tran 2p {read_times()[-1] + 0.05e-9:.6g} 0 {MAX_STEP:.6g}",
    ]
    return "\n".join(lines)


def calibrate(header, netlist, folder, dvt_a=0.0, dvt_b=0.0):
    """ZQ calibration on the transistor comparator. Returns the codes, the four search results and every decision."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = Environment(header, netlist, folder)
    vdd = environment.params["vdd"]
    count = itertools.count()

    def compare(sel, swap, pu, pd):
        name = f"decision{next(count):02d}"
        data = run(environment, name, decision_deck(sel, swap, pu, pd, dvt_a, dvt_b), ["v(out)"])
        return decision(data["time"], data["v(out)"], vdd)

    return calibrate_with(compare)


def leg_gates(kind, code):
    return " ".join("high" if bit else "low" for bit in code_bits(kind, code)[1])


def leg_resistances(currents, vddq):
    """Pull-up and pull-down resistance from the current into each pad source held at vddq/2."""
    pull_up, pull_down = currents
    return curve_resistance("pu", pull_up, vddq / 2, vddq), curve_resistance("pd", pull_down, vddq / 2, vddq)


def worst_error(resistances, target=TARGET_OHM):
    values = list(resistances)
    if not values:
        raise CalibrationError("no leg to judge")
    return max(100 * abs(value - target) / target for value in values)


def measure_legs(header, netlist, folder, codes):
    """Each (pu, pd) pair of codes as one pull-up and one pull-down leg, pad held at vddq/2."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = Environment(header, netlist, folder)
    lines = ["vddq vddq 0 {vddq}", *level_source("high", "high", "{vdd}"), *level_source("low", "low", 0)]
    save = []
    for index, (pu, pd) in enumerate(codes):
        for kind, code in (("pu", pu), ("pd", pd)):
            name = f"{kind}{index}"
            gates = leg_gates(kind, code)
            lines += [f"vpad_{name} pad_{name} 0 {{vddq/2}}", f"xleg_{name} high {gates} pad_{name} vddq 0 pod_leg_{kind}"]
            save.append(f"i(vpad_{name})")
    # static legs, so a short transient serves as the operating point
    lines.append(".tran 1p 10p")
    data = run(environment, "legs", "\n".join(lines), save)
    found = []
    for index in range(len(codes)):
        currents = [measure.sample(data["time"], data[f"i(vpad_{kind}{index})"], [data["time"][-1]])[0] for kind in ("pu", "pd")]
        found.append(leg_resistances(currents, environment.params["vddq"]))
    return found


def curve_resistance(kind, current, pad, vddq):
    """Large-signal resistance of legs at one pad level from the current into the pad's source.

    A pull-up's current comes from vddq and a pull-down's goes to vss, so each is the voltage
    across the legs over the current through them. A current against that direction, or none,
    stops the bench.
    """
    across = vddq - pad if kind == "pu" else pad
    if not math.isfinite(current) or not current or (across > 0) != (current > 0 if kind == "pu" else current < 0):
        raise CalibrationError(f"{kind} legs at {pad:.3f} V carry {current:.4g} A, against {across:.3f} V across them")
    return abs(across / current)


def measure_curves(header, netlist, folder, pu, pd, fractions=CURVE_FRACTIONS, settings=CURVE_SETTINGS):
    """{setting_ohm_level: ohm} of the calibrated driver and termination at each pad level.

    The driver is seven legs each way and the 60 ohm termination four pull-up legs, as in pod_drv
    and pod_odt, with every leg gate on and the pad held by a source at each fraction of vddq.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = Environment(header, netlist, folder)
    codes = {"pu": pu, "pd": pd}
    lines = ["vddq vddq 0 {vddq}", *level_source("high", "high", "{vdd}"), *level_source("low", "low", 0)]
    save = []
    for setting, (kind, count) in settings.items():
        gates = leg_gates(kind, codes[kind])
        for level, fraction in enumerate(fractions):
            pad = f"pad_{setting}_{level}"
            lines.append(f"v{pad} {pad} 0 {{vddq*{fraction}}}")
            lines += [f"x{pad}_{leg} high {gates} {pad} vddq 0 pod_leg_{kind}" for leg in range(count)]
            save.append(f"i(v{pad})")
    lines.append(".tran 1p 10p")
    data = run(environment, "curves", "\n".join(lines), save)
    vddq = environment.params["vddq"]
    found = {}
    for setting, (kind, count) in settings.items():
        for level, fraction in enumerate(fractions):
            current = measure.sample(data["time"], data[f"i(vpad_{setting}_{level})"], [data["time"][-1]])[0]
            found[f"{setting}_ohm_{round(100 * fraction):03d}"] = curve_resistance(kind, current, vddq * fraction, vddq)
    return found


def main():
    start = cpu_seconds()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = {"nominal": (0.0, 0.0), **SHIFTS}
    try:
        results = {name: calibrate(header, netlist, folder / name, *shift) for name, shift in runs.items()}
        legs = dict(zip(runs, measure_legs(header, netlist, folder / "legs", [(found["pu"], found["pd"]) for found in results.values()])))
        curves = measure_curves(header, netlist, folder / "curves", results["nominal"]["pu"], results["nominal"]["pd"])
    except (SpiceError, CalibrationError, measure.MeasureError) as error:
        print(f"zq bench failed: {error}", file=sys.stderr)
        return 1

    with open(folder / "zq.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["run", "dvt_a_v", "dvt_b_v", "pu_plain", "pu_swapped", "pu", "pd_plain", "pd_swapped", "pd",
                        "pu_ohm", "pd_ohm", "error_pct", "range_ends"])
        for name, found in results.items():
            table.writerow([name, *runs[name], *(found[key] for key in ("pu_plain", "pu_swapped", "pu", "pd_plain", "pd_swapped", "pd")),
                            *(f"{value:.2f}" for value in legs[name]), f"{worst_error(legs[name]):.3f}", " ".join(found["range_ends"])])

    nominal = results["nominal"]
    figures = {
        "zq_pu_code": nominal["pu"],
        "zq_pd_code": nominal["pd"],
        "zq_pu_plain_code": nominal["pu_plain"],
        "zq_pu_swapped_code": nominal["pu_swapped"],
        "zq_pd_plain_code": nominal["pd_plain"],
        "zq_pd_swapped_code": nominal["pd_swapped"],
        "pu_ohm": legs["nominal"][0],
        "pd_ohm": legs["nominal"][1],
        "leg_error_pct": worst_error(legs["nominal"]),
        "leg_error_offset_pct": max(worst_error(legs[name]) for name in SHIFTS),
        "range_ends": sum(len(found["range_ends"]) for found in results.values()),
        **curves,
        "cpu_s": cpu_seconds() - start,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
