import json
import os
from pathlib import Path
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, checkout_environment, designing_once
import pherail
from pherail.cli import main
from pherail.rail.schematic import CELLS, rail
from pherail.views.symbol import symbol_pins
from test_params import check_message

PORTS = ["VDD", "VSS", "VDDL", "VSSL", "SNSP", "SNSN", "STBY", "SLEEP", "TRIM[2]", "TRIM[1]", "TRIM[0]"]
VIEWS = ["rail_pair.model.json", "rail_pair.pins.json", "rail_pair.spice", "rail_pair.sym"]
PREFIX = "sky130_fd_pr__"
DEFAULTS = ["--kit", "sky130", "--vdd", "1.8", "--offset", "0.150", "--trim", "3"]

# REFUSED INPUT
# arguments, then the parameter, its value and the allowed range as the message should name them
REFUSED = {
    "unknown_kit": (["--kit", "nokit"], "kit", "nokit", ("sky130",)),
    "kit_without_rail": (["--kit", "sg13g2"], "kit", "sg13g2", ("sky130",)),
    "vdd_under_min": (["--kit", "sky130", "--vdd", "1.61"], "vdd", "1.61", ("1.62", "1.98")),
    "vdd_over_max": (["--kit", "sky130", "--vdd", "1.99"], "vdd", "1.99", ("1.62", "1.98")),
    "offset_under_ladder": (["--kit", "sky130", "--offset", "0.043"], "offset", "0.043", ("0.044", "0.894")),
    "offset_over_ladder": (["--kit", "sky130", "--offset", "0.896"], "offset", "0.896", ("0.044", "0.894")),
    "trim_negative": (["--kit", "sky130", "--trim", "-1"], "trim", "-1", ("0", "7")),
    "trim_over_max": (["--kit", "sky130", "--trim", "8"], "trim", "8", ("0", "7")),
    "trim_fraction": (["--kit", "sky130", "--trim", "2.5"], "trim", "2.5", ()),
    "vdd_letters": (["--kit", "sky130", "--vdd", "abc"], "vdd", "abc", ()),
    "vdd_nan": (["--kit", "sky130", "--vdd", "nan"], "vdd", "nan", ()),
    "vdd_inf": (["--kit", "sky130", "--vdd", "inf"], "vdd", "inf", ()),
    "offset_two_points": (["--kit", "sky130", "--offset", "1.5.0"], "offset", "1.5.0", ()),
}

# Inside the ladder's range, but the amplifiers leave saturation
AMPLIFIER_LIMIT = ["--kit", "sky130", "--offset", "0.8"]


def run_rail(folder, arguments):
    """The pherail console command, as a user runs it."""
    command = ["pherail", "rail", *arguments, "--out", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=folder.parent,
                          env=checkout_environment())


@pytest.fixture
def run_here(rail_model, capsys, monkeypatch):
    """pherail.cli.main in this process, from the same folder as run_rail, with the same result fields."""
    def run(folder, arguments):
        argv = ["rail", *arguments, "--out", str(folder)]
        monkeypatch.chdir(folder.parent)
        capsys.readouterr()
        try:
            with designing_once(rail_model):
                code = main(argv)
        except SystemExit as stop:
            code = stop.code
        printed = capsys.readouterr()
        return subprocess.CompletedProcess(["pherail", *argv], code, printed.out, printed.err)

    return run


def one_line_refusal(result):
    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert result.stdout == ""
    return lines[0]


def snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


def subcircuit_bodies(text):
    """Element lines of each subcircuit by name."""
    bodies, name = {}, None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            name = stripped.split()[1]
            bodies[name] = []
        elif stripped.lower().startswith(".ends"):
            name = None
        elif name and stripped and not stripped.startswith(("*", ".", "+")):
            bodies[name].append(stripped)
    return bodies


def subcircuit_body(text):
    """Element lines between .subckt and .ends, continuation lines joined."""
    body, inside = [], False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            inside = True
        elif stripped.lower().startswith(".ends"):
            inside = False
        elif inside and stripped.startswith("+") and body:
            body[-1] += " " + stripped[1:]
        elif inside and stripped and not stripped.startswith(("*", ".")):
            body.append(stripped)
    return body


def device(line):
    return [word for word in line.split() if "=" not in word][-1]


def terminals(line):
    return [word for word in line.split() if "=" not in word][1:-1]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("rail") / "out"
    result = run_rail(out, DEFAULTS)
    return result, out


@pytest.fixture(scope="module")
def cell(rail_model):
    with designing_once(rail_model):
        return pherail.rail("sky130")


