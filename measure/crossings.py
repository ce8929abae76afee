# ----------------------------------------------------------------------------
# crossings.py : table of the crossing runs, figure by figure
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/illico_dac.toml")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
HEADER = ["Crossing", "Bench", "Row", "Conditions", "Value", "Unit", "Limit", "Verdict"]
FIGURE_WORD = re.compile(r"(\w+)=(\S+)")


class CrossingError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    quantity: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    at: dict = dataclasses.field(default_factory=dict)

    @property
    def limit(self):
        bounds = [f"{sign} {bound:g}" for sign, bound in ((">=", self.minimum), ("<=", self.maximum)) if bound is not None]
        return " and ".join(bounds)

    def holds(self, value):
        return (self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum)

    def points(self, corner):
        """The runs' labels as signoff prints them: the corner, then each condition by name."""
        at = {name.lower(): value if isinstance(value, list) else [value] for name, value in sorted(self.at.items())}
        return [" ".join([corner, *(f"{name}={value}" for name, value in zip(at, values))])
                for values in itertools.product(*at.values())]


@dataclasses.dataclass
class Plan:
    corners: list
    benches: list
    rows: list


@dataclasses.dataclass
class Entry:
    corner: str
    bench: str
    row: Row
    where: str
    value: float = None
    verdict: str = "failed"
    reason: str = ""

    @property
    def conditions(self):
        return self.where.partition(" ")[2]


# ------------------------------------------------------------------- inputs --

