import os
import re
import subprocess

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=(.*)$")


def subcircuit(name, maker, ports, devices):
    """A subcircuit as a primitive writes it: a header line naming its maker, the ports in order, the device lines."""
    return "\n".join([f"* {name}: written by {maker}", f".subckt {name} {' '.join(ports)}", *devices, ".ends", ""])


class SpiceError(Exception):
    """An ngspice batch run that could not start, ran too long or failed."""


def run_batch(deck, ngspice="ngspice", timeout=600, environment=None):
    """Run one deck with ngspice -b in its own folder on one thread, keep its output as DECK.log, return stdout."""
    environment = dict(environment or os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except FileNotFoundError:
        raise SpiceError(f"{ngspice} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {deck}") from None
    deck.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck}")
    return result.stdout


def printed(text):
    """Every 'name = value' line that a deck prints, as the floats printed under each name in order; a line of that
    shape whose value is not one number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SpiceError(f"figure line {line.strip()!r} holds no number") from None
        found.setdefault(match[1], []).append(value)
    return found
