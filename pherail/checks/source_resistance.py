import argparse
from pathlib import Path
import sys

import numpy as np


class NetlistError(Exception):
    """An extracted netlist that lacks what the solve needs, or that cannot be read."""


def value(text):
    """A SPICE number with an optional scale suffix, such as 20u or 1.5k."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scales[suffix]
    return float(lowered)


def read(path):
    """Devices as (name, terminals) and resistors as (a, b, ohms) of a flat extracted subcircuit."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"netlist {path} cannot be read: {error.strerror or error}") from None
    devices, resistors = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        kind = words[0][0].upper()
        try:
            if kind == "R":
                ohms = value(words[3])
                if not ohms > 0:
                    raise ValueError(words[3])
                resistors.append((words[1], words[2], ohms))
            elif kind in ("X", "M"):
                devices.append((words[0], words[1:5]))
                if len(words) < 6:
                    raise ValueError(line)
            elif kind != "C":
                raise ValueError(line)
        except (IndexError, ValueError):
            raise NetlistError(f"netlist {path}:{number}: unparsed line: {line.strip()}") from None
    if not devices:
        raise NetlistError(f"netlist {path} holds no device")
    return devices, resistors


def net_of(node):
    return node.split("__", 1)[0]


def source_voltages(devices, resistors, port, gates, current):
    """Resistive rise of each half's device sources above `port`, with each device taking current / (its half's
    device count) out of the port's wiring, and the mean rise of each half. Gate nets name the halves."""
    halves = {gate: [] for gate in gates}
    for name, (drain, gate, source, _) in devices:
        if net_of(gate) in halves:
            terminal = next((node for node in (drain, source) if net_of(node) == port), None)
            if terminal is None:
                raise NetlistError(f"device {name} of gate {net_of(gate)} has no terminal on net {port}")
            halves[net_of(gate)].append(terminal)
    for gate, terminals in halves.items():
        if not terminals:
            raise NetlistError(f"no device has its gate on net {gate}")

    wires = [(a, b, ohms) for a, b, ohms in resistors if net_of(a) == port and net_of(b) == port]
    nodes = sorted({node for a, b, _ in wires for node in (a, b)} | {t for ts in halves.values() for t in ts} | {port})
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in wires:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    injected = np.zeros(len(nodes))
    for terminals in halves.values():
        for terminal in terminals:
            injected[index[terminal]] += current / len(terminals)

    # The port is the reference; every other node must reach it through the wiring.
    free = [i for i, node in enumerate(nodes) if node != port]
    matrix = conductance[np.ix_(free, free)]
    if np.linalg.matrix_rank(matrix) < len(free):
        raise NetlistError(f"some {port} terminals do not reach port {port} through the wiring")
    rise = np.zeros(len(nodes))
    rise[free] = np.linalg.solve(matrix, injected[free])
    terminals = {gate: [float(rise[index[t]]) for t in ts] for gate, ts in halves.items()}
    means = {gate: sum(values) / len(values) for gate, values in terminals.items()}
    return terminals, means


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pherail.checks.source_resistance",
                                     description="Source wiring resistance of each half of an extracted pair.")
    parser.add_argument("netlist")
    parser.add_argument("--port", default="S")
    parser.add_argument("--gates", default="G1,G2", help="gate nets of half 1 and half 2")
    parser.add_argument("--current", default="20u", help="current of each half")
    args = parser.parse_args(argv)
    try:
        current = value(args.current)
        gates = args.gates.split(",")
        if len(gates) != 2 or not all(gates):
            raise NetlistError(f"--gates {args.gates} must name two nets")
        devices, resistors = read(args.netlist)
        _, means = source_voltages(devices, resistors, args.port, gates, current)
    except (NetlistError, ValueError) as error:
        print(f"source_resistance: {error}", file=sys.stderr)
        return 2
    first, second = gates
    print(f"source_rise_{first}_mv = {means[first] * 1e3:.6g}")
    print(f"source_rise_{second}_mv = {means[second] * 1e3:.6g}")
    print(f"source_resistance_difference_ohm = {(means[first] - means[second]) / current:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
