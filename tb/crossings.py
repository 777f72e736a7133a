"""Crossing corners: the signoff sim calls of make crossings, and the table of what they left."""

import argparse
import hashlib
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# signoff sim arguments of each bench, one call per bench and corner
BENCHES = {
    "ota": [],
    "loop": ["--at", "range_sel=0,1", "--at", "sampling=0,1", "--at", "frac=0,0.5,1"],
    "step": ["--at", "range_sel=0,1", "--at", "sampling=0,1"],
    "transfer": ["--samples", "0"],
    "startup": [],
    "headroom": [],
}

COMMAND = "make crossings"

# a judged figure of a call that sweeps this parameter is shown at each of its values
LEVEL = "frac"
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"\s*(error|fatal)\b", re.IGNORECASE)
FIGURE_LIST = re.compile(r"\w+=\S+(, \w+=\S+)*")


class CrossingsError(Exception):
    pass


@dataclass
class Run:
    point: dict
    label: str
    figures: list = field(default_factory=list)
    void: str | None = None


@dataclass
class Row:
    corner: str
    bench: str
    figures: str
    limits: str
    status: str

    @property
    def met(self):
        return self.status == "met"


@dataclass
class Job:
    place: Path
    corner: str
    bench: str
    extra: list

    @property
    def arguments(self):
        return [self.bench, "--corner", self.corner, "-j", "1", "--out", str(self.place / "sim"), *self.extra]


# configuration

def load(path, root):
    """The configuration first, then every file that it includes, each as a table."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None
    tables = [table]
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += load(Path(root) / name, root)
    return tables


def corners(tables):
    """The corners that the crossings configuration itself adds, not the included ones."""
    found = tables[0].get("corner", [])
    if not found:
        raise CrossingsError("the configuration adds no [[corner]]")
    return found


def limits(tables, corner):
    """{figure: [row]} of the rows that judge one run at this corner.

    Stretch rows gate nothing, mismatch rows need samples, and a row with its own corner list
    holds only there, so none of them is judged here."""
    found = {}
    for table in tables:
        for row in table.get("spec", []):
            if row.get("stretch") or row.get("samples") or corner not in row.get("corners", [corner]):
                continue
            found.setdefault(row["figure"], []).append(row)
    return found


def left_out(tables):
    """Names of the rows that limits() never judges at a crossing."""
    return [row["name"] for table in tables for row in table.get("spec", [])
            if row.get("stretch") or row.get("samples") or "corners" in row]


def points(arguments):
    """Every combination of the --at sweeps in a call's arguments, as {name: value}."""
    sweeps = []
    for flag, value in zip(arguments, arguments[1:]):
        if flag == "--at":
            name, values = value.split("=", 1)
            sweeps.append([(name, float(number)) for number in values.split(",")])
    return [dict(combination) for combination in itertools.product(*sweeps)]


def jobs(config, folder, benches=BENCHES, root="."):
    """One signoff sim call per corner and bench, corners outermost."""
    return [Job(Path(folder) / corner["name"] / bench, corner["name"], bench, list(extra))
            for corner in corners(load(config, root)) for bench, extra in benches.items()]


# results of one call

def parse_label(text):
    """{name: value} from a label such as 'range_sel=0.0 vdd=1.8'."""
    found = {}
    for part in text.split():
        name, _, value = part.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value
    return found


def show_label(point):
    return " ".join(f"{name}={value:g}" for name, value in point.items())


def summary_lines(text, bench, corner):
    """[(label text, what follows the colon)] of signoff's line for each run of this bench and corner."""
    pattern = re.compile(rf"{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*): (.*)")
    return [(match[1].strip(), match[2].strip()) for match in map(pattern.fullmatch, text.splitlines()) if match]


