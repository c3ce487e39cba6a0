import os
from pathlib import Path
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, designing_once
import pherail
from pherail.rail.model import K_OVER_Q, Condition
from pherail.spice import SpiceError, printed, run_batch

BENCHES = ROOT / "benches" / "sky130"
CASES = Path(__file__).parent / "cases"
TEMPS = (-40, 27, 85)
ROOM = Condition("tt", 27)

# bias bench figure, model current, units of the device that carries it
BIAS = {
    "reference_na": "reference",
    "header_tail_na": "header_tail",
    "header_source_na": "header_source",
    "footer_tail_na": "footer_tail",
    "bleeder_source_na": "bleeder_diode",
}


class BenchError(Exception):
    """A bench whose printed figures can't be read."""


def at_room(found, name):
    """The value a bench prints at 27 C, the second of its sweep over -40, 27 and 85 C."""
    values = found.get(name)
    if values is None or len(values) != len(TEMPS):
        raise BenchError(f"{name} was printed {0 if values is None else len(values)} times, not once a temperature")
    return values[TEMPS.index(27)]


def models(corner="tt"):
    """The lines of the kit's combined library section for a corner, its includes made absolute.

    ngspice reads a .lib section about ten times slower than the same files as plain includes.
    """
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    section = re.search(rf"(?ms)^\.lib {corner}\s*$(.*?)^\.endl", library.read_text())
    if not section:
        raise BenchError(f"{library} has no section {corner}")
    lines = [line.strip() for line in section[1].splitlines() if line.startswith((".param", ".include"))]
    return [f".include {library.parent / line.split()[1]}" if line.startswith(".include") else line for line in lines]


