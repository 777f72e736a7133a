"""Table of the crossing corners, from the signoff sim calls of make crossings."""

import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

# the loop's rows are shown at each level of the photocurrent
LEVEL = "frac"

RUN_LINE = re.compile(r"(\S+) (\S+)((?: \S+=\S+)*): (.*)")
FIGURE_LIST = re.compile(r"\w+=\S+(?:, \w+=\S+)*")
VERDICT = re.compile(r"row (\w+), (.*)")
SCHEMATIC = re.compile(r"Not a sign-off\. Schematic of ([^;]+);")


class CrossingsError(Exception):
    pass


def load(path):
    """The configuration, then every file that it includes, each as a table."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None
    included = table.get("include", [])
    return [table] + [more for name in ([included] if isinstance(included, str) else included) for more in load(name)]


def judged(row, corner):
    return not row.get("stretch") and not row.get("samples") and corner in row.get("corners", [corner])


def bench_of(row):
    return row["figure"].split(".")[0]


# one signoff sim call

def read_values(path):
    """{row: [(corner, point, value)]} from a call's values.csv, the point being its 'where' past the corner."""
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            lines = list(reader)
    except OSError as error:
        raise CrossingsError(f"{path}: {error.strerror}") from None
    missing = {"row", "where", "value"} - set(reader.fieldnames or [])
    if missing:
        raise CrossingsError(f"{path} has no column {', '.join(sorted(missing))}")

    found = {}
    for number, line in enumerate(lines, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise CrossingsError(f"{path}, line {number}: the value {line['value']!r} is not a number")
        corner, _, point = (line["where"] or "").partition(" ")
        if not line["row"] or not corner:
            raise CrossingsError(f"{path}, line {number}: no row or no corner")
        found.setdefault(line["row"], []).append((corner, point, value))
    return found


class Call:
    """A call's values, and from its log (its command on the first line, as make writes it) the void runs,
    the verdicts and the cells simulated from their schematics."""

    def __init__(self, folder):
        folder = Path(folder)
        values = folder / "spec" / "values.csv"
        self.values = read_values(values)
        self.date = datetime.fromtimestamp(values.stat().st_mtime, timezone.utc).date().isoformat()

        log = folder.parent / f"{folder.name}.log"
        try:
            lines = log.read_text(errors="replace").splitlines()
        except OSError as error:
            raise CrossingsError(f"{log}: {error.strerror}") from None
        if not lines or not lines[0].startswith("signoff sim "):
            raise CrossingsError(f"{log} does not begin with its signoff sim command")
        self.command = lines[0].strip()
        self.benches = list(itertools.takewhile(lambda word: not word.startswith("-"), self.command.split()[3:]))

        self.void, self.verdicts, self.schematic = {}, {}, []
        for line in map(str.strip, lines[1:]):
            run, verdict = RUN_LINE.fullmatch(line), VERDICT.fullmatch(line)
            if run and run[1] in self.benches and not FIGURE_LIST.fullmatch(run[4]):
                reason = run[4].split("; see ")[0]
                self.void.setdefault((run[1], run[2]), []).append(f"{show(run[3])}: {reason}" if run[3] else reason)
            if verdict:
                self.verdicts[verdict[1]] = verdict[2]
            for cells in SCHEMATIC.findall(line):
                self.schematic += [cell.strip() for cell in cells.split(",")]


# worst values

def parameters(point):
    """{name: value} of a point such as 'frac=0.0 range_sel=1.0'."""
    found = {}
    for part in point.split():
        name, _, value = part.partition("=")
        try:
            found[name] = f"{float(value):g}"
        except ValueError:
            found[name] = value
    return found


def show(point):
    return " ".join(f"{name}={value}" for name, value in parameters(point).items())


def number(value):
    return f"{value:.5g}"


def bound_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def margin(value, row):
    """Distance inside the row's bounds, negative outside."""
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


def worst(entries, row):
    """The (point, value) of least margin; the first one wins a tie."""
    return min(entries, key=lambda entry: margin(entry[1], row))


def figure_text(entries, row):
    """The worst value with its point, at each level where the points have one."""
    levels = {}
    for entry in entries:
        level = parameters(entry[0]).get(LEVEL)
        levels.setdefault(None if level is None else float(level), []).append(entry)
    if list(levels) == [None]:
        point, value = worst(entries, row)
        several = len({point for point, _ in entries}) > 1
        return number(value) + (f" ({show(point)})" if several and point else "")
    picked = [worst(levels[level], row) for level in sorted(levels, key=lambda level: (level is None, level))]
    return ", ".join(number(value) + (f" ({show(point)})" if point else "") for point, value in picked)


def judge(corner, rows, values, void):
    """(figures, limits, status) of one bench at one corner; rows with one figure and one limit are shown as one."""
    groups = {}
    for row in rows:
        groups.setdefault((row["figure"], row.get("min"), row.get("max"), row.get("unit")), []).append(row)

    shown, limits, misses, absent, lost = [], [], [], [], []
    for (figure, *_), members in groups.items():
        name, row = figure.split(".", 1)[1], members[0]
        limits.append(f"{name} {bound_text(row)}")
        entries = []
        for member in members:
            if member["name"] not in values:
                absent.append(member["name"])
                continue
            here = [(point, value) for where, point, value in values[member["name"]] if where == corner]
            lost += [member["name"]] if not here else []
            entries += [entry for entry in here if entry not in entries]
        if not entries:
            continue
        shown.append(f"{name} = {figure_text(entries, row)}")
        outside = [entry for entry in entries if margin(entry[1], row) < 0]
        if outside:
            point, value = worst(outside, row)
            count = f", {len(outside)} of {len(entries)} values" if len(entries) > 1 else ""
            misses.append(f"{name} = {number(value)}" + (f" at {show(point)}" if point else "") + f" ({bound_text(row)}{count})")

    # signoff sim leaves every value of a row out of values.csv once one of its runs is void
    voids = list(void)
    if absent and not void:
        voids.append(f"signoff sim gave no value of {names(absent)}, void at another corner")
    if lost:
        voids.append(f"no value of {names(lost)} at this corner")
    status = "; ".join(([("void: " + "; ".join(voids))] if voids else []) + (["missed: " + "; ".join(misses)] if misses else []))
    return ", ".join(shown), ", ".join(limits), status or "met"


# document

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(?<=\w)_(?!\w)", r"\\_", text)


def names(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def corner_text(corner):
    passives = "typical R and C" if corner.get("res", "typ") == "typ" else f"{corner['res']} R and C"
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives})"


