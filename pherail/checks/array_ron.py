import argparse
from concurrent.futures import ThreadPoolExecutor
import math
import os
from pathlib import Path
import re
import sys
import tomllib

from ..spice import SpiceError, run_batch

FIGURE = re.compile(r"^\s*ron_ohm\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    """The check could not run or could not read its result."""


def limits_row(config_path, row):
    """The locked row, the bench deck and the corners that a configuration names."""
    config = _toml(config_path)
    root = Path(config_path).resolve().parent.parent
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    tables = [_toml(root / path) for path in includes] + [config]

    rows = [spec for table in tables for spec in table.get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise CheckError(f"{config_path}: expected one [[spec]] row {row}, found {len(rows)}")
    spec = rows[0]
    if "max" not in spec or "cell" not in spec or "." not in spec.get("figure", ""):
        raise CheckError(f"row {row} needs max, cell and a BENCH.NAME figure")

    bench_name = spec["figure"].split(".")[0]
    benches = [b for table in tables for b in table.get("bench", []) if b.get("name") == bench_name]
    if len(benches) != 1:
        raise CheckError(f"{config_path}: expected one [[bench]] {bench_name}, found {len(benches)}")
    corners = [c for table in tables for c in table.get("corner", [])]
    if not corners:
        raise CheckError(f"{config_path}: no [[corner]]")
    temps = spec.get("at", {}).get("temp")
    temps = temps if isinstance(temps, list) else [temps] if temps is not None else None
    cells = config.get("library", {}).get("cells", [])
    return spec, root / benches[0]["deck"], corners, temps, cells


def bench_deck(deck, title, models, temp, vdd, includes, folder):
    """A bench deck's body under our own title, model library, temperature, vdd and netlists, as folder/run.sp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / "run.sp"
    run.write_text("\n".join([
        f"* {Path(deck).name} {title}",
        models,
        f".temp {temp}",
        f".param vdd={vdd}",
        *[f".include {Path(path).resolve()}" for path in includes],
        *Path(deck).read_text().splitlines()[1:],
        "",
    ]))
    return run


def library(relative):
    """A model library under $PDK_ROOT, which must exist."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(pdk_root, relative)
    if not path.is_file():
        raise CheckError(f"no model library at {path}")
    return path


def run_deck(deck, netlists, process, vdd, temp, folder, ngspice="ngspice", timeout=600):
    """One ngspice run of the bench on the extracted cells; returns ron in Ohm."""
    models = library("sky130A/libs.tech/ngspice/sky130.lib.spice")
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise CheckError(f"no extracted netlist at {netlist}")
    run = bench_deck(deck, f"on libs.tech/ngspice, {process}, {temp} C", f".lib {models} {process}", temp, vdd,
                     netlists, folder)
    try:
        return parse_ron(run_batch(run, ngspice, timeout))
    except SpiceError as error:
        raise CheckError(str(error)) from None


def parse_figure(text, pattern, name, what):
    """The one positive number that a run printed as `name = VALUE`; `what` names it in messages."""
    values = [match.group(1) for line in text.splitlines() if (match := pattern.match(line))]
    if len(values) != 1:
        raise CheckError(f"expected one '{name} = VALUE' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise CheckError(f"{name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"{name} is not a positive {what}: {values[0]}")
    return value


def parse_ron(text):
    return parse_figure(text, FIGURE, "ron_ohm", "resistance")


def worst(points):
    """The point of highest resistance; points are (where, ohm)."""
    if not points:
        raise CheckError("no points to judge")
    return max(points, key=lambda point: point[1])


def judge(points, limit):
    where, value = worst(points)
    return value <= limit, where, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pherail.checks.array_ron")
    parser.add_argument("--config", default="signoff/prims_sky130.toml")
    parser.add_argument("--row", default="array_ron")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--corners", default="ff", help="corner names, comma separated")
    parser.add_argument("--temps", help="default: the row's temperatures")
    parser.add_argument("--run", default="build/array_ron_ngspice")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    try:
        spec, deck, corners, temps, cells = limits_row(args.config, args.row)
        netlists = [Path(args.netlists, f"{cell}.spice") for cell in cells]
        wanted = args.corners.split(",")
        chosen = [c for c in corners if c["name"] in wanted]
        if len(chosen) != len(wanted):
            raise CheckError(f"corners {args.corners} are not all in {args.config}")
        if args.temps:
            temps = [float(t) for t in args.temps.split(",")]
        temps = temps or [None]

        jobs = []
        for corner in chosen:
            for temp in temps:
                temp = corner["temp"] if temp is None else temp
                folder = Path(args.run, f"{corner['name']}_temp_{temp:g}")
                jobs.append((f"{corner['name']} temp={temp:g}", corner["process"], corner["vdd"], temp, folder))
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            values = list(pool.map(lambda job: run_deck(deck, netlists, job[1], job[2], job[3], job[4]), jobs))
    except (CheckError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"array_ron on libs.tech/ngspice: ERROR {error}")
        return 2

    points = [(job[0], value) for job, value in zip(jobs, values)]
    for where, value in points:
        print(f"{args.row} {where}: {value:.4g} Ohm (at most {spec['max']:g})")
    ok, where, value = judge(points, spec["max"])
    verdict = "PASS" if ok else "FAIL"
    print(f"{args.row} on libs.tech/ngspice: {verdict} worst {value:.4g} Ohm at {where}")
    return 0 if ok else 1


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CheckError(f"{path} is missing") from None


if __name__ == "__main__":
    sys.exit(main())