def read_logs(folder):
    """(figures as [(name, value)], error lines, garbled lines) of one run folder."""
    figures, errors, garbled = [], [], []
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            if name == "run.log":
                errors.append(f"no {name} in {folder}")
            continue
        for line in path.read_text(errors="replace").splitlines():
            if ERROR.match(line):
                errors.append(line.strip())
                continue
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if math.isfinite(value):
                figures.append((match[1].lower(), value))
            else:
                garbled.append(line.strip())
    return figures, errors, garbled


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def collect(place, bench, corner, extra):
    """The runs of one call, one per point of its sweep, each with its figures or the reason it is void."""
    place = Path(place)
    runs = []
    log = place / "sim.log"
    status = place / "status"
    text = log.read_text(errors="replace") if log.exists() else None
    code = status.read_text().strip() if status.exists() else None
    lines = summary_lines(text, bench, corner) if text is not None else []
    for point in points(extra):
        run = Run(point, show_label(point))
        runs.append(run)
        if text is None:
            run.void = "signoff sim left no output: the call was not made"
            continue
        if code is None:
            run.void = f"signoff sim did not finish: {last_line(text)}"
            continue
        found = [(label, rest) for label, rest in lines if parse_label(label) == point]
        if not found:
            run.void = f"signoff sim printed no result for this run and exited with {code}: {last_line(text)}"
            continue
        label, rest = found[-1]
        folder = place / "sim" / "spec" / bench / (corner + "".join(f"_{part.replace('=', '_')}" for part in label.split()))
        if folder.is_dir():
            run.figures, errors, garbled = read_logs(folder)
        else:
            run.figures, errors, garbled = [], [f"no run folder {folder}"], []
        if not FIGURE_LIST.fullmatch(rest):
            run.void = errors[0] if errors else rest.split("; see ")[0]
        elif errors:
            run.void = errors[0]
        elif garbled:
            run.void = f"a figure is not a number: {garbled[0]}"
        elif not run.figures:
            run.void = "no figure was printed"
    return runs


# judging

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


def worst(values, row):
    """The entry (value first) of the least margin; the first one wins a tie."""
    return min(values, key=lambda entry: margin(entry[0], row))


def applies(row, point):
    """Whether a row judges the run at this point of the sweep. A name that the call does not sweep is
    left at the deck's own value, so it cannot exclude the run."""
    for name, allowed in row.get("at", {}).items():
        if name not in point:
            continue
        allowed = allowed if isinstance(allowed, list) else [allowed]
        if not any(same(point[name], value) for value in allowed):
            return False
    return True


def same(first, second):
    try:
        return float(first) == float(second)
    except (TypeError, ValueError):
        return str(first) == str(second)


def narrowing(row, runs):
    """The part of a row's sweep that leaves out some of the call's points, as 'sampling=0', else ''."""
    parts = []
    for name, allowed in row.get("at", {}).items():
        swept = [run.point[name] for run in runs if name in run.point]
        allowed = allowed if isinstance(allowed, list) else [allowed]
        kept = [value for value in dict.fromkeys(swept) if any(same(value, other) for other in allowed)]
        if len(kept) < len(set(swept)):
            parts.append(f"{name}=" + ",".join(f"{value:g}" if isinstance(value, float) else str(value) for value in kept))
    return " ".join(parts)


def judge(corner, bench, runs, rows):
    """One table row from the runs of a bench at a corner. rows: {figure: [row]} from limits()."""
    values = {}
    for run in runs:
        for name, value in run.figures:
            values.setdefault(name, []).append((value, run.label, run.point))
    several = len(runs) > 1

    shown, bounds, misses = [], [], []
    for name, found in values.items():
        judging = []
        for row in rows.get(f"{bench}.{name}", []):
            judged = [entry for entry in found if applies(row, entry[2])]
            if not judged:
                continue
            judging.append((row, judged))
            bound = (f"{name} {bound_text(row)}", narrowing(row, runs))
            if bound not in bounds:
                bounds.append(bound)
            value, label, _ = worst(judged, row)
            if margin(value, row) < 0:
                miss = f"{name} = {number(value)}" + (f" at {label}" if several and label else "") + f" ({bound_text(row)})"
                if miss not in misses:
                    misses.append(miss)
        if judging and any(LEVEL in entry[2] for entry in found):
            levels = {}
            for entry in found:
                levels.setdefault(entry[2].get(LEVEL), []).append(entry)
            parts = []
            for level, entries in sorted(levels.items(), key=lambda item: (item[0] is None, item[0] or 0)):
                value, label, _ = worst(entries, judging[0][0])
                parts.append(f"{number(value)} ({label})" if label else number(value))
            shown.append(f"{name} = " + ", ".join(parts))
        elif judging:
            value, label, _ = worst(found, judging[0][0])
            where = f" ({label})" if several and label and len({entry[0] for entry in found}) > 1 else ""
            shown.append(f"{name} = {number(value)}{where}")
        else:
            least, greatest = min(entry[0] for entry in found), max(entry[0] for entry in found)
            shown.append(f"{name} = {number(least)}" + (f" to {number(greatest)}" if greatest != least else ""))

    voids = [f"{run.label}: {run.void}" if several and run.label else run.void for run in runs if run.void]
    if voids:
        status = "void: " + "; ".join(voids) + ("; missed: " + "; ".join(misses) if misses else "")
    elif misses:
        status = "missed: " + "; ".join(misses)
    else:
        status = "met"
    # a bound held at some points only says so, unless the same bound holds at every point
    plain = {text for text, where in bounds if not where}
    limits_text = ", ".join(text + (f" (at {where})" if where else "") for text, where in bounds if not (where and text in plain))
    return Row(corner, bench, ", ".join(shown) or "none", limits_text or "none", status)


