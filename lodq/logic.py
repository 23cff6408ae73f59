import os
import re
import sys
import time
from pathlib import Path

from lodq import icarus
from lodq.spice import JOBS, ROOT, SpiceError, cpu_seconds, job_limit

BENCH = ROOT / "tb" / "logic"
CASES = BENCH / "cases.txt"
MISSES = BENCH / "misses.txt"
WORKERS = 4

VERDICT = re.compile(r"^case (\S+) (?:(passed)|failed: (.+))$")
OPEN_ZQ_CASE = "open_zq"
SEQUENCER = ROOT / "rtl" / "lodq_seq.sv"
CAUSE = re.compile(r"^\s*localparam logic \[4:0\] CAUSE_(\w+)\s*=\s*5'd(\d+);\s*$")


class LogicError(RuntimeError):
    pass


def read_table(path, root=ROOT):
    """Lines of name and words, # comments and blank lines left out; a missing file or repeated name fails."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no such file")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] in table:
            raise LogicError(f"{path}:{number}: {words[0]} given twice")
        table[words[0]] = words[1:]
    return table


def read_cases(path=CASES, root=ROOT):
    """Each case's plusargs, its parameter set first and named from the project's root."""
    cases = {}
    for name, words in read_table(path, root).items():
        if not words:
            raise LogicError(f"{path}: case {name} has no parameter set")
        params = Path(root) / words[0]
        if not params.is_file():
            raise LogicError(f"{path}: parameter set {words[0]} of case {name} is missing")
        extra = words[1:]
        if any(not word.startswith("+") or word.startswith(("+case=", "+params=")) for word in extra):
            raise LogicError(f"{path}: case {name} has an argument that is no bench plusarg: {' '.join(extra)}")
        cases[name] = [f"+case={name}", f"+params={params}"] + extra
    if not cases:
        raise LogicError(f"{path}: no cases")
    return cases


def read_misses(path=MISSES, cases=None):
    """Listed misses: each case named with its reason."""
    misses = {}
    for name, words in read_table(path).items():
        if not words:
            raise LogicError(f"{path}: the miss {name} gives no reason")
        if cases is not None and name not in cases:
            raise LogicError(f"{path}: the miss {name} is no case of the bench")
        misses[name] = " ".join(words)
    return misses


def rtl_causes(path=SEQUENCER):
    """The sequencer's cause codes as {code: name}; a CAUSE_ line that does not parse, or a code or name given
    twice, fails."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no such file")
    causes = {0: "none"}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if "CAUSE_" not in line or "localparam" not in line:
            continue
        match = CAUSE.match(line)
        if match is None:
            raise LogicError(f"{path}:{number}: cause code not understood: {line.strip()}")
        name, code = match[1].lower(), int(match[2])
        if code in causes or name in causes.values():
            raise LogicError(f"{path}:{number}: cause {code} ({name}) given twice")
        causes[code] = name
    if len(causes) == 1:
        raise LogicError(f"{path}: no cause codes")
    return causes


def verdict(text, name):
    """(passed, reason) from a case's log, which must hold exactly one verdict line, for this case."""
    found = [VERDICT.match(line.strip()) for line in text.splitlines() if line.startswith("case ")]
    if any(match is None for match in found):
        raise LogicError(f"case {name}: a verdict line is garbled")
    if len(found) != 1:
        raise LogicError(f"case {name}: {len(found)} verdict lines, not one")
    match = found[0]
    if match[1] != name:
        raise LogicError(f"case {name}: the log gives a verdict for {match[1]}")
    return match[2] is not None, match[3] or ""


def tally(results, misses):
    """Figures and report lines from {case: (passed, reason, figures)} and the listed misses."""
    failures, missed, lines = [], [], []
    for name, (passed, reason, _) in results.items():
        if passed and name in misses:
            lines.append(f"listed miss {name} passed ({misses[name]})")
        elif not passed and name in misses:
            missed.append(name)
            lines.append(f"listed miss {name}: {reason} ({misses[name]})")
        elif not passed:
            failures.append(name)
            lines.append(f"failed {name}: {reason}")
    open_zq = results.get(OPEN_ZQ_CASE)
    flagged = open_zq is not None and open_zq[0] and open_zq[2].get("open_zq_flag") == 1.0
    figures = {
        "failures": len(failures),
        "cases": len(results),
        "misses": len(missed),
        "open_zq_flagged": int(flagged),
    }
    return figures, lines


def worker_count():
    """Simulations at once: LODQ_JOBS when it is set, else four."""
    return job_limit() if os.environ.get(JOBS) is not None else WORKERS


def figures_or_none(text, name):
    try:
        return icarus.figures(text, name)
    except icarus.IcarusError:
        return {}


def run_all(folder, cases, workers=None):
    """Compile both benches once, run every case and the reset test, workers at a time, and return each
    one's log and CPU seconds."""
    folder = Path(folder)
    workers = workers or worker_count()
    bench = icarus.compile("lodq_logic_tb", icarus.sources(BENCH / "lodq_logic_tb.sv"), folder)
    reset = icarus.compile("lodq_reset_tb", icarus.RTL + [BENCH / "lodq_reset_tb.sv"], folder)
    jobs = [(name, bench, arguments) for name, arguments in cases.items()] + [("reset", reset, [])]
    waiting, running, texts, seconds = list(jobs), {}, {}, {}
    while waiting or running:
        while waiting and len(running) < workers:
            name, vvp, arguments = waiting.pop(0)
            log = folder / f"{name}.log"
            running[name] = (*icarus.start(vvp, arguments, log), log)
        for name in list(running):
            process, handle, log = running[name]
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                del running[name]
                texts[name] = icarus.text_of(process, handle, log, name)
                seconds[name] = usage.ru_utime + usage.ru_stime
        time.sleep(0.2)
    return texts, seconds


def main():
    start = cpu_seconds()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        cases = read_cases()
        misses = read_misses(cases=cases)
        texts, seconds = run_all(folder, cases)
        results = {}
        for name in cases:
            passed, reason = verdict(texts[name], name)
            results[name] = (passed, reason, figures_or_none(texts[name], name))
        reset = icarus.figures(texts["reset"], "reset")
        if "unknown_outputs" not in reset:
            raise LogicError("the reset test printed no unknown_outputs")
    except (LogicError, icarus.IcarusError, SpiceError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, (passed, reason, _) in results.items():
        print(f"case {name}: {'passed' if passed else 'failed: ' + reason} ({seconds[name]:.1f} CPU s)")
    figures, lines = tally(results, misses)
    for line in lines:
        print(line)
    figures["unknown_outputs"] = int(reset["unknown_outputs"])
    figures["cpu_seconds"] = round(cpu_seconds() - start)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
