from pathlib import Path

import pytest

from pherail.rail.kitdata import KitDataError, StandbyBench, _drops, load

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def small():
    return load("sky130", CASES / "kitdata_small.toml")


# READ BACK AT TABLE POINTS

def test_ron_w_at_a_point(small):
    assert small.ron_w("pfet_01v8_hvt", "tt", 27, 2) == pytest.approx(3900.0)
    assert small.ron_w("pfet_01v8_hvt", "tt", 27, 2, vds=0.15) == pytest.approx(4200.0)


def test_table_points(small):
    assert small.pass_device("pfet_01v8_hvt", "tt", 27, 1e-8) == pytest.approx((0.7, 20.0))
    point = small.pass_device("pfet_01v8_hvt", "tt", 27, 1e-8)
    assert (point.vgs, point.gm_over_id, point.gds_over_id, point.cgg_per_um) == pytest.approx((0.7, 20.0, 1.6, 0.6))
    point = small.weak("nfet_01v8", 4, "tt", 27, 1e-8)
    assert (point.vgs, point.gm_over_id, point.gds_over_id, point.cgg_per_um2) == pytest.approx((0.41, 25.0, 0.13, 3.6))
    assert small.off_per_um("nfet_01v8", 1, "ff", 85) == pytest.approx(4e-12)
    assert small.off_per_um("nfet_01v8", 1, "ff", 85, vds=0.15, w=1) == pytest.approx(1e-12)
    assert small.avt("nfet_01v8") == pytest.approx(5.2)
    assert small.sigma_vgs("nfet_01v8", 8, 8, 3e-8) == pytest.approx(0.67)
    assert small.resistor("tt", 27) == pytest.approx((2580.0, -210.0))
    assert small.ladder_resistor("tt", 27) == pytest.approx((2070.0, -60.0))
    assert small.mim("tt") == pytest.approx((2.0, 0.15))


def test_missing_ladder_resistor_fails(tmp_path):
    text = (CASES / "kitdata_small.toml").read_text().replace("[ladder_resistor", "[other_resistor")
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(KitDataError, match="ladder_resistor"):
        load("sky130", path).ladder_resistor("tt", 27)


def test_standby_at_table_points(small):
    assert small.standby("pfet_01v8_lvt", 0.35, "tt", 27, 0.1) == pytest.approx((1e-9, 18.0, 4.0, 0.6))
    assert small.standby("pfet_01v8_lvt", 0.35, "tt", 27, 0) == pytest.approx((1e-8, 14.0, 3.0, 0.5))
    point = small.standby("nfet_01v8_lvt", 0.35, "tt", 27, 0.2)
    assert (point.current_per_um, point.gm_over_id, point.gmbs_over_id, point.gds_over_id) == pytest.approx(
        (-3e-13, -10.0, -2.0, -0.4))


def test_weak_body_bias_at_table_points(small):
    assert small.weak("nfet_01v8", 4, "tt", 27, 1e-8, vsb=0.5) == pytest.approx((0.51, 23.0, 0.11, 3.4))
    assert small.weak("nfet_01v8", 4, "tt", 27, 1e-9, vsb=1.0) == pytest.approx((0.53, 23.0, 0.11, 2.9))
    assert small.weak("nfet_01v8", 4, "tt", 27, 1e-8, vsb=0) == small.weak("nfet_01v8", 4, "tt", 27, 1e-8)


# INTERPOLATION

@pytest.mark.parametrize("case", ["kitdata_small.toml", "kitdata_reversed.toml"])
def test_interpolation_in_either_order(case):
    data = load("sky130", CASES / case)
    assert data.ron_w("pfet_01v8_hvt", "tt", 27, 3) == pytest.approx(3850.0)
    assert data.ron_w("pfet_01v8_hvt", "tt", 27, 1.5, vds=0.15) == pytest.approx(4250.0)
    vgs, gm_over_id = data.pass_device("pfet_01v8_hvt", "tt", 27, 1e-7)
    assert vgs == pytest.approx(0.8)
    assert gm_over_id == pytest.approx(16.0)
    point = data.pass_device("pfet_01v8_hvt", "tt", 27, 1e-7)
    assert (point.gds_over_id, point.cgg_per_um) == pytest.approx((1.2, 0.8))


