import math
import re
from pathlib import Path
import tomllib

import pytest

from pherail.rail import kitdata
from pherail.rail.kitdata import KitDataError
from pherail.rail.model import KITS, Condition, Model, ModelError, _loop, _nearest_vds, _ripples, aim, attempt_choices, main, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# AIMS AS JUDGED
# least, most, a value that passes with room, then the values just past and just inside each bound
AIMS = {
    "phase_margin": (55, None, 70, [(54.9, False), (55.1, True)]),
    "line_window": (135, 165, 150, [(134.9, False), (165.1, False), (135.1, True), (164.9, True)]),
    "off_over_drive": (None, 0.1, 0.05, [(0.101, False), (0.099, True)]),
    "controller_current": (None, 5, 2.5, [(5.01, False), (4.99, True)]),
    "sleep_leakage": (None, 20, 10, [(20.01, False), (19.99, True)]),
    "pull_and_recovery": (None, 10, 5, [(10.01, False), (9.99, True)]),
    "saturation_headroom": (0, None, 100, [(-0.1, False), (0.1, True)]),
}
AIM_CASES = [(name, least, most, safe, value, met)
             for name, (least, most, safe, values) in AIMS.items() for value, met in values]

# Bound column of judge, in row order
BOUNDS = ["at least 55", "135 to 165", "at least 0", "at most 0.1", "at most 5", "at most 20", "at most 10"]


@pytest.fixture
def model(rail_model):
    return rail_model


@pytest.fixture
def design(rail_model):
    return rail_model.design()


@pytest.fixture(scope="module")
def judged(rail_model):
    return tuple(rail_model.judge(rail_model.design()))


def first(row):
    return row[0]


# JUST PAST AN AIM

@pytest.mark.parametrize("case", AIM_CASES, ids=[f"{case[0]}_{case[4]:g}" for case in AIM_CASES])
def test_aim_just_past_bound(case):
    name, least, most, safe, value, met = case
    rows = [(safe, "safe"), (value, "edge")]

    assert aim(rows, least=least, most=most) == (value, "edge", met)


def test_model_aims_match_judged_bounds():
    choices = KITS["sky130"]
    assert choices["pm_aim"] == 55
    assert [bound * 1e3 for bound in choices["drop_aim"]] == pytest.approx([135, 165])


# WORST IN EITHER ORDER

ORDER_CASES = {
    "least_met": ([(60.0, "a"), (57.0, "b")], 55, None, (57.0, "b", True)),
    "least_failed": ([(54.0, "a"), (50.0, "b")], 55, None, (50.0, "b", False)),
    "most_met": ([(1.0, "a"), (4.0, "b")], None, 5, (4.0, "b", True)),
    "most_failed": ([(5.5, "a"), (7.0, "b")], None, 5, (7.0, "b", False)),
    "window_met": ([(136.0, "low"), (163.0, "high")], 135, 165, (136.0, "low", True)),
    "window_failed": ([(131.0, "low"), (170.0, "high")], 135, 165, (170.0, "high", False)),
}


@pytest.mark.parametrize("case", ORDER_CASES.values(), ids=ORDER_CASES.keys())
def test_aim_either_order(case):
    rows, least, most, expected = case
    assert aim(rows, least=least, most=most) == expected
    assert aim(rows[::-1], least=least, most=most) == expected


def test_worst_either_order():
    rows = [(3.0, "a"), (1.0, "b"), (2.0, "c")]
    assert worst(rows, key=first) == (1.0, "b")
    assert worst(rows[::-1], key=first) == (1.0, "b")


def test_worst_tie_keeps_first():
    rows = [(1.0, "a"), (1.0, "b")]
    assert worst(rows, key=first) == (1.0, "a")
    assert worst(rows[::-1], key=first) == (1.0, "b")


# GARBLED INPUT

