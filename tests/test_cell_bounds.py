import copy
import tomllib

import pytest

from conftest import ROOT
from pherail.rail import model as module
from pherail.rail.model import RAIL_LIMITS, Condition, Model, ModelError, _round_inwards

CONFIG = ROOT / "signoff" / "rail_sky130.toml"
LIMITS = ROOT / "signoff" / "rail_sky130.limits.toml"
MISMATCH_ROWS = [f"ota_offset_mismatch_{{}}_{word}" for word in ("cold", "room", "hot")]


@pytest.fixture(scope="module")
def design(rail_model):
    return rail_model.design()


@pytest.fixture(scope="module")
def bounds(rail_model, design):
    return {row: (least, most) for row, least, most, _, _ in rail_model.row_bounds(design)}


def conditions():
    return [Condition(corner, temp) for corner in module.CORNERS for temp in module.TEMPS]


def spec_rows(path):
    with open(path, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle).get("spec", [])}


# ROWS AS CONFIGURED

def test_rows_carry_model_bounds(bounds):
    rows = spec_rows(CONFIG)
    for row, (least, most) in bounds.items():
        names = [name.format(row.rsplit("_", 1)[1]) for name in MISMATCH_ROWS] if "mismatch" in row else [row]
        for name in names:
            assert (rows[name].get("min"), rows[name].get("max")) == (least, most), name


def test_rail_limits_match_locked_file():
    rows = spec_rows(LIMITS)
    assert {rows[name]["min"] for name in ("pm_header", "pm_footer")} == {RAIL_LIMITS["pm_min"]}
    windows = {(row["min"] / 1e3, row["max"] / 1e3) for name, row in rows.items() if name.startswith("standby_v")}
    assert windows == {RAIL_LIMITS["line_window"]}
    assert rows["controller_standby"]["max"] * 1e-6 == pytest.approx(RAIL_LIMITS["controller_standby"])


@pytest.mark.parametrize("value, step, up, expected", [(24.1836, 0.1, False, 24.1), (54.4916, 0.1, True, 54.5),
                                                       (-24.1836, 0.1, True, -24.1), (0.65377, 0.001, False, 0.653),
                                                       (35.0, 0.1, True, 35.0)])
def test_round_inwards(value, step, up, expected):
    assert _round_inwards(value, step, up) == pytest.approx(expected)


# JUST PAST EACH BOUND

@pytest.mark.parametrize("loop", ["header", "footer"])
def test_gm_ceiling_just_past(rail_model, design, loop):
    ceiling, _ = rail_model.gm_ceiling(design, loop)

    def least_margin(gm):
        return min(rail_model.phase_margin(design, condition, 0.0, loop, gm_scale=gm / rail_model._ota_gm(design, condition, loop))[0]
                   for condition in conditions())

    assert least_margin(ceiling) >= RAIL_LIMITS["pm_min"]
    assert least_margin(ceiling * 1.01) < RAIL_LIMITS["pm_min"]


@pytest.mark.parametrize("loop", ["header", "footer"])
def test_gm_floor_just_past(rail_model, design, loop):
    floor, _ = rail_model.gm_floor(design, loop)
    room = min(abs(end) for end in rail_model.offset_room(design, loop))
    worst = max(abs(rail_model.imbalance(design, condition, loop)) for condition in conditions())

    assert worst / floor == pytest.approx(room)
    assert worst / (floor * 0.99) > room


@pytest.mark.parametrize("loop", ["header", "footer"])
def test_offset_room_just_past(rail_model, design, loop):
    low, high = RAIL_LIMITS["line_window"]
    line = "vddl" if loop == "header" else "vssl"
    sigma = rail_model.offset_sigma(design)[line][0]
    top, bottom = rail_model.ladder_taps(design, design.trim)
    least, greatest = rail_model.offset_room(design, loop)

    def ends(offset):
        centre = design.vdd - top - offset if loop == "header" else bottom + offset
        return centre - 3 * sigma, centre + 3 * sigma

    for offset in (least, greatest):
        assert low - 1e-12 <= min(ends(offset)) and max(ends(offset)) <= high + 1e-12
    over, under = ends(greatest + 1e-4), ends(least - 1e-4)
    if loop == "header":
        assert over[0] < low and under[1] > high
    else:
        assert over[1] > high and under[0] < low


def test_mismatch_room_wider_than_offset_room(rail_model, design):
    for loop in ("header", "footer"):
        offset, mismatch = rail_model.offset_room(design, loop), rail_model.mismatch_room(design, loop)
        assert mismatch[0] < offset[0] and mismatch[1] > offset[1]


def test_swing_bounds_are_pass_gates_at_heaviest_load(rail_model, design):
    (low, _), (high, _) = rail_model.swing_bounds(design)
    gates = [rail_model.nodes(design, condition, module.LOADS[-1])[0] for condition in conditions()]
    assert low == min(nodes["header_gate"] for nodes in gates)
    assert high == max(nodes["footer_gate"] for nodes in gates)
    assert low - 0.001 < rail_model.nodes(design, Condition("ss", -40), module.LOADS[-1])[0]["header_gate"]


def test_unit_ceiling_just_past(rail_model, design):
    ceiling, _ = rail_model.unit_ceiling(design)

    def worst_total(unit):
        totals = []
        for condition in conditions():
            total, parts = rail_model.controller_current(design, condition)
            scale = unit / rail_model.unit_current(design, condition)
            totals.append(parts["ladder"] + scale * (total - parts["ladder"]))
        return max(totals)

    assert worst_total(ceiling) == pytest.approx(RAIL_LIMITS["controller_standby"])
    assert worst_total(ceiling * 1.01) > RAIL_LIMITS["controller_standby"]


# INPUTS THAT FAIL

def test_gm_ceiling_refuses_unreachable_limit(rail_model, design):
    with pytest.raises(ModelError, match="under 80 deg"):
        rail_model.gm_ceiling(design, "header", limit=80)


def test_offset_room_needs_resistor_mismatch(rail_model, design):
    data = copy.copy(rail_model.data)
    data.table = {key: value for key, value in rail_model.data.table.items() if key != "mismatch"}
    with pytest.raises(ModelError, match="no resistor mismatch"):
        Model("sky130", data).offset_room(design, "header")


def test_offset_room_refuses_closed_window(rail_model, design, monkeypatch):
    monkeypatch.setitem(RAIL_LIMITS, "line_window", (0.148, 0.152))
    with pytest.raises(ModelError, match="no room"):
        rail_model.offset_room(design, "footer")


def test_unit_ceiling_refuses_budget_under_ladder(rail_model, design, monkeypatch):
    monkeypatch.setitem(RAIL_LIMITS, "controller_standby", 0.5e-6)
    with pytest.raises(ModelError, match="ladder alone"):
        rail_model.unit_ceiling(design)
