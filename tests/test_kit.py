from pathlib import Path

import pytest

import pherail
from pherail.kit import KitError, load_table

CASES = Path(__file__).parent / "cases"


def kit_error(call, *args):
    with pytest.raises(KitError) as caught:
        call(*args)
    message = str(caught.value)
    assert message.strip() and "\n" not in message, repr(message)
    return message


# TABLES THAT LOAD

def test_sky130_loads():
    kit = pherail.load_kit("sky130")
    assert kit.name == "sky130"
    assert "sky130" in pherail.known_kits()
    assert kit.layer("poly") != kit.layer("diff")


def test_minimal_case_loads():
    kit = load_table(CASES / "minimal.toml")
    assert kit.device("pfet_01v8_hvt").markers == ("hvtp",)
    assert kit.rules["poly_width"].rule == "poly.1a"


# TABLES THAT FAIL

def test_missing_table(tmp_path):
    path = tmp_path / "absent.toml"
    message = kit_error(load_table, path)
    assert str(path) in message
    assert "missing" in message


def test_garbled_table():
    path = CASES / "garbled.toml"
    message = kit_error(load_table, path)
    assert str(path) in message
    assert "garbled" in message


def test_unknown_kit():
    message = kit_error(pherail.load_kit, "nokit")
    assert "nokit" in message
    assert "sky130" in message


def test_missing_section():
    message = kit_error(load_table, CASES / "no_rules_section.toml")
    assert "no_rules_section.toml" in message
    assert "[rules]" in message


def test_marker_not_a_layer():
    message = kit_error(load_table, CASES / "marker_not_layer.toml")
    assert "marker_not_layer.toml" in message
    assert "pfet_01v8_hvt" in message
    assert "hvtp" in message


def test_rule_without_kit_name():
    message = kit_error(load_table, CASES / "rule_without_name.toml")
    assert "rule_without_name.toml" in message
    assert "poly_width" in message


def test_unknown_device():
    kit = pherail.load_kit("sky130")
    message = kit_error(kit.device, "nokit_fet")
    assert "nokit_fet" in message
    for name in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt"):
        assert name in message


@pytest.mark.parametrize("line, replacement", [
    ('implant = "psdm"\n', ""),
    ('well = "nwell"\n', 'well = "nokit_well"\n'),
])
def test_device_layers_checked(tmp_path, line, replacement):
    text = (CASES / "minimal.toml").read_text()
    assert line in text
    table = tmp_path / "kit.toml"
    table.write_text(text.replace(line, replacement, 1))
    message = kit_error(load_table, table)
    assert "pfet_01v8_hvt" in message


# LAYER ROLES AND KIT DIFFERENCES

@pytest.mark.parametrize("line, replacement, words", [
    ('[roles]\n', '[role_table]\n', ("[roles]",)),
    ('contact = "licon"\n', 'contact = "nokit_contact"\n', ("contact",)),
    ('contact = "licon"\n', 'contact = ""\n', ("contact", "needs a layer")),
    ('interconnect = ""\n', 'interconnect = "met1"\n', ("interconnect", "interconnect_via")),
    ('poly_contact_implant = ""\n', 'poly_contact_implant = ""\nnokit_role = "poly"\n', ("nokit_role",)),
    ('poly_contact_implant = ""\n', '', ("poly_contact_implant",)),
    ('tap_implant = "nsdm"\n', 'tap_implant = "nsdm"\nrules = { nwell_width = { value = 0.84 } }\n', ("nwell_width",)),
])
def test_roles_checked(tmp_path, line, replacement, words):
    text = (CASES / "minimal.toml").read_text()
    assert line in text
    table = tmp_path / "kit.toml"
    table.write_text(text.replace(line, replacement, 1))
    message = kit_error(load_table, table)
    for word in words:
        assert word in message


def test_device_needs_one_implant(tmp_path):
    text = (CASES / "minimal.toml").read_text()
    text = text.replace('implant = "psdm"\n', 'implant = ""\n', 1).replace('tap_implant = "nsdm"\n', 'tap_implant = ""\n', 1)
    table = tmp_path / "kit.toml"
    table.write_text(text)
    assert "implant" in kit_error(load_table, table)


def test_sg13g2_loads():
    kit = pherail.load_kit("sg13g2")
    assert "sg13g2" in pherail.known_kits()
    assert kit.role("interconnect") == "" and kit.role("contact") == "Cont"
    assert sorted(kit.devices) == ["sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"]
    assert kit.rules["contact_size"].rule == "Cnt.a"
    assert kit.device("sg13_lv_nmos").w_range == (0.30, 10.0)
    assert kit.spice_length(0.13) == "0.13u"


