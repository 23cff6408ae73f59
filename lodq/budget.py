import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

from lodq import model
from lodq.lane import READ_SUPPLIES, STROBE_SUPPLIES, UI, WRITE_SUPPLIES
from lodq.measure import MeasureError

ARCHITECTURE = "LODQ architecture, section Budgets"


class Figure(namedtuple("Figure", "value where name")):
    """A figure, the file or run that printed it, and its name there."""

    @property
    def source(self):
        return f"{self.where} {self.name}"


UI_PS = UI * 1e12
LIMIT_PJ = 1.2
STRETCH_PJ = 0.9

# agreement of the supply shares with the lane's total, both printed to six digits
SUM_TOLERANCE_PJ = 1e-5

# energy per bit at typical, from the architecture's Budgets section
ENERGY_BUDGET = {
    "write": {"switching": 0.25, "termination": 0.32, "strobe": 0.17, "total": 0.74},
    "read": {"termination": 0.32, "receiver": 0.15, "strobe": 0.17, "total": 0.64},
}

# read timing at slow, from the same section
PAD_EYE_UI = 0.6
AMPLIFIER_PS = 15.0
APERTURE_PS = 10.0
BUDGET_STEP_PS = 8.0
STROBE_OFFSET_MV = 36.0
STROBE_SLEW_MV_PER_PS = 7.6
BUDGET_DRIFT_PS = 4.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def joined(figures, operator=" + "):
    """Sources of figures, with their file named once where they share one."""
    if len({figure.where for figure in figures}) == 1:
        return f"{figures[0].where} " + operator.join(figure.name for figure in figures)
    return operator.join(figure.source for figure in figures)


def log_figures(run, relative, names):
    """Figures printed once each as 'name = value' in a run's log, with the file and name as their source."""
    path = Path(run) / relative
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {name} is {text}")
        if name in found:
            raise MeasureError(f"{path}, line {number}: {name} is printed twice")
        found[name] = Figure(value, relative, name)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} prints no {', '.join(missing)}")
    return found


def parameter_figures(run, relative, names):
    """Scalar parameters of a model parameter file, given once each as 'name value'."""
    path = Path(run) / relative
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words or words[0] not in names:
            continue
        name = words[0]
        try:
            value = float(words[1]) if len(words) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {line.strip()!r} is not a name and a number")
        if name in found:
            raise MeasureError(f"{path}, line {number}: {name} is given twice")
        found[name] = Figure(value, relative, name)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    return found


def energy_inputs(run):
    """Every figure that the energy budget takes from a run folder, by lane, ser4 or pod_predrv name."""
    names = ["write_energy_pj", "read_energy_pj"]
    names += [f"write_energy_{supply}_pj" for supply in WRITE_SUPPLIES]
    names += [f"read_energy_{supply}_pj" for supply in READ_SUPPLIES]
    inputs = {f"lane.{name}": figure for name, figure in log_figures(run, "lane/typical/command.log", names).items()}
    for bench in ("ser4", "pod_predrv"):
        found = log_figures(run, f"{bench}/typical/run.log", ["energy_pj"])
        inputs[f"{bench}.energy_pj"] = found["energy_pj"]
    return inputs


def timing_inputs(run):
    """Every figure that the read timing budget takes from a run folder or from the model's loop settings."""
    inputs = {f"lane.{name}": figure for name, figure in
              log_figures(run, "lane/slow/command.log", ["pad_eye_width_ui", "read_margin_ps"]).items()}
    inputs["dqs_delay.step_ps"] = log_figures(run, "dqs_delay/slow/run.log", ["step_ps"])["step_ps"]
    names = ["corner_vdd", "strobe_vdd_ps_per_pct", "strobe_temp_ps_per_10c"]
    for name, figure in parameter_figures(run, "lane/slow/lodq_model.params", names).items():
        inputs[f"params.{name}"] = figure
    for name in ("REAL_PERIOD_S", "TEMP_RATE_C_PER_S", "SUPPLY_RATE_V_PER_S"):
        inputs[f"model.{name}"] = Figure(float(getattr(model, name)), "lodq/model.py", name)
    return inputs


def line(label, value, source, budget=None, kind="measured"):
    return {"label": label, "value": value, "source": source, "budget": budget, "kind": kind}


