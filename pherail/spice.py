import os
import subprocess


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
