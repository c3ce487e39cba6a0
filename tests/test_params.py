import errno
import os
from pathlib import Path
import re
import subprocess

import pytest

from conftest import checkout_environment
import pherail
from pherail.cell import ParamError, WriteError
from pherail.kit import KitError

SUFFIXES = (".gds", ".spice", ".pins.json", ".sym")
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt")
SG13G2_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# JUST PAST A LIMIT
# kit, dev, fingers, w, l, then the parameter, its value and the allowed range as the message should name them
PAST_LIMIT = {
    "w_under_min": ("sky130", "nfet_01v8", "1", "0.415", "0.15", "w", "0.415", ("0.42", "100")),
    "l_under_min_lvt": ("sky130", "pfet_01v8_lvt", "1", "1", "0.345", "l", "0.345", ("0.35", "20")),
    "l_under_min_hvt": ("sky130", "pfet_01v8_hvt", "1", "1", "0.145", "l", "0.145", ("0.15", "20")),
    "fingers_zero": ("sky130", "nfet_01v8", "0", "1", "0.15", "fingers", "0", ("1",)),
    "w_over_max": ("sky130", "nfet_01v8", "1", "100.005", "0.15", "w", "100.005", ("0.42", "100")),
    "unknown_device": ("sky130", "nokit_fet", "1", "1", "0.15", "dev", "nokit_fet", DEVICES),
    "unknown_kit": ("nokit", "nfet_01v8", "1", "1", "0.15", "kit", "nokit", ("sky130",)),
    "fingers_past_reach": ("sky130", "nfet_01v8", "300", "1", "0.15", "fingers", "300", ("1", "240")),
    "sg13g2_sky130_device": ("sg13g2", "nfet_01v8", "1", "1", "0.13", "dev", "nfet_01v8", SG13G2_DEVICES),
    "sg13g2_w_under_min": ("sg13g2", "sg13_lv_nmos", "1", "0.29", "0.13", "w", "0.29", ("0.3", "10")),
    "sg13g2_w_over_max": ("sg13g2", "sg13_lv_pmos", "1", "10.005", "0.13", "w", "10.005", ("0.3", "10")),
    "sg13g2_l_under_min": ("sg13g2", "sg13_lv_pmos", "1", "1", "0.125", "l", "0.125", ("0.13", "10")),
    "sg13g2_l_under_min_hv_nmos": ("sg13g2", "sg13_hv_nmos", "1", "1", "0.445", "l", "0.445", ("0.45", "10")),
    "sg13g2_l_under_min_hv_pmos": ("sg13g2", "sg13_hv_pmos", "1", "1", "0.395", "l", "0.395", ("0.4", "10")),
    "sg13g2_w_off_grid": ("sg13g2", "sg13_lv_nmos", "1", "0.3025", "0.13", "w", "0.3025", ("0.005",)),
    "sg13g2_fingers_past_reach": ("sg13g2", "sg13_lv_nmos", "300", "10", "0.13", "fingers", "300", ("1", "142")),
}

# ILLEGAL CELL NAMES
BAD_NAMES = {
    "path_separator": "../escape",
    "space": "a b",
    "leading_digit": "2x",
    "dash": "mirror-load",
}

# EXACTLY AT A LIMIT
# The widest finger is set by the tap row's latch-up reach, well under the device's 100 um, and has a test of its own.
AT_LIMIT = {
    "w_min": ("sky130", "nfet_01v8", "1", "0.42", "0.15"),
    "l_min_lvt": ("sky130", "pfet_01v8_lvt", "1", "1", "0.35"),
    "l_min_hvt": ("sky130", "pfet_01v8_hvt", "1", "1", "0.15"),
    "fingers_one": ("sky130", "pfet_01v8", "1", "1", "0.15"),
    "sg13g2_w_min": ("sg13g2", "sg13_lv_nmos", "1", "0.3", "0.13"),
    "sg13g2_w_max": ("sg13g2", "sg13_lv_pmos", "1", "10", "0.13"),
    "sg13g2_l_min_hv_nmos": ("sg13g2", "sg13_hv_nmos", "1", "1", "0.45"),
    "sg13g2_l_min_hv_pmos": ("sg13g2", "sg13_hv_pmos", "1", "1", "0.4"),
    "sg13g2_fingers_at_reach": ("sg13g2", "sg13_lv_nmos", "142", "10", "0.13"),
}