def netlist_text(tables, schematic):
    drawn = [cell for table in tables for cell in table.get("cell", []) if cell.get("layout") and cell["name"] not in schematic]
    parts = [f"the runs simulate {cell['name']} from its extracted layout ("
             + ("R and C" if cell.get("parasitics") == "rc" else "C only") + ")" for cell in drawn]
    if schematic:
        parts.append(f"signoff sim reports {names(schematic)} as simulated from their schematics")
    text = ", and ".join(parts) or "signoff sim names no netlist"
    return text[0].upper() + text[1:] + "."


def left_out_lines(rows, corners):
    reasons = {}
    for row in rows:
        if any(judged(row, corner) for corner in corners):
            continue
        if row.get("stretch"):
            reason = "gate{} nothing (stretch)"
        elif row.get("samples"):
            reason = "need{} mismatch samples"
        else:
            reason = "hold{} at " + names(row["corners"]) + " only"
        reasons.setdefault(reason, []).append(row["name"])
    if not reasons:
        return ["Every row of these benches is judged."]
    return ["These rows of the benches are not judged here:", ""] + [
        f"- {names(found)}, which {reason.format('s' if len(found) == 1 else '')}" for reason, found in reasons.items()]


def write(config, output, folders):
    """Writes the document and returns the number of table rows and the misses."""
    tables = load(config)
    corners = tables[0].get("corner", [])
    if not corners:
        raise CrossingsError(f"{config} adds no [[corner]]")
    corner_names = [corner["name"] for corner in corners]
    rows = [row for table in reversed(tables) for row in table.get("spec", [])]
    bench_names = [bench["name"] for table in tables for bench in table.get("bench", [])]

    calls = [Call(folder) for folder in folders]
    home = {}
    for call in calls:
        for bench in call.benches:
            if bench not in bench_names:
                raise CrossingsError(f"{bench} is not a bench of {config}")
            home[bench] = call
        for name, found in call.values.items():
            if name not in {row["name"] for row in rows}:
                raise CrossingsError(f"{name} in the values of {call.command} is not a row of {config}")
            strange = {where for where, _, _ in found} - set(corner_names)
            if strange:
                raise CrossingsError(f"{name} has values at {names(sorted(strange))}, which {config} does not add")
    called = [row for row in rows if bench_of(row) in home]

    table, misses = [], []
    for corner in corner_names:
        for bench in (bench for bench in bench_names if bench in home):
            mine = [row for row in called if bench_of(row) == bench and judged(row, corner)]
            if mine:
                figures, limits, status = judge(corner, mine, home[bench].values, home[bench].void.get((bench, corner), []))
                table.append((corner, bench, figures, limits, status))
                misses += [f"{corner}, {bench}: {status}"] if status != "met" else []

    # signoff's own verdict stands too, so that a row which it did not pass never reads as met
    for row in called:
        if any(judged(row, corner) for corner in corner_names):
            verdict = home[bench_of(row)].verdicts.get(row["name"])
            if verdict is None:
                misses.append(f"signoff sim gave no verdict on {row['name']}")
            elif not verdict.startswith("met"):
                misses.append(f"signoff sim: row {row['name']}, {verdict}")

    schematic = list(dict.fromkeys(cell for call in calls for cell in call.schematic))
    described = {corner["name"]: corner_text(corner) for corner in corners}
    lines = [
        ".. Generated by tb/crossings.py from the runs of make crossings; not to be edited.",
        "",
        "Crossing corners",
        "================",
        "",
        f"The crossing corners of {config} were simulated on {names(sorted({call.date for call in calls}))} by "
        "``make crossings``, in these calls:",
        "",
        "::",
        "",
        *[f"   {call.command}" for call in calls],
        "",
        f"{netlist_text(tables, schematic)} Each figure is the worst value of its rows at the corner, at each level of "
        f"{LEVEL} for the loop, followed by the run that gave it where the bench ran at several points.",
        "",
        *left_out_lines(called, corner_names),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 18 8 40 16 18",
        "",
        "   * - Corner",
        "     - Bench",
        "     - Figures",
        "     - Limits",
        "     - Status",
    ]
    for corner, *cells in table:
        lines += [f"   * - {escape(described[corner])}"] + [f"     - {escape(cell)}" for cell in cells]
    lines += ["", "Misses", "------", ""] + ([f"- {escape(miss)}" for miss in misses] or ["None."])
    Path(output).write_text("\n".join(lines) + "\n")
    return len(table), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("output")
    parser.add_argument("calls", nargs="+", help="the --out folder of each signoff sim call, with its log beside it as FOLDER.log")
    options = parser.parse_args(argv)

    try:
        count, misses = write(options.config, options.output, options.calls)
    except CrossingsError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    print(f"{count} rows, {len(misses)} misses; see {options.output}")
    for miss in misses:
        print(f"  {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
