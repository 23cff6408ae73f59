import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vref_dac.sp"

# sweep timing, in seconds
SETTLE = 120e-9
SLOT = 3e-9
LONG_SLOT = 6e-9
LONG_BIT = 4
EDGE = 20e-12
WINDOW = 1e-9
GUARD = 50e-12
RIPPLE = 20e-9

# ngspice stalls now and then at 10 ps once the pump switches, so a stalled run
# is repeated with a shorter step, never more than twice
STEPS = ("10p", "5p", "2.5p")
FIGURES = ("bottom_v", "top_v", "step_mv", "reversals", "step_full_mv", "tap_error_mv", "boost_top_v", "ripple_mv")
STALL = re.compile(r"timestep too small", re.I)
FAULT = re.compile(r"^\s*(?:error|fatal)\b|simulation\(s\) aborted|interrupted due to error|no such vector|"
                   r"unable to open|undefined parameter|too (?:few|many) parameters|unknown subckt", re.I | re.M)


class BenchError(RuntimeError):
    pass


def gray(n):
    return n ^ (n >> 1)


def schedule():
    """(code, start, end) of every code: 127 while the pump settles, then a Gray count down.

    One bit moves at each change, so no change drags the whole tap tree along. A
    flip of bit 4 or higher moves vref by 16 taps or more, and the ladder needs
    longer to absorb the charge of the receiver input, so that code gets a long slot.
    """
    rows = [(127, 0.0, SETTLE)]
    for n in range(1, 128):
        bit = (gray(n) ^ gray(n - 1)).bit_length() - 1
        start = rows[-1][2]
        rows.append((127 - gray(n), start, start + (LONG_SLOT if bit >= LONG_BIT else SLOT)))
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


def control(rows):
    """The transient and the measures, with the window of each code written out."""
    end = rows[-1][2]
    lines = [f".tran {{step}} {_ps(end)} 0 {{step}}", "", ".control", "run", "linearize v(vref) v(top)",
             "let dt = time[1] - time[0]", "let codes = vector(128)", "let ends = vector(128)"]
    for index, (code, _, stop) in enumerate(rows):
        lines += [f"let codes[{index}] = {code}", f"let ends[{index}] = {stop:.6e}"]
    lines += [
        "",
        "* pump level and ripple at the top code, just before the sweep",
        f"let first = floor({SETTLE - RIPPLE:.6e}/dt)",
        f"let last = floor({SETTLE:.6e}/dt)",
        "let held = v(vref)[first,last]",
        "let ripple_mv = 1e3*(vecmax(held) - vecmin(held))",
        "let boost_top_v = mean(v(top)[first,last])",
        "",
        "* each code as a fraction of top, scaled to the settled top",
        "* A code change draws the switch gate charge from top, and the pump restores it",
        "* over about 10 ns, so the ratio keeps that dip out of the levels.",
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
        "",
        "* steps over the whole range and over 0.42 to 0.67 V",
        "let step_mv = 0",
        "let step_full_mv = 0",
        "let reversals = 0",
        "let tap_error_mv = 0",
        "let k = 0",
        "while k < 128",
        "  let error = 1e3*boost_top_v*abs(fraction[k] - (72.4 + k)/207.92)",
        "  if error > tap_error_mv",
        "    let tap_error_mv = error",
        "  end",
        "  if k < 127",
        "    let rise = 1e3*(level[k + 1] - level[k])",
        "    if rise > step_full_mv",
        "      let step_full_mv = rise",
        "    end",
        "    if level[k + 1] >= 0.42 and level[k] <= 0.67",
        "      if rise > step_mv",
        "        let step_mv = rise",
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
        "print " + " ".join(FIGURES),
        ".endc",
    ]
    return lines


def build(template, header, netlist, step):
    """The whole deck at one time step: the corner, the cells, the circuit, the codes and the measures."""
    body = template.split("\n")[1:]
    if any(re.match(r"\s*\.(tran|control|end)\b", line, re.I) for line in body):
        raise BenchError(f"{DECK.name} must hold the circuit only")
    rows = schedule()
    return "\n".join([f"* vref_dac at a {step} step", f'.include "{header}"', f'.include "{netlist}"', *body,
                      f".param step={step}", *stimulus(rows), *control(rows), ".end", ""])


def verdict(log):
    """'ok', 'stalled' or 'failed' for one ngspice log."""
    if STALL.search(log):
        return "stalled"
    if FAULT.search(log) or not re.search(r"(?m)^No\. of Data Rows", log):
        return "failed"
    return "ok"


def figures(log):
    """The printed figures of a finished run, each exactly once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        if name in FIGURES:
            if name in found:
                raise BenchError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"{name} = {value} is no number") from None
            if not math.isfinite(found[name]):
                raise BenchError(f"{name} is {value}")
    missing = [name for name in FIGURES if name not in found]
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
        deck.write_text(build(template, header, netlist, step))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"vref_dac_{step}.log").write_text(log)
        return log

    try:
        step, log = sweep(simulate)
        values = figures(log)
    except BenchError as error:
        print(f"vref_dac: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"step_ps = {float(step[:-1]):g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
