import re

import klayout.db as db
import pytest

from pherail.cell import ParamError
from pherail.checks import ring as ring_check
from pherail.kit import load_kit
from pherail.rail.layout import LAID_OUT, PAIR_DUMMIES, rail_cell
from pherail.rail.schematic import CELLS


@pytest.fixture(scope="module")
def design(rail_model):
    return rail_model.design()


@pytest.fixture(scope="module")
def drawn(design):
    return {name: rail_cell(design, name) for name in LAID_OUT}


@pytest.mark.parametrize("name", LAID_OUT)
def test_pins_are_the_ports_on_metal_3_at_the_edge(drawn, name):
    cell = drawn[name]
    kit = load_kit("sky130")
    edge = cell.top.dbbox()
    assert [pin.name for pin in cell.pins] == list(CELLS[name][0])
    for pin in cell.pins:
        left, bottom, right, top = pin.box
        assert pin.layer == kit.role("metal3")
        assert abs(bottom - edge.bottom) < 1e-6 or abs(top - edge.top) < 1e-6, pin


@pytest.mark.parametrize("name", LAID_OUT)
def test_layout_draws_each_role_as_often_as_the_description(drawn, design, name):
    counts = {}
    for _, _, _, devices in drawn[name].params["parts"]:
        for _, role, fingers in devices:
            counts[role] = counts.get(role, 0) + fingers
    wanted = {}
    for _, role, *_ in CELLS[name][1]:
        wanted[role] = wanted.get(role, 0) + design.sizes[role]["m"]
    assert counts == wanted


# Each gate of the layout is counted by its drawn size, against the description's fingers and the dummies that
# each kind of row adds.
DUMMIES = {"pherail.pair": 4 * PAIR_DUMMIES, "pherail.mirror": 2, "pherail.matched": 2, "pherail.array": 0}


@pytest.mark.parametrize("name", LAID_OUT)
def test_gates_in_the_layout_are_the_descriptions(drawn, design, name):
    kit = load_kit("sky130")
    cell = drawn[name]
    layout, top = cell.layout, cell.top
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(layer))))
    gates = {}
    for polygon in (region(kit.role("poly")) & region("diff")).each():
        box = polygon.bbox()
        gates[(box.width(), box.height())] = gates.get((box.width(), box.height()), 0) + 1
    wanted = {}
    for _, role, *_ in CELLS[name][1]:
        size = design.sizes[role]
        key = (round(size["l"] / kit.dbu), round(size["w"] / kit.dbu))
        wanted[key] = wanted.get(key, 0) + size["m"]
    for _, kind, _, devices in cell.params["parts"]:
        size = design.sizes[devices[0][1]]
        key = (round(size["l"] / kit.dbu), round(size["w"] / kit.dbu))
        wanted[key] += DUMMIES[kind]
    assert gates == wanted


@pytest.mark.parametrize("name", LAID_OUT)
def test_cell_subcircuit_is_the_rail_pairs(drawn, name):
    from pherail.rail.schematic import netlist

    spice = drawn[name].spice
    block = spice[spice.index(".subckt"):].strip()
    assert block in netlist(drawn[name].params["design"])
    assert not re.search(r"\bm=", block)


@pytest.mark.parametrize("name", LAID_OUT)
def test_ring_is_closed(drawn, name, tmp_path, capsys):
    drawn[name].write(tmp_path)
    assert ring_check.main([str(tmp_path / f"{name}.gds")]) == 0
    assert "CLOSED" in capsys.readouterr().out


# REFUSED DESCRIPTIONS

def edited(name, index, row):
    ports, devices = CELLS[name]
    devices = list(devices)
    devices[index] = row
    return {name: (ports, tuple(devices))}


@pytest.mark.parametrize("row, words", [
    (("XHT", "header_tail", "HTX", "NB", "VSS", "VSS"), ("HTX", "open")),
    (("XHT", "header_tail", "HT", "NB", "VSS", "VSS BAD"), ("XHT", "VSS BAD", "legal")),
    (("XHT", "header_tial", "HT", "NB", "VSS", "VSS"), ("XHT", "header_tial", "hand model")),
    (("XHT", "header_tail", "HT", "NB", "VSS", "NB2"), ("NB2",)),
])
def test_bad_description_is_refused(design, row, words):
    with pytest.raises(ParamError) as error:
        rail_cell(design, "rail_header_ota", edited("rail_header_ota", 0, row))
    assert all(word in str(error.value) for word in words)


def test_unknown_cell_is_refused(design):
    with pytest.raises(ParamError, match="rail_nocell"):
        rail_cell(design, "rail_nocell")
