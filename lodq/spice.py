import os
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["ser4", "pod_predrv", "pod_leg_pu", "pod_leg_pd", "zq_cmp", "rx_amp", "vref_boost", "vref_dac",
          "slicer", "des4", "dqs_rx", "dqs_dly", "dqs_gate"]
DONE = "lodq_run_finished"
KLU_LINE = ".option klu"
JOBS = "LODQ_JOBS"

# ngspice goes on after some of these, so a run that printed one is thrown away
FAULTS = re.compile(r"^\s*(?:error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such vector|unable to open|undefined parameter|too (few|many) parameters|unknown subckt|"
                    r"could not find", re.I | re.M)


class SpiceError(RuntimeError):
    pass


# The drivers and terminations hold groups of identical legs on the same nodes. A bench may fold each group into
# one leg whose elements carry the group's size as their multiplier, which leaves the pads within microvolts and
# saves the evaluation of every copy. A multiplier on the instance line is not passed on to the transistors.
def subcircuit_lines(text):
    """Ports and element lines of every subcircuit of a netlist, by name, each line as lower-case words."""
    found, current = {}, None
    for raw in re.sub(r"\n\+", " ", text).split("\n"):
        words = raw.split("$")[0].strip().lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = found[words[1]] = {"ports": ports, "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return found


def instance_nodes(words):
    """Node words of an instance line, its subcircuit last."""
    return [word for word in words[1:] if "=" not in word and word != "params:"]


PARALLEL_CELLS = ("pod_leg_pu", "pod_leg_pd")
PAD_CELLS = ("circuits/pod_drv.sp", "circuits/pod_odt.sp")


def multiplied_cell(netlist, name):
    """Cell name of netlist as name_parallel, with every element multiplied by the cell's parameter legs."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist)
    if not found:
        raise SpiceError(f"the netlist holds no {name}")
    lines = []
    for line in found[0].split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0].startswith(("*", "+")):
            lines.append(line)
        elif words[0].lower() == ".subckt":
            lines.append(" ".join([".subckt", f"{name}_parallel"] + words[2:] + ["legs=1"]))
        elif words[0].lower() == ".ends":
            lines.append(f".ends {name}_parallel")
        elif words[0][0].lower() in "nrc":
            lines.append(" ".join(words + ["m={legs}"]))
        else:
            raise SpiceError(f"{name} holds {words[0]}, which a multiplier does not reach")
    return lines


def folded(text, cells=PARALLEL_CELLS):
    """text with each group of instances of cells on the same nodes in one subcircuit kept once, multiplied."""
    lines, first, count = [], {}, {}
    subckt = None
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        if words and words[0][0].lower() == "x" and words[-1] in cells:
            key = (subckt, " ".join(words[1:]))
            if key in first:
                count[key] += 1
                continue
            first[key] = len(lines)
            count[key] = 1
        lines.append(line)
    for key, index in first.items():
        words = lines[index].split("$")[0].split()
        lines[index] = " ".join(words[:-1] + [f"{words[-1]}_parallel", f"legs={count[key]}"])
    return "\n".join(lines)


def pad_cells(netlist):
    """pod_drv and pod_odt with their legs folded, and the multiplied legs from the netlist."""
    lines = []
    for name in PARALLEL_CELLS:
        lines += multiplied_cell(netlist, name)
    for path in PAD_CELLS:
        lines.append(folded((ROOT / path).read_text()))
    return lines


class Environment:
    """The corner's header and cells as signoff hands them to a command bench, or as given by hand."""

    def __init__(self, header=None, netlist=None, folder=None, standin=()):
        self.header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
        self.netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
        for path, what in ((self.header, "SIGNOFF_HEADER"), (self.netlist, "SIGNOFF_NETLIST")):
            if not path.is_file():
                raise SpiceError(f"{what} names no file ({path})")
        unknown = set(standin) - set(LEAVES)
        if unknown:
            raise SpiceError(f"no leaf block is called {', '.join(sorted(unknown))}")
        self.standin = tuple(standin)
        self.params = self._params()

    def _params(self):
        found = {}
        for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", self.header.read_text()):
            found[name.lower()] = float(value)
        for name in ("vdd", "vddq", "rscale", "cscale"):
            if name not in found:
                raise SpiceError(f"the header {self.header} sets no .param {name}")
        return found

    def cells(self):
        """The cells' netlist, with each stand-in's cell taken out and its behavioural model put in."""
        text = self.netlist.read_text()
        includes = []
        for name in self.standin:
            text, count = re.subn(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", text)
            if count == 0:
                raise SpiceError(f"the netlist holds no {name} to stand in for")
            includes.append(ROOT / "benches" / "standin" / f"{name}.sp")
        if includes:
            includes.insert(0, ROOT / "benches" / "standin" / "digital.spice")
        return text + "".join(f'.include "{path}"\n' for path in includes)


def run(environment, name, body, save):
    """Run one transient deck in the bench folder and return its saved vectors by name."""
    return run_many(environment, [(name, body, save)])[0]


def job_limit():
    """How many ngspice runs may go at once: LODQ_JOBS, or 8."""
    text = os.environ.get(JOBS, "8").strip()
    if not text.isdigit() or int(text) < 1:
        raise SpiceError(f"{JOBS} must be a whole number of runs, 1 or more, not {text!r}")
    return int(text)


def write_deck(environment, name, body, save):
    folder = environment.folder
    cells = folder / f"{name}.cells.spice"
    cells.write_text(environment.cells())
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* lodq {name}",
        f'.include "{environment.header}"',
        f'.include "{cells}"',
        body,
        KLU_LINE,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {data.name} " + " ".join(save),
        "rusage all",
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ]))
    return deck, data, folder / f"{name}.log"


