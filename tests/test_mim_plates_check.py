from pathlib import Path

import pytest

from conftest import ROOT
from pherail.checks import mim_plates
from pherail.checks.array_ron import CheckError

CASES = Path(__file__).parent / "cases"
CONFIG = ROOT / "signoff" / "prims_sky130.toml"
EXTRACTED = (CASES / "mim_extracted.spice").read_text()


def capacitors(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("C")]


# PORT-TO-PORT WIRING

def test_plates_only_drops_port_capacitors():
    text, removed = mim_plates.plates_only(EXTRACTED, "mim_cell")

    assert capacitors(text) == ["Cw3", "Cw4", "Cw5"]
    assert removed == pytest.approx(8.49238e-14 + 1.5e-15 + 2e-15, rel=1e-9)
    kept = [line for line in EXTRACTED.splitlines() if not line.startswith(("Cw0", "Cw1", "Cw2"))]
    assert text.splitlines() == kept


@pytest.mark.parametrize("order", ["TOP BOT", "BOT TOP"])
def test_plates_only_either_node_order(order):
    text = f".subckt mim_cell TOP BOT\nC1 {order} 2f\n.ends\n"

    kept, removed = mim_plates.plates_only(text, "mim_cell")

    assert capacitors(kept) == []
    assert removed == pytest.approx(2e-15)


@pytest.mark.parametrize("value, farad", [("2f", 2e-15), ("2F", 2e-15), ("0.5p", 5e-13), ("3e-15", 3e-15),
                                          ("1", 1.0)])
def test_plates_only_reads_suffixes(value, farad):
    text = f".subckt mim_cell TOP BOT\nC1 TOP BOT {value}\nC2 BOT TOP {value}\n.ends\n"
    assert mim_plates.plates_only(text, "mim_cell")[1] == pytest.approx(2 * farad)


def test_plates_only_keeps_other_capacitors():
    text = ".subckt mim_cell TOP BOT\nC1 TOP 0 2f\nC2 BOT VSS 3f\nC3 TOP BOTX 1f\n.ends\n"

    kept, removed = mim_plates.plates_only(text, "mim_cell")

    assert capacitors(kept) == ["C1", "C2", "C3"]
    assert removed == 0


# A netlist can hold the subcircuits of other cells, whose own TOP and BOT are no ports of this one.
def test_plates_only_keeps_other_subckt():
    other = ".subckt inner TOP BOT\nC1 TOP BOT 7f\n.ends inner\n"

    kept, removed = mim_plates.plates_only(other + EXTRACTED, "mim_cell")

    assert capacitors(kept) == ["C1", "Cw3", "Cw4", "Cw5"]
    assert removed == pytest.approx(8.49238e-14 + 1.5e-15 + 2e-15, rel=1e-9)


@pytest.mark.parametrize("text", [
    ".subckt other TOP BOT\nC1 TOP BOT 2f\n.ends\n",
    "C1 TOP BOT 2f\n",
    "",
], ids=["other_cell", "no_subckt", "empty"])
def test_plates_only_needs_the_subckt(text):
    with pytest.raises(CheckError):
        mim_plates.plates_only(text, "mim_cell")


@pytest.mark.parametrize("ports", ["TOP", "TOP BOT B", "TOP BOT B VSS"])
def test_plates_only_needs_two_ports(ports):
    with pytest.raises(CheckError):
        mim_plates.plates_only(f".subckt mim_cell {ports}\nC1 TOP BOT 2f\n.ends\n", "mim_cell")


@pytest.mark.parametrize("value", ["abc", "2x", "f", "1..5p", "2ff"])
def test_plates_only_refuses_garbled_value(value):
    with pytest.raises(CheckError):
        mim_plates.plates_only(f".subckt mim_cell TOP BOT\nC1 TOP BOT {value}\n.ends\n", "mim_cell")


# PARSING

def test_parse_one_value():
    assert mim_plates.parse_pf("noise\nc_pf = 2.008\n") == pytest.approx(2.008)


@pytest.mark.parametrize("text", ["", "c_pf = nan\n", "c_pf = 1\nc_pf = 2\n", "c_pf = -2\n", "c_pf = 0\n",
                                  "c_pf = abc\n", "c_pf = inf\n"],
                         ids=["empty", "nan", "two_lines", "negative", "zero", "text", "inf"])
def test_parse_refuses_garbled(text):
    with pytest.raises(CheckError):
        mim_plates.parse_pf(text)


# JUDGING

@pytest.mark.parametrize("value, ok", [(1.939, False), (1.941, True), (1.94, True), (2.06, True), (2.059, True),
                                       (2.061, False)])
def test_limit_edges(value, ok):
    assert mim_plates.judge([("tt temp=27", value)], 1.94, 2.06)[0] is ok


@pytest.mark.parametrize("points", [[("a", 1.95), ("b", 2.07)], [("b", 2.07), ("a", 1.95)]])
def test_worst_in_both_orders(points):
    assert mim_plates.judge(points, 1.94, 2.06) == (False, "b", 2.07)


@pytest.mark.parametrize("points", [[("a", 1.93), ("b", 2.0)], [("b", 2.0), ("a", 1.93)]])
def test_worst_under_min_in_both_orders(points):
    assert mim_plates.judge(points, 1.94, 2.06) == (False, "a", 1.93)


@pytest.mark.parametrize("points", [[("a", 1.96), ("b", 2.01)], [("b", 2.01), ("a", 1.96)]])
def test_worst_inside_in_both_orders(points):
    assert mim_plates.judge(points, 1.94, 2.06) == (True, "a", 1.96)


def test_no_points_is_an_error():
    with pytest.raises(CheckError):
        mim_plates.judge([], 1.94, 2.06)


# INPUTS

def test_missing_netlist_fails(tmp_path, capsys):
    code = mim_plates.main(["--config", str(CONFIG), "--netlists", str(tmp_path / "none"),
                            "--run", str(tmp_path / "run")])

    assert code == 2
    assert "no extracted netlist" in capsys.readouterr().out
    assert not (tmp_path / "run").exists()


def test_main_without_pdk_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    cell = "mim_cap_mim_m3_1_w31p5_l31p5"
    (netlists / f"{cell}.spice").write_text(EXTRACTED.replace("mim_cell", cell))

    code = mim_plates.main(["--config", str(CONFIG), "--netlists", str(netlists), "--run", str(tmp_path / "run")])

    assert code == 2
    assert "PDK_ROOT" in capsys.readouterr().out


def test_missing_pdk_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CheckError):
        mim_plates.run_deck(ROOT / "benches/sky130/mim.sp", EXTRACTED, "tt", 27, 1.8, tmp_path)
