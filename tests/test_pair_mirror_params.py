import contextlib
import io
import re
import subprocess

import pytest

from conftest import checkout_environment
from test_params import check_message, names, snapshot
import pherail
from pherail import cli
from pherail.cell import ParamError
from pherail.kit import KitError

SUFFIXES = (".gds", ".spice", ".pins.json", ".sym")
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt")
SG13G2_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KITS = ("sky130", "sg13g2")

# BASE CALLS
# Options as the CLI takes them. The library call converts them to numbers.
PAIR = {"kit": "sky130", "dev": "nfet_01v8", "w": "4", "l": "0.5"}
PAIR_SG13G2 = {"kit": "sg13g2", "dev": "sg13_lv_nmos", "w": "2", "l": "0.13"}
MIRROR = {"kit": "sky130", "dev": "nfet_01v8", "ratio": "1:8", "l": "0.5"}
MIRROR_SG13G2 = {"kit": "sg13g2", "dev": "sg13_lv_pmos", "ratio": "1:8", "l": "1"}

# REFUSED CALLS
# kind, options, then the parameter, its value and the allowed range as the message should name them
REFUSED = {
    "pair_centroid_odd_fingers": ("pair", {**PAIR, "fingers": "3"}, "fingers", "3", ("even", "2")),
    "pair_sg13g2_centroid_odd_fingers": ("pair", {**PAIR_SG13G2, "style": "centroid", "fingers": "5"},
                                         "fingers", "5", ("even", "2")),
    "pair_centroid_zero_fingers": ("pair", {**PAIR, "fingers": "0"}, "fingers", "0", ("2",)),
    "pair_interdigitated_zero_fingers": ("pair", {**PAIR, "style": "interdigitated", "fingers": "0"},
                                         "fingers", "0", ("1",)),
    "pair_sg13g2_interdigitated_zero_fingers": ("pair", {**PAIR_SG13G2, "style": "interdigitated", "fingers": "0"},
                                                "fingers", "0", ("1",)),
    "pair_unknown_style": ("pair", {**PAIR, "style": "diagonal"}, "style", "diagonal",
                           ("centroid", "interdigitated")),
    "pair_sg13g2_unknown_style": ("pair", {**PAIR_SG13G2, "style": "diagonal"}, "style", "diagonal",
                                  ("centroid", "interdigitated")),
    "pair_negative_dummies": ("pair", {**PAIR, "dummies": "-1"}, "dummies", "-1", ("0",)),
    "pair_sg13g2_negative_dummies": ("pair", {**PAIR_SG13G2, "dummies": "-1"}, "dummies", "-1", ("0",)),
    "pair_w_under_min": ("pair", {**PAIR, "w": "0.415"}, "w", "0.415", ("0.42", "100")),
    "pair_l_under_min": ("pair", {**PAIR, "l": "0.145"}, "l", "0.145", ("0.15", "20")),
    "pair_sg13g2_w_over_max": ("pair", {**PAIR_SG13G2, "w": "10.005"}, "w", "10.005", ("0.3", "10")),
    "pair_sg13g2_l_under_min": ("pair", {**PAIR_SG13G2, "l": "0.125"}, "l", "0.125", ("0.13", "10")),
    "pair_sg13g2_sky130_device": ("pair", {**PAIR_SG13G2, "dev": "nfet_01v8"}, "dev", "nfet_01v8", SG13G2_DEVICES),
    "pair_sky130_sg13g2_device": ("pair", {**PAIR, "dev": "sg13_lv_nmos"}, "dev", "sg13_lv_nmos", DEVICES),
    "pair_unknown_kit": ("pair", {**PAIR, "kit": "nokit"}, "kit", "nokit", KITS),
    "mirror_ratio_zero_output": ("mirror", {**MIRROR, "ratio": "1:0"}, "ratio", "1:0", ("1",)),
    "mirror_ratio_zero_input": ("mirror", {**MIRROR, "ratio": "0:1"}, "ratio", "0:1", ("1",)),
    "mirror_ratio_one_number": ("mirror", {**MIRROR, "ratio": "8"}, "ratio", "8", ("1",)),
    "mirror_ratio_letters": ("mirror", {**MIRROR, "ratio": "a:b"}, "ratio", "a:b", ("1",)),
    "mirror_ratio_three_numbers": ("mirror", {**MIRROR, "ratio": "1:8:2"}, "ratio", "1:8:2", ("1",)),
    "mirror_ratio_negative": ("mirror", {**MIRROR, "ratio": "-1:8"}, "ratio", "-1:8", ("1",)),
    "mirror_ratio_fraction": ("mirror", {**MIRROR, "ratio": "1.5:8"}, "ratio", "1.5:8", ("1",)),
    "mirror_sg13g2_ratio_letters": ("mirror", {**MIRROR_SG13G2, "ratio": "a:b"}, "ratio", "a:b", ("1",)),
    "mirror_ratio_both_odd": ("mirror", {**MIRROR, "ratio": "1:3"}, "ratio", "1:3", ("2:6",)),
    "mirror_ratio_one_to_one": ("mirror", {**MIRROR, "ratio": "1:1"}, "ratio", "1:1", ("2:2",)),
    "mirror_sg13g2_ratio_both_odd": ("mirror", {**MIRROR_SG13G2, "ratio": "1:3"}, "ratio", "1:3", ("2:6",)),
    "mirror_sg13g2_ratio_one_to_one": ("mirror", {**MIRROR_SG13G2, "ratio": "1:1"}, "ratio", "1:1", ("2:2",)),
    "mirror_w_under_min": ("mirror", {**MIRROR, "w": "0.415"}, "w", "0.415", ("0.42", "100")),
    "mirror_l_under_min": ("mirror", {**MIRROR, "l": "0.145"}, "l", "0.145", ("0.15", "20")),
    "mirror_sg13g2_w_under_min": ("mirror", {**MIRROR_SG13G2, "w": "0.295"}, "w", "0.295", ("0.3", "10")),
    "mirror_sg13g2_l_over_max": ("mirror", {**MIRROR_SG13G2, "l": "10.005"}, "l", "10.005", ("0.13", "10")),
    "mirror_sg13g2_sky130_device": ("mirror", {**MIRROR_SG13G2, "dev": "pfet_01v8"}, "dev", "pfet_01v8",
                                    SG13G2_DEVICES),
    "mirror_sky130_sg13g2_device": ("mirror", {**MIRROR, "dev": "sg13_lv_pmos"}, "dev", "sg13_lv_pmos", DEVICES),
    "mirror_unknown_kit": ("mirror", {**MIRROR, "kit": "nokit"}, "kit", "nokit", KITS),
}