@pytest.mark.parametrize("case", ["kitdata_small.toml", "kitdata_reversed.toml"])
def test_weak_interpolates_in_vsb_in_either_order(case):
    data = load("sky130", CASES / case)
    assert data.weak("nfet_01v8", 4, "tt", 27, 1e-8, vsb=0.25) == pytest.approx((0.46, 24.0, 0.12, 3.5))
    point = data.weak("nfet_01v8", 4, "tt", 27, 10 ** -8.5, vsb=0.75)
    assert point.vgs == pytest.approx(0.52)
    assert point.cgg_per_um2 == pytest.approx(3.15)


@pytest.mark.parametrize("case", ["kitdata_small.toml", "kitdata_reversed.toml"])
def test_standby_interpolates_in_drop_in_either_order(case):
    data = load("sky130", CASES / case)
    point = data.standby("pfet_01v8_lvt", 0.35, "tt", 27, 0.05)
    assert point.current_per_um == pytest.approx(10 ** -8.5)
    assert (point.gm_over_id, point.gmbs_over_id, point.gds_over_id) == pytest.approx((16.0, 3.5, 0.55))
    assert data.standby("pfet_01v8_lvt", 0.35, "tt", 27, 0.175).current_per_um == pytest.approx(10 ** -9.75)


@pytest.mark.parametrize("case", ["kitdata_small.toml", "kitdata_reversed.toml"])
def test_standby_current_is_linear_where_it_changes_sign(case):
    data = load("sky130", CASES / case)
    assert data.standby("nfet_01v8_lvt", 0.35, "tt", 27, 0.05).current_per_um == pytest.approx(1.95e-12)
    point = data.standby("nfet_01v8_lvt", 0.35, "tt", 27, 0.15)
    assert point.current_per_um == pytest.approx(-2e-13)
    assert point.gm_over_id == pytest.approx(-50.0)


def test_weak_interpolates_in_log_current(small):
    point = small.weak("nfet_01v8", 4, "tt", 27, 10 ** -8.5)
    assert point.vgs == pytest.approx(0.38)
    assert point.cgg_per_um2 == pytest.approx(3.4)


# OUT OF RANGE

@pytest.mark.parametrize("w", [0.5, 4.5])
def test_width_outside_range_raises(small, w):
    with pytest.raises(KitDataError, match="outside the measured range"):
        small.ron_w("pfet_01v8_hvt", "tt", 27, w)


@pytest.mark.parametrize("current", [1e-9, 1e-5])
def test_pass_current_outside_range_raises(small, current):
    with pytest.raises(KitDataError, match="outside the measured range"):
        small.pass_device("pfet_01v8_hvt", "tt", 27, current)


@pytest.mark.parametrize("current", [1e-10, 1e-7])
def test_weak_current_outside_range_raises(small, current):
    with pytest.raises(KitDataError, match="outside the measured range"):
        small.weak("nfet_01v8", 4, "tt", 27, current)


@pytest.mark.parametrize("vsb", [-0.1, 1.2])
def test_vsb_outside_range_raises(small, vsb):
    with pytest.raises(KitDataError, match="outside the measured range"):
        small.weak("nfet_01v8", 4, "tt", 27, 3e-9, vsb=vsb)


@pytest.mark.parametrize("drop", [-0.001, 0.201])
def test_standby_drop_outside_range_raises(small, drop):
    with pytest.raises(KitDataError, match="outside the measured range 0 to 0.2"):
        small.standby("pfet_01v8_lvt", 0.35, "tt", 27, drop)


@pytest.mark.parametrize("device, l", [("pfet_01v8_hvt", 4), ("nfet_01v8", 8)])
def test_vsb_without_body_data_raises(small, device, l):
    assert small.weak(device, l, "tt", 27, 3e-9).vgs > 0
    with pytest.raises(KitDataError, match="vsb 0 only"):
        small.weak(device, l, "tt", 27, 3e-9, vsb=0.5)


def test_unmeasured_bias_raises(small):
    with pytest.raises(KitDataError, match="not measured"):
        small.ron_w("pfet_01v8_hvt", "tt", 27, 2, vds=0.1)
    with pytest.raises(KitDataError, match="not measured"):
        small.off_per_um("nfet_01v8", 1, "ff", 85, vds=1.0)
    with pytest.raises(KitDataError):
        small.pass_device("pfet_01v8_hvt", "tt", 27, 1e-7, w=5)


# UNKNOWN NAMES

def test_unknown_device_raises(small):
    with pytest.raises(KitDataError, match="nfet_20v0"):
        small.ron_w("nfet_20v0", "tt", 27, 2)
    with pytest.raises(KitDataError):
        small.avt("pfet_01v8_hvt")


