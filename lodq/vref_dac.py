import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from lodq.spice import instance_nodes, subcircuit_lines

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vref_dac.sp"

# sweep timing, in seconds
# The pump starts near its settled level, so SETTLE only has to absorb the last millivolts. The
# decoupling capacitor gives the output a time constant up to about 4.4 ns at slow, where the nmos
# switches carry taps near 0.35 V, so a one-bit change gets SLOT and every higher bit SLOT_PER_BIT
# more, which settles a change of any size to about 0.1 mV.
SETTLE = 60e-9
SLOT = 14e-9
SLOT_PER_BIT = 3e-9
EDGE = 20e-12
WINDOW = 1e-9
GUARD = 50e-12
RIPPLE = 20e-9
START = {"xboost.pump": 1.028, "top": 1.026}

# the specification's range, and tap k of the ladder at (72.4 + k)/200.48 of top
RANGE = (0.42, 0.67)
LADDER = (72.4, 200.48)

# ngspice stalls now and then once the pump switches, so a stalled run is repeated with a shorter
# largest step, never more than twice
STEPS = ("100p", "50p", "25p")
LEVEL_FIGURES = ("bottom_v", "top_v", "step_mv", "reversals", "step_full_mv", "tap_error_mv", "boost_top_v", "ripple_mv")
RATING_FIGURES = ("rating_pair_v", "rating_forward_v")
FIGURES = LEVEL_FIGURES + RATING_FIGURES
RATED = ("xboost", "xdac")
STALL = re.compile(r"timestep too small", re.I)
FAULT = re.compile(r"^\s*(?:error|fatal)\b|simulation\(s\) aborted|interrupted due to error|no such vector|"
                   r"unable to open|undefined parameter|too (?:few|many) parameters|unknown subckt", re.I | re.M)
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))


class BenchError(RuntimeError):
    pass


def gray(n):
    return n ^ (n >> 1)


def schedule():
    """(code, start, end) of every code: 127 while the pump settles, then a Gray count down.

    One bit moves at each change, so no change drags the whole tap tree along, and a flip of a
    higher bit, which moves vref further, gets a longer slot.
    """
    rows = [(127, 0.0, SETTLE)]
    for n in range(1, 128):
        bit = (gray(n) ^ gray(n - 1)).bit_length() - 1
        start = rows[-1][2]
        rows.append((127 - gray(n), start, start + SLOT + bit * SLOT_PER_BIT))
    return rows


def _ps(seconds):
    return f"{seconds * 1e12:.1f}p"