# GARBLED NUMBERS
# argparse refuses these before the library sees them: kind, options, flag, value
GARBLED = {
    "pair_dummies": ("pair", {**PAIR, "dummies": "x"}, "dummies", "x"),
    "pair_fingers_fraction": ("pair", {**PAIR, "fingers": "2.5"}, "fingers", "2.5"),
    "mirror_l": ("mirror", {**MIRROR, "l": "x"}, "l", "x"),
}

# ACCEPTED CALLS
# kind, options, the cell name they should give
ACCEPTED = {
    "pair_no_dummies": ("pair", {**PAIR, "dummies": "0"}, "pair_nfet_01v8_f2_w4_l0p5_centroid_d0"),
    "pair_interdigitated_odd_fingers": ("pair", {**PAIR_SG13G2, "style": "interdigitated", "fingers": "3"},
                                        "pair_sg13_lv_nmos_f3_w2_l0p13_interdigitated_d2"),
    "mirror_even_odd": ("mirror", {**MIRROR, "ratio": "1:2"}, "mirror_nfet_01v8_r1to2_w2_l0p5"),
    "mirror_doubled_one_to_one": ("mirror", {**MIRROR_SG13G2, "ratio": "2:2"}, "mirror_sg13_lv_pmos_r2to2_w2_l1"),
    "mirror_doubled_one_to_three": ("mirror", {**MIRROR, "ratio": "2:6"}, "mirror_nfet_01v8_r2to6_w2_l0p5"),
    "mirror_w_min": ("mirror", {**MIRROR_SG13G2, "w": "0.3"}, "mirror_sg13_lv_pmos_r1to8_w0p3_l1"),
}


def run_prim(folder, kind, options, name=None):
    """`pherail prim KIND` run in this process, as the console command runs it; the client's calls below start the
    console command itself."""
    argv = ["prim", kind]
    for key, value in options.items():
        # A value such as -1:8 would pass for an option of its own, so it is joined to its flag.
        argv += [f"--{key}={value}"] if value.startswith("-") else [f"--{key}", value]
    if name:
        argv += ["--name", name]
    argv += ["--out", str(folder)]
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            returncode = cli.main(argv)
        except SystemExit as stop:
            returncode = stop.code
    return subprocess.CompletedProcess(argv, returncode, stdout.getvalue(), stderr.getvalue())