def test_unknown_corner_raises(small):
    with pytest.raises(KitDataError, match="corner 'sf'"):
        small.ron_w("pfet_01v8_hvt", "sf", 27, 2)
    with pytest.raises(KitDataError, match="corner 'ss'"):
        small.mim("ss")


@pytest.mark.parametrize("temp", [-40, 30, 26.9])
def test_unknown_temperature_raises(small, temp):
    with pytest.raises(KitDataError, match="temperature"):
        small.ron_w("pfet_01v8_hvt", "tt", temp, 2)


def test_corner_without_data_raises(small):
    with pytest.raises(KitDataError):
        small.ron_w("pfet_01v8_hvt", "ff", 85, 2)


def test_unknown_length_raises(small):
    with pytest.raises(KitDataError, match="l2"):
        small.weak("nfet_01v8", 2, "tt", 27, 3e-9)
    with pytest.raises(KitDataError, match="l0p5"):
        small.standby("pfet_01v8_lvt", 0.5, "tt", 27, 0.1)


def test_standby_unknown_device_or_condition_raises(small):
    with pytest.raises(KitDataError, match="pfet_01v8_hvt"):
        small.standby("pfet_01v8_hvt", 0.35, "tt", 27, 0.1)
    with pytest.raises(KitDataError, match="corner 'ss'"):
        small.standby("pfet_01v8_lvt", 0.35, "ss", 27, 0.1)
    with pytest.raises(KitDataError):
        small.standby("pfet_01v8_lvt", 0.35, "ff", 85, 0.1)


# BROKEN TABLES

def test_missing_table_raises(tmp_path):
    with pytest.raises(KitDataError, match="no device table"):
        load("sky130", tmp_path / "sky130.toml")


def test_unknown_kit_raises():
    with pytest.raises(KitDataError, match="no device table for kit nokit"):
        load("nokit")


def test_garbled_table_raises():
    with pytest.raises(KitDataError, match="garbled"):
        load("sky130", CASES / "kitdata_garbled.toml")


def test_table_of_another_kit_raises():
    with pytest.raises(KitDataError, match="not nokit"):
        load("nokit", CASES / "kitdata_small.toml")


def test_table_without_a_section_raises(tmp_path):
    text = (CASES / "kitdata_small.toml").read_text().replace("[mim.tt]", "[capacitor.tt]")
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    with pytest.raises(KitDataError, match=r"no \[mim\] section"):
        load("sky130", path)


def test_table_without_standby_loads_and_refuses_a_standby_read(tmp_path):
    text = (CASES / "kitdata_small.toml").read_text().replace("[standby", "[other_standby")
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    data = load("sky130", path)
    assert data.off_per_um("nfet_01v8", 1, "ff", 85) == pytest.approx(4e-12)
    with pytest.raises(KitDataError, match=r"no \[standby\] section"):
        data.standby("pfet_01v8_lvt", 0.35, "tt", 27, 0.1)


@pytest.mark.parametrize("old, new", [
    ("gm_over_id = [14.0, 18.0, 20.0]", 'gm_over_id = ["14.0", "18.0", "20.0"]'),
    ("gds_over_id = [0.5, 0.6, 0.7]", "gds_over_id = [0.5, 0.6]"),
    ("current_per_um = [1e-8, 1e-9, 1e-10]", "current_per_um = [1e-8, true, 1e-10]"),
    ("drop = [0.0, 0.1, 0.2]", "drop = [0.0, 0.1, 0.1]"),
    ("drop = [0.0, 0.1, 0.2]", 'drop = "0 to 0.2"'),
])
def test_table_with_a_garbled_standby_list_raises(tmp_path, old, new):
    text = (CASES / "kitdata_small.toml").read_text()
    assert old in text
    path = tmp_path / "sky130.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(KitDataError, match="standby pfet_01v8_lvt"):
        load("sky130", path).standby("pfet_01v8_lvt", 0.35, "tt", 27, 0.05)


def test_table_with_text_for_numbers_raises(tmp_path):
    text = (CASES / "kitdata_small.toml").read_text().replace("vgs = [0.7, 0.9]", 'vgs = ["0.7", "0.9"]')
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    with pytest.raises(KitDataError, match="as numbers"):
        load("sky130", path).pass_device("pfet_01v8_hvt", "tt", 27, 1e-7)