def run_array(folder, kit, dev, fingers, w, l, name=None):
    command = ["pherail", "prim", "array", "--kit", kit, "--dev", dev,
               "--fingers", fingers, "--w", w, "--l", l, "--out", str(folder)]
    if name:
        command += ["--name", name]
    return subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=folder.parent,
                          env=checkout_environment())


def names(message, word):
    return re.search(rf"(?<![\w.]){re.escape(word)}(?!\w|\.\d)", message) is not None


def check_message(message, parameter, value, allowed):
    assert names(message, parameter), f"parameter {parameter} not named: {message}"
    assert names(message, value), f"value {value} not named: {message}"
    for bound in allowed:
        assert names(message, bound), f"allowed {bound} not named: {message}"


def snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


# REFUSED CALLS

@pytest.mark.parametrize("case", PAST_LIMIT.values(), ids=PAST_LIMIT.keys())
def test_cli_refuses_past_limit(tmp_path, case):
    kit, dev, fingers, w, l, parameter, value, allowed = case
    out = tmp_path / "out"
    out.mkdir()

    result = run_array(out, kit, dev, fingers, w, l)

    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    check_message(lines[0], parameter, value, allowed)
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("case", PAST_LIMIT.values(), ids=PAST_LIMIT.keys())
def test_library_refuses_past_limit(case):
    kit, dev, fingers, w, l, parameter, value, allowed = case
    with pytest.raises((ParamError, KitError)) as caught:
        pherail.array(kit, dev, int(fingers), float(w), float(l))
    message = str(caught.value)
    assert "\n" not in message
    check_message(message, parameter, value, allowed)


@pytest.mark.parametrize("case", ["w_under_min", "unknown_kit"])
def test_refused_call_keeps_earlier_files(tmp_path, case):
    kit, dev, fingers, w, l = PAST_LIMIT[case][:5]
    out = tmp_path / "out"
    first = run_array(out, "sky130", "nfet_01v8", "2", "1", "0.15", name="keep")
    assert first.returncode == 0, first.stderr
    before = snapshot(out)
    assert sorted(before) == sorted("keep" + suffix for suffix in SUFFIXES)

    result = run_array(out, kit, dev, fingers, w, l, name="keep")

    assert result.returncode == 2
    assert snapshot(out) == before


@pytest.mark.parametrize("name", BAD_NAMES.values(), ids=BAD_NAMES.keys())
def test_cli_refuses_bad_name(tmp_path, name):
    out = tmp_path / "out"

    result = run_array(out, "sky130", "nfet_01v8", "2", "1", "0.15", name=name)

    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    check_message(lines[0], "name", name, ())
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", BAD_NAMES.values(), ids=BAD_NAMES.keys())
def test_library_refuses_bad_name(name):
    with pytest.raises(ParamError) as caught:
        pherail.array("sky130", "nfet_01v8", 2, 1.0, 0.15, name=name)
    message = str(caught.value)
    assert "\n" not in message
    check_message(message, "name", name, ())


# /proc refuses a new folder even to root, where a read-only folder would not.
@pytest.mark.skipif(not Path("/proc/self").is_dir(), reason="needs the Linux /proc")
def test_cli_refuses_out_folder_it_cannot_create():
    out = Path("/proc/x")

    result = run_array(out, "sky130", "nfet_01v8", "2", "1", "0.15")

    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert names(lines[0], str(out)), lines[0]
    assert lines[0].endswith(os.strerror(errno.ENOENT)), lines[0]
    assert not out.exists()


