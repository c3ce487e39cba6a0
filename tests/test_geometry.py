import re

import klayout.db as db
import pytest

import pherail
from pherail.kit import KIT_FOLDER, load_table

ARRAYS = {
    "nfet_even": ("sky130", "nfet_01v8", 8, 2.0, 0.15),
    "pfet_hvt_wide": ("sky130", "pfet_01v8_hvt", 40, 5.0, 0.15),
    "pfet_lvt_odd": ("sky130", "pfet_01v8_lvt", 7, 1.5, 0.35),
    "nfet_odd_long": ("sky130", "nfet_01v8_lvt", 3, 0.42, 2.5),
    "sg13g2_pmos_header": ("sg13g2", "sg13_lv_pmos", 40, 5.0, 0.13),
    "sg13g2_nmos_narrow": ("sg13g2", "sg13_lv_nmos", 3, 0.3, 0.13),
    "sg13g2_hv_nmos": ("sg13g2", "sg13_hv_nmos", 2, 1.0, 0.45),
}


def spice_device(text):
    """Fingers, W and L in um of the one device line inside the subcircuit."""
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0]
    lines = [line for line in body.splitlines()[1:] if line.strip() and not line.startswith("*")]
    assert len(lines) == 1, body
    values = dict(re.findall(r"\b([wlm])=(\S+)", lines[0]))
    return int(values["m"]), length_um(values["w"]), length_um(values["l"])


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    assert len(layout.top_cells()) == 1
    return layout, layout.top_cells()[0]


def layer_region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def variant_kit(folder, values):
    text = (KIT_FOLDER / "sky130.toml").read_text()
    for rule, value in values.items():
        text, count = re.subn(rf"^({rule} = {{ value = )[0-9.]+", rf"\g<1>{value}", text, flags=re.M)
        assert count == 1, rule
    path = folder / "sky130.toml"
    path.write_text(text)
    return load_table(path)


def length_um(text):
    return float(text.removesuffix("u"))


@pytest.mark.parametrize("case", ARRAYS.values(), ids=ARRAYS.keys())
def test_gate_area_matches_spice(tmp_path, case):
    kit_name, dev, fingers, w, l = case
    kit = pherail.load_kit(kit_name)
    cell = pherail.array(kit, dev, fingers, w, l)
    cell.write(tmp_path)

    layout, top = read_gds(tmp_path / f"{cell.name}.gds")
    poly = layer_region(layout, top, kit.layer(kit.role("poly")))
    diffusion = layer_region(layout, top, kit.layer(kit.device(dev).diffusion))

    # Taps share the diffusion layer on some kits, so gates are the poly fingers that cross a diffusion.
    gates = (poly & diffusion).merged()
    count, spice_w, spice_l = spice_device((tmp_path / f"{cell.name}.spice").read_text())
    expected = count * round(spice_w / layout.dbu) * round(spice_l / layout.dbu)

    assert (count, spice_w, spice_l) == (fingers, w, l)
    assert gates.area() == expected
    assert gates.count() == count


# WELL ENCLOSURE
# The two nwell rules are equal in the sky130 table, so each is raised in turn.

@pytest.mark.parametrize("pdiff, ntap", [(0.3, 0.18), (0.18, 0.3)])
def test_nwell_encloses_pdiff_and_tap(tmp_path, pdiff, ntap):
    kit = variant_kit(tmp_path, {"nwell_pdiff_enclosure": pdiff, "nwell_ntap_enclosure": ntap})
    cell = pherail.array(kit, "pfet_01v8", 4, 1.0, 0.15)
    cell.write(tmp_path)

    layout, top = read_gds(tmp_path / f"{cell.name}.gds")
    nwell = layer_region(layout, top, kit.layer("nwell"))
    for layer, enclosure in (("diff", pdiff), ("tap", ntap)):
        grown = layer_region(layout, top, kit.layer(layer)).sized(round(enclosure / layout.dbu))
        assert not grown.is_empty()
        assert (grown - nwell).is_empty(), f"nwell encloses {layer} by less than {enclosure} um"


# THICK OXIDE AND DEVICE RULES
# The 3.3 V PMOS takes NW.c1 in place of NW.c, and ThickGateOx must hold the whole device.

@pytest.mark.parametrize("dev, well", [("sg13_lv_pmos", 0.31), ("sg13_hv_pmos", 0.62)])
def test_sg13g2_well_follows_device_rule(tmp_path, dev, well):
    kit = pherail.load_kit("sg13g2")
    cell = pherail.array(kit, dev, 4, 1.0, 0.4)
    cell.write(tmp_path)

    layout, top = read_gds(tmp_path / f"{cell.name}.gds")
    nwell = layer_region(layout, top, kit.layer("NWell"))
    gates = (layer_region(layout, top, kit.layer("GatPoly")) & layer_region(layout, top, kit.layer("Activ"))).merged()
    device = layer_region(layout, top, kit.layer("Activ")).interacting(gates)
    step = round(0.005 / layout.dbu)
    assert (device.sized(round(well / layout.dbu)) - nwell).is_empty()
    assert not (device.sized(round(well / layout.dbu) + step) - nwell).is_empty()


@pytest.mark.parametrize("dev, marked", [("sg13_hv_nmos", True), ("sg13_lv_nmos", False)])
def test_sg13g2_thick_oxide_holds_device(tmp_path, dev, marked):
    kit = pherail.load_kit("sg13g2")
    cell = pherail.array(kit, dev, 3, 1.0, 0.45)
    cell.write(tmp_path)

    layout, top = read_gds(tmp_path / f"{cell.name}.gds")
    oxide = layer_region(layout, top, kit.layer("ThickGateOx"))
    diffusion = layer_region(layout, top, kit.layer("Activ"))
    gates = (layer_region(layout, top, kit.layer("GatPoly")) & diffusion).merged()
    if not marked:
        assert oxide.is_empty()
        return
    device = diffusion.interacting(gates)
    taps = diffusion.not_interacting(gates)
    assert (device.sized(round(0.27 / layout.dbu)) - oxide).is_empty()
    assert (gates.sized(round(0.34 / layout.dbu)) - oxide).is_empty()
    assert (taps & oxide.sized(round(0.27 / layout.dbu))).is_empty()