def load_plan(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CrossingError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = []
    for entry in config.get("spec", []):
        bench, _, quantity = entry.get("figure", "").rpartition(".")
        if not bench or "min" not in entry and "max" not in entry:
            raise CrossingError(f"{path}: row {entry.get('name')!r} needs a figure BENCH.NAME and a limit")
        rows.append(Row(entry["name"], bench, quantity, entry.get("min"), entry.get("max"), entry.get("unit", ""), entry.get("at", {})))
    benches = list(dict.fromkeys(row.bench for row in rows))
    if not corners or not rows:
        raise CrossingError(f"{path}: no corners or no rows")
    return Plan(corners, benches, rows)


def read_values(path):
    """Each (row, where) of a run's spec/values.csv with its value."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise CrossingError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise CrossingError(f"{path}:{number}: {len(line)} fields, not {len(VALUE_COLUMNS)}")
        try:
            value = float(line[2])
        except ValueError:
            raise CrossingError(f"{path}:{number}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{number}: value {line[2]} is not finite")
        values[(line[0], line[1])] = value
    return values


def read_log(path, bench):
    """What signoff sim printed: each run's figures or fault, each row's status, and an error line."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    runs, rows, error = {}, {}, ""
    for line in path.read_text().splitlines():
        if line.startswith("SIGNOFF ERROR"):
            error = line
        elif match := re.match(r"row (\S+), ([^:]+): (.*)$", line):
            rows[match[1]] = (match[2], match[3])
        elif line.startswith(bench + " ") and ": " in line:
            where, _, summary = line[len(bench) + 1:].partition(": ")
            words = summary.split(", ")
            if all(FIGURE_WORD.fullmatch(word) for word in words):
                runs[where] = {name: value for name, value in (word.split("=", 1) for word in words)}
            else:
                runs[where] = summary
    return runs, rows, error


def read_status(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: missing, so the run did not finish")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise CrossingError(f"{path}: {text!r} is not an exit status")
    return int(text)


# ------------------------------------------------------------------ collect --

def number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def collect_run(folder, corner, bench, plan):
    """One entry for every figure that the rows expect of this run."""
    stem = Path(folder) / f"{corner}.{bench}"
    entries = [Entry(corner, bench, row, where) for row in plan.rows if row.bench == bench for where in row.points(corner)]
    try:
        status = read_status(stem.with_name(stem.name + ".rc"))
        runs, rows, error = read_log(stem.with_name(stem.name + ".log"), bench)
        values = read_values(stem / "spec" / "values.csv") if not error else {}
    except CrossingError as problem:
        for entry in entries:
            entry.reason = str(problem)
        return entries

    for entry in entries:
        printed = runs.get(entry.where)
        if error:
            entry.reason = error
        elif (entry.row.name, entry.where) in values:
            entry.value = values[(entry.row.name, entry.where)]
        elif isinstance(printed, dict) and number(printed.get(entry.row.quantity, "")) is not None:
            # signoff leaves a row out of values.csv when any of its runs
            # failed, so the runs that did finish are read from the log.
            entry.value = number(printed[entry.row.quantity])
        elif isinstance(printed, str):
            entry.reason = printed
        elif entry.row.name in rows and rows[entry.row.name][0] == "not measured":
            entry.reason = rows[entry.row.name][1]
        else:
            entry.reason = f"no figure {entry.row.quantity} for {entry.where}"
        if entry.value is not None:
            entry.verdict = "met" if entry.row.holds(entry.value) else "missed"

    if status and all(entry.verdict == "met" for entry in entries):
        for entry in entries:
            entry.verdict, entry.reason = "failed", f"signoff sim exited {status} with every figure met"
    return entries


def collect(folder, plan):
    return [entry for corner in plan.corners for bench in plan.benches for entry in collect_run(folder, corner, bench, plan)]


# ------------------------------------------------------------------- tables --

def cells(entry):
    value = "" if entry.value is None else f"{entry.value:.4g}"
    return [entry.corner, entry.bench, entry.row.name, entry.conditions, value, entry.row.unit, entry.row.limit, entry.verdict]



def failures(entries):
    """Failed runs, one line per run and reason, with the figures that each left out."""
    found = {}
    for entry in entries:
        if entry.verdict == "failed":
            label = f"{entry.row.name} {entry.conditions}".strip()
            found.setdefault((entry.corner, entry.bench, entry.reason), []).append(label)
    return [(corner, bench, reason, labels) for (corner, bench, reason), labels in found.items()]


def failure_lines(entries):
    return [f"- {corner} {bench} ({', '.join(labels)}): {reason}" for corner, bench, reason, labels in failures(entries)]


def counts(entries):
    verdicts = [entry.verdict for entry in entries]
    return {verdict: verdicts.count(verdict) for verdict in ("met", "missed", "failed")}


def rst_table(entries):
    lines = [HEADER, *(cells(entry) for entry in entries)]
    widths = [max(len(line[column]) for line in lines) for column in range(len(HEADER))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join([rule, text[0], rule, *text[1:], rule])


def summary(entries):
    found = counts(entries)
    return f"{len(entries)} figures: {found['met']} met, {found['missed']} missed, {found['failed']} without a figure."


def write_rst(entries, path):
    title = "Crossings of the specification's ranges"
    parts = [title, "=" * len(title), "", summary(entries), "",
             "The table lists every figure with its limit and verdict.", "", rst_table(entries), ""]
    if lines := failure_lines(entries):
        parts += ["Failed runs", "-----------", "", "The following runs crashed or printed no figure.", "", *lines, ""]
    Path(path).write_text("\n".join(parts))


def write_markdown(entries, path):
    lines = ["# Crossings of the specification's ranges", "", summary(entries), "",
             "The table lists every figure with its limit and verdict.", "",
             "| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(word.replace("|", r"\|") for word in cells(entry)) + " |" for entry in entries]
    if failed := failure_lines(entries):
        lines += ["", "## Failed runs", "", "The following runs crashed or printed no figure.", "", *failed]
    Path(path).write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------- main --

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings")
    parser.add_argument("folder", type=Path, help="the folder that holds each run's CORNER.BENCH folder, .log and .rc")
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    try:
        plan = load_plan(args.config)
        if not args.folder.is_dir():
            raise CrossingError(f"{args.folder}: no such folder, so nothing was run")
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    entries = collect(args.folder, plan)
    write_rst(entries, args.folder / "table.rst")
    write_markdown(entries, args.folder / "table.md")

    for line in failure_lines(entries):
        print(f"crossings: failed {line[2:]}")
    print(f"crossings: {summary(entries)} Table in {args.folder / 'table.rst'}")
    return 1 if counts(entries)["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