def test_table_with_a_broken_vsb_list_raises(tmp_path):
    text = (CASES / "kitdata_small.toml").read_text().replace("vsb = [0.0, 0.5, 1.0]", "vsb = [0.5, 1.0]")
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    with pytest.raises(KitDataError, match="vsb must list"):
        load("sky130", path).weak("nfet_01v8", 4, "tt", 27, 3e-9, vsb=0.5)


# STANDBY BENCH

def test_standby_bench_meters_the_source():
    bench = StandbyBench("ff", 85)
    lines = bench.devices()
    assert "vm_pfet_lvt_w2_l0p35 vddl s_pfet_lvt_w2_l0p35 0" in lines
    assert ("xpfet_lvt_w2_l0p35 0 vdd s_pfet_lvt_w2_l0p35 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 "
            "ad=0.58 as=0.58 pd=4.58 ps=4.58") in lines
    assert "vm_nfet_lvt_w1_l0p35 vssl s_nfet_lvt_w1_l0p35 0" in lines
    assert ("xnfet_lvt_w1_l0p35 vdd 0 s_nfet_lvt_w1_l0p35 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 "
            "ad=0.29 as=0.29 pd=2.58 ps=2.58") in lines
    assert ".save @m.xnfet_lvt_w1_l0p35.msky130_fd_pr__nfet_01v8_lvt[gmbs]" in lines
    drops = _drops(bench.params)
    assert (len(drops), drops[0], drops[1], drops[-1]) == (61, 0.0, 0.005, 0.3)


# COMMITTED TABLE

def test_committed_table_reads():
    data = load("sky130")
    first = data.path.read_text().splitlines()[0]
    assert first.startswith("# Generated by `python3 -m pherail.rail.kitdata sky130`")
    assert data.corners == ("tt", "ss", "ff")
    assert data.temps == (-40, 27, 85)
    assert data.ron_w("pfet_01v8_hvt", "ff", 27, 5) > 2 * data.ron_w("pfet_01v8_hvt", "ff", 27, 7)
    assert 0.5 < data.pass_device("pfet_01v8_hvt", "ss", -40, 100e-6 / 60)[0] < 1.8


def test_committed_table_has_body_bias_and_pass_fields():
    data = load("sky130")
    for device in ("nfet_01v8", "pfet_01v8"):
        for l in (1, 4, 8):
            for corner in data.corners:
                for temp in data.temps:
                    steps = [data.weak(device, l, corner, temp, 3e-9, vsb=vsb).vgs for vsb in (0, 0.5, 1.0)]
                    assert steps[0] < steps[1] < steps[2]
    with pytest.raises(KitDataError, match="vsb 0 only"):
        data.weak("nfet_01v8", 2, "tt", 27, 3e-9, vsb=0.5)
    with pytest.raises(KitDataError, match="vsb 0 only"):
        data.weak("pfet_01v8_hvt", 4, "tt", 27, 3e-9, vsb=0.5)
    for device, w in (("pfet_01v8_hvt", 7.5), ("pfet_01v8_hvt", 3), ("nfet_01v8", 2)):
        point = data.pass_device(device, "tt", 27, 1e-6, w=w)
        assert point.gds_over_id > 0
        assert 0.5 < point.cgg_per_um < 3


def test_committed_table_has_standby_curves():
    data = load("sky130")
    drops = data.table["standby"]["drop"]
    assert drops[0] == 0 and drops[-1] == pytest.approx(0.3) and len(drops) == 61
    for device, w in (("pfet_01v8_lvt", 2), ("nfet_01v8_lvt", 1)):
        assert (data.table["standby"][device]["w"], data.table["standby"][device]["l"]) == (w, [0.35])
        for corner in data.corners:
            for temp in data.temps:
                for drop in (0, 0.1234, 0.3):
                    assert len(data.standby(device, 0.35, corner, temp, drop)) == 4
        assert data.standby(device, 0.35, "ff", 85, 0).current_per_um > 1e-12


def test_committed_table_matches_the_standby_check_run():
    # ngspice at ff and 85 C on one pfet_01v8_lvt W 2 L 0.35, ad=as=0.58 pd=ps=4.58, drop 0.146866 V
    point = load("sky130").standby("pfet_01v8_lvt", 0.35, "ff", 85, 0.146866)
    current = point.current_per_um * 2
    assert current == pytest.approx(3.358e-8, rel=0.01)
    assert point.gm_over_id * current == pytest.approx(6.346e-7, rel=0.01)
    assert point.gmbs_over_id * current == pytest.approx(1.389e-7, rel=0.01)
    assert point.gds_over_id * current == pytest.approx(1.770e-8, rel=0.01)
