import re
import subprocess

import pytest

from conftest import checkout_environment, designing_once
from test_pair_mirror_params import refused_line, run_prim
from test_params import check_message, snapshot
from test_views import subckt_ports
import pherail
from pherail import cli
from pherail.cell import ParamError
from pherail.kit import KitError

SUFFIXES = (".gds", ".spice", ".pins.json", ".sym")
KITS = ("sky130", "sg13g2")
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt")
SG13G2_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("res_xhigh_po_0p35", "res_xhigh_po_0p69", "res_xhigh_po_1p41", "res_xhigh_po_2p85", "res_xhigh_po_5p73")

# BASE CALLS
# Options as the CLI takes them. The library call converts them to numbers.
LADDER = {"kit": "sky130", "dev": "res_xhigh_po_1p41", "segments": "4", "l": "10"}
LADDER_SG13G2 = {"kit": "sg13g2", "dev": "rhigh", "segments": "4", "l": "10"}
RESISTOR = {"kit": "sky130", "dev": "res_xhigh_po_0p69", "l": "12"}
RESISTOR_SG13G2 = {"kit": "sg13g2", "dev": "rhigh", "l": "12"}
MIM = {"kit": "sky130", "w": "5", "l": "5"}
MIM_SG13G2 = {"kit": "sg13g2", "w": "5", "l": "5"}
DECAP = {"kit": "sky130", "dev": "nfet_01v8", "fingers": "4", "w": "1", "l": "1"}
DECAP_SG13G2 = {"kit": "sg13g2", "dev": "sg13_lv_pmos", "fingers": "2", "w": "1", "l": "0.5"}
BASES = {"ladder": LADDER, "resistor": RESISTOR, "mim": MIM, "decap": DECAP}


def without(options, key):
    return {name: value for name, value in options.items() if name != key}


