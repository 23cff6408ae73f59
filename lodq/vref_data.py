import sys
from pathlib import Path

import numpy as np

from lodq import measure
from lodq.measure import MeasureError
from lodq.spice import ROOT, Environment, SpiceError, cpu_seconds, run
from lodq.vref_dac import DECK as STEPS_DECK
from lodq.vref_dac import LADDER, START

DECK = ROOT / "benches" / "vref_data.sp"
BOARD = [ROOT / "benches" / "channel.sp", ROOT / "benches" / "dram.sp"]

# code steps, in seconds
# The code steps run on the vref_dac testbench, whose pad sits at a fixed level, because the channel's
# lines hold ngspice to steps of a few picoseconds. The pump settles from its starting share over
# STEP_AT, and its levels at the end start the data deck. The search waits DWELL after each code change
# before it counts errors, so each step gets DWELL and FINAL more, and the level that a code settles to
# is the mean over the FINAL that ends its slot.
DWELL = 64e-9
FINAL = 4e-9
STEP_AT = 60e-9
EDGE = 20e-12
PUMP = ("v(top)", "v(xboost.pump)")

# data, in seconds and bits
UI = 125e-12
DRAM_EDGE = 10e-12
QUIET = 3e-9
BITS = 254
TAIL = 1e-9

# the read levels of a 34 ohm DRAM driver into the 60 ohm termination, for the code near the eye centre
DRIVER = 34.0
TERMINATION = 60.0

# Each deck is run again with a shorter largest step if ngspice stalls, never more than twice.
STEPS = {"steps": ("100p", "50p", "25p"), "data": ("10p", "5p", "2.5p")}


def pwl(times, levels):
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in zip(times, levels)) + ")"


def eye_code(vddq):
    """The code whose level lies nearest the centre of the read eye, from the ladder and the pump's share."""
    low = vddq * DRIVER / (DRIVER + TERMINATION)
    centre = (vddq + low) / 2
    offset, span = LADDER
    code = round(centre / (START["top"] * vddq) * span - offset)
    return min(max(code, 0), 127)


def code_sources(changes):
    """PWL sources for the seven code bits from (time, code) changes, the first at time 0."""
    lines = []
    for bit in range(7):
        times, values = [0.0], [changes[0][1] >> bit & 1]
        for when, code in changes[1:]:
            if code >> bit & 1 != values[-1]:
                times += [when - EDGE / 2, when + EDGE / 2]
                values += [values[-1], code >> bit & 1]
        lines.append(f"vc{bit} c{bit}_src 0 " + pwl(times, ["{vdd}" if value else "0" for value in values]))
    return lines


def data_source(bits, start):
    """The DRAM's data input: the first bit held until start, then one bit a UI."""
    times, values = [0.0], [bits[0]]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = start + index * UI
            times += [at - DRAM_EDGE / 2, at + DRAM_EDGE / 2]
            values += [bits[index - 1], bits[index]]
    return "vd d_src 0 " + pwl(times, ["{vddq}" if value else "0" for value in values])


def steps_deck(template, step):
    """Code 127 from the operating point while the pump settles, 0 at STEP_AT, and 127 again a slot later."""
    slot = DWELL + FINAL
    changes = [(0.0, 127), (STEP_AT, 0), (STEP_AT + slot, 127)]
    stop = STEP_AT + 2 * slot
    start = ".ic " + " ".join(f"v({node})={{{share}*vddq}}" for node, share in START.items())
    return "\n".join([*circuit(template), *code_sources(changes), start, f".tran 10p {stop:.6g} 0 {step}"]), stop


def data_deck(template, code, levels, step):
    """The eye-centre code and the pump at levels from the operating point, QUIET with the DRAM holding its
    first bit, then PRBS7."""
    bits = measure.prbs7(BITS)
    stop = QUIET + BITS * UI + TAIL
    start = ".ic " + " ".join(f"{node}={volts:.9g}" for node, volts in levels.items())
    return "\n".join([*(f'.include "{path}"' for path in BOARD), *circuit(template), *code_sources([(0.0, code)]),
                      data_source(bits, QUIET), start, f".tran 10p {stop:.6g} 0 {step}"]), stop


def circuit(template):
    lines = template.split("\n")[1:]
    if any(line.strip().lower().startswith((".tran", ".control", ".end", ".ic")) for line in lines):
        raise SpiceError("a testbench must hold the circuit only")
    return lines


def settled(time, value, start, stop, final=FINAL):
    """The level over the final window before stop, and the time from start after which value stays
    within band of it (a function of the band)."""
    time, value = measure.waveform(time, value, "vref")
    if not time[0] <= start < stop - final or stop > time[-1] + 1e-15:
        raise MeasureError("the settling window lies outside the run")
    inside = (time >= stop - final) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the final window holds fewer than two points")
    level = float(np.mean(value[inside]))

    def settle(band):
        after = (time >= start) & (time <= stop)
        outside = after & (np.abs(value - level) > band)
        if not outside.any():
            return 0.0
        return float(time[outside].max() - start)

    return level, settle


def deviation(time, value, quiet, start, stop):
    """Largest departure of value over start to stop from its mean over 0 to quiet, in the value's unit."""
    time, value = measure.waveform(time, value, "vref")
    if not time[0] <= quiet <= start < stop or stop > time[-1] + 1e-15:
        raise MeasureError("the deviation windows lie outside the run")
    before = time < quiet
    during = (time >= start) & (time <= stop)
    if before.sum() < 2 or during.sum() < 2:
        raise MeasureError("a deviation window holds fewer than two points")
    reference = float(np.mean(value[before]))
    return float(np.max(np.abs(value[during] - reference))), reference


def simulate(environment, name, make, save):
    """Run one deck at each largest step in turn until ngspice finishes it."""
    problem = None
    for step in STEPS[name]:
        deck, stop = make(step)
        try:
            return run(environment, f"vref_data_{name}_{step}", deck, save), stop
        except SpiceError as error:
            if "timestep too small" not in str(error).lower():
                raise
            problem = error
    raise SpiceError(f"ngspice stalled at every step down to {STEPS[name][-1]} ({problem})")


def main():
    environment = Environment()
    code = eye_code(environment.params["vddq"])
    try:
        data, stop = simulate(environment, "steps", lambda step: steps_deck(STEPS_DECK.read_text(), step),
                              ["v(vref)", *PUMP])
        time, vref = data["time"], data["v(vref)"]
        slot = DWELL + FINAL
        low, fall = settled(time, vref, STEP_AT, STEP_AT + slot)
        high, rise = settled(time, vref, STEP_AT + slot, stop)
        band = (high - low) / 127 / 2
        figures = {"settle_down_ns": fall(band) * 1e9, "settle_up_ns": rise(band) * 1e9}
        figures["settle_ns"] = max(figures.values())
        figures["half_step_mv"] = band * 1e3
        levels = {node: settled(time, data[node], STEP_AT + slot, stop)[0] for node in PUMP}

        template = DECK.read_text()
        data, stop = simulate(environment, "data", lambda step: data_deck(template, code, levels, step),
                              ["v(vref)", "v(top)", "v(dq)"])
        time, vref, pad = data["time"], data["v(vref)"], data["v(dq)"]
        worst, reference = deviation(time, vref, QUIET, QUIET, stop)
        during = time >= QUIET
        figures["code"] = code
        figures["vref_v"] = reference
        figures["pad_middle_v"] = (pad[during].max() + pad[during].min()) / 2
        figures["deviation_mv"] = worst * 1e3
        figures["top_v"] = levels["v(top)"]
    except (SpiceError, MeasureError) as error:
        print(f"vref_data: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
