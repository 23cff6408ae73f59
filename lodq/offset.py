import csv
import re
import sys

import numpy as np

from lodq import measure
from lodq.spice import Environment, SpiceError, cpu_seconds, job_limit, run_many

SEEDS = list(range(1, 101))
SIGMA = 8.5e-3
SPAN = 0.1
STEPS = 9
GROUPS = 2

# mismatch parameters of each subcircuit, in the order of the draw
RX_AMP_PAIRS = ["na", "npa", "nbn", "nbp", "nc"]
SLICER_PAIRS = ["nin", "nxn", "nxp"]
RX_AMP_PARAMETERS = [f"dvt_{pair}_{side}" for pair in RX_AMP_PAIRS for side in ("p", "n")]
SLICER_PARAMETERS = [f"dvt_{pair}_{side}" for pair in SLICER_PAIRS for side in ("p", "n")]
PARAMETERS = RX_AMP_PARAMETERS + SLICER_PARAMETERS

PERIOD = 250e-12
EDGE = 18e-12
FIRST_EDGE = 30e-12
CLOCKS = 2
READ_AFTER = 220e-12

# the lane's VrefDQ, the centre of the read eye of the 34 ohm driver against 60 ohm to VDDQ
VREFDQ = "{vddq*(1 + 34/94)/2}"


class OffsetError(RuntimeError):
    pass


def draw(seed, sigma=SIGMA, parameters=PARAMETERS):
    """One delvtrand value in volts for each parameter, from a generator seeded with seed."""
    values = np.random.default_rng(seed).normal(0.0, sigma, len(parameters))
    return dict(zip(parameters, values))


