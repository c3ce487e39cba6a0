from pathlib import Path

import pytest

from pherail.rail.post import PostError, figures, main

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "model_figures.json"


def run(process="tt", temp="27", path=GOOD, keys=("model_vddl_rc_ns",)):
    return figures(path, list(keys), {"SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temp})


# GOOD RUNS

@pytest.mark.parametrize("temp", ["27", "27.0"])
def test_reads_corner_and_temperature(temp):
    assert run(temp=temp) == [("model_vddl_rc_ns", 3.5)]


def test_picks_the_run_temperature_not_another():
    assert run(temp="85") == [("model_vddl_rc_ns", 4.0)]


def test_main_prints_each_key(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    assert main([str(GOOD), "model_vddl_rc_ns", "model_standby_ua"]) == 0
    assert capsys.readouterr().out == "model_vddl_rc_ns = 3.5\nmodel_standby_ua = 1.57\n"


# BAD RUNS

@pytest.mark.parametrize("case", [
    {"process": "ss"},                                   # corner not in the file
    {"temp": "-40"},                                     # temperature not in the file
    {"temp": "27.5"},                                    # not a whole degree
    {"temp": "warm"},
    {"process": ""},
    {"keys": ("model_vssl_rc_ns",)},                     # key missing
    {"temp": "85", "keys": ("model_standby_ua",)},       # key not a number
    {"path": CASES / "model_figures_garbled.json"},
    {"path": CASES / "no_such_figures.json"},
])
def test_bad_input_fails(case):
    with pytest.raises(PostError):
        run(**case)


def test_main_exits_2_on_bad_input(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)

    assert main([str(GOOD), "model_vddl_rc_ns"]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "SIGNOFF_TEMP" in printed.err
