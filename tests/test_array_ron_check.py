import subprocess

import pytest

from conftest import ROOT
from test_ron import bench_ohm
from pherail.checks import array_ron
from pherail.checks.array_ron import CheckError

CONFIG = ROOT / "signoff" / "prims_sky130.toml"


# PARSING

def test_parse_one_value():
    assert array_ron.parse_ron("noise\nron_ohm = 19.44\n") == pytest.approx(19.44)


@pytest.mark.parametrize("text", ["", "ron_ohm = nan\n", "ron_ohm = abc\n", "ron_ohm = 1\nron_ohm = 2\n",
                                  "ron_ohm = -3\n", "ron_ohm = 0\n"])
def test_parse_refuses_garbled(text):
    with pytest.raises(CheckError):
        array_ron.parse_ron(text)


# JUDGING

@pytest.mark.parametrize("value, ok", [(29.999, True), (30.0, True), (30.001, False)])
def test_limit_edge(value, ok):
    assert array_ron.judge([("ff temp=85", value)], 30)[0] is ok


@pytest.mark.parametrize("points", [[("a", 18.0), ("b", 31.0)], [("b", 31.0), ("a", 18.0)]])
def test_worst_in_both_orders(points):
    ok, where, value = array_ron.judge(points, 30)
    assert (ok, where, value) == (False, "b", 31.0)


def test_no_points_is_an_error():
    with pytest.raises(CheckError):
        array_ron.judge([], 30)


# INPUTS

def test_limits_come_from_the_lock():
    spec, deck, corners, temps, cells = array_ron.limits_row(CONFIG, "array_ron")
    assert spec["cell"] in cells
    assert spec["max"] == 30 and temps == [-40, 27, 85]
    assert deck.name == "array.sp" and {c["name"] for c in corners} == {"tt", "ss", "ff"}


def test_unknown_row_fails():
    with pytest.raises(CheckError):
        array_ron.limits_row(CONFIG, "no_such_row")


def test_missing_config_fails(tmp_path):
    with pytest.raises(CheckError):
        array_ron.limits_row(tmp_path / "signoff" / "none.toml", "array_ron")


def test_missing_netlist_fails(tmp_path):
    code = array_ron.main(["--config", str(CONFIG), "--netlists", str(tmp_path / "none"),
                           "--run", str(tmp_path / "run")])
    assert code == 2


def test_missing_pdk_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CheckError):
        array_ron.run_deck(ROOT / "benches/sky130/array.sp", [tmp_path / "x.spice"], "ff", 1.8, 27, tmp_path)


# SECOND SIMULATION

def test_ngspice_models_agree_with_signoff_at_tt(tmp_path, request):
    subprocess.run(["signoff", "extract", "signoff/prims_sky130.toml"], cwd=ROOT, check=True,
                   capture_output=True, timeout=600)
    cells = array_ron.limits_row(CONFIG, "array_ron")[4]
    netlists = [ROOT / "build/extracted" / f"{cell}.spice" for cell in cells]
    ours = array_ron.run_deck(ROOT / "benches/sky130/array.sp", netlists, "tt", 1.8, 27, tmp_path / "run")

    # Ask for the shared signoff sim run only now, so that it still follows the extraction above.
    theirs = bench_ohm(request.getfixturevalue("array_sim_tt"))
    assert abs(ours - theirs) / theirs < 0.20, f"libs.tech/ngspice {ours:.3f} against combined {theirs:.3f} Ohm"