def call(kind, options, name=None):
    values = dict(options)
    kit, dev = values.pop("kit"), values.pop("dev")
    for key in values:
        if key in ("fingers", "dummies"):
            values[key] = int(values[key])
        elif key in ("w", "l"):
            values[key] = float(values[key])
    build = pherail.pair if kind == "pair" else pherail.mirror
    return build(kit, dev, name=name, **values)


def refused_line(result):
    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


def library_message(kind, options, name=None):
    with pytest.raises((ParamError, KitError)) as caught:
        call(kind, options, name)
    message = str(caught.value)
    assert "\n" not in message
    return message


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


@pytest.mark.parametrize("case", REFUSED.values(), ids=REFUSED.keys())
def test_refusal_keeps_earlier_views(tmp_path, case):
    kind, options = case[:2]
    out = tmp_path / "out"
    base = {"pair": PAIR, "mirror": MIRROR}[kind]
    call(kind, base, name="keep").write(out)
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
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("dummies", [1.5, "2"])
def test_library_refuses_dummies_not_whole(dummies):
    with pytest.raises(ParamError) as caught:
        pherail.pair("sky130", "nfet_01v8", 4.0, 0.5, dummies=dummies)
    message = str(caught.value)
    assert "\n" not in message
    check_message(message, "dummies", str(dummies), ("0",))


# ACCEPTED CALLS

@pytest.mark.parametrize("case", ACCEPTED.values(), ids=ACCEPTED.keys())
def test_cli_draws(tmp_path, case):
    kind, options, stem = case
    out = tmp_path / "out"

    result = run_prim(out, kind, options)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert sorted(path.name for path in out.iterdir()) == sorted(stem + suffix for suffix in SUFFIXES)
    assert all((out / (stem + suffix)).stat().st_size > 0 for suffix in SUFFIXES)
    assert f".subckt {stem} " in (out / (stem + ".spice")).read_text()


@pytest.mark.parametrize("case", ACCEPTED.values(), ids=ACCEPTED.keys())
def test_library_draws(case):
    kind, options, stem = case
    assert call(kind, options).name == stem


# The two calls as the client writes them
@pytest.mark.parametrize("command, stem", [
    (["pair", "--kit", "sky130", "--dev", "nfet_01v8", "--w", "4", "--l", "0.5", "--style", "centroid",
      "--dummies", "2"], "pair_nfet_01v8_f2_w4_l0p5_centroid_d2"),
    (["mirror", "--kit", "sg13g2", "--dev", "sg13_lv_pmos", "--ratio", "1:8", "--l", "1"],
     "mirror_sg13_lv_pmos_r1to8_w2_l1"),
], ids=["pair", "mirror"])
def test_client_calls_default_name(tmp_path, command, stem):
    out = tmp_path / "out"
    result = subprocess.run(["pherail", "prim", *command, "--out", str(out)], capture_output=True, text=True,
                            timeout=60, cwd=tmp_path, env=checkout_environment())

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(stem + suffix for suffix in SUFFIXES)
    assert f".subckt {stem} " in (out / (stem + ".spice")).read_text()


@pytest.mark.parametrize("kind, options", [("pair", PAIR), ("mirror", MIRROR_SG13G2)], ids=["pair", "mirror"])
def test_name_option_overrides_default(tmp_path, kind, options):
    out = tmp_path / "out"
    result = run_prim(out, kind, options, name="input_stage")

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted("input_stage" + suffix for suffix in SUFFIXES)
    assert ".subckt input_stage " in (out / "input_stage.spice").read_text()
    assert call(kind, options, name="input_stage").name == "input_stage"


# LATCH-UP REACH
# Bus height grows with row length, so a long row runs out of tap reach. Each limit is found here by calling the
# library, and the refusal one step past it must name that largest count, not the smallest or another one.

def largest_accepted(accepts, least, step):
    """Largest count from `least` up, in steps of `step`, that `accepts` takes, by doubling and then halving."""
    assert accepts(least), f"{least} refused"
    low = high = least
    while accepts(high):
        low, high = high, max(2 * high, high + step)
        assert high < 100000, "no reach limit found"
    while high - low > step:
        middle = low + (high - low) // (2 * step) * step
        if accepts(middle):
            low = middle
        else:
            high = middle
    return low


def accepts(kind, options):
    try:
        call(kind, options)
    except ParamError:
        return False
    return True