def test_write_refuses_folder_below_a_file(tmp_path):
    plain = tmp_path / "plain"
    plain.write_text("")
    cell = pherail.array("sky130", "nfet_01v8", 2, 1.0, 0.15)

    with pytest.raises(WriteError) as caught:
        cell.write(plain / "out")

    message = str(caught.value)
    assert "\n" not in message
    assert names(message, str(plain / "out")), message
    assert list(tmp_path.iterdir()) == [plain] and plain.read_text() == ""


# ACCEPTED CALLS

@pytest.mark.parametrize("case", AT_LIMIT.values(), ids=AT_LIMIT.keys())
def test_cli_draws_at_limit(tmp_path, case):
    out = tmp_path / "out"
    result = run_array(out, *case, name="edge")

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert sorted(path.name for path in out.iterdir()) == sorted("edge" + suffix for suffix in SUFFIXES)
    assert all((out / ("edge" + suffix)).stat().st_size > 0 for suffix in SUFFIXES)


def test_default_name(tmp_path):
    out = tmp_path / "out"
    result = run_array(out, "sky130", "pfet_01v8_hvt", "40", "5", "0.15")

    assert result.returncode == 0, result.stderr
    stem = "array_pfet_01v8_hvt_f40_w5_l0p15"
    assert sorted(path.name for path in out.iterdir()) == sorted(stem + suffix for suffix in SUFFIXES)
    assert f".subckt {stem} " in (out / (stem + ".spice")).read_text()


def test_name_overrides_default(tmp_path):
    out = tmp_path / "out"
    result = run_array(out, "sky130", "pfet_01v8_hvt", "40", "5", "0.15", name="mirror_load")

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted("mirror_load" + suffix for suffix in SUFFIXES)
    assert ".subckt mirror_load " in (out / "mirror_load.spice").read_text()


# LATCH-UP REACH

def _widest(message):
    return float(re.search(r": [0-9.]+ to ([0-9.]+) um\b", message).group(1))


def _most(message):
    return int(re.search(r": 1 to ([0-9]+), so that its one tap row", message).group(1))


def test_latchup_reach_bounds_width(tmp_path):
    arguments = ["--kit", "sky130", "--dev", "pfet_01v8", "--fingers", "4", "--l", "0.15", "--out", str(tmp_path)]
    refused = subprocess.run(["pherail", "prim", "array", *arguments, "--w", "50"], capture_output=True, text=True, env=checkout_environment())
    assert refused.returncode == 2 and len(refused.stderr.strip().splitlines()) == 1
    assert "LU.2" in refused.stderr
    widest = _widest(refused.stderr)

    past = subprocess.run(["pherail", "prim", "array", *arguments, "--w", f"{widest + 0.005:g}"],
                          capture_output=True, text=True, env=checkout_environment())
    assert past.returncode == 2 and not any(tmp_path.iterdir())

    at = subprocess.run(["pherail", "prim", "array", *arguments, "--w", f"{widest:g}"], capture_output=True, text=True, env=checkout_environment())
    assert at.returncode == 0, at.stderr


def test_latchup_reach_bounds_fingers(tmp_path):
    arguments = ["--kit", "sky130", "--dev", "nfet_01v8", "--w", "1", "--l", "0.15", "--out", str(tmp_path)]
    refused = subprocess.run(["pherail", "prim", "array", *arguments, "--fingers", "300"],
                             capture_output=True, text=True, env=checkout_environment())
    assert refused.returncode == 2 and len(refused.stderr.strip().splitlines()) == 1
    assert "LU.2" in refused.stderr
    most = _most(refused.stderr)

    past = subprocess.run(["pherail", "prim", "array", *arguments, "--fingers", str(most + 1)],
                          capture_output=True, text=True, env=checkout_environment())
    assert past.returncode == 2 and not any(tmp_path.iterdir())

    at = subprocess.run(["pherail", "prim", "array", *arguments, "--fingers", str(most)],
                        capture_output=True, text=True, env=checkout_environment())
    assert at.returncode == 0, at.stderr
