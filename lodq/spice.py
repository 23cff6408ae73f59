import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["ser4", "pod_predrv", "pod_leg_pu", "pod_leg_pd", "zq_cmp", "rx_amp", "vref_boost", "vref_dac",
          "slicer", "des4", "dqs_rx", "dqs_dly"]
DONE = "lodq_run_finished"

# ngspice goes on after some of these, so a run that printed one is thrown away
FAULTS = re.compile(r"^\s*(?:error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such vector|unable to open|undefined parameter|too (few|many) parameters|unknown subckt|"
                    r"could not find", re.I | re.M)


class SpiceError(RuntimeError):
    pass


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


def run_many(environment, jobs):
    """Run several decks side by side, one ngspice process each, and return their vectors in order."""
    folder = environment.folder
    started = []
    for name, body, save in jobs:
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
            ".option klu",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            "run",
            f"wrdata {data.name} " + " ".join(save),
            f"echo {DONE}",
            ".endc",
            ".end",
            "",
        ]))
        log = folder / f"{name}.log"
        handle = open(log, "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        started.append((name, save, data, log, handle, process))
    results = []
    for name, save, data, log, handle, process in started:
        process.wait()
        handle.close()
        text = log.read_text(errors="replace")
        faults = [line.strip() for line in text.split("\n") if FAULTS.search(line)]
        if process.returncode != 0 or DONE not in text or faults or not data.is_file():
            reason = faults[0][:160] if faults else f"exit code {process.returncode}" if process.returncode else "no finished run"
            for other in started:
                if other[5].poll() is None:
                    other[5].kill()
            raise SpiceError(f"ngspice run {name} failed ({reason}); see {log}")
        results.append(read_data(data, save))
    return results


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


def bit_source(name, node, bits, start, ui, low, high, edge, impedance=200):
    """A source of bits with linear edges, each bit starting at start + k*ui, behind a real impedance."""
    times, values = [0.0], [high if bits[0] else low]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = start + index * ui
            times += [at, at + edge]
            values += [values[-1], high if bits[index] else low]
    return [f"v{name} {node}_source 0 {pwl(times, values)}", f"r{name} {node}_source {node} {impedance}"]


def level_source(name, node, volts, impedance=200):
    return [f"v{name} {node}_source 0 dc {volts}", f"r{name} {node}_source {node} {impedance}"]