def run_many(environment, jobs, limit=None, usage=None):
    """Run several decks side by side, one ngspice process each, and return their vectors in order.

    At most limit runs (default job_limit()) go at once, the others wait in the order given. When usage is
    a dict, it gets each run's CPU and wall seconds and, where ngspice printed them, its time points and
    Newton iterations, by name.
    """
    limit = job_limit() if limit is None else limit
    if limit < 1:
        raise SpiceError(f"at least one run must go at a time, not {limit}")
    names = [name for name, body, save in jobs]
    if len(set(names)) != len(names):
        raise SpiceError(f"two decks share a name in {names}")
    decks = [write_deck(environment, name, body, save) for name, body, save in jobs]
    waiting = list(range(len(jobs)))
    running = {}
    results = [None] * len(jobs)
    try:
        while waiting or running:
            while waiting and len(running) < limit:
                index = waiting.pop(0)
                deck, data, log = decks[index]
                handle = open(log, "w")
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=environment.folder, stdout=handle,
                                           stderr=subprocess.STDOUT)
                running[index] = (process, handle, time.monotonic())
            finished = []
            for index, (process, handle, began) in running.items():
                pid, status, rusage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    process.returncode = os.waitstatus_to_exitcode(status)
                    handle.close()
                    finished.append(index)
                    if usage is not None:
                        usage[names[index]] = {"cpu": rusage.ru_utime + rusage.ru_stime,
                                               "wall": time.monotonic() - began, "began": began}
            if not finished:
                time.sleep(0.2)
            for index in finished:
                process = running.pop(index)[0]
                results[index] = finished_run(names[index], process.returncode, *decks[index][1:], jobs[index][2],
                                              usage)
    finally:
        for process, handle, began in running.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            handle.close()
    return results


def finished_run(name, returncode, data, log, save, usage):
    text = log.read_text(errors="replace")
    faults = [line.strip() for line in text.split("\n") if FAULTS.search(line)]
    if returncode != 0 or DONE not in text or faults or not data.is_file():
        reason = faults[0][:160] if faults else f"exit code {returncode}" if returncode else "no finished run"
        raise SpiceError(f"ngspice run {name} failed ({reason}); see {log}")
    if usage is not None:
        for key, label in (("points", "Transient timepoints"), ("iterations", "Transient iterations")):
            found = re.search(rf"^{label} = (\d+)", text, re.M)
            if found:
                usage[name][key] = int(found[1])
    return read_data(data, save)


def read_data(path, save):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SpiceError(f"{path}: a line that is not numbers ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names) or len(names) != len(save) + 1:
        raise SpiceError(f"{path}: expected a time column and {len(save)} vectors, found {names[:4]}...")
    vectors = {"time": table[:, 0]}
    for index, wanted in enumerate(save):
        vectors[wanted] = table[:, index + 1]
    return vectors


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def pwl(times, values):
    points = " ".join(f"{time:.6g} {value:.6g}" for time, value in zip(times, values))
    return "pwl(" + points + ")"


def pwl_source(name, node, times, values, impedance=200, breakpoints=True):
    """A piecewise-linear source behind a real impedance.

    With breakpoints off, a b source replays the same corners as a function of time. ngspice cuts the step
    after every source breakpoint to a tenth of the gap to the next one, which on a deck full of clocks
    and bits costs about a third of its time points. The pwl function of a b source carries its last slope
    on past the last corner, so a flat point a second later ends it.
    """
    if breakpoints:
        source = f"v{name} {node}_source 0 {pwl(times, values)}"
    else:
        times, values = list(times) + [times[-1] + 1.0], list(values) + [values[-1]]
        points = ", ".join(f"{time:.6g}, {value:.6g}" for time, value in zip(times, values))
        source = f"b{name} {node}_source 0 v=pwl(time, {points})"
    return [source, f"r{name} {node}_source {node} {impedance}"]


def bit_source(name, node, bits, start, ui, low, high, edge, impedance=200, breakpoints=True):
    """A source of bits with linear edges, each bit starting at start + k*ui, behind a real impedance."""
    times, values = [0.0], [high if bits[0] else low]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = start + index * ui
            times += [at, at + edge]
            values += [values[-1], high if bits[index] else low]
    return pwl_source(name, node, times, values, impedance, breakpoints)


def clock_source(name, node, low, high, middle, edge, period, stop, impedance=200, breakpoints=True):
    """A square clock whose first rising edge is centred on middle, with linear edges, up to stop."""
    if breakpoints:
        return [f"v{name} {node}_source 0 pulse({low} {high} {middle - edge / 2:.6g} {edge:.6g} {edge:.6g} "
                f"{period / 2 - edge:.6g} {period:.6g})", f"r{name} {node}_source {node} {impedance}"]
    times, values = [0.0], [low]
    rise = middle - edge / 2
    while rise < stop:
        times += [rise, rise + edge, rise + period / 2, rise + period / 2 + edge]
        values += [low, high, high, low]
        rise += period
    return pwl_source(name, node, times, values, impedance, breakpoints=False)


def level_source(name, node, volts, impedance=200):
    return [f"v{name} {node}_source 0 dc {volts}", f"r{name} {node}_source {node} {impedance}"]