def simulate(deck, netlist, folder):
    """A bench or case deck at tt and 27 C on the kit's combined models, with the rail's cells and ota_bias.sp."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(BENCHES / "ota_bias.sp", folder)
    body = deck.read_text().split("\n", 1)[1]
    if ".include ota_bias.sp" not in body:
        body = ".include ota_bias.sp\n" + body
    run = folder / "run.sp"
    run.write_text("\n".join([f"* {deck.name} at tt and 27 C", *models(), ".temp 27", ".param vdd=1.8",
                              f".include {netlist}", body]))
    return printed(run_batch(run))


def clean_netlist(rail_model, folder):
    with designing_once(rail_model):
        cell = pherail.rail("sky130")
    netlist = folder / "rail_pair.spice"
    netlist.write_text(cell.spice)
    return netlist


@pytest.fixture(scope="module")
def netlist(rail_model, tmp_path_factory):
    return clean_netlist(rail_model, tmp_path_factory.mktemp("rail"))


@pytest.fixture(scope="module")
def header(netlist):
    return simulate(BENCHES / "ota_header.sp", netlist, netlist.parent / "header")


@pytest.fixture(scope="module")
def inputs(netlist):
    return simulate(CASES / "ota_inputs.sp", netlist, netlist.parent / "inputs")


# TRANSCONDUCTANCE AGAINST THE INPUT DEVICE

@pytest.mark.parametrize("side", ["header", "footer"])
def test_gm_against_input_device(side, header, inputs, netlist):
    found = header if side == "header" else simulate(BENCHES / "ota_footer.sp", netlist, netlist.parent / side)
    bench = at_room(found, "gm_ns")
    current, alone, nvt = (inputs[f"{side}_{name}"][0] for name in ("id_na", "alone_na", "nvt_mv"))
    expected, slope = current / nvt * 1e3, nvt / (K_OVER_Q * 300.15 * 1e3)

    assert abs(alone - current) / current < 0.02, "the device alone is not at the pair's operating point"
    assert 1 < slope < 2.5, f"slope factor {slope:.3f}"
    assert abs(bench - expected) / expected < 0.20, f"{side} gm {bench:.1f} nS against I_D/(n Vt) {expected:.1f} nS"


# BIAS CURRENTS AGAINST THE MODEL

def test_bias_currents_against_model(rail_model, netlist):
    found = simulate(BENCHES / "bias.sp", netlist, netlist.parent / "bias")
    design = rail_model.design()
    amps = rail_model.currents(design, ROOM)
    for figure, role in BIAS.items():
        model = amps[role] * 1e9
        assert abs(at_room(found, figure) - model) / model < 0.10, f"{figure} {at_room(found, figure):.2f} nA against {model:.2f}"


# SENSE OF THE HEADER BENCH

def test_half_tail_halves_header_gm(header, tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "pherail", copy / "pherail", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(ROOT / "faults" / "header_tail_half.patch")], cwd=copy, check=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run(["python3", "-m", "pherail.cli", "rail", "--kit", "sky130", "--vdd", "1.8", "--offset", "0.150",
                    "--trim", "3", "--out", str(copy / "build")], cwd=copy, env=environment, check=True,
                   capture_output=True, timeout=300)
    netlist = copy / "build" / "rail_pair.spice"
    assert "XHT_1 HT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 " in netlist.read_text()

    half = simulate(BENCHES / "ota_header.sp", netlist, tmp_path / "half")
    ratio = at_room(half, "gm_ns") / at_room(header, "gm_ns")
    assert 0.375 < ratio < 0.625, f"half tail gives {ratio:.3f} of the clean gm"


# DECKS AGAINST THE MODEL

def held_volts(deck, source):
    match = re.search(rf"(?m)^{source} \S+ 0 ([0-9.]+)\s*$", deck.read_text())
    if not match:
        raise BenchError(f"{deck.name} holds no source {source} at a fixed voltage")
    return float(match[1])


def test_held_voltages_follow_model(rail_model):
    design = rail_model.design()
    nodes, _ = rail_model.nodes(design, ROOM)
    held = [
        (BENCHES / "ota_header.sp", "vout", nodes["header_gate"]),
        (BENCHES / "ota_footer.sp", "vout", nodes["footer_gate"]),
        (BENCHES / "ota_mismatch.sp", "voutp", nodes["header_gate"]),
        (BENCHES / "ota_mismatch.sp", "voutn", nodes["footer_gate"]),
        (BENCHES / "bias.sp", "vht", nodes["header_tail"]),
        (BENCHES / "bias.sp", "vhs", nodes["fold"]),
        (BENCHES / "bias.sp", "vft", nodes["footer_tail"]),
        (BENCHES / "bias.sp", "vbp", design.offset + nodes["bleeder_gate"]),
        (CASES / "ota_inputs.sp", "vfa", nodes["fold"]),
        (CASES / "ota_inputs.sp", "vna", nodes["footer_diode"]),
    ]
    for deck, source, volts in held:
        assert held_volts(deck, source) == pytest.approx(volts, abs=0.002), f"{deck.name} {source}"


def test_bench_bias_follows_model(rail_model):
    design = rail_model.design()
    text = (BENCHES / "ota_bias.sp").read_text() + (BENCHES / "bias.sp").read_text()
    lengths = [float(length) for length in re.findall(r"res_xhigh_po_0p35 l=([0-9.]+)", text)]
    assert lengths == [pytest.approx(design.reference_length, abs=1e-6)] * 2
    units = {"XNB": "bias_n", "XBS": "bias_sink", "XPB": "bias_p", "XCS": "cascode_sink", "XCB": "cascode_bias",
             "xht": "header_tail", "xhs": "header_source", "xft": "footer_tail", "xbp": "bleeder_source"}
    for prefix, role in units.items():
        size = design.sizes[role]
        lines = re.findall(rf"(?m)^{prefix}(?:_\d+)? .* w=([0-9.]+) l=([0-9.]+) ", text)
        assert len(lines) == size["m"], prefix
        assert {(float(w), float(l)) for w, l in lines} == {(size["w"], size["l"])}, prefix


# FIGURES THAT CAN'T BE READ

def test_garbled_figure_fails():
    with pytest.raises(SpiceError, match="holds no number"):
        printed((CASES / "ota_bench_garbled.txt").read_text())


def test_missing_figure_fails():
    found = printed("gm_ns = 359.6\ngm_ns = 318.3\n")
    with pytest.raises(BenchError, match="printed 2 times"):
        at_room(found, "gm_ns")
    with pytest.raises(BenchError, match="printed 0 times"):
        at_room(found, "offset_mv")
