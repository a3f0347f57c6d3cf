# ----------------------------------------------------------------------------
# simtable.py  table of results from one signoff sim run
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

from duet import simlog

BENCH_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[^\s:]+)*)( mismatch)?: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([a-z ]+): (.*)$")
JUDGED = re.compile(r"^(\S+)(?: (\S+))? \(([^()]+)\) at (\w+)((?: \w+=\S+?)*)"
                    r"(?:; (\d+) values from \S+ to \S+?(?:, \d+ outside)?)?$")
CLOSING = "Not a sign-off."
STATUSES = ("met", "missed", "measured", "not measured")


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    limits: str
    status: str


@dataclasses.dataclass
class Table:
    rows: list
    failures: list

    def lines(self):
        header = ("Row", "Figure", "Limit", "Status")
        body = [(row.name, row.figure, row.limits, row.status) for row in self.rows]
        widths = [max(len(line[column]) for line in [header, *body]) for column in range(4)]
        return ["  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip()
                for line in [header, tuple("-" * width for width in widths), *body]]


# ----------------------------------------------------------------------------
# Configuration and pending list
# ----------------------------------------------------------------------------

def load_config(path, root=Path(".")):
    """Name, benches and [[spec]] rows of a configuration with its includes."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    name = data.get("name", path.stem)
    benches, rows = [], []
    included = data.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        _, more_benches, more_rows = load_config(root / child, root)
        benches += more_benches
        rows += more_rows
    benches += [bench["name"] for bench in data.get("bench", [])]
    rows += data.get("spec", [])
    return name, benches, rows


def pending_rows(text, config_name):
    """Patterns of the rows that the pending list holds for this configuration.

    Keys are NAME:CHECK:ITEM with * allowed in NAME and ITEM. Any other key is
    the project's own and names no row.
    """
    patterns = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]):
            patterns.append(parts[2])
    return patterns


def limits_text(row):
    words = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words) or "no limit"


def judged_at(row, corner):
    return corner in row.get("corners", [corner])


def combinations(row):
    """Number of runs that a row's at table asks for at one corner."""
    count = 1
    for values in row.get("at", {}).values():
        count *= len(values) if isinstance(values, list) else 1
    return count


def run_folder(corner, params):
    """signoff sim's folder of a run at a corner with the parameters of an at table."""
    return "_".join([corner] + [part for param in params.split() for part in param.split("=")])


# ----------------------------------------------------------------------------
# Output of signoff sim
# ----------------------------------------------------------------------------

