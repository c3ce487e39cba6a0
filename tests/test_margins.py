import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, checkout_environment
from pherail.rail.margins import COLUMNS, main

CASES = ROOT / "tests" / "cases" / "margins"
CONFIG = CASES / "rail.toml"
REAL_BASE = ROOT / "tests" / "fixtures" / "margins_base"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def parse(output):
    """Table cells by row and column, and the last line."""
    lines = output.strip().splitlines()
    rows = {}
    for line in lines[2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        rows[cells[0]] = dict(zip(COLUMNS, cells))
    return rows, lines[-1]


def compare(capsys, attempt, base="base", config=CONFIG, *options):
    code = main([str(CASES / base), str(CASES / attempt), "--config", str(config), *options])
    rows, last = parse(capsys.readouterr().out)
    return code, rows, last


# KEPT AND LOST

def test_margins_just_past_the_fraction_are_kept(capsys):
    code, rows, last = compare(capsys, "kept")

    assert (code, last) == (0, "MARGINS KEPT")
    assert rows["pm_header"]["Base worst"] == "55 at ff temp=-40"
    assert rows["pm_header"]["Attempt worst"] == "54.01 at ff temp=-40"
    assert rows["recovery_vddl"]["Base worst"] == "8 at ss temp=85"
    assert rows["recovery_vddl"]["Attempt worst"] == "8.198 at ss temp=85"
    assert rows["trim_codes"]["Base worst"] == "4 at ff temp=85"
    assert rows["trim_codes"]["Attempt worst"] == "-4.099 at ss temp=-40"
    for row in ("pm_header", "recovery_vddl", "trim_codes"):
        assert (rows[row]["Kept"], rows[row]["Verdict"]) == ("0.901", "kept")


def test_margins_just_under_the_fraction_are_lost(capsys):
    code, rows, last = compare(capsys, "lost")

    assert (code, last) == (1, "MARGINS LOST: pm_header, recovery_vddl, psrr_1mhz, trim_codes")
    assert rows["pm_header"]["Attempt worst"] == "53.99 at ff temp=-40"
    assert rows["recovery_vddl"]["Attempt worst"] == "8.202 at ss temp=85"
    assert rows["trim_codes"]["Attempt worst"] == "4.101 at ff temp=85"
    for row in ("pm_header", "recovery_vddl", "trim_codes"):
        assert (rows[row]["Kept"], rows[row]["Verdict"]) == ("0.899", "lost")


def test_a_tighter_fraction_loses_what_the_default_keeps(capsys):
    code, rows, last = compare(capsys, "kept", "base", CONFIG, "--keep", "0.95")

    assert (code, last) == (1, "MARGINS LOST: pm_header, recovery_vddl, trim_codes")


# MISSED AT THE BASE

def test_row_missed_at_base_is_kept_when_not_lower(capsys):
    _, rows, _ = compare(capsys, "kept")

    assert rows["psrr_1mhz"]["Base margin"] == "-5"
    assert rows["psrr_1mhz"]["Attempt margin"] == "-4"
    assert rows["psrr_1mhz"]["Verdict"] == "kept, missed at the base and not lower"


def test_row_missed_at_base_is_lost_when_lower(capsys):
    _, rows, _ = compare(capsys, "lost")

    assert rows["psrr_1mhz"]["Attempt margin"] == "-6"
    assert rows["psrr_1mhz"]["Verdict"] == "lost, missed at the base and lower"


# ROWS WITHOUT VALUES

def test_row_in_neither_run_is_not_judged(capsys):
    _, rows, _ = compare(capsys, "kept")

    assert rows["area"]["Base margin"] == rows["area"]["Attempt margin"] == "-"
    assert rows["area"]["Verdict"] == "not measured in either run"


def test_row_in_one_run_only_is_lost(capsys):
    code, rows, last = compare(capsys, "partial")

    assert (code, last) == (1, "MARGINS LOST: recovery_vddl, area")
    assert rows["recovery_vddl"]["Verdict"] == "lost, measured in the base run only"
    assert rows["area"]["Verdict"] == "lost, measured in the attempt only"
    assert rows["pm_header"]["Verdict"] == "kept"


# The attempt's pm_header has lost its worst value, so what is left alone would look better.
def test_row_with_values_missing_is_lost(capsys):
    code, rows, last = compare(capsys, "fewer")

    assert (code, last) == (1, "MARGINS LOST: pm_header")
    assert rows["pm_header"]["Verdict"] == "lost, 1 of 2 values missing"


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("attempt, config", [
    ("no_such_run", CONFIG),
    ("no_values", CONFIG),
    ("not_number", CONFIG),
    ("short_line", CONFIG),
    ("unknown_row", CONFIG),
    ("other_design", CONFIG),                    # a run of another configuration
    ("kept", CASES / "no_include.toml"),
    ("kept", CASES / "no_bound.toml"),
])
def test_bad_input_exits_2(capsys, attempt, config):
    assert main([str(CASES / "base"), str(CASES / attempt), "--config", str(config)]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("pherail.rail.margins: ")


# REAL BASE RUN
# report.json and spec/values.csv of `signoff run signoff/rail_sky130.toml` in a clean clone of a3012a9

def cell_rows():
    """Rows of the OTAs and the bias cell, which came after the base run."""
    with open(ROOT / "signoff" / "rail_sky130.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"] for row in rows if row.get("cell") in ("rail_header_ota", "rail_footer_ota", "rail_bias")}


def test_real_base_run_keeps_every_margin_against_itself(tmp_path):
    shutil.copytree(REAL_BASE, tmp_path / "attempt")
    result = subprocess.run([sys.executable, "-m", "pherail.rail.margins", str(REAL_BASE), str(tmp_path / "attempt")],
                            cwd=ROOT, env=checkout_environment(), capture_output=True, text=True, timeout=60)

    assert result.returncode == 0, result.stderr
    rows, last = parse(result.stdout)
    assert last == "MARGINS KEPT"
    measured = {row: cells for row, cells in rows.items() if cells["Verdict"] != "not measured in either run"}
    assert set(rows) - set(measured) == {"area"} | cell_rows()
    assert all(float(cells["Kept"]) == 1.0 for cells in measured.values())
    assert all(cells["Verdict"].startswith("kept") for cells in measured.values())