GARBLED = {
    "none": ([(60.0, "a"), (None, "b")], 55, None),
    "nan": ([(60.0, "a"), (math.nan, "b")], 55, None),
    "bool": ([(60.0, "a"), (True, "b")], 55, None),
    "string": ([(60.0, "a"), ("54.9", "b")], 55, None),
    "empty": ([], 55, None),
    "no_bound": ([(60.0, "a")], None, None),
}


@pytest.mark.parametrize("case", GARBLED.values(), ids=GARBLED.keys())
def test_aim_refuses_garbled(case):
    rows, least, most = case
    with pytest.raises(ModelError):
        aim(rows, least=least, most=most)


def test_model_refuses_missing_table(tmp_path):
    with pytest.raises(KitDataError):
        Model("sky130", data=kitdata.load("sky130", path=tmp_path / "missing.toml"))


def test_model_refuses_garbled_table():
    with pytest.raises(KitDataError):
        Model("sky130", data=kitdata.load("sky130", path=CASES / "kitdata_garbled.toml"))


def test_model_refuses_unknown_kit():
    with pytest.raises(ModelError) as caught:
        Model("nokit")
    assert "nokit" in str(caught.value)


# LADDER
# Range of the ladder alone at 1.8 V and code 3
LADDER_RANGE = (0.044, 0.894)


def worst_step(table):
    """Largest step error of either tap over the rows of trim_table, in V."""
    return max(abs(error) for row in table for error in row[3:])


def test_ladder_taps(model):
    ladder = model.ladder(1.8, 0.150, 3)
    assert ladder["tap_top"] == pytest.approx(1.65, abs=1e-9)
    assert ladder["tap_bottom"] == pytest.approx(0.15, abs=1e-9)


def test_trim_table_design_code(model, design):
    code, top, bottom, top_error, bottom_error = model.trim_table(design)[design.trim]
    assert code == design.trim == 3
    assert top == pytest.approx(0.150, abs=1e-9)
    assert bottom == pytest.approx(0.150, abs=1e-9)
    assert top_error == pytest.approx(0, abs=1e-12)
    assert bottom_error == pytest.approx(0, abs=1e-12)


# Shorting trim segments also shortens the ladder, so a code is only near 10 mV from the next.
@pytest.mark.parametrize("code", range(8))
def test_ladder_code_step(model, design, code):
    table = model.trim_table(design)
    assert [row[0] for row in table] == list(range(8))

    _, top, bottom, top_error, bottom_error = table[code]

    assert abs(top_error) <= 0.005
    assert abs(bottom_error) <= 0.005
    if code:
        _, lower_top, lower_bottom, _, _ = table[code - 1]
        assert top > lower_top
        assert bottom > lower_bottom


def test_ladder_worst_step_matches_search(model, design):
    assert worst_step(model.trim_table(design)) == pytest.approx(design.ladder["worst_step_error"], abs=1e-9)


STEP_ROWS = [(0, 0.12, 0.12, -0.004, 0.001), (1, 0.13, 0.13, 0.002, 0.003)]


def test_worst_step_either_order():
    swapped = [(code, bottom, top, bottom_error, top_error) for code, top, bottom, top_error, bottom_error in STEP_ROWS]
    for rows in (STEP_ROWS, STEP_ROWS[::-1], swapped, swapped[::-1]):
        assert worst_step(rows) == 0.004


@pytest.mark.parametrize("offset", [0.043, 0.896])
def test_ladder_refuses_past_range(model, offset):
    with pytest.raises(ModelError) as caught:
        model.ladder(1.8, offset, 3)
    message = str(caught.value)
    assert f"offset {offset:g}" in message
    assert "{:.3f} to {:.3f}".format(*LADDER_RANGE) in message


@pytest.mark.parametrize("offset", LADDER_RANGE)
def test_ladder_takes_range_ends(model, offset):
    ladder = model.ladder(1.8, offset, 3)
    assert 1.8 - ladder["tap_top"] == pytest.approx(offset, abs=1e-9)
    assert ladder["tap_bottom"] == pytest.approx(offset, abs=1e-9)