def test_device_rule_replaces_kit_rule():
    kit = pherail.load_kit("sg13g2")
    thick, thin = kit.device("sg13_hv_pmos"), kit.device("sg13_lv_pmos")
    assert kit.um("nwell_pdiff_enclosure", thin) == 0.31
    assert kit.um("nwell_pdiff_enclosure", thick) == 0.62
    assert kit.rule_name("nwell_pdiff_enclosure", thick) == "NW.c1"


def test_optional_rules():
    sky130, sg13g2 = pherail.load_kit("sky130"), pherail.load_kit("sg13g2")
    assert sky130.nm_or_zero("marker_diff_enclosure") == 0
    assert sg13g2.nm_or_zero("marker_diff_enclosure") == 270
    message = kit_error(sky130.nm_or_zero, "contact_size")
    assert "contact_size" in message


def test_kits_name_the_same_rules():
    sky130, sg13g2 = pherail.load_kit("sky130"), pherail.load_kit("sg13g2")
    local = {rule for rule in sky130.rules if rule.startswith(("interconnect", "poly_contact_implant"))}
    optional = set(pherail.kit.OPTIONAL_RULES)
    assert set(sky130.rules) - local - optional == set(sg13g2.rules) - optional


# RESISTORS AND CAPACITORS
# Each case edits the real SKY130 table in a copy: the line to find, its replacement, words the message must hold

@pytest.mark.parametrize("line, replacement, words", [
    ('body = ["poly_res"]\n', 'body = ["nokit_res"]\n', ("res_xhigh_po_0p35", "nokit_res")),
    ('body = ["poly_res"]\n', 'body = []\n', ("res_xhigh_po_0p35", "body")),
    ('body_poly = true\n', 'body_poly = "yes"\n', ("body_poly",)),
    ('contacts = 1\n', 'contacts = 0\n', ("contacts",)),
    ('contact_gap = 0.0\n', 'contact_gap = -0.1\n', ("contact_gap",)),
    ('contact_gap = 0.0\n', '', ("contact_gap",)),
    ('contact_gap = 0.0\n', 'contact_gap = 0.0\nslots = 2\n', ("slots",)),
    ('{ layer = "npc", enclosure = 0.095, rule = "rpm.5" }', '{ layer = "npc", enclosure = 0.095 }', ("cover",)),
    ('resistor_tap_space = { value = 0.48, rule = "poly.9" }\n', '', ("resistor_tap_space",)),
    ('w = [0.35, 0.35]\n', 'w = [0.35]\n', ("res_xhigh_po_0p35", "w")),
    ('insulator = "capm"\n', 'insulator = "nokit_capm"\n', ("cap_mim_m3_1", "nokit_capm")),
    ('top = ["met4", "met4_pin", "met4_label"]\n', 'top = ["met4", "met4_pin"]\n', ("cap_mim_m3_1", "top")),
    ('mim_cut_size = { value = 0.2, rule = "via3.1_a" }\n', '', ("mim_cut_size",)),
])
def test_passive_tables_checked(tmp_path, line, replacement, words):
    text = (pherail.kit.KIT_FOLDER / "sky130.toml").read_text()
    assert line in text
    table = tmp_path / "kit.toml"
    table.write_text(text.replace(line, replacement, 1))
    message = kit_error(load_table, table)
    for word in words:
        assert word in message


def test_passives_load():
    sky130, sg13g2 = pherail.load_kit("sky130"), pherail.load_kit("sg13g2")
    assert sky130.resistor("res_xhigh_po_1p41").w_range == (1.41, 1.41)
    assert sky130.resistor("res_xhigh_po_5p73").contacts == 8
    assert sky130.capacitor().name == "cap_mim_m3_1"
    assert sg13g2.resistor("rhigh").spice_width
    assert [cover.layer for cover in sg13g2.resistor("rhigh").body_cover] == ["SalBlock"]
    assert sg13g2.capacitor().top == ("TopMetal1", "TopMetal1_pin", "TopMetal1_text")
    assert "rhigh" in kit_error(sky130.resistor, "rhigh")
    assert "nfet_01v8" in kit_error(sky130.resistor, "nfet_01v8")


def test_kit_without_capacitor():
    kit = load_table(CASES / "minimal.toml")
    assert "capacitor" in kit_error(kit.capacitor)