def statistics(offsets):
    """Mean, sample sigma and the magnitude of the mean plus three sigma."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetError("the statistic needs two finite offsets or more")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "three_sigma": abs(mean) + 3 * sigma}


def bisect(decide, cases, low=-SPAN, high=SPAN, steps=STEPS):
    """The input at which each case's decision turns high, every case searched side by side.

    decide(levels) takes a level for each case and returns for each whether its output was high. A
    case whose decisions never change over the search has its threshold outside the bounds.
    """
    brackets = {case: [low, high] for case in cases}
    for _ in range(steps):
        levels = {case: (bounds[0] + bounds[1]) / 2 for case, bounds in brackets.items()}
        decisions = decide(levels)
        missing = set(levels) - set(decisions)
        if missing:
            raise OffsetError(f"no decision for {sorted(missing)[:4]}")
        for case, level in levels.items():
            if decisions[case]:
                brackets[case][1] = level
            else:
                brackets[case][0] = level
    found = {}
    for case, (bottom, top) in brackets.items():
        if bottom == low or top == high:
            raise OffsetError(f"{case} keeps one decision from {low * 1e3:g} to {high * 1e3:g} mV, so its offset lies outside")
        found[case] = (bottom + top) / 2
    return found


def read_times():
    return [FIRST_EDGE + index * PERIOD + READ_AFTER for index in range(CLOCKS)]


def decision(time, q, qb, vdd, name):
    """The last decision of a run, after checking that every decision had landed on the rails."""
    values = measure.sample(time, np.asarray(q) - np.asarray(qb), read_times(), name)
    for at, value in zip(read_times(), values):
        if abs(value) < 0.8 * vdd:
            raise OffsetError(f"{name} sits at {value:.3f} V differential at {at * 1e12:.0f} ps, not decided")
    return bool(values[-1] > 0)


def instance(seed, level, values):
    amp = " ".join(f"{name}={values[name]:.6e}" for name in RX_AMP_PARAMETERS)
    slicer = " ".join(f"{name}={values[name]:.6e}" for name in SLICER_PARAMETERS)
    return [
        f"vdq{seed} dq{seed}_source 0 dc {{vrefdq{level:+.9f}}}",
        f"rdq{seed} dq{seed}_source dq{seed} 200",
        f"rvref{seed} vref_source vref{seed} 200",
        f"rstrobe{seed} strobe_source strobe{seed} 200",
        f"rstrobe_b{seed} strobe_b_source strobe_b{seed} 200",
        f"xrx{seed} dq{seed} vref{seed} rx_en rx_p{seed} rx_n{seed} vdd 0 rx_amp {amp}",
        f"xslice_even{seed} rx_p{seed} rx_n{seed} strobe{seed} q{seed} qb{seed} vdd 0 slicer {slicer}",
        f"xslice_odd{seed} rx_p{seed} rx_n{seed} strobe_b{seed} q_odd{seed} q_odd_b{seed} vdd 0 slicer",
    ]


def deck(levels, draws):
    """One transient of every seed in levels, each its own rx_amp and slicer pair on shared sources."""
    stop = read_times()[-1] + 10e-12
    start = FIRST_EDGE - EDGE / 2
    lines = [
        f".param vrefdq={VREFDQ}",
        "vvdd vdd 0 dc {vdd}",
        "ven rx_en_source 0 dc {vdd}",
        "ren rx_en_source rx_en 200",
        "vvref vref_source 0 dc {vrefdq}",
        "* 4 GHz strobe pair with the slice's 18 ps edges, each slicer behind 200 ohm of its own. strobe_b",
        "* starts low, so both slicers are reset at the operating point.",
        f"vstrobe strobe_source 0 pulse(0 {{vdd}} {start:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"vstrobe_b strobe_b_source 0 pulse(0 {{vdd}} {start + PERIOD / 2:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
    ]
    save = []
    for seed, level in levels.items():
        lines += instance(seed, level, draws[seed])
        save += [f"v(q{seed})", f"v(qb{seed})"]
    lines += [
        "* a 10 ps step stopped with timestep too small at the first strobe edge",
        f".tran 5p {stop:.6g}",
    ]
    return "\n".join(lines), save


def check_cells(environment):
    """The cells must declare exactly the mismatch parameters that the draw fills."""
    text = environment.cells()
    for cell, wanted in (("rx_amp", RX_AMP_PARAMETERS), ("slicer", SLICER_PARAMETERS)):
        found = re.search(rf"(?im)^\.subckt\s+{cell}\s([^\n]*)", text)
        if not found:
            raise OffsetError(f"the netlist holds no {cell}")
        names = re.findall(r"(\w+)\s*=", found[1])
        if sorted(names) != sorted(wanted):
            raise OffsetError(f"{cell} declares {names}, the draw fills {wanted}")


def measure_offsets(environment, draws, groups=GROUPS, name="offset"):
    """Input-referred offset in volts of each seed in draws, by bisection of the held input."""
    vdd = environment.params["vdd"]
    seeds = list(draws)
    parts = [part for part in np.array_split(np.array(seeds), groups) if part.size]
    step = iter(range(STEPS))

    def decide(levels):
        index = next(step)
        jobs = []
        for number, part in enumerate(parts):
            body, save = deck({int(seed): levels[int(seed)] for seed in part}, draws)
            jobs.append((f"{name}_step{index}_group{number}", body, save))
        results = run_many(environment, jobs, limit=min(len(jobs), job_limit()))
        decisions = {}
        for part, data in zip(parts, results):
            for seed in part:
                seed = int(seed)
                decisions[seed] = decision(data["time"], data[f"v(q{seed})"], data[f"v(qb{seed})"], vdd, f"seed {seed}")
        return decisions

    return bisect(decide, seeds)


def write_table(path, draws, offsets):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["seed", "offset_mv", *(f"{name}_mv" for name in PARAMETERS)])
        for seed, offset in offsets.items():
            table.writerow([seed, f"{offset * 1e3:.3f}", *(f"{draws[seed][name] * 1e3:.4f}" for name in PARAMETERS)])


def main():
    start = cpu_seconds()
    try:
        environment = Environment()
        environment.folder.mkdir(parents=True, exist_ok=True)
        check_cells(environment)
        draws = {seed: draw(seed) for seed in SEEDS}
        offsets = measure_offsets(environment, draws)
        found = statistics(list(offsets.values()))
    except (SpiceError, OffsetError, measure.MeasureError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1

    write_table(environment.folder / "offset.csv", draws, offsets)
    figures = {
        "offset_3sigma_mv": found["three_sigma"] * 1e3,
        "offset_mean_mv": found["mean"] * 1e3,
        "offset_sigma_mv": found["sigma"] * 1e3,
        "seeds": len(offsets),
        "cpu_seconds": cpu_seconds() - start,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