# LOOP GAIN BY HAND
# With C1 at zero the Miller capacitor splits the poles to 1 / (R1 gm2 R2 Cc) and gm2 / CL, so the
# gain between them falls as gm_ota / (w Cc).

HAND = {"gm_ota": 50e-9, "H": 1.0, "R1": 1e12, "C1": 0.0, "Cc": 1e-12, "gm2": 1e-3, "R2": 1e12, "CL": 20e-12}


def hand_loop(s):
    h = HAND
    return _loop(s, h["gm_ota"], h["H"], h["R1"], h["C1"], h["Cc"], h["gm2"], h["R2"], h["CL"])


def test_loop_unity_at_gm_over_cc():
    omega = HAND["gm_ota"] / HAND["Cc"]
    assert HAND["gm2"] / HAND["CL"] >= 100 * omega
    assert abs(hand_loop(1j * omega)) == pytest.approx(1, rel=0.02)


def test_loop_dc_gain():
    expected = HAND["gm_ota"] * HAND["R1"] * HAND["gm2"] * HAND["R2"]
    assert complex(hand_loop(0j)) == pytest.approx(expected, rel=1e-6)


# DEFAULT DESIGN

def test_default_design_meets_every_aim(judged):
    assert len(judged) == len(BOUNDS)
    failed = [row for row in judged if not row[4]]
    assert failed == []


def test_judge_bounds(judged):
    assert [bound for _, _, _, bound, _ in judged] == BOUNDS