@pytest.fixture(scope="module")
def trimmed(rail_model):
    with designing_once(rail_model):
        return pherail.rail("sky130", offset=0.170, trim=5)


# REFUSED CALLS

@pytest.mark.parametrize("case", REFUSED.values(), ids=REFUSED.keys())
def test_cli_refuses_rail(tmp_path, run_here, case):
    arguments, parameter, value, allowed = case
    out = tmp_path / "out"

    result = run_here(out, arguments)

    check_message(one_line_refusal(result), parameter, value, allowed)
    assert list(tmp_path.iterdir()) == []


def test_console_command_refuses_rail(tmp_path):
    arguments, parameter, value, allowed = REFUSED["vdd_under_min"]
    out = tmp_path / "out"

    result = run_rail(out, arguments)

    check_message(one_line_refusal(result), parameter, value, allowed)
    assert list(tmp_path.iterdir()) == []


def test_cli_refuses_offset_past_amplifiers(tmp_path, run_here):
    out = tmp_path / "out"

    result = run_here(out, AMPLIFIER_LIMIT)

    message = one_line_refusal(result)
    check_message(message, "offset", "0.8", ())
    found = re.search(r"(\d+\.\d+) to (\d+\.\d+) V", message)
    assert found, f"no range named: {message}"
    low, high = float(found.group(1)), float(found.group(2))
    assert 0.040 <= low < high < 0.8, message
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case", ["vdd_under_min", "unknown_kit"])
def test_refused_rail_keeps_earlier_files(tmp_path, written, run_here, case):
    _, good = written
    out = tmp_path / "out"
    shutil.copytree(good, out)
    before = snapshot(out)

    result = run_here(out, REFUSED[case][0])

    assert result.returncode == 2, result.stderr
    assert snapshot(out) == before


# ACCEPTED CALL

def test_cli_writes_schematic_views(written):
    result, out = written
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert sorted(path.name for path in out.iterdir()) == VIEWS
    assert all((out / name).stat().st_size > 0 for name in VIEWS)


def test_subckt_port_order(written):
    _, out = written
    heads = [line.split() for line in (out / "rail_pair.spice").read_text().splitlines()
             if line.lower().startswith(".subckt")]
    assert heads == [[".subckt", name, *ports] for name, (ports, _) in CELLS.items()] + [[".subckt", "rail_pair", *PORTS]]


def test_pins_json_order(written):
    _, out = written
    pins = json.loads((out / "rail_pair.pins.json").read_text())
    assert pins["cell"] == "rail_pair"
    assert [pin["name"] for pin in pins["pins"]] == PORTS


def test_symbol_pin_order(written):
    _, out = written
    assert symbol_pins((out / "rail_pair.sym").read_text()) == PORTS


# KIT DEVICES ONLY

def test_netlist_holds_kit_devices_only(written):
    _, out = written
    body = subcircuit_body((out / "rail_pair.spice").read_text())
    assert body

    for line in body:
        assert line[0] == "X", f"not a kit subcircuit: {line}"
        assert device(line).startswith(PREFIX) or device(line) in CELLS, f"not a kit device or a cell: {line}"


def test_cell_instances_match_their_ports(written):
    _, out = written
    top = subcircuit_bodies((out / "rail_pair.spice").read_text())["rail_pair"]
    instances = {device(line): terminals(line) for line in top if device(line) in CELLS}
    assert sorted(instances) == sorted(CELLS)
    for name, nets in instances.items():
        assert len(nets) == len(CELLS[name][0]), name


# ONE INSTANCE A FINGER (OR-1)
# The combined models draw one mismatch value an instance, so no device of the design carries m.

def test_no_device_carries_multiplier(written):
    _, out = written
    for line in subcircuit_body((out / "rail_pair.spice").read_text()):
        assert not any(word.lower().startswith("m=") for word in line.split()), line


def test_fingers_add_up_to_model_width(cell):
    sizes = cell.params["design"].sizes
    lines = subcircuit_body(cell.spice)
    for _, (_, devices) in CELLS.items():
        for name, role, *_ in devices:
            fingers = [line for line in lines if re.fullmatch(rf"{name}(_\d+)?", line.split()[0])]
            assert len(fingers) == sizes[role]["m"], name
            widths = {word for line in fingers for word in line.split() if word.startswith("w=")}
            assert widths == {f"w={sizes[role]['w']:g}"}, name