# REFUSED CALLS
# kind, options, then the parameter, its value and the allowed range as the message should name them. Where the
# fault is an option given or left out, the value slot holds the option it clashes with.
REFUSED = {
    "ladder_sky130_sg13g2_resistor": ("ladder", {**LADDER, "dev": "rhigh"}, "dev", "rhigh", RESISTORS),
    "ladder_sg13g2_sky130_resistor": ("ladder", {**LADDER_SG13G2, "dev": "res_xhigh_po_1p41"},
                                      "dev", "res_xhigh_po_1p41", ("rhigh",)),
    "resistor_sky130_sg13g2_resistor": ("resistor", {**RESISTOR, "dev": "rhigh"}, "dev", "rhigh", RESISTORS),
    "resistor_sg13g2_sky130_resistor": ("resistor", {**RESISTOR_SG13G2, "dev": "res_xhigh_po_1p41"},
                                        "dev", "res_xhigh_po_1p41", ("rhigh",)),
    "ladder_mos_device": ("ladder", {**LADDER, "dev": "nfet_01v8"}, "dev", "nfet_01v8", RESISTORS),
    "ladder_one_segment": ("ladder", {**LADDER, "segments": "1"}, "segments", "1", ("2",)),
    "ladder_sg13g2_one_segment": ("ladder", {**LADDER_SG13G2, "segments": "1"}, "segments", "1", ("2",)),
    "ladder_zero_segments": ("ladder", {**LADDER, "segments": "0"}, "segments", "0", ("2",)),
    "ladder_list_of_one": ("ladder", {**without(LADDER, "l"), "segments": "20.5"}, "segments", "20.5", ("2",)),
    "ladder_list_zero_length": ("ladder", {**without(LADDER, "l"), "segments": "20,0"}, "segment", "0", ("0",)),
    "ladder_list_negative_length": ("ladder", {**without(LADDER, "l"), "segments": "20,-5"}, "segment", "-5", ("0",)),
    "ladder_list_negative_first": ("ladder", {**without(LADDER, "l"), "segments": "-5,20"}, "segment", "-5", ("0",)),
    "ladder_l_with_list": ("ladder", {**LADDER, "segments": "20,10"}, "l", "segments", ()),
    "ladder_no_l_with_count": ("ladder", without(LADDER, "l"), "l", "segments", ()),
    "ladder_l_off_grid": ("ladder", {**LADDER, "l": "20.002"}, "l", "20.002", ("0.005",)),
    "ladder_list_off_grid": ("ladder", {**without(LADDER, "l"), "segments": "20.002,10"},
                             "segment", "20.002", ("0.005",)),
    "ladder_l_under_min": ("ladder", {**LADDER, "l": "0.495"}, "l", "0.495", ("0.5", "10000")),
    "ladder_fixed_width": ("ladder", {**LADDER, "w": "1"}, "w", "1", ("1.41",)),
    "ladder_sg13g2_w_under_min": ("ladder", {**LADDER_SG13G2, "w": "0.495"}, "w", "0.495", ("0.5", "10")),
    "ladder_sg13g2_w_over_max": ("ladder", {**LADDER_SG13G2, "w": "10.005"}, "w", "10.005", ("0.5", "10")),
    "ladder_sg13g2_w_off_grid": ("ladder", {**LADDER_SG13G2, "w": "0.502"}, "w", "0.502", ("0.005",)),
    "ladder_body_under_min": ("ladder", {**LADDER, "body": "0.4"}, "body", "0.4", ("0.5",)),
    "ladder_unknown_kit": ("ladder", {**LADDER, "kit": "nokit"}, "kit", "nokit", KITS),
    "resistor_fixed_width": ("resistor", {**RESISTOR, "w": "0.5"}, "w", "0.5", ("0.69",)),
    "resistor_l_off_grid": ("resistor", {**RESISTOR_SG13G2, "l": "12.001"}, "l", "12.001", ("0.005",)),
    "resistor_unknown_kit": ("resistor", {**RESISTOR, "kit": "nokit"}, "kit", "nokit", KITS),
    "mim_w_under_min": ("mim", {**MIM, "w": "0.995"}, "w", "0.995", ("1", "100")),
    "mim_l_under_min": ("mim", {**MIM, "l": "0.995"}, "l", "0.995", ("1", "100")),
    "mim_w_over_max": ("mim", {**MIM, "w": "100.005"}, "w", "100.005", ("1", "100")),
    "mim_sg13g2_w_under_min": ("mim", {**MIM_SG13G2, "w": "1.135"}, "w", "1.135", ("1.14", "75")),
    "mim_sg13g2_l_under_min": ("mim", {**MIM_SG13G2, "l": "1.135"}, "l", "1.135", ("1.14", "75")),
    "mim_sg13g2_under_area": ("mim", {**MIM_SG13G2, "w": "1.14", "l": "1.14"}, "w", "1.14", ("l", "1.3", "MIM.f")),
    "mim_w_off_grid": ("mim", {**MIM, "w": "5.003"}, "w", "5.003", ("0.005",)),
    "mim_unknown_kit": ("mim", {**MIM, "kit": "nokit"}, "kit", "nokit", KITS),
    "decap_resistor_device": ("decap", {**DECAP, "dev": "res_xhigh_po_1p41"}, "dev", "res_xhigh_po_1p41",
                              ("MOS", *DEVICES)),
    "decap_sg13g2_device": ("decap", {**DECAP, "dev": "sg13_lv_nmos"}, "dev", "sg13_lv_nmos", ("MOS", *DEVICES)),
    "decap_sg13g2_resistor_device": ("decap", {**DECAP_SG13G2, "dev": "rhigh"}, "dev", "rhigh",
                                     ("MOS", *SG13G2_DEVICES)),
    "decap_sg13g2_sky130_device": ("decap", {**DECAP_SG13G2, "dev": "nfet_01v8"}, "dev", "nfet_01v8",
                                   ("MOS", *SG13G2_DEVICES)),
    "decap_zero_fingers": ("decap", {**DECAP, "fingers": "0"}, "fingers", "0", ("1",)),
    "decap_l_off_grid": ("decap", {**DECAP, "l": "1.002"}, "l", "1.002", ("0.005",)),
    "decap_unknown_kit": ("decap", {**DECAP, "kit": "nokit"}, "kit", "nokit", KITS),

    # One past each count bound (README, Bounds)
    "decap_fingers_past_bound": ("decap", {**DECAP, "fingers": "257"}, "fingers", "257", ("256",)),
    "decap_sg13g2_fingers_past_bound": ("decap", {**DECAP_SG13G2, "fingers": "257"}, "fingers", "257", ("256",)),
    "ladder_segments_past_bound": ("ladder", {**LADDER, "segments": "129", "l": "0.5"}, "segments", "129",
                                   ("128",)),
    "ladder_list_past_bound": ("ladder", {**without(LADDER, "l"), "segments": ",".join(["0.5"] * 129)},
                               "segments", "129", ("128",)),
    "ladder_bodies_past_bound": ("ladder", {**without(LADDER, "l"), "segments": "128,128.5", "body": "0.5"},
                                 "bodies", "513", ("512",)),
    "resistor_bodies_past_bound": ("resistor", {**RESISTOR, "dev": "res_xhigh_po_0p35", "l": "256.5", "body": "0.5"},
                                   "bodies", "513", ("512",)),
    "resistor_sg13g2_bodies_past_bound": ("resistor", {**RESISTOR_SG13G2, "l": "256.5", "body": "0.5"},
                                          "bodies", "513", ("512",)),
}

