import argparse
from pathlib import Path
import re
import sys
import tomllib

from ..spice import SpiceError, run_batch
from .array_ron import CheckError, bench_deck, library, limits_row, parse_figure

FIGURE = re.compile(r"^\s*c_pf\s*=\s*(\S+)\s*$")
CAPACITOR = re.compile(r"^\s*(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I)


def plates_only(text, cell):
    """The extracted subcircuit without the wiring capacitors that join its two ports, and their sum in F.

    Magic's sky130 extraction adds the met4 to met3 overlap under the insulator, although the capm plate, tied to met4,
    lies between the two. The device model already holds the plates' own capacitance."""
    lines = text.splitlines()
    ports, inside = None, False
    kept, removed = [], 0.0
    for line in lines:
        match = SUBCIRCUIT.match(line)
        if match:
            inside = match.group(1) == cell
            if inside:
                ports = match.group(2).split()
        elif re.match(r"^\s*\.ends\b", line, re.I):
            inside = False
        capacitor = CAPACITOR.match(line) if inside and ports and len(ports) == 2 else None
        if capacitor and {capacitor.group(2), capacitor.group(3)} == set(ports):
            removed += _farad(capacitor.group(4))
            continue
        kept.append(line)
    if ports is None:
        raise CheckError(f"no .subckt {cell} in the extracted netlist")
    if len(ports) != 2:
        raise CheckError(f"subcircuit {cell} has {len(ports)} ports, not the two plates")
    return "\n".join(kept) + "\n", removed


def _farad(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    body = text.lower()
    try:
        if body[-1:] in scale:
            return float(body[:-1]) * scale[body[-1]]
        return float(body)
    except ValueError:
        raise CheckError(f"capacitor value {text!r} is not a number") from None


def parse_pf(text):
    return parse_figure(text, FIGURE, "c_pf", "capacitance")


def judge(points, low, high):
    """Pass when every point lies in [low, high]; the worst is the one least inside, or furthest outside."""
    if not points:
        raise CheckError("no points to judge")
    where, value = min(points, key=lambda point: min(point[1] - low, high - point[1]))
    return low <= value <= high, where, value


def run_deck(deck, netlist, process, temp, vdd, folder, ngspice="ngspice", timeout=600):
    models = library("sky130A/libs.tech/combined/sky130.lib.spice")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plates.spice").write_text(netlist)
    run = bench_deck(deck, f"on the extracted plates alone, {process}, {temp} C", f".lib {models} {process}", temp,
                     vdd, [folder / "plates.spice"], folder)
    try:
        return parse_pf(run_batch(run, ngspice, timeout))
    except SpiceError as error:
        raise CheckError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pherail.checks.mim_plates")
    parser.add_argument("--config", default="signoff/prims_sky130.toml")
    parser.add_argument("--row", default="mim_capacitance")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--run", default="build/mim_plates")
    args = parser.parse_args(argv)

    try:
        spec, deck, corners, _, _ = limits_row(args.config, args.row)
        if "min" not in spec:
            raise CheckError(f"row {args.row} needs min and max")
        wanted = spec.get("corners") or [corner["name"] for corner in corners]
        chosen = [corner for corner in corners if corner["name"] in wanted]
        if len(chosen) != len(wanted):
            raise CheckError(f"corners {wanted} are not all in {args.config}")
        cell = spec["cell"]
        path = Path(args.netlists, f"{cell}.spice")
        if not path.is_file():
            raise CheckError(f"no extracted netlist at {path}")
        netlist, removed = plates_only(path.read_text(), cell)
        points = []
        for corner in chosen:
            folder = Path(args.run, corner["name"])
            value = run_deck(deck, netlist, corner["process"], corner["temp"], corner["vdd"], folder)
            points.append((f"{corner['name']} temp={corner['temp']:g}", value))
    except (CheckError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"{args.row} on the extracted plates: ERROR {error}")
        return 2

    print(f"{args.row}: {removed * 1e15:.4g} fF of wiring capacitance between the two ports left out")
    for where, value in points:
        print(f"{args.row} {where}: {value:.5g} pF ({spec['min']:g} to {spec['max']:g})")
    ok, where, value = judge(points, spec["min"], spec["max"])
    print(f"{args.row} on the extracted plates: {'PASS' if ok else 'FAIL'} worst {value:.5g} pF at {where}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
