import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from lodq.budget import FIGURE_LINE
from lodq.spice import ROOT

CONFIG = ROOT / "signoff" / "lodq.toml"
CORNERS = ("typical", "slow", "fast")


class ReportError(RuntimeError):
    pass


def read_values(path):
    """{(row, corner): (values, unit, netlist)} from a values.csv that signoff wrote.

    A row may carry several values at one corner, one for each time its bench printed it. A row that
    was not measured has an empty value and is left out. Anything else that is not a number stops
    the report.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:5] != ["row", "where", "value", "unit", "netlist"]:
        raise ReportError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise ReportError(f"{path}, line {number}: {len(line)} fields, not 5")
        row, where, text_value, unit, netlist = line
        if not text_value.strip():
            continue
        try:
            value = float(text_value)
        except ValueError:
            raise ReportError(f"{path}, line {number}: {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}, line {number}: {text_value!r} is not finite")
        found = values.setdefault((row, where), ([], unit, netlist))
        if found[1:] != (unit, netlist):
            raise ReportError(f"{path}, line {number}: {row} at {where} changes its unit or netlist")
        found[0].append(value)
    if not values:
        raise ReportError(f"{path} holds no measured row")
    return values


def read_rows(config=CONFIG, root=ROOT):
    """{row: (min, max, about, corners)} and {row: (bench, figure, unit)} of every [[spec]] row of a
    configuration and the files it includes."""
    limits, figures, seen = {}, {}, set()

    def load(path):
        path = (root / path).resolve() if not Path(path).is_absolute() else Path(path)
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"cannot read the configuration {path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(name)
        for row in data.get("spec", []):
            if "name" not in row:
                raise ReportError(f"{path}: a [[spec]] row without a name")
            limits[row["name"]] = (row.get("min"), row.get("max"), row.get("about", ""), tuple(row.get("corners", CORNERS)))
            bench, _, figure = row.get("figure", "").partition(".")
            if figure:
                figures[row["name"]] = (bench, figure, row.get("unit", ""))

    load(config)
    return limits, figures


def holds(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def worst(values, low, high):
    """The value with the least room to its limits, negative room when outside them."""
    def room(value):
        rooms = [value - low if low is not None else math.inf, high - value if high is not None else math.inf]
        return min(rooms)
    if low is None and high is None:
        return values[0]
    return min(values, key=room)


def read_logs(folder, figures, known):
    """Rows that values.csv left out, from the command logs of the run's command benches.

    signoff writes no line of a row to values.csv when one of its corners gave no value, although the
    other corners printed theirs. Those figures are read here from spec/BENCH/CORNER/command.log,
    where a command bench prints "name = number". Deck benches are not read. A printed figure that
    is not a finite number stops the report.
    """
    found = {}
    for row, (bench, name, unit) in figures.items():
        if any(key[0] == row for key in known):
            continue
        for corner in CORNERS:
            log = Path(folder) / bench / corner / "command.log"
            if not log.is_file():
                continue
            values = []
            for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
                match = FIGURE_LINE.match(line)
                if not match or match[1] != name:
                    continue
                try:
                    value = float(match[2])
                except ValueError:
                    raise ReportError(f"{log}, line {number}: {match[2]!r} is not a number") from None
                if not math.isfinite(value):
                    raise ReportError(f"{log}, line {number}: {match[2]!r} is not finite")
                values.append(value)
            if values:
                found[(row, corner)] = (values, unit, "schematic")
    return found


def read_run(folder, figures):
    """values.csv of a spec folder, with the rows it left out taken from the command logs."""
    values = read_values(Path(folder) / "values.csv")
    return {**values, **read_logs(folder, figures, values)}


def merge(runs):
    """One table of values from the spec folders of several runs at the same load.

    A bench that timed out in one run can be run again on its own, and its folder given beside the
    first. A row and corner measured in two of the folders is refused, because it is not clear
    which run stands.
    """
    merged = {}
    for folder, values in runs:
        for key, found in values.items():
            if key in merged:
                raise ReportError(f"{key[0]} at {key[1]} is measured in {merged[key][0]} and in {folder}")
            merged[key] = (folder, found)
    return {key: found for key, (folder, found) in merged.items()}


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def compare(base, doubled, limits):
    """One line for every transistor row and corner measured at either load, in the limits' order.

    Each line holds row, corner, unit, limit text, the worst figure at each load (None when not
    measured), the move (doubled less base) and whether the row holds at each load. Rows that no
    transistor netlist bears on (the board channel and the logic) are left out and named.
    """
    unknown = sorted({row for row, corner in list(base) + list(doubled)} - set(limits))
    if unknown:
        raise ReportError(f"rows with no [[spec]] entry in the configuration: {', '.join(unknown)}")
    lines, skipped = [], set()
    for row, (low, high, about, corners) in limits.items():
        # a bench run at one corner alone prints rows that are judged elsewhere
        for corner in corners:
            key = (row, corner)
            found = [run[key] for run in (base, doubled) if key in run]
            if not found:
                continue
            if any(netlist != "schematic" for values, unit, netlist in found):
                skipped.add(row)
                continue
            figures = [worst(run[key][0], low, high) if key in run else None for run in (base, doubled)]
            move = None if None in figures else figures[1] - figures[0]
            lines.append({"row": row, "corner": corner, "unit": found[0][1], "limit": limit_text(low, high),
                          "base": figures[0], "doubled": figures[1], "move": move,
                          "holds_base": None if figures[0] is None else holds(figures[0], low, high),
                          "holds_doubled": None if figures[1] is None else holds(figures[1], low, high)})
    measured = {row for row, corner in list(base) + list(doubled)}
    return lines, sorted(skipped), [row for row in limits if row not in measured]


def number(value):
    return "not measured" if value is None else f"{value:.4g}"


def verdict(flag):
    return "not measured" if flag is None else "yes" if flag else "no"


def report(lines, skipped, absent, base_name, doubled_name, later=False):
    misses = [line for line in lines if line["holds_doubled"] is False]
    unmeasured = [line for line in lines if line["doubled"] is None or line["base"] is None]
    text = [
        "..",
        "   Generated by python3 -m lodq.wire_loads from the runs named below. Edit the generator,",
        "   not this file.",
        "",
        "Wire loads doubled",
        "==================",
        "",
        "No analog block of LODQ is drawn on ASAP7, so every transistor row is run a",
        "second time with the wire load on each local net doubled from 0.15 fF to",
        "0.30 fF (circuits/estimates_wires.spice), standing in for layout. The table",
        "gives each row at both loads at each corner, from the schematics.",
        "",
        f"The figures at 0.15 fF come from the run in {base_name}, and those at",
        f"0.30 fF from the run in {doubled_name}.",
        "Where a row gave no value at one corner, signoff leaves the whole row out of",
        "values.csv, and the figures that its command bench printed at the other corners",
        "are read from the bench's command log in the same run.",
    ]
    if later:
        text += [
            "Folders named after the first at 0.15 fF hold benches run on their own at a",
            "later state of the design, and each of their rows comes from that state at",
            "both loads. The other rows were not run again at that state.",
        ]
    text += [
        "",
        f"Of {len(lines)} rows and corners, {len(misses)} miss at 0.30 fF and "
        f"{len(unmeasured)} were not measured at one of the loads. A row with several figures at a",
        "corner shows its worst. Rows that no transistor netlist bears on are left out: "
        f"{', '.join(skipped) or 'none'}. Rows with no figure in either run: {', '.join(absent) or 'none'}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Corner",
        "     - Limit",
        "     - 0.15 fF",
        "     - 0.30 fF",
        "     - Move",
        "     - Holds at 0.30 fF",
    ]
    for line in lines:
        unit = f" {line['unit']}" if line["unit"] else ""
        text += [f"   * - {line['row']}", f"     - {line['corner']}", f"     - {line['limit']}{unit}",
                 f"     - {number(line['base'])}", f"     - {number(line['doubled'])}",
                 f"     - {number(line['move'])}", f"     - {verdict(line['holds_doubled'])}"]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodq.wire_loads",
                                     description="compares a run at 0.15 fF with one at 0.30 fF of wire load")
    parser.add_argument("base", help="spec folder of the run at 0.15 fF, holding values.csv")
    parser.add_argument("doubled", nargs="+",
                        help="spec folder of the run at 0.30 fF, holding values.csv, and of any bench rerun on its own")
    parser.add_argument("--base-also", action="append", default=[], metavar="FOLDER",
                        help="spec folder of a bench run on its own at 0.15 fF, beside the base run")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", help="file to write the report to, in place of standard output")
    arguments = parser.parse_args(argv)
    try:
        limits, figures = read_rows(Path(arguments.config))
        doubled = merge((folder, read_run(folder, figures)) for folder in arguments.doubled)
        bases = [arguments.base] + arguments.base_also
        base = merge((folder, read_run(folder, figures)) for folder in bases)
        lines, skipped, absent = compare(base, doubled, limits)
        text = report(lines, skipped, absent, " and ".join(bases), " and ".join(arguments.doubled),
                      later=bool(arguments.base_also))
    except ReportError as error:
        print(f"wire-load report failed: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        Path(arguments.out).write_text(text)
    else:
        sys.stdout.write(text)
    misses = sum(line["holds_doubled"] is False for line in lines)
    print(f"{misses} rows miss at 0.30 fF", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