# GARBLED NUMBERS
# argparse, or the CLI's own reading of --segments, refuses these before the library sees them: kind, options, flag,
# value
GARBLED = {
    "ladder_l": ("ladder", {**LADDER, "l": "x"}, "l", "x"),
    "ladder_body": ("ladder", {**LADDER, "body": "5um"}, "body", "5um"),
    "ladder_segments_letters": ("ladder", {**LADDER, "segments": "x"}, "segments", "x"),
    "ladder_segments_garbled_list": ("ladder", {**without(LADDER, "l"), "segments": "20,x"}, "segments", "20,x"),
    "ladder_segments_trailing_comma": ("ladder", {**without(LADDER, "l"), "segments": "20,"}, "segments", "20,"),
    "resistor_w": ("resistor", {**RESISTOR_SG13G2, "w": "abc"}, "w", "abc"),
    "mim_l": ("mim", {**MIM, "l": "1..5"}, "l", "1..5"),
    "decap_fingers_fraction": ("decap", {**DECAP, "fingers": "2.5"}, "fingers", "2.5"),
}

# ACCEPTED CALLS
# kind, options, the cell name they should give
ACCEPTED = {
    "ladder_count": ("ladder", {**LADDER, "segments": "8", "l": "20"}, "ladder_res_xhigh_po_1p41_s8_l20"),
    "ladder_equal_list": ("ladder", {**without(LADDER, "l"), "segments": "20,20,20"},
                          "ladder_res_xhigh_po_1p41_s3_l20"),
    "ladder_fixed_width_repeated": ("ladder", {**LADDER, "w": "1.41"}, "ladder_res_xhigh_po_1p41_s4_l10"),
    "ladder_sg13g2_default_width": ("ladder", {**LADDER_SG13G2, "segments": "8"}, "ladder_rhigh_s8_w0p5_l10"),
    "ladder_sg13g2_width": ("ladder", {**LADDER_SG13G2, "w": "2"}, "ladder_rhigh_s4_w2_l10"),
    "resistor": ("resistor", RESISTOR, "resistor_res_xhigh_po_0p69_l12"),
    "resistor_folded": ("resistor", {**RESISTOR, "dev": "res_xhigh_po_0p35", "l": "120"},
                        "resistor_res_xhigh_po_0p35_l120"),
    "resistor_sg13g2_default_width": ("resistor", RESISTOR_SG13G2, "resistor_rhigh_w0p5_l12"),
    "resistor_sg13g2_width": ("resistor", {**RESISTOR_SG13G2, "w": "1"}, "resistor_rhigh_w1_l12"),
    "mim": ("mim", {**MIM, "w": "31.5", "l": "31.5"}, "mim_cap_mim_m3_1_w31p5_l31p5"),
    "mim_least": ("mim", {**MIM, "w": "1", "l": "1"}, "mim_cap_mim_m3_1_w1_l1"),
    "mim_sg13g2": ("mim", {**MIM_SG13G2, "w": "36.5", "l": "36.5"}, "mim_cap_cmim_w36p5_l36p5"),
    "mim_sg13g2_least_area": ("mim", {**MIM_SG13G2, "w": "1.14", "l": "1.145"}, "mim_cap_cmim_w1p14_l1p145"),
    "decap": ("decap", DECAP, "decap_nfet_01v8_f4_w1_l1"),
    "decap_sg13g2": ("decap", DECAP_SG13G2, "decap_sg13_lv_pmos_f2_w1_l0p5"),

    # At each count bound (README, Bounds)
    "decap_fingers_at_bound": ("decap", {**DECAP, "fingers": "256", "w": "0.42", "l": "0.15"},
                               "decap_nfet_01v8_f256_w0p42_l0p15"),
    "ladder_segments_at_bound": ("ladder", {**LADDER, "segments": "128", "l": "0.5"},
                                 "ladder_res_xhigh_po_1p41_s128_l0p5"),
    "ladder_bodies_at_bound": ("ladder", {**without(LADDER, "l"), "segments": "128,128", "body": "0.5"},
                               "ladder_res_xhigh_po_1p41_s2_l128"),
    "resistor_bodies_at_bound": ("resistor", {**RESISTOR, "dev": "res_xhigh_po_0p35", "l": "256", "body": "0.5"},
                                 "resistor_res_xhigh_po_0p35_l256"),
}


