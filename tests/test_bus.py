import pytest

import pherail
from pherail.kit import KitError, load_table
from pherail.primitives.array import array, finger_spans
from pherail.primitives.draw import BUS_BUDGET, Vias, bus_width
from pherail.primitives.mirror import mirror, order
from pherail.primitives.units import UnitRow, oriented

# Bus widths in um with which each kit's header array passed array_ron
HEADERS = {
    "sky130": ("pfet_01v8_hvt", 40, 5, 0.15, 2.19),
    "sg13g2": ("sg13_lv_pmos", 40, 5, 0.13, 2.59),
}


def pin_height(cell, port):
    box = next(pin.box for pin in cell.pins if pin.name == port)
    return round(box[3] - box[1], 3)


def on_resistance(kit, device, fingers, w, l):
    return kit.value("ron_w", device) * l / round(device.l_range[0] / kit.dbu) / (fingers * w * kit.dbu)


# WIDTHS

def test_long_channel_mirror_takes_least_bus():
    kit = pherail.load_kit("sky130")
    row = UnitRow(kit, kit.device("nfet_01v8"), oriented(order(2, 2), 1), 2, 8, {"A": "up", "B": "down"},
                  {"A": "up", "B": "up"})
    assert row.bus_height == max(kit.nm("metal1_width"), Vias(kit).pad)

    cell = mirror(kit, "nfet_01v8", "2:2", 8, 2)
    assert pin_height(cell, "IN") == pin_height(cell, "OUT") == row.bus_height * kit.dbu


@pytest.mark.parametrize("kit_name", sorted(HEADERS))
def test_header_keeps_its_buses(kit_name):
    dev, fingers, w, l, signed = HEADERS[kit_name]
    cell = array(kit_name, dev, fingers, w, l)
    assert pin_height(cell, "D") >= signed
    assert pin_height(cell, "S") >= signed


# The SKY130 header sits on its budget: one grid step narrower drops more than the budget's share.
def test_budget_edge():
    kit = pherail.load_kit("sky130")
    device = kit.device("pfet_01v8_hvt")
    w, l, fingers = 5000, 150, 40
    length = finger_spans(kit, fingers, l)[2]
    width = bus_width(kit, device, length, fingers, w, l)
    budget = BUS_BUDGET * on_resistance(kit, device, fingers, w, l)
    sheet = kit.value("metal1_sheet_resistance")
    assert sheet * length / width <= budget < sheet * length / (width - 5)


# SG13G2 given the SKY130 values must pick the same width, on the same 5 nm grid.
def test_same_width_in_both_kits(tmp_path):
    sky130 = pherail.load_kit("sky130")
    text = (pherail.kit.KIT_FOLDER / "sg13g2.toml").read_text()
    text = text.replace('ron_w = { value = 648,', 'ron_w = { value = 787,')
    text = text.replace('metal1_sheet_resistance = { value = 0.110,', 'metal1_sheet_resistance = { value = 0.125,')
    table = tmp_path / "sg13g2.toml"
    table.write_text(text)
    sg13g2 = load_table(table)
    ours = bus_width(sky130, sky130.device("nfet_01v8"), 40000, 4, 2000, 150)
    theirs = bus_width(sg13g2, sg13g2.device("sg13_lv_nmos"), 40000, 4, 2000, 130)
    assert ours == theirs and ours % 5 == 0
    assert max(Vias(sky130).pad, Vias(sg13g2).pad) < ours < 40000 // 8


# MISSING VALUES

@pytest.mark.parametrize("line, words", [
    ('metal1_sheet_resistance = { value = 0.125, rule = "resist allm1, extract style sky130, typical" }\n',
     ("metal1_sheet_resistance",)),
    ('ron_w = { value = 787, rule = "run_ron_w.sh, tt 27 C" }\n', ("ron_w", "nfet_01v8")),
])
def test_missing_value_fails(tmp_path, line, words):
    text = (pherail.kit.KIT_FOLDER / "sky130.toml").read_text()
    assert line in text
    table = tmp_path / "sky130.toml"
    table.write_text(text.replace(line, ""))
    with pytest.raises(KitError) as caught:
        array(load_table(table), "nfet_01v8", 8, 2, 0.15)
    for word in words:
        assert word in str(caught.value)