def netlist_changes(places):
    """Names of the netlists that differ between the calls' own copies."""
    digests = {}
    for place in places:
        for path in sorted((Path(place) / "sim" / "netlists").glob("*.spice")):
            digests.setdefault(path.name, set()).add(hashlib.md5(path.read_bytes()).hexdigest())
    return sorted(name for name, found in digests.items() if len(found) > 1)


# document

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(?<=\w)_(?!\w)", r"\\_", text)


def corner_text(corner):
    passives = "typical R and C" if corner.get("res", "typ") == "typ" else f"{corner['res']} R and C"
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives})"


def arguments_text(benches):
    grouped = {}
    for bench, extra in benches.items():
        grouped.setdefault(" ".join(extra), []).append(bench)
    parts = [f"``{extra}`` for {' and '.join(names)}" for extra, names in grouped.items() if extra]
    if not parts:
        return "with no further arguments"
    return "with " + (", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0])


SCHEMATIC = re.compile(r"Not a sign-off\. Schematic of ([^;]+);")


def schematic_cells(places):
    """The cell lists that signoff sim reports as simulated from their schematics, one entry per distinct list."""
    found = []
    for place in places:
        log = Path(place) / "sim.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        for match in SCHEMATIC.finditer(text):
            if match[1].strip() not in found:
                found.append(match[1].strip())
    return found


def source_text(schematic):
    if not schematic:
        return "signoff sim did not say which cells it simulated from their schematics."
    return ("signoff sim reports " + " and, in other runs, ".join(schematic)
            + " as simulated from their schematics, and every other cell from its extracted layout.")


def render(date, config, corner_list, rows, skipped, changed, benches=BENCHES, schematic=()):
    described = {corner["name"]: corner_text(corner) for corner in corner_list}
    lines = [
        "Crossing corners",
        "================",
        "",
        f"The crossing corners of {config} were simulated on {date} by ``{COMMAND}``, which calls "
        f"``signoff sim {config} BENCH --corner CORNER`` once for each bench and corner, {arguments_text(benches)}. "
        + source_text(schematic) + " "
        "A figure is judged against the specification's rows and the project's own, except for "
        + ", ".join(skipped) + ", which hold at the typical corner only, need mismatch samples or are stretch rows.",
    ]
    if changed:
        lines += ["", "Note that these netlists changed while the runs were made, so the rows do not all come from one circuit: "
                  + ", ".join(changed) + "."]
    lines += [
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
    for row in rows:
        lines += [
            f"   * - {escape(described.get(row.corner, row.corner))}",
            f"     - {escape(row.bench)}",
            f"     - {escape(row.figures)}",
            f"     - {escape(row.limits)}",
            f"     - {escape(row.status)}",
        ]
    lines += ["", "Misses", "------", ""]
    unmet = [row for row in rows if not row.met]
    lines += [f"- {escape(row.corner)}, {escape(row.bench)}: {escape(row.status)}" for row in unmet] or ["None."]
    return "\n".join(lines) + "\n"


def table(config, folder, output, benches=BENCHES, root="."):
    """Writes the document and returns its rows."""
    tables = load(config, root)
    stamp = Path(folder) / "date"
    if not stamp.exists():
        raise CrossingsError(f"{stamp} is missing, so the runs were not started by {COMMAND}")
    rows, places = [], []
    for job in jobs(config, folder, benches, root):
        runs = collect(job.place, job.bench, job.corner, job.extra)
        rows.append(judge(job.corner, job.bench, runs, limits(tables, job.corner)))
        places.append(job.place)
    text = render(stamp.read_text().strip(), config, corners(tables), rows, left_out(tables), netlist_changes(places), benches,
                  schematic_cells(places))
    Path(output).write_text(text)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("jobs", help="print one line per signoff sim call: its folder, then its arguments")
    listing.add_argument("config")
    listing.add_argument("folder")
    writing = commands.add_parser("table", help="write the table of the calls' results")
    writing.add_argument("config")
    writing.add_argument("folder")
    writing.add_argument("output")
    options = parser.parse_args(argv)

    try:
        if options.command == "jobs":
            for job in jobs(options.config, options.folder):
                print(job.place, options.config, *job.arguments)
            return 0
        rows = table(options.config, options.folder, options.output)
    except CrossingsError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    unmet = [row for row in rows if not row.met]
    print(f"{len(rows)} rows, {len(unmet)} not met; see {options.output}")
    for row in unmet:
        print(f"  {row.corner} {row.bench}: {row.status}")
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main())
