import argparse
import math
import os
from pathlib import Path
import re
import sys
import tempfile

from ..spice import SpiceError, run_batch

DOMAIN = Path(__file__).resolve().parents[2] / "benches" / "sky130" / "domain.sp"
FIGURES = ("domain_standby_na", "leakage_vddl_drop_mv", "leakage_vssl_rise_mv")
RAILS = ("vdd", "vddl")
BOUND = 0.10

# The sky130 models select BSIM4v5 (version=4.5), which has no [is], [ib] or [ig] to ask for.
# The terminal currents are rebuilt from these as BSIM4v5's load routine stamps them.
PARAMETERS = ("id", "ibd", "ibs", "isub", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd", "vds")

DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)
MODEL = re.compile(r"^\s*\d+\s*:\s*\.model\s+(\S+?)(?:\.\d+)?\s+([np]mos)\b", re.M | re.I)
PRINTED = re.compile(r"^(@\S+|i\(\w+\))\s*=\s*(\S+)\s*$", re.M)


class LeakageError(Exception):
    """The comparison could not run or could not read a figure."""


# INPUTS

def read_bench(log):
    text = Path(log).read_text()
    return {name: _one(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, name, log) for name in FIGURES}


def read_setup(deck):
    """Model lines, temperature and supply of a signoff run deck."""
    text = Path(deck).read_text()
    temp = _one(r"^\s*\.temp\s+(\S+)\s*$", text, ".temp", deck)
    vdd = _one(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", text, ".param vdd", deck)

    # Corner parameters and models come ahead of .temp, the rail pair's cells after it.
    header = re.split(r"^\s*\.temp\b", text, maxsplit=1, flags=re.M | re.I)[0]
    models = [line.strip() for line in header.splitlines() if line.strip().startswith(".")]
    if not any(line.lower().startswith((".include", ".lib")) for line in models):
        raise LeakageError(f"{deck}: no model include ahead of .temp")
    return models, temp, vdd


# SIMULATION

def run_ngspice(deck, ngspice="ngspice", timeout=600):
    folder = deck.parent
    # The sky130 models need the hsa compatibility mode, which only a start-up file sets early enough.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    try:
        return run_batch(deck, ngspice, timeout, dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except SpiceError as error:
        raise LeakageError(str(error)) from None


def parse_listing(text):
    """Each MOS instance with its nodes (d, g, s, b) and polarity (+1 nmos, -1 pmos)."""
    polarity = {name: -1 if kind.lower() == "pmos" else 1 for name, kind in MODEL.findall(text)}
    devices = {}
    for name, drain, gate, source, bulk, model in DEVICE.findall(text):
        if model not in polarity:
            raise LeakageError(f"no .model line for {name} ({model}) in the listing")
        devices[name] = ((drain, gate, source, bulk), polarity[model])
    if not devices:
        raise LeakageError("no MOS instance in the ngspice listing")
    return devices


def terminal_currents(values, polarity):
    """Currents into drain, gate, source and bulk. A negative vds swaps the channel ends (reverse mode)."""
    forward = values["vds"] >= 0
    channel = values["id"] if forward else -values["id"]
    gate_drain = values["igd"] + values["igcd" if forward else "igcs"]
    gate_source = values["igs"] + values["igcs" if forward else "igcd"]
    drain = channel + values["igidl"] - values["ibd"] - gate_drain + (values["isub"] if forward else 0)
    source = -channel + values["igisl"] - values["ibs"] - gate_source + (0 if forward else values["isub"])
    bulk = values["ibd"] + values["ibs"] - values["isub"] - values["igidl"] - values["igisl"] - values["igb"]
    gate = gate_drain + gate_source + values["igb"]
    return tuple(polarity * current for current in (drain, gate, source, bulk))


def simulate(run, figures, setup, domain, folder, ngspice="ngspice"):
    """Current drawn from each rail by the domain's devices, and that delivered by the deck's sources, in A."""
    # DECK
    models, temp, vdd = setup
    vddl = vdd - figures["leakage_vddl_drop_mv"] / 1000
    vssl = figures["leakage_vssl_rise_mv"] / 1000
    body = [f"* Domain alone at the standby rails of {run}", *models, f".temp {temp:g}",
            f".include {Path(domain).resolve()}", f"vdd vdd 0 {vdd:.10g}", f"vvddl vddl 0 {vddl:.10g}",
            f"vvssl vssl 0 {vssl:.10g}", "xload vdd vddl 0 vssl domain", ".control"]

    # INSTANCE NAMES
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "listing.sp"
    listing.write_text("\n".join([*body, "listing expand", "quit 0", ".endc", ".end", ""]))
    devices = parse_listing(run_ngspice(listing, ngspice))

    # OPERATING POINT
    deck = folder / "currents.sp"
    prints = [f"print @{name}[{parameter}]" for name in devices for parameter in PARAMETERS]
    deck.write_text("\n".join([*body, "op", "print i(vdd)", "print i(vvddl)", *prints, ".endc", ".end", ""]))
    values = dict(PRINTED.findall(run_ngspice(deck, ngspice)))

    drawn = dict.fromkeys(RAILS, 0.0)
    for name, (nodes, polarity) in devices.items():
        operating = {parameter: _number(values.get(f"@{name}[{parameter}]"), f"@{name}[{parameter}]")
                     for parameter in PARAMETERS}
        for node, current in zip(nodes, terminal_currents(operating, polarity)):
            if node in drawn:
                drawn[node] += current
    return drawn, -_number(values.get("i(vdd)"), "i(vdd)") - _number(values.get("i(vvddl)"), "i(vvddl)")


def judge(device_sum, bench, bound=BOUND):
    if bench == 0:
        raise LeakageError("the bench figure is zero, so no ratio can be formed")
    ratio = device_sum / bench
    return ratio, abs(ratio - 1) <= bound


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pherail.rail.leakage_sum")
    parser.add_argument("run", type=Path, help="signoff run folder of the leakage bench at one corner")
    parser.add_argument("--work", type=Path, help="folder for the decks and logs (default: a temporary one)")
    parser.add_argument("--domain", type=Path, default=DOMAIN)
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        figures = read_bench(args.run / "run.log")
        setup = read_setup(args.run / "run.sp")
        with tempfile.TemporaryDirectory(prefix="leakage_sum_") as scratch:
            drawn, delivered = simulate(args.run, figures, setup, args.domain, args.work or scratch, args.ngspice)
        device_sum, bench = sum(drawn.values()) * 1e9, figures["domain_standby_na"]
        ratio, agree = judge(device_sum, bench)
    except (LeakageError, OSError) as error:
        print(f"leakage_sum: ERROR {error}")
        return 2

    rails = [f"from_{rail}_na = {drawn[rail] * 1e9:.6g}" for rail in RAILS]
    print("\n".join([*rails, f"sources_na = {delivered * 1e9:.6g}", f"device_sum_na = {device_sum:.6g}",
                     f"bench_na = {bench:.6g}", f"ratio = {ratio:.4f}", f"agree = {'yes' if agree else 'no'}"]))
    return 0 if agree else 1


def _one(pattern, text, name, where):
    """The single value a pattern finds; repeats of the same value count once."""
    values = set(re.findall(pattern, text, re.M | re.I))
    if len(values) != 1:
        raise LeakageError(f"{where}: expected one value of {name}, found {len(values)}")
    return _number(values.pop(), name)


def _number(text, name):
    if text is None:
        raise LeakageError(f"no {name} in the ngspice output")
    try:
        value = float(text)
    except ValueError:
        raise LeakageError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise LeakageError(f"{name} is not finite: {text}")
    return value


if __name__ == "__main__":
    sys.exit(main())
