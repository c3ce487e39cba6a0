import argparse
import datetime
import re
import resource
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from itertools import repeat
from pathlib import Path

from ..spice import SpiceError, printed, run_batch

# Figures judged by how far they move in their own unit; every other figure by its share of the quarter-step value.
ABSOLUTE = {"vddl_ns": 0.01, "vssl_ns": 0.01, "active_ns": 0.01, "pm_header_deg": 0.1, "pm_footer_deg": 0.1}
RELATIVE = 0.002
BENCHES = ("recovery", "sleep_exit", "loop")
CORNERS = ("tt", "ss", "ff")
TEMPS = ("-40", "85")

STEPS = re.compile(r"^(\s*set\s+steps\s*=\s*\()([^)]*)(\).*)$", re.M)
POINTS = re.compile(r"^(\s*set\s+points\s*=\s*)(\d+)(\s*)$", re.M)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class StepError(Exception):
    """A deck, run or figure that the convergence table can't be made from."""


def spice_number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise StepError(f"step {text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def step_lines(deck):
    """The deck's one 'set steps' or 'set points' line, as regular-expression matches."""
    steps, points = STEPS.findall(deck), POINTS.findall(deck)
    if len(steps) + len(points) != 1:
        raise StepError("the deck must hold exactly one 'set steps = ( ... )' or 'set points = N' line")
    return steps, points


def step_words(deck):
    """The deck's steps as written, or its points a decade."""
    steps, points = step_lines(deck)
    return " ".join(steps[0][1].split()) if steps else f"{points[0][1]} a decade"


def quarter(deck):
    """The deck at a quarter of its time steps, or at four times its AC points a decade."""
    steps, points = step_lines(deck)
    if steps:
        values = [f"{spice_number(word) / 4:.6g}" for word in steps[0][1].split()]
        if not values:
            raise StepError("the deck's 'set steps' line holds no step")
        return STEPS.sub(lambda m: m[1] + " " + " ".join(values) + " " + m[3], deck)
    return POINTS.sub(lambda m: m[1] + str(4 * int(m[2])) + m[3], deck)


def read_figures(text):
    """The last value printed under each name, as a float; a figure line that is no number fails."""
    try:
        return {name: values[-1] for name, values in printed(text).items()}
    except SpiceError as error:
        raise StepError(str(error)) from None


def tolerance(name, value):
    return ABSOLUTE[name] if name in ABSOLUTE else RELATIVE * abs(value)


def compare(step, fine):
    """(name, at step, at quarter, moved, tolerance, within) for every figure of either run; one missing fails."""
    rows = []
    for name in sorted(set(step) | set(fine)):
        if name not in step or name not in fine:
            rows.append((name, step.get(name), fine.get(name), None, None, False))
            continue
        moved = abs(step[name] - fine[name])
        limit = tolerance(name, fine[name])
        rows.append((name, step[name], fine[name], moved, limit, moved < limit))
    return rows


def worst(rows):
    """For each bench and figure, the row whose move is the largest share of its tolerance; a missing one first."""
    best = {}
    for row in rows:
        bench, run, (name, _, _, moved, limit, _) = row[0], row[1], row[2]
        share = float("inf") if moved is None else (moved / limit if limit else (0.0 if moved == 0 else float("inf")))
        key = (bench, name)
        if key not in best or share > best[key][0]:
            best[key] = (share, row)
    return [best[key][1] for key in sorted(best)]


def selected(spec, benches, corners=CORNERS, temps=TEMPS):
    """(bench, folder) of each signoff run at the corners and temperatures asked for."""
    runs = []
    for bench in benches:
        folder = Path(spec) / bench
        found = sorted(path for path in folder.glob("*/run.sp")) if folder.is_dir() else []
        chosen = [path.parent for path in found
                  if path.parent.name.split("_")[0] in corners and path.parent.name.rsplit("temp_", 1)[-1] in temps]
        if not chosen:
            raise StepError(f"{folder} holds no run.sp at {', '.join(corners)} and {', '.join(temps)} C")
        runs += [(bench, path) for path in chosen]
    return runs


def ngspice(deck):
    """Output and CPU seconds of one run. Each worker process runs one deck at a time, so the growth of its
    children's usage is that run's."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_batch(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return text, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def run_pair(bench, source, out):
    folder = Path(out) / bench / source.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in source.iterdir():
        if path.is_file() and path.suffix in (".sp", ".spice"):
            shutil.copy(path, folder / path.name)
    deck = (source / "run.sp").read_text()
    (folder / "step.sp").write_text(deck)
    (folder / "quarter.sp").write_text(quarter(deck))
    step_text, step_cpu = ngspice(folder / "step.sp")
    fine_text, fine_cpu = ngspice(folder / "quarter.sp")
    step, fine = read_figures(step_text), read_figures(fine_text)
    if not step or not fine:
        raise StepError(f"{folder} printed no figure")
    words = (step_words(deck), step_words(quarter(deck)))
    return [(bench, source.name, row) for row in compare(step, fine)], step_cpu, fine_cpu, words


def number(value):
    return "missing" if value is None else f"{value:.6g}"


def table(rows, cpu):
    lines = ["| Bench | Figure | Worst at | At the step | At a quarter | Moved | Tolerance | |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, run, (name, step, fine, moved, limit, within) in worst(rows):
        lines.append(f"| {bench} | {name} | {run} | {number(step)} | {number(fine)} | {number(moved)} | "
                     f"{number(limit)} | {'within' if within else 'MOVED'} |")
    lines += ["", "| Bench | Step | Quarter | Runs | CPU s at the step | CPU s at a quarter |",
              "|---|---|---|---|---|---|"]
    for bench in sorted(cpu):
        count, step, fine, words = cpu[bench]
        lines.append(f"| {bench} | {' and '.join(sorted(words[0]))} | {' and '.join(sorted(words[1]))} | {count} | "
                     f"{step:.0f} | {fine:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pherail.rail.steps",
                                     description="Each figure of the rail's transient and AC benches at the deck's "
                                                 "step against a quarter of it.")
    parser.add_argument("spec", help="the spec folder of a signoff run, build/signoff/rail_sky130/spec")
    parser.add_argument("out", help="folder for the two decks of each run and their logs")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        runs = selected(args.spec, args.benches)
        with ProcessPoolExecutor(max(1, args.jobs)) as pool:
            results = list(pool.map(run_pair, [bench for bench, _ in runs], [source for _, source in runs],
                                    repeat(args.out)))
    except (StepError, SpiceError, OSError) as error:
        print(f"pherail.rail.steps: {error}", file=sys.stderr)
        return 2
    rows, cpu = [], {}
    for (bench, _), (found, step_cpu, fine_cpu, words) in zip(runs, results):
        rows += found
        count, step, fine, seen = cpu.get(bench, (0, 0.0, 0.0, (set(), set())))
        cpu[bench] = (count + 1, step + step_cpu, fine + fine_cpu, (seen[0] | {words[0]}, seen[1] | {words[1]}))
    with open(Path(args.out) / "figures.tsv", "w") as listing:
        for bench, run, (name, step, fine, moved, limit, within) in rows:
            listing.write(f"{bench}\t{run}\t{name}\t{number(step)}\t{number(fine)}\t{number(moved)}\t"
                          f"{number(limit)}\t{'within' if within else 'MOVED'}\n")
    command = " ".join(["python3 -m pherail.rail.steps", *(argv if argv is not None else sys.argv[1:])])
    print(f"Made by `{command}` on {datetime.date.today().isoformat()}, every run's figures in "
          f"`{Path(args.out) / 'figures.tsv'}`.")
    print()
    print(table(rows, cpu))
    return 0 if all(row[2][5] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