def test_matched_groups_split(cell):
    sizes = cell.params["design"].sizes
    assert (sizes["header_mirror"]["w"], sizes["header_mirror"]["m"]) == (2, 2)
    assert sizes["footer_active"]["m"] > 1 and sizes["footer_active"]["w"] <= 8


def test_netlist_devices_exist_in_pdk(written):
    _, out = written
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    pins = {}
    for path in library.rglob("*"):
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        for header in subcircuit_heads(text):
            pins.setdefault(header[0], len(header) - 1)

    for line in subcircuit_body((out / "rail_pair.spice").read_text()):
        name = device(line)
        if name in CELLS:
            continue
        assert name in pins, f"{name} is not a subcircuit of {library}"
        assert len(terminals(line)) == pins[name], line


def subcircuit_heads(text):
    """Name and pins of each .subckt line of a library, continuation lines joined."""
    heads, current = [], None
    for line in text.splitlines():
        stripped = line.strip()
        if current is not None and stripped.startswith("+"):
            current += " " + stripped[1:]
            continue
        if current is not None:
            heads.append([word for word in current.split()[1:] if "=" not in word])
            current = None
        if stripped.lower().startswith(".subckt"):
            current = stripped
    if current is not None:
        heads.append([word for word in current.split()[1:] if "=" not in word])
    return heads


# PORTS IN USE

def test_netlist_uses_every_port(written):
    _, out = written
    body = subcircuit_body((out / "rail_pair.spice").read_text())
    used = {word for line in body for word in terminals(line)}
    assert [port for port in PORTS if port not in used] == []


def test_netlist_names_no_unused_port(written):
    _, out = written
    text = (out / "rail_pair.spice").read_text().lower()
    assert "not used" not in text
    assert "unused" not in text


# PYTHON CALL

def test_python_name_is_schematic_rail():
    assert pherail.rail is rail


def test_python_call_has_no_layout(cell):
    assert cell.layout is None
    assert cell.ports == PORTS


def test_python_call_matches_command(cell, written):
    _, out = written
    assert cell.spice == (out / "rail_pair.spice").read_text()


# OTHER TRIM CODE
# The model sets the ladder's total at the design code, so a design for 170 mV at code 5 is the default
# ladder scaled by about 146 / 150, not the same segments. Its taps agree with the default's at every code.

def test_rail_at_code_5_keeps_default_taps(cell, trimmed, rail_model):
    default, other = cell.params["design"], trimmed.params["design"]

    assert rail_model.ladder_taps(other, 5) == pytest.approx((1.8 - 0.170, 0.170), abs=1e-9)
    for code in range(8):
        assert rail_model.ladder_taps(other, code) == pytest.approx(rail_model.ladder_taps(default, code), abs=0.5e-3)


# ATTEMPTS OF THE RAIL STUDY
# Each writes the design's netlist with its own parts added; the design itself has none of them.

ATTEMPT_PARTS = {"gate_mim": {"XCG"}, "line_decap": {"XCD", "XMD"}, "combined": {"XCG", "XCD", "XMD"}}
ROUTE_PARTS = {"XCG": ("G1", "VDD"), "XCD": ("VDDL", "VSS"), "XMD": ("VSS", "VDDL", "VSS", "VSS")}


def instance_names(cell):
    return {line.split()[0] for line in subcircuit_body(cell.spice)}


def test_design_has_no_route_parts(cell):
    assert instance_names(cell) & set(ROUTE_PARTS) == set()
    assert cell.params["attempt"] is None


@pytest.mark.parametrize("attempt", ATTEMPT_PARTS)
def test_attempt_adds_its_parts(cell, attempt):
    trial = pherail.rail("sky130", attempt=attempt)

    added = instance_names(trial) - instance_names(cell)
    assert added & set(ROUTE_PARTS) == ATTEMPT_PARTS[attempt]
    # Each attempt is sized again, so a device of the design may take more fingers.
    assert {name.split("_")[0] for name in added - set(ROUTE_PARTS)} <= {name.split("_")[0] for name in instance_names(cell)}
    for line in subcircuit_body(trial.spice):
        name = line.split()[0]
        if name in ROUTE_PARTS:
            assert tuple(terminals(line)) == ROUTE_PARTS[name]
    assert f"attempt {attempt}" in trial.spice.splitlines()[0]


def test_cli_refuses_unknown_attempt(tmp_path, run_here):
    out = tmp_path / "out"

    result = run_here(out, DEFAULTS + ["--attempt", "nothing"])

    message = one_line_refusal(result)
    assert "nothing" in message and "gate_mim" in message
    assert list(tmp_path.iterdir()) == []