def test_sleep_exit_bound_matches_signoff(model, design):
    config = tomllib.loads((ROOT / "signoff" / "rail_sky130.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "sleep_exit_standby"]
    assert len(rows) == 1 and rows[0]["unit"] == "us"

    assert model.sleep_exit_bound(design) * 1e6 == pytest.approx(rows[0]["max"], rel=1e-9)


# main() is given an empty list, because with None it would parse pytest's own arguments.
def test_committed_report_is_current(capsys, design_once):
    assert main([]) == 0
    printed = capsys.readouterr()

    assert printed.err == ""
    assert printed.out == (ROOT / "doc" / "rail_model_sky130.md").read_text()


# OFF-CURRENT LOOKUP
# The table holds off current at a few drain voltages; the model takes the next one up.

@pytest.mark.parametrize("vds, level", [(0.1, 0.15), (0.15, 0.15), (0.151, 1.65), (0.9, 1.65), (1.7, 1.8), (1.8, 1.8)])
def test_off_current_level_errs_high(vds, level):
    assert _nearest_vds(vds) == level


def test_off_current_level_ignores_order_of_levels():
    assert _nearest_vds(0.9, (1.8, 0.15, 1.65)) == _nearest_vds(0.9, (0.15, 1.65, 1.8)) == 1.65


def test_off_current_past_table_fails():
    with pytest.raises(ModelError):
        _nearest_vds(1.81)


def test_leakage_budget_covers_gate_and_bias_nodes(model, design):
    nodes = [row[0] for row in model.leakage_budget(design)]
    assert nodes == ["header gate", "footer gate", "reference diode", "PMOS bias diode", "cascode gate",
                     "bleeder gate, above VSSL"]


# SLEEP LEAKAGE

def test_sleep_leakage_under_aim(model, design):
    hot = model.sleep_leakage(design)
    room = model.sleep_leakage(design, Condition("tt", 27))
    assert hot and all(amps > 0 for _, amps in hot)

    assert sum(amps for _, amps in hot) < 20e-9
    assert sum(amps for _, amps in hot) > sum(amps for _, amps in room)


# RECOVERY BY HAND
# The pull couples Cc / (CL + Cc) of the gate swing onto VDDL, and the line then charges CL and Cc
# through the header.

def test_recovery_by_hand(model, design):
    condition = Condition("tt", 27)
    header = design.sizes["header"]
    width = header["w"] * header["m"]
    ohms = model.data.ron_w(header["device"], "tt", 27, header["w"]) / width
    current = 0.150 / (model.data.ron_w(header["device"], "tt", 27, header["w"], vds=0.15) / width)
    swing = model.nodes(design, condition)[0]["header_gate"]
    line, miller = model.choices["line_cap"], model.choices["miller"]["c"]
    start = design.offset + swing * miller / (line + miller)
    band = 0.02 * design.vdd

    rc, cdv = model.recovery(design, condition)["vddl"]

    assert rc == pytest.approx(ohms * (line + miller) * math.log(start / band), rel=0.01)
    assert cdv == pytest.approx((line + miller) * (start - band) / current, rel=0.01)


# PULL DRIVE
# Above 10 um the kit table's on-resistance per um is flat, so the footer pull scales with width exactly.

def test_pull_drive_by_hand(model, design, monkeypatch):
    device, length, chosen = model.choices["pulls"]["footer_active"]
    time = model.pull_time(design)["vssl"]
    aim_time = model.choices["pull_aim"]

    needed, width = model.pull_drive(design)["vssl"]

    assert width == chosen
    assert needed == pytest.approx(chosen * time / aim_time, rel=1e-9)
    monkeypatch.setitem(model.choices["pulls"], "footer_active", (device, length, needed))
    assert model.pull_time(design)["vssl"] == pytest.approx(aim_time, rel=1e-6)


# SUPPLY REJECTION
# psrr_1mhz of `signoff run signoff/rail_sky130.toml` on the schematic of 4267743, 2026-12-21

BENCH_REJECTION = {("ff", 85): 3.71669, ("tt", 27): 21.3373}
JW = 2j * math.pi * 1e6


@pytest.fixture(scope="module")
def rejection_parts(rail_model):
    design = rail_model.design()
    return {point: rail_model.rejection_parts(design, Condition(*point)) for point in BENCH_REJECTION}


def test_rejection_within_2_db_of_bench(rejection_parts):
    for point, bench in BENCH_REJECTION.items():
        assert Model.rejection_db(rejection_parts[point]) == pytest.approx(bench, abs=2)


# Each path alone must miss the bench by more than 2 dB somewhere, or the test above could not see it go.
@pytest.mark.parametrize("kept", ["pass", "domain"])
def test_rejection_misses_bench_with_a_path_left_out(rejection_parts, kept):
    errors = [abs(Model.rejection_db(parts, (kept,)) - BENCH_REJECTION[point]) for point, parts in rejection_parts.items()]
    assert max(errors) > 2


def test_rejection_refuses_unknown_path(rejection_parts):
    with pytest.raises(ModelError, match="ladder"):
        Model.rejection_db(rejection_parts["ff", 85], ("pass", "ladder"))


# With nothing on the gate but the Miller capacitor, the gate rides on the line, and the line
# divides (gm + gds + ggb) by (gm + gds + gs + gbl + jw CL).
def test_line_ripple_by_hand_with_gate_on_line():
    gm, gds, gs, ggb, gbl, line = 47e-6, 7e-6, 59e-6, 58e-6, 0.1e-6, 20e-12
    gate, ripple = _ripples(JW, 2e-12, 0, 0, 0, 0, 0, 0.917, line, gm, gds, gs, ggb, gbl)

    assert complex(ripple) == pytest.approx((gm + gds + ggb) / (gm + gds + gs + gbl + JW * line), rel=1e-9)
    assert complex(gate) == pytest.approx(complex(ripple), rel=1e-9)


# A gate held at VDD takes Q1's gm out, and the Miller capacitor then feeds the line from VDD.
def test_line_ripple_by_hand_with_gate_on_supply():
    gm, gds, gs, ggb, gbl, line, miller = 47e-6, 7e-6, 59e-6, 58e-6, 0.1e-6, 20e-12, 2e-12
    gate, ripple = _ripples(JW, miller, 0, 1e-3, 0, 0, 0, 0.917, line, gm, gds, gs, ggb, gbl)

    expected = (gds + ggb + JW * miller) / (gds + gs + gbl + JW * (line + miller))
    assert complex(ripple) == pytest.approx(expected, rel=1e-6)
    assert complex(gate) == pytest.approx(1, rel=1e-6)


# Where the loop still has gain, it copies the ladder tap's share of the ripple onto the line
# rather than rejecting it: at 1 Hz the line follows the tap.
def test_loop_gain_copies_the_tap_at_low_frequency():
    tap = 0.917
    gate, ripple = _ripples(2j * math.pi, 2e-12, 0.1e-12, 0, 0, 1e-12, 0.3e-6, tap, 20e-12, 47e-6, 7e-6, 59e-6, 58e-6,
                            0.1e-6)
    assert complex(ripple) == pytest.approx(tap, abs=1e-3)


def test_line_cap_for_gives_the_aim(rail_model, rejection_parts):
    parts = rejection_parts["ff", 85]
    for held in (False, True):
        line = rail_model.line_cap_for(parts, 20, held)
        gate = 1e-6 if held else None
        assert Model.rejection_db(parts, line_cap=line, gate_supply_cap=gate) == pytest.approx(20, abs=1e-6)
        assert Model.rejection_db(parts, line_cap=0.99 * line, gate_supply_cap=gate) < 20
    assert rail_model.line_cap_for(parts, 20, True) < rail_model.line_cap_for(parts, 20, False)


def test_line_cap_for_refuses_an_aim_out_of_reach(rail_model, rejection_parts):
    with pytest.raises(ModelError):
        rail_model.line_cap_for(rejection_parts["ff", 85], 200)


# The domain's leakage path against the psrr bench's own reading of the domain's VDDL source at
# ff and 85 C (domain_ripple_ua_per_v 43.336, `signoff sim ... psrr --schematic`, 2026-12-21).
def test_domain_path_against_bench(rejection_parts):
    assert abs(Model.domain_ripple_current(rejection_parts["ff", 85])) * 1e6 == pytest.approx(43.336, rel=0.1)


def test_domain_choice_matches_bench_load():
    text = (ROOT / "benches" / "sky130" / "domain.sp").read_text()
    body = text.split(".subckt domain vdd")[1].split(".ends")[0]
    count = len(re.findall(r"^x\S+ .* domain_inv_high$", body, re.MULTILINE))
    high = text.split(".subckt domain_inv_high")[1].split(".ends")[0]
    pmos = re.search(r"^xp \S+ \S+ vddl vdd sky130_fd_pr__(\S+) w=(\S+) l=(\S+)$", high, re.MULTILINE)

    assert pmos is not None
    assert KITS["sky130"]["domain"] == {"device": pmos[1], "w": float(pmos[2]), "l": float(pmos[3]), "count": count}
    assert count == 75


# ATTEMPTS OF THE RAIL STUDY

def test_attempt_changes_a_copy():
    choices = attempt_choices("sky130", "combined")
    assert choices["line_decap"]["tiles"] == 14 and choices["gate_supply_mims"] == 4
    assert KITS["sky130"]["line_decap"]["tiles"] == 0 and KITS["sky130"]["gate_supply_mims"] == 0
    assert choices["pulls"]["header_active"][2] == 36.0 and KITS["sky130"]["pulls"]["header_active"][2] == 8.0


def test_unknown_attempt_refused():
    with pytest.raises(ModelError, match="gate_mim"):
        attempt_choices("sky130", "nothing")


def test_line_capacitance_of_tiles(rail_model):
    choices = attempt_choices("sky130", "line_decap")
    model = Model("sky130", rail_model.data, choices)
    mim = rail_model.data.mim("tt")
    side = choices["line_decap"]["mim_side"]
    tile = (mim.c_area * side * side + mim.c_perimeter * 4 * side) * 1e-15 + 7.91e-15 * 32 * 25
    assert model.line_capacitance("vddl") == pytest.approx(20e-12 + 22 * tile, rel=1e-9)
    assert model.line_capacitance("vssl") == 20e-12
    assert rail_model.line_capacitance("vddl") == 20e-12