def supply_sum(inputs, direction, supplies):
    """Sum of a direction's supply shares, which must match the lane's own total."""
    total = sum(inputs[f"lane.{direction}_energy_{supply}_pj"].value for supply in supplies)
    printed = inputs[f"lane.{direction}_energy_pj"]
    if abs(total - printed.value) > SUM_TOLERANCE_PJ:
        raise MeasureError(f"the {direction} supply shares add up to {total:.6g} pJ, but {printed.source} "
                           f"is {printed.value:.6g} pJ")
    return total


def energy_lines(inputs):
    """The energy budget of both directions, block by block, each line with its source."""

    def share(direction, supply):
        return inputs[f"lane.{direction}_energy_{supply}_pj"]

    def strobe(direction):
        figures = [share(direction, supply) for supply in ("vdds", "vddqs", "vddqs_dram")]
        return line("one eighth of the strobe path, with its termination", sum(item.value for item in figures),
                    joined(figures), ENERGY_BUDGET[direction]["strobe"])

    ser4, predriver = inputs["ser4.energy_pj"], inputs["pod_predrv.energy_pj"]
    vdd, vddq, dram = share("write", "vdd"), share("write", "vddq"), share("write", "vddq_dram")
    write = [
        line("serialiser (ser4)", ser4.value, ser4.source, kind="block bench"),
        line("predriver and leg gates (pod_predrv)", predriver.value, predriver.source, kind="block bench"),
        line("rest of vdd", vdd.value - ser4.value, f"{vdd.source} less {ser4.source}", kind="derived"),
    ]
    write.append(line("serialiser, predriver and leg gates", sum(item["value"] for item in write),
                      "sum of the three lines above", ENERGY_BUDGET["write"]["switching"],
                      kind="derived"))
    write.append(line("termination current, 34 ohm into 60 ohm", dram.value + vddq.value - predriver.value,
                      f"{joined([dram, vddq])} less {predriver.source}", ENERGY_BUDGET["write"]["termination"],
                      kind="derived"))
    write.append(strobe("write"))
    total = supply_sum(inputs, "write", WRITE_SUPPLIES)
    write.append(line("total", total, inputs["lane.write_energy_pj"].source, ENERGY_BUDGET["write"]["total"]))

    vdd, vddq = share("read", "vdd"), share("read", "vddq")
    read = [
        line("termination current (pod_odt), with vref_boost", vddq.value, vddq.source,
             ENERGY_BUDGET["read"]["termination"]),
        line("rx_amp, vref_dac, slicers, des4 (vdd)", vdd.value, vdd.source, ENERGY_BUDGET["read"]["receiver"]),
        strobe("read"),
    ]
    total = supply_sum(inputs, "read", READ_SUPPLIES)
    read.append(line("total", total, inputs["lane.read_energy_pj"].source, ENERGY_BUDGET["read"]["total"]))
    return {"write": write, "read": read}


def timing_lines(inputs):
    """The read timing budget at slow, per side of the sampling point, each term with its source."""
    eye = inputs["lane.pad_eye_width_ui"]
    step = inputs["dqs_delay.step_ps"]
    vdd, temp = inputs["params.strobe_vdd_ps_per_pct"], inputs["params.strobe_temp_ps_per_10c"]
    corner_vdd = inputs["params.corner_vdd"]
    period, temp_rate = inputs["model.REAL_PERIOD_S"], inputs["model.TEMP_RATE_C_PER_S"]
    supply_rate = inputs["model.SUPPLY_RATE_V_PER_S"]
    margin = inputs["lane.read_margin_ps"]
    if not corner_vdd.value > 0:
        raise MeasureError(f"{corner_vdd.source} is {corner_vdd.value}, which leaves no percent of VDD")

    # drift between two trackings, with the supply falling and the temperature rising together
    supply_pct = 100 * supply_rate.value * period.value / corner_vdd.value
    drift = abs(vdd.value) * supply_pct + abs(temp.value) * temp_rate.value * period.value / 10
    offset = STROBE_OFFSET_MV / STROBE_SLEW_MV_PER_PS

    lines = [
        line("pad eye width", eye.value * UI_PS, f"{eye.source} x {UI_PS:g} ps", PAD_EYE_UI * UI_PS),
        line("amplifier", -AMPLIFIER_PS, ARCHITECTURE, -AMPLIFIER_PS, "stated"),
        line("slicer aperture", -APERTURE_PS, ARCHITECTURE, -APERTURE_PS, "stated"),
    ]
    side = sum(item["value"] for item in lines) / 2
    lines.append(line("each side", side, "half the sum of the lines above", (PAD_EYE_UI * UI_PS - AMPLIFIER_PS
                                                                            - APERTURE_PS) / 2, "derived"))
    lines += [
        line("one delay step, tracking's dead band", -step.value, step.source, -BUDGET_STEP_PS),
        line("strobe offset, 36 mV at 7.6 mV/ps", -offset, ARCHITECTURE, -offset, "stated"),
        line("strobe drift between trackings", -drift,
             f"{vdd.where} |{vdd.name}| x {supply_pct:.3g} % + |{temp.name}| x {temp_rate.value * period.value:g} "
             f"degC, over {joined([period, supply_rate, temp_rate], ', ')} at {corner_vdd.name}",
             -BUDGET_DRIFT_PS, "derived"),
    ]
    left = side - step.value - offset - drift
    budget_left = sum(item["budget"] for item in lines[3:])
    lines.append(line("left each side", left, "sum of the side and the three terms above", budget_left, "derived"))

    # the lane's margin already holds the amplifier and the trained code, but no aperture, offset or drift
    lines.append(line("sampling margin at the slicer input", margin.value, margin.source))
    lines.append(line("margin less half the aperture, a step, the offset and the drift",
                      margin.value - APERTURE_PS / 2 - step.value - offset - drift,
                      f"{margin.source} less the terms that the lane does not simulate", kind="derived"))
    return lines