def segments(text):
    if "," not in text and re.fullmatch(r"[+-]?\d+", text):
        return int(text)
    return [float(value) for value in text.split(",")]


def call(kind, options, name=None):
    values = dict(options)
    kit = values.pop("kit")
    for key in values:
        if key == "fingers":
            values[key] = int(values[key])
        elif key in ("w", "l", "body"):
            values[key] = float(values[key])
        elif key == "segments":
            values[key] = segments(values[key])
    build = {"ladder": pherail.ladder, "resistor": pherail.resistor, "mim": pherail.mim, "decap": pherail.decap}
    return build[kind](kit, name=name, **values)


def library_message(kind, options):
    with pytest.raises((ParamError, KitError)) as caught:
        call(kind, options)
    message = str(caught.value)
    assert message.strip() and "\n" not in message, repr(message)
    return message


def drawn_views(folder, stem):
    assert sorted(path.name for path in folder.iterdir()) == sorted(stem + suffix for suffix in SUFFIXES)
    assert all((folder / (stem + suffix)).stat().st_size > 0 for suffix in SUFFIXES)
    assert f".subckt {stem} " in (folder / (stem + ".spice")).read_text()


# REFUSED CALLS

@pytest.mark.parametrize("case", REFUSED.values(), ids=REFUSED.keys())
def test_cli_refuses(tmp_path, case):
    kind, options, parameter, value, allowed = case
    out = tmp_path / "out"
    out.mkdir()

    result = run_prim(out, kind, options)

    check_message(refused_line(result), parameter, value, allowed)
    assert result.stdout == ""
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("case", REFUSED.values(), ids=REFUSED.keys())
def test_library_refuses(case):
    kind, options, parameter, value, allowed = case
    check_message(library_message(kind, options), parameter, value, allowed)


@pytest.mark.parametrize("key", ["decap_resistor_device", "decap_sg13g2_device", "decap_sg13g2_resistor_device",
                                 "decap_sg13g2_sky130_device"])
def test_decap_names_mos_devices(key):
    kind, options = REFUSED[key][:2]
    assert "is not a MOS device of kit" in library_message(kind, options)


@pytest.mark.parametrize("key", ["ladder_one_segment", "ladder_list_zero_length", "ladder_fixed_width",
                                 "resistor_unknown_kit", "mim_sg13g2_under_area", "decap_sg13g2_device"])
def test_refusal_keeps_earlier_views(tmp_path, key):
    kind, options = REFUSED[key][:2]
    out = tmp_path / "out"
    call(kind, BASES[kind], name="keep").write(out)
    before = snapshot(out)
    assert sorted(before) == sorted("keep" + suffix for suffix in SUFFIXES)

    result = run_prim(out, kind, options, name="keep")

    refused_line(result)
    assert snapshot(out) == before


@pytest.mark.parametrize("case", GARBLED.values(), ids=GARBLED.keys())
def test_cli_refuses_garbled_number(tmp_path, case):
    kind, options, flag, value = case
    out = tmp_path / "out"
    out.mkdir()

    result = run_prim(out, kind, options)

    check_message(refused_line(result), flag, value, ())
    assert result.stdout == ""
    assert list(out.iterdir()) == []


def test_cli_refuses_missing_segments(tmp_path):
    out = tmp_path / "out"
    out.mkdir()

    result = run_prim(out, "ladder", without(LADDER, "segments"))

    check_message(refused_line(result), "segments", "missing", ())
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("segments", [True, 2.0, "8", None], ids=["bool", "float", "text", "none"])
def test_library_refuses_segments_of_wrong_type(segments):
    with pytest.raises(ParamError) as caught:
        pherail.ladder("sky130", "res_xhigh_po_1p41", segments, l=10.0)
    message = str(caught.value)
    assert "\n" not in message
    check_message(message, "segments", str(segments), ("2",))


# ACCEPTED CALLS

@pytest.mark.parametrize("case", ACCEPTED.values(), ids=ACCEPTED.keys())
def test_cli_draws(tmp_path, case):
    kind, options, stem = case
    out = tmp_path / "out"

    result = run_prim(out, kind, options)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    drawn_views(out, stem)


@pytest.mark.parametrize("case", ACCEPTED.values(), ids=ACCEPTED.keys())
def test_library_draws(case):
    kind, options, stem = case
    assert call(kind, options).name == stem