# kind, options without the count, least count, step, how to set a count, the rule, the reach in um
REACH = {
    "pair_centroid_sky130": ("pair", {**PAIR, "style": "centroid"}, 2, 2,
                             lambda count: {"fingers": str(count)}, "LU.2", "15"),
    "pair_interdigitated_sg13g2": ("pair", {**PAIR_SG13G2, "w": "10", "style": "interdigitated"}, 1, 1,
                                   lambda count: {"fingers": str(count)}, "LU.a", "20"),
    "mirror_sky130": ("mirror", MIRROR, 4, 1, lambda count: {"ratio": f"2:{count - 2}"}, "LU.2", "15"),
    "mirror_sg13g2": ("mirror", {**MIRROR_SG13G2, "w": "10"}, 4, 1,
                      lambda count: {"ratio": f"2:{count - 2}"}, "LU.a", "20"),
}


@pytest.fixture(scope="module", params=REACH.values(), ids=REACH.keys())
def reach(request):
    kind, options, least, step, count_options, rule, distance = request.param
    with_count = lambda count: {**options, **count_options(count)}
    most = largest_accepted(lambda count: accepts(kind, with_count(count)), least, step)
    return kind, with_count, most, least, step, rule, distance


def bounds(message, unit):
    match = re.search(rf": ([0-9]+) to ([0-9]+){unit},", message)
    assert match, f"no range in: {message}"
    return int(match[1]), int(match[2])


def test_one_past_reach_refused(reach):
    kind, with_count, most, least, step, rule, distance = reach
    options = with_count(most + step)
    message = library_message(kind, options)

    if kind == "pair":
        check_message(message, "fingers", options["fingers"], (str(least), str(most), rule))
        assert bounds(message, "") == (least, most)
    else:
        check_message(message, "ratio", options["ratio"], (str(most + 1), "units", str(most), rule))
        assert bounds(message, " units")[1] == most
    assert names(message, f"{distance} um"), message


def test_far_past_reach_names_same_limit(reach):
    kind, with_count, most, least, step, rule, distance = reach
    message = library_message(kind, with_count(4 * most))

    if kind == "pair":
        assert bounds(message, "") == (least, most)
    else:
        assert bounds(message, " units")[1] == most


def test_just_under_reach_accepted(reach):
    kind, with_count, most, least, step = reach[:5]
    assert accepts(kind, with_count(most - step))
    assert accepts(kind, with_count(most))


def test_cli_draws_at_reach(tmp_path, reach):
    kind, with_count, most, least, step = reach[:5]
    out = tmp_path / "out"

    past = run_prim(out, kind, with_count(most + step), name="edge")
    assert past.returncode == 2 and len(past.stderr.splitlines()) == 1, past.stderr
    assert not out.exists() or not any(out.iterdir())

    at = run_prim(out, kind, with_count(most), name="edge")
    assert at.returncode == 0, at.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted("edge" + suffix for suffix in SUFFIXES)


# A ratio far past reach must be refused like one just past it, not fail while building its row.
def test_huge_ratio_refused(tmp_path):
    ratio = "2:100000000000000000"
    message = library_message("mirror", {**MIRROR, "ratio": ratio})
    check_message(message, "ratio", ratio, ("units",))

    out = tmp_path / "out"
    out.mkdir()
    result = run_prim(out, "mirror", {**MIRROR, "ratio": ratio})
    check_message(refused_line(result), "ratio", ratio, ("units",))
    assert list(out.iterdir()) == []


# DUMMIES AND WIDTH PAST REACH
# Dummies lengthen the row as fingers do, and a wider finger leaves less room for the bus, so a refusal for either
# must name that parameter and its largest accepted value.

def test_dummies_past_reach_named():
    options = {**PAIR, "w": "1", "fingers": "2"}
    most = largest_accepted(lambda count: accepts("pair", {**options, "dummies": str(count)}), 0, 1)
    assert most > 0

    message = library_message("pair", {**options, "dummies": str(most + 1)})
    check_message(message, "dummies", str(most + 1), ("0", str(most)))


@pytest.mark.parametrize("kind, options", [("pair", {**PAIR, "fingers": "2"}), ("mirror", {**MIRROR, "ratio": "1:2"})],
                         ids=["pair", "mirror"])
def test_width_past_reach_named(kind, options):
    grid = 5
    widest = largest_accepted(lambda nm: accepts(kind, {**options, "w": f"{nm / 1000:g}"}), 420, grid)
    assert widest < 100000

    past = f"{(widest + grid) / 1000:g}"
    message = library_message(kind, {**options, "w": past})
    check_message(message, "w", past, ("0.42", f"{widest / 1000:g}"))
