import argparse
import csv
import json
import math
from pathlib import Path
import sys
import tomllib

CONFIG = Path("signoff/rail_sky130.toml")
KEEP = 0.9
HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ("Row", "Bound", "Base worst", "Base margin", "Attempt worst", "Attempt margin", "Kept", "Verdict")


class MarginError(Exception):
    """An input that can't be read, so no row can be judged."""


# INPUTS

def read_config(path):
    """Name of the configuration, and (min, max, unit) of each [[spec]] row in it and the files it includes."""
    bounds = {}
    data = _read_specs(Path(path), bounds, set())
    return data.get("name", Path(path).stem), bounds


def _read_specs(path, bounds, seen, parent=None):
    if path.resolve() in seen:
        raise MarginError(f"{path} is included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        named = f"{path}, included by {parent}" if parent else path
        raise MarginError(f"{named}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path}: not TOML ({error})") from None

    # Included files first, as signoff lists their rows ahead of the file's own.
    # Their paths are relative to the project's root, where signoff runs.
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(include, str) for include in includes):
        raise MarginError(f"{path}: include is not a path or a list of paths")
    for include in includes:
        _read_specs(Path(include), bounds, seen, path)

    specs = data.get("spec", [])
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise MarginError(f"{path}: spec is not a list of [[spec]] tables")
    for spec in specs:
        name = spec.get("name")
        if not isinstance(name, str) or not name:
            raise MarginError(f"{path}: a [[spec]] row has no name")
        if name in bounds:
            raise MarginError(f"{path}: spec row {name} is given twice")
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise MarginError(f"{path}: spec row {name} has neither min nor max")
        for bound in (low, high):
            if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))
                                      or not math.isfinite(bound)):
                raise MarginError(f"{path}: spec row {name} has a bound that is not a number: {bound!r}")
        bounds[name] = (low, high, spec.get("unit", ""))
    return data


def read_run(folder, name, bounds):
    """(value, where) of each printed value, by row, from a signoff output folder of configuration `name`."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MarginError(f"{folder}: no such run folder")

    try:
        report = json.loads((folder / "report.json").read_text())
    except OSError as error:
        raise MarginError(f"{folder / 'report.json'}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise MarginError(f"{folder / 'report.json'}: not JSON ({error.msg}, line {error.lineno})") from None
    named = report.get("name") if isinstance(report, dict) else None
    if named != name:
        raise MarginError(f"{folder} is a run of {named!r}, not of the configuration {name}")

    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror or error}") from None
    except csv.Error as error:
        raise MarginError(f"{path}: not CSV ({error})") from None
    if not lines or lines[0] != HEADER:
        raise MarginError(f"{path}: the first line is not {','.join(HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise MarginError(f"{path}:{number}: {len(line)} fields where {len(HEADER)} are expected")
        row, where, text = line[:3]
        if row not in bounds:
            raise MarginError(f"{path}:{number}: row {row!r} is in no [[spec]] of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise MarginError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MarginError(f"{path}:{number}: value {text} is not finite")
        values.setdefault(row, []).append((value, where))
    return values


# MARGINS

def margin(bound, values):
    """(margin, value, where) of the value nearest its bound, or furthest past it; negative outside."""
    low, high, _ = bound
    sides = []
    if low is not None:
        value, where = min(values, key=lambda item: item[0])
        sides.append((value - low, value, where))
    if high is not None:
        value, where = max(values, key=lambda item: item[0])
        sides.append((high - value, value, where))
    return min(sides, key=lambda side: side[0])


def compare(bounds, base, attempt, keep=KEEP):
    """(row, base margin, attempt margin, fraction, verdict, lost) of every row; lost is None for a row not judged."""
    rows = []
    for row, bound in bounds.items():
        before = margin(bound, base[row]) if row in base else None
        after = margin(bound, attempt[row]) if row in attempt else None
        fraction = None if before is None or after is None or before[0] == 0 else after[0] / before[0]
        if before is None and after is None:
            verdict, lost = "not measured in either run", None
        elif after is None:
            verdict, lost = "lost, measured in the base run only", True
        elif before is None:
            verdict, lost = "lost, measured in the attempt only", True
        elif len(attempt[row]) < len(base[row]):
            # A run that gave no value, such as a transient that never settled, must not pass unseen.
            verdict, lost = f"lost, {len(base[row]) - len(attempt[row])} of {len(base[row])} values missing", True
        elif before[0] > 0:
            lost = after[0] < keep * before[0]
            verdict = "lost" if lost else "kept"
        else:
            lost = after[0] < before[0]
            verdict = "lost, missed at the base and lower" if lost else "kept, missed at the base and not lower"
        rows.append((row, before, after, fraction, verdict, lost))

    if all(lost is None for *_, lost in rows):
        raise MarginError("no row of the configuration has a value in either run")
    return rows


# TABLE

def describe(bound):
    low, high, unit = bound
    parts = [f"at least {low:g}"] if low is not None else []
    parts += [f"at most {high:g}"] if high is not None else []
    return ", ".join(parts) + (f" {unit}" if unit else "")


def table(bounds, rows):
    def cell(text):
        return str(text).replace("|", "\\|")

    def worst(side):
        return (f"{side[1]:.6g} at {side[2]}", f"{side[0]:.6g}") if side is not None else ("-", "-")

    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for row, before, after, fraction, verdict, _ in rows:
        fields = (row, describe(bounds[row]), *worst(before), *worst(after),
                  "-" if fraction is None else f"{fraction:.3f}", verdict)
        lines.append("| " + " | ".join(cell(field) for field in fields) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pherail.rail.margins",
                                     description="Judge whether an attempt's signoff run keeps the margin of "
                                                 "every spec row of a base run.")
    parser.add_argument("base", type=Path, help="signoff output folder of the base run, build/signoff/NAME")
    parser.add_argument("attempt", type=Path, help="signoff output folder of the attempt")
    parser.add_argument("--config", type=Path, default=CONFIG, help=f"configuration of both runs (default: {CONFIG})")
    parser.add_argument("--keep", type=float, default=KEEP,
                        help=f"fraction of a positive base margin that the attempt must keep (default: {KEEP})")
    args = parser.parse_args(argv)
    if not 0 < args.keep <= 1:
        parser.error(f"--keep {args.keep} does not lie above 0 and at most 1")

    try:
        name, bounds = read_config(args.config)
        base = read_run(args.base, name, bounds)
        attempt = read_run(args.attempt, name, bounds)
        rows = compare(bounds, base, attempt, args.keep)
    except MarginError as error:
        print(f"pherail.rail.margins: {error}", file=sys.stderr)
        return 2

    lost = [row for row, *_, verdict_lost in rows if verdict_lost]
    print(table(bounds, rows))
    print()
    print(f"MARGINS LOST: {', '.join(lost)}" if lost else "MARGINS KEPT")
    return 1 if lost else 0


if __name__ == "__main__":
    sys.exit(main())