# DIGEST NAMES
# A list of unequal lengths is named by a digest of its lengths, so the name is checked for its shape and for
# telling one list from another.

UNEQUAL = {
    "sky130": ({**without(LADDER, "l"), "segments": "44.305,22.135,11.05"},
               r"ladder_res_xhigh_po_1p41_s3_d[0-9a-f]{6}"),
    "sg13g2": ({**without(LADDER_SG13G2, "l"), "segments": "12,6", "w": "1"}, r"ladder_rhigh_s2_w1_d[0-9a-f]{6}"),
}


@pytest.mark.parametrize("options, pattern", UNEQUAL.values(), ids=UNEQUAL.keys())
def test_unequal_list_named_by_digest(tmp_path, options, pattern):
    stem = call("ladder", options).name
    assert re.fullmatch(pattern, stem), stem

    out = tmp_path / "out"
    result = run_prim(out, "ladder", options)
    assert result.returncode == 0, result.stderr
    drawn_views(out, stem)


@pytest.mark.parametrize("options", [option for option, _ in UNEQUAL.values()], ids=UNEQUAL.keys())
def test_digest_follows_lengths(options):
    lengths = options["segments"].split(",")
    swapped = {**options, "segments": ",".join(reversed(lengths))}
    nudged = {**options, "segments": ",".join([lengths[0], f"{float(lengths[1]) + 0.005:g}", *lengths[2:]])}

    names = {call("ladder", each).name for each in (options, swapped, nudged)}

    assert len(names) == 3
    assert call("ladder", options).name == call("ladder", dict(options)).name


# The ladder as the client writes it, through the console command
@pytest.mark.parametrize("command, stem", [
    (["ladder", "--kit", "sky130", "--dev", "res_xhigh_po_1p41", "--segments", "8", "--l", "20"],
     "ladder_res_xhigh_po_1p41_s8_l20"),
    (["mim", "--kit", "sg13g2", "--w", "36.5", "--l", "36.5"], "mim_cap_cmim_w36p5_l36p5"),
], ids=["ladder", "mim"])
def test_client_calls_default_name(tmp_path, command, stem):
    out = tmp_path / "out"
    result = subprocess.run(["pherail", "prim", *command, "--out", str(out)], capture_output=True, text=True,
                            timeout=60, cwd=tmp_path, env=checkout_environment())

    assert result.returncode == 0, result.stderr
    drawn_views(out, stem)


NAMED = {
    "ladder": ("ladder", LADDER_SG13G2),
    "ladder_list": ("ladder", {**without(LADDER, "l"), "segments": "20,10"}),
    "resistor": ("resistor", RESISTOR),
    "mim": ("mim", MIM_SG13G2),
    "decap": ("decap", DECAP),
}


@pytest.mark.parametrize("kind, options", NAMED.values(), ids=NAMED.keys())
def test_name_option_overrides_default(tmp_path, kind, options):
    out = tmp_path / "out"
    result = run_prim(out, kind, options, name="bias_string")

    assert result.returncode == 0, result.stderr
    drawn_views(out, "bias_string")
    assert call(kind, options, name="bias_string").name == "bias_string"


# RAIL PARTS
# Designing the rail is the slow step, so this is the one call with --parts, on the shared hand model.

def test_rail_parts_written(tmp_path, rail_model, capsys):
    out = tmp_path / "out"
    capsys.readouterr()
    with designing_once(rail_model):
        code = cli.main(["rail", "--kit", "sky130", "--parts", "--out", str(out)])
    printed = capsys.readouterr()

    assert code == 0, printed.err
    assert printed.err == ""
    parts = ("rail_ladder", "rail_reference", "rail_header_miller", "rail_footer_miller")
    for part in parts:
        for suffix in SUFFIXES:
            assert (out / (part + suffix)).stat().st_size > 0, part + suffix
    assert (out / "rail_pair.spice").is_file()
    assert sorted(printed.out.split()) == sorted(str(path) for path in out.iterdir())

    ports = {part: subckt_ports((out / f"{part}.spice").read_text()) for part in parts}
    assert ports["rail_ladder"][0] == "TOP" and ports["rail_ladder"][-2:] == ["BOT", "B"]
    assert ports["rail_ladder"][1:-2] == [f"T{k}" for k in range(1, len(ports["rail_ladder"]) - 2)]
    assert ports["rail_reference"] == ["TOP", "BOT", "B"]
    assert ports["rail_header_miller"] == ports["rail_footer_miller"] == ["TOP", "BOT"]