def budget_text(run, energy, timing):
    rows = [f"run folder {Path(run).resolve()}", ""]
    for direction in ("write", "read"):
        rows.append(f"{direction} energy per bit at typical (pJ)")
        rows.append(f"  {'line':52} {'figure':>8} {'budget':>7}  {'kind':11}  source (budget from {ARCHITECTURE})")
        for item in energy[direction]:
            budget = "" if item["budget"] is None else f"{item['budget']:.3f}"
            rows.append(f"  {item['label']:52} {item['value']:8.4f} {budget:>7}  {item['kind']:11}  {item['source']}")
        total = energy[direction][-1]["value"]
        rows.append(f"  against {LIMIT_PJ} pJ: {'within' if total <= LIMIT_PJ else 'over'}, "
                    f"against the {STRETCH_PJ} pJ stretch: {'within' if total <= STRETCH_PJ else 'over'}")
        rows.append("")
    rows.append("read timing at slow, each side of the sampling point (ps)")
    rows.append(f"  {'term':64} {'figure':>7} {'budget':>7}  {'kind':8}  source (budget from {ARCHITECTURE})")
    for item in timing:
        budget = "" if item["budget"] is None else f"{item['budget']:.1f}"
        rows.append(f"  {item['label']:64} {item['value']:7.2f} {budget:>7}  {item['kind']:8}  {item['source']}")
    return "\n".join(rows)


def supply_text(inputs):
    rows = ["energy per bit by supply at typical (pJ), strobe supplies at one eighth",
            f"  {'supply':18} {'write':>8} {'read':>8}  source"]
    for supply in WRITE_SUPPLIES:
        values = []
        for direction, supplies in (("write", WRITE_SUPPLIES), ("read", READ_SUPPLIES)):
            key = f"lane.{direction}_energy_{supply}_pj"
            values.append(f"{inputs[key].value:8.4f}" if supply in supplies else f"{'':8}")
        label = supply + (" (1/8)" if supply in STROBE_SUPPLIES else "")
        sources = [inputs[f"lane.{direction}_energy_{supply}_pj"] for direction in ("write", "read")
                   if f"lane.{direction}_energy_{supply}_pj" in inputs]
        rows.append(f"  {label:18} {values[0]} {values[1]}  {joined(sources, ', ')}")
    totals = [inputs["lane.write_energy_pj"], inputs["lane.read_energy_pj"]]
    rows.append(f"  {'lane total':18} {totals[0].value:8.4f} {totals[1].value:8.4f}  {joined(totals, ', ')}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodq.budget")
    parser.add_argument("run", help="a signoff spec folder, such as build/signoff/lodq/spec")
    arguments = parser.parse_args(argv)
    try:
        if not Path(arguments.run).is_dir():
            raise MeasureError(f"no run folder {arguments.run}")
        energy_figures = energy_inputs(arguments.run)
        timing_figures = timing_inputs(arguments.run)
        text = budget_text(arguments.run, energy_lines(energy_figures), timing_lines(timing_figures))
    except MeasureError as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    print(text)
    print()
    print(supply_text(energy_figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
