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