def read(text, status, spec_folder, config, pending, corner="tt"):
    """Table of every row at the corner, and what keeps it from standing.

    Rows with samples are left out by --samples 0, so they are listed with
    their bench's nominal figure and judged in signoff run.
    """
    _, benches, config_rows = config
    failures = []
    bench_figures, bench_faults, printed = {}, {}, {}
    at_runs = set()
    at_benches = {row["figure"].split(".", 1)[0] for row in config_rows if row.get("at")}

    # Lines
    lines = text.splitlines()
    closed = False
    for line in lines:
        bench_match, row_match = BENCH_LINE.match(line), ROW_LINE.match(line)
        if line.startswith(CLOSING):
            closed = True
        elif row_match and row_match.group(1) in printed:
            failures.append(f"row {row_match.group(1)} was printed twice")
        elif row_match:
            printed[row_match.group(1)] = row_match.group(2, 3)
        elif bench_match and bench_match.group(3):
            # a run of a row's at table, judged by that row's own line
            bench, where, params, mismatch, listed = bench_match.groups()
            if bench not in at_benches or where != corner or mismatch or (bench, params) in at_runs:
                failures.append(f"unexpected run from signoff sim: {line}")
                continue
            at_runs.add((bench, params))
            try:
                simlog.bench_figures(listed, spec_folder / bench / run_folder(corner, params))
            except simlog.FigureError as error:
                failures.append(f"failed run: bench {bench} at {corner}{params}: {error}")
        elif bench_match and bench_match.group(1) in bench_figures:
            failures.append(f"bench {bench_match.group(1)} was printed twice")
        elif bench_match and bench_match.group(1) in benches:
            bench, where, _, mismatch, listed = bench_match.groups()
            if where != corner or mismatch:
                failures.append(f"unexpected run from signoff sim: {line}")
                continue
            try:
                figures = simlog.bench_figures(listed, spec_folder / bench / corner)
            except simlog.FigureError as error:
                bench_faults[bench] = str(error)
                figures = {}
            bench_figures[bench] = figures
        else:
            failures.append(f"unread line from signoff sim: {line}")
    if not closed:
        failures.append("signoff sim did not finish" + (f": {lines[-1]}" if lines else ", no output"))

    # Failed runs and missing figures
    for bench in benches:
        if bench not in bench_figures:
            failures.append(f"failed run: bench {bench} printed no figures")
        elif bench in bench_faults:
            failures.append(f"failed run: bench {bench} at {corner}: {bench_faults[bench]}")
        for name, value in bench_figures.get(bench, {}).items():
            if value == "none":
                failures.append(f"missing figure: {bench}.{name} has no value")

    # Rows
    rows, open_rows = [], []
    known = {row["name"] for row in config_rows}
    for name in printed.keys() - known:
        failures.append(f"unread line from signoff sim: row {name} is not in the configuration")
    for row in config_rows:
        name = row["name"]
        bench, figure = row["figure"].split(".", 1)
        stretch = " (stretch)" if row.get("stretch") else ""
        if row.get("samples"):
            if not judged_at(row, corner):
                continue
            value = bench_figures.get(bench, {}).get(figure)
            if value is None and bench not in bench_faults and bench in bench_figures:
                failures.append(f"missing figure: row {name}, {bench} printed no {figure}")
            rows.append(Row(name, _figure(value, row.get("unit", "")), limits_text(row),
                            f"not judged, {row['samples']} samples"))
            continue
        if name not in printed:
            failures.append(f"row {name} was not printed by signoff sim")
            continue
        verdict, said = printed[name]
        judged = JUDGED.match(said)
        if verdict == "not measured":
            kind = "failed run" if bench in bench_faults else "missing figure"
            failures.append(f"{kind}: row {name}, {said}")
            rows.append(Row(name, "none", limits_text(row), verdict))
            continue
        if verdict.endswith("on the schematic"):
            failures.append(f"row {name} was judged on the schematic, not the extracted core")
            continue
        runs = combinations(row)
        if (verdict not in STATUSES or not judged or judged.group(4) != corner
                or bool(judged.group(5)) != bool(row.get("at"))
                or int(judged.group(6) or 1) != runs):
            failures.append(f"unread line from signoff sim: row {name}, {verdict}: {said}")
            continue
        value, unit, limits, _, params, _ = judged.groups()
        if verdict == "missed" and not stretch:
            if any(fnmatch.fnmatchcase(name, pattern) for pattern in pending):
                verdict = "open"
                open_rows.append(name)
            else:
                failures.append(f"missed row: {name}, {said}, is not on the pending list")
        figure = _figure(value, unit or "") + (f", {params.strip()}" if params else "")
        rows.append(Row(name, figure, limits, verdict + stretch))

    # Exit status against the lines
    reasons = open_rows or [failure for failure in failures
                            if failure.startswith(("missed row", "failed run", "missing figure"))]
    if status not in (0, 1):
        failures.append(f"signoff sim exited {status}")
    elif status == 0 and reasons:
        failures.append("signoff sim exited 0 beside a missed row or a failed run")
    elif status == 1 and not reasons:
        failures.append("signoff sim exited 1 and printed no missed row or failed run")
    return Table(rows, failures)


def _figure(value, unit):
    return f"{value} {unit}".strip() if value not in (None, "none") else "none"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="table of one signoff sim run at one corner")
    parser.add_argument("log", type=Path, nargs="?", help="what signoff sim printed")
    parser.add_argument("--status", type=int, help="signoff sim's exit status")
    parser.add_argument("--out", type=Path, help="signoff sim's --out folder")
    parser.add_argument("--config", type=Path, default=Path("signoff/duet.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--list-benches", action="store_true", help="print the configuration's benches")
    args = parser.parse_args(argv)

    config = load_config(args.config)
    if args.list_benches:
        print(" ".join(config[1]))
        return 0
    if args.log is None or args.status is None or args.out is None:
        parser.error("a log needs --status and --out")
    pending = pending_rows(args.pending.read_text(), config[0])
    text = args.log.read_text() if args.log.is_file() else ""
    table = read(text, args.status, args.out / "spec", config, pending, args.corner)

    if not args.log.is_file():
        table.failures.insert(0, f"no log {args.log}")

    print("\n".join(table.lines()))
    for failure in table.failures:
        print(f"FAILED {failure}")
    if table.failures:
        print(f"signoff sim's own lines are in {args.log}")
        return 1
    opened = [row.name for row in table.rows if row.status == "open"]
    print(f"{len(table.rows)} rows at {args.corner}, open on {args.pending}: {', '.join(opened) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