def stimulus(rows):
    """PWL sources for the seven code bits, each edge centred on the start of its code."""
    lines = []
    for bit in range(7):
        level = rows[0][0] >> bit & 1
        points = ["0", "{vdd}" if level else "0"]
        for code, start, _ in rows[1:]:
            new = code >> bit & 1
            if new != level:
                points += [_ps(start - EDGE / 2), "{vdd}" if level else "0", _ps(start + EDGE / 2), "{vdd}" if new else "0"]
                level = new
        pairs = [" ".join(points[i:i + 2]) for i in range(0, len(points), 2)]
        lines.append(f"vc{bit} c{bit}_src 0 pwl(")
        lines += ["+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
        lines.append("+ )")
    return lines


def levels(rows, settle=SETTLE, ripple=RIPPLE):
    """Control lines that take each code's level from v(vref) and v(top) on a linear time scale.

    Each code is read as a fraction of top over the window that ends its slot and scaled to the
    top that the pump holds before the sweep. A code change draws the switch gate charge from
    top, and the pump restores it over nanoseconds, so the ratio keeps that dip out of the levels.
    """
    lines = ["let dt = time[1] - time[0]", "let codes = vector(128)", "let ends = vector(128)"]
    for index, (code, _, stop) in enumerate(rows):
        lines += [f"let codes[{index}] = {code}", f"let ends[{index}] = {stop:.6e}"]
    lines += [
        "",
        "* pump level and ripple at the top code, just before the sweep",
        f"let first = floor({settle - ripple:.6e}/dt)",
        f"let last = floor({settle:.6e}/dt)",
        "let held = v(vref)[first,last]",
        "let ripple_mv = 1e3*(vecmax(held) - vecmin(held))",
        "let boost_top_v = mean(v(top)[first,last])",
        "",
        "* each code as a fraction of top",
        "let ratio = v(vref)/v(top)",
        "let fraction = vector(128)",
        "let n = 0",
        "while n < 128",
        "  let code = codes[n]",
        f"  let last = floor((ends[n] - {GUARD:.6e})/dt)",
        f"  let first = floor((ends[n] - {GUARD + WINDOW:.6e})/dt)",
        "  let fraction[code] = mean(ratio[first,last])",
        "  let n = n + 1",
        "end",
        "let level = fraction*boost_top_v",
    ]
    return lines


def steps(low=RANGE[0], high=RANGE[1], ladder=LADDER):
    """Control lines that judge the vector level, one entry a code.

    A step counts over the range when the levels on either side of it reach into the range: one of
    them inside it, or the two on opposite sides of it. Every step that goes down is a reversal.
    """
    offset, span = ladder
    return [
        "let step_mv = 0",
        "let step_full_mv = 0",
        "let reversals = 0",
        "let tap_error_mv = 0",
        "let k = 0",
        "while k < 128",
        f"  let error = 1e3*boost_top_v*abs(fraction[k] - ({offset} + k)/{span})",
        "  if error > tap_error_mv",
        "    let tap_error_mv = error",
        "  end",
        "  if k < 127",
        "    let rise = 1e3*(level[k + 1] - level[k])",
        "    let size = abs(rise)",
        "    if size > step_full_mv",
        "      let step_full_mv = size",
        "    end",
        "    let upper = max(level[k], level[k + 1])",
        "    let lower = min(level[k], level[k + 1])",
        f"    if upper >= {low} and lower <= {high}",
        "      if size > step_mv",
        "        let step_mv = size",
        "      end",
        "      if rise < 0",
        "        let reversals = reversals + 1",
        "      end",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
        "let bottom_v = vecmin(level)",
        "let top_v = vecmax(level)",
    ]


def devices(text, instances):
    """Every transistor under the given instances, as (name, polarity, {terminal: node}) in ngspice names.

    instances maps an instance name to its subcircuit and its port nodes in the deck.
    """
    cells = subcircuit_lines(text)
    found = []

    def walk(kind, path, mapping):
        if kind not in cells:
            raise BenchError(f"the netlist holds no {kind}")

        def where(node):
            return "0" if node in ("0", "gnd") else mapping.get(node, f"{path}.{node}")

        for words in cells[kind]["lines"]:
            if words[0][0] == "n":
                if len(words) < 6 or words[5][0] not in "np":
                    raise BenchError(f"{path}.{words[0]} is no transistor this bench can read")
                found.append((f"{path}.{words[0]}", words[5][0], dict(zip("dgsb", map(where, words[1:5])))))
            elif words[0][0] == "x":
                nodes = instance_nodes(words)
                child = nodes[-1]
                if child not in cells or len(nodes) - 1 != len(cells[child]["ports"]):
                    raise BenchError(f"{path}.{words[0]} calls {child}, which the netlist does not hold with "
                                     f"{len(nodes) - 1} ports")
                walk(child, f"{path}.{words[0]}", dict(zip(cells[child]["ports"], map(where, nodes[:-1]))))

    for name, (kind, nodes) in instances.items():
        if kind in cells and len(nodes) != len(cells[kind]["ports"]):
            raise BenchError(f"{name} gives {kind} {len(nodes)} ports, not {len(cells[kind]['ports'])}")
        walk(kind, name, dict(zip(cells[kind]["ports"] if kind in cells else [], nodes)))
    if not found:
        raise BenchError("no transistor to rate")
    return found


def instances(template, names=RATED):
    """Subcircuit and port nodes of each named instance in a deck."""
    found = {}
    for raw in re.sub(r"\n\+", " ", template).split("\n"):
        words = raw.split("$")[0].strip().lower().split()
        if words and words[0] in names:
            nodes = instance_nodes(words)
            found[words[0]] = (nodes[-1], nodes[:-1])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the testbench holds no {', '.join(missing)}")
    return found


def rating(rated):
    """Control lines that print the worst voltage between two terminals of any rated device and the
    worst forward bias of any source or drain junction, over the whole run, with the pair or
    junction that set each (an index into the list returned beside the lines).
    """
    def volts(node):
        return "0" if node == "0" else f"v({node})"

    pairs, junctions = {}, {}
    for name, polarity, nodes in rated:
        for first, second in PAIRS:
            key = tuple(sorted((nodes[first], nodes[second])))
            if key[0] != key[1]:
                pairs.setdefault(key, f"{name} {first}-{second}")
        for side in "ds":
            key = (nodes["b"], nodes[side]) if polarity == "n" else (nodes[side], nodes["b"])
            if key[0] != key[1]:
                junctions.setdefault(key, f"{name} {side}-b")
    lines = ["let rating_pair_v = 0", "let rating_pair_at = -1", "let rating_forward_v = -1",
             "let rating_forward_at = -1"]
    names = []
    for figure, found, shape in (("rating_pair", pairs, "vecmax(abs({} - {}))"),
                                 ("rating_forward", junctions, "vecmax({} - {})")):
        for (anode, cathode), label in found.items():
            if anode == "0" and cathode == "0":
                continue
            lines += [f"let worst = {shape.format(volts(anode), volts(cathode))}",
                      f"if worst > {figure}_v", f"  let {figure}_v = worst", f"  let {figure}_at = {len(names)}", "end"]
            names.append(label)
    lines.append("print " + " ".join(RATING_FIGURES) + " rating_pair_at rating_forward_at")
    return lines, names


def measures(rows, settle=SETTLE, ripple=RIPPLE):
    """Control lines from the linear time scale to the printed level figures, for the bench and its tests."""
    return ["linearize v(vref) v(top)", *levels(rows, settle, ripple), *steps(), "print " + " ".join(LEVEL_FIGURES)]


def control(rows, rating_lines=()):
    """The transient and the measures, with the window of each code written out."""
    end = rows[-1][2]
    return [f".tran 10p {_ps(end)} 0 {{step}}", "", ".control", "run", *rating_lines, *measures(rows), ".endc"]


def build(template, header, netlist, step, rating_lines=()):
    """The whole deck at one time step: the corner, the cells, the circuit, the codes and the measures."""
    body = template.split("\n")[1:]
    if any(re.match(r"\s*\.(tran|control|end|ic)\b", line, re.I) for line in body):
        raise BenchError(f"{DECK.name} must hold the circuit only")
    rows = schedule()
    start = ".ic " + " ".join(f"v({node})={{{share}*vddq}}" for node, share in START.items())
    return "\n".join([f"* vref_dac at a {step} step", f'.include "{header}"', f'.include "{netlist}"', *body,
                      f".param step={step}", start, *stimulus(rows), *control(rows, rating_lines), ".end", ""])


def verdict(log):
    """'ok', 'stalled' or 'failed' for one ngspice log."""
    if STALL.search(log):
        return "stalled"
    if FAULT.search(log) or not re.search(r"(?m)^No\. of Data Rows", log):
        return "failed"
    return "ok"


def figures(log, names=FIGURES):
    """The printed figures of a finished run, each exactly once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        if name in names:
            if name in found:
                raise BenchError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"{name} = {value} is no number") from None
            if not math.isfinite(found[name]):
                raise BenchError(f"{name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return found


def sweep(simulate):
    """Run the testbench at each step in turn until one finishes. Returns (step, log)."""
    for step in STEPS:
        log = simulate(step)
        state = verdict(log)
        if state == "ok":
            return step, log
        if state == "failed":
            raise BenchError(f"ngspice failed at a {step} step")
    raise BenchError(f"ngspice stalled at every step down to {STEPS[-1]}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    template = DECK.read_text()

    def simulate(step):
        deck = folder / f"vref_dac_{step}.sp"
        deck.write_text(build(template, header, netlist, step, lines))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"vref_dac_{step}.log").write_text(log)
        return log

    try:
        lines, labels = rating(devices(Path(netlist).read_text(), instances(template)))
        step, log = sweep(simulate)
        values = figures(log)
        worst = worst_labels(log, labels)
    except BenchError as error:
        print(f"vref_dac: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"step_ps = {float(step[:-1]):g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"worst terminal pair: {worst[0]}")
    print(f"worst junction: {worst[1]}")
    return 0


def worst_labels(log, labels):
    """The terminal pair and the junction that set the rating figures, by the indices the run printed."""
    found = []
    for name in ("rating_pair_at", "rating_forward_at"):
        match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(match) != 1:
            raise BenchError(f"the run printed {name} {len(match)} times")
        index = int(float(match[0]))
        if not 0 <= index < len(labels):
            raise BenchError(f"{name} = {match[0]} names no rated pair")
        found.append(labels[index])
    return found


if __name__ == "__main__":
    sys.exit(main())
