import pytest

from pherail.rail import steps
from pherail.rail.steps import StepError, compare, quarter, read_figures, selected, worst

TRAN = "* deck\n.control\nset steps = ( 100p 250n )\ntran $steps[1] 200n\n.endc\n"
AC = "* deck\n.control\nset points = 10\nac dec $points 1 1g\n.endc\n"


# QUARTER STEP

def test_quarter_of_tran_steps():
    assert "set steps = ( 2.5e-11 6.25e-08 )" in quarter(TRAN)


def test_quarter_of_ac_points():
    assert "set points = 40\n" in quarter(AC)


def test_step_words():
    assert steps.step_words(TRAN) == "100p 250n"
    assert steps.step_words(quarter(AC)) == "40 a decade"


@pytest.mark.parametrize("deck", ["* no step\ntran 25p 50n\n", TRAN + AC, TRAN.replace("100p", "fast")],
                         ids=["none", "both", "garbled"])
def test_quarter_refuses(deck):
    with pytest.raises(StepError):
        quarter(deck)


# FIGURES

def test_reads_echo_and_meas_lines():
    text = "vddl_ns = 3.63399\ncrossover_header_hz =  1.363073e+04\nNo. of Data Rows : 8439\n"
    assert read_figures(text) == {"vddl_ns": 3.63399, "crossover_header_hz": 13630.73}


def test_garbled_figure_fails():
    with pytest.raises(StepError):
        read_figures("vddl_ns = 3.6x\n")


# TOLERANCES
# Each case sits just inside or just past its tolerance: 0.01 ns, 0.1 deg or 0.2 % of the quarter-step value.

@pytest.mark.parametrize("name, step, fine, within", [
    ("vddl_ns", 3.6299, 3.6200, True), ("vddl_ns", 3.6301, 3.6200, False),
    ("active_ns", 5.2900, 5.2999, True), ("active_ns", 5.2900, 5.3001, False),
    ("pm_header_deg", 86.099, 86.0, True), ("pm_footer_deg", 67.899, 68.0, False),
    ("standby_us", 77.9550, 77.80, True), ("standby_us", 77.9570, 77.80, False),
    ("crossover_header_hz", 1000.0 * (1 - 0.00199), 1000.0, True), ("crossover_header_hz", 997.9, 1000.0, False),
])
def test_tolerance_edges(name, step, fine, within):
    assert compare({name: step}, {name: fine})[0][5] is within


@pytest.mark.parametrize("step, fine", [({"vddl_ns": 1.0}, {}), ({}, {"vddl_ns": 1.0})], ids=["quarter", "step"])
def test_figure_missing_from_one_run_fails(step, fine):
    (row,) = compare(step, fine)
    assert row[3] is None and row[5] is False


# WORST OF EACH FIGURE

def _row(run, moved):
    return ("loop", run, ("pm_header_deg", 60.0 + moved, 60.0, moved, 0.1, moved < 0.1))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_largest_move_either_order(order):
    rows = [_row("tt_iload_0_temp_85", 0.02), _row("ff_iload_0_temp_-40", 0.07)]
    rows = rows if order == 0 else rows[::-1]
    assert worst(rows)[0][1] == "ff_iload_0_temp_-40"


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_missing_over_any_move(order):
    missing = ("loop", "ss_iload_0_temp_85", ("pm_header_deg", None, 60.0, None, None, False))
    rows = [_row("tt_iload_0_temp_85", 0.09), missing]
    rows = rows if order == 0 else rows[::-1]
    assert worst(rows)[0][1] == "ss_iload_0_temp_85"


# RUN FOLDERS

def test_selects_corners_and_temperatures(tmp_path):
    for name in ("tt_temp_-40", "tt_temp_27", "ff_iload_0_temp_85", "ss_temp_85"):
        (tmp_path / "loop" / name).mkdir(parents=True)
        (tmp_path / "loop" / name / "run.sp").write_text(AC)
    runs = selected(tmp_path, ["loop"], corners=("tt", "ff"))
    assert [path.name for _, path in runs] == ["ff_iload_0_temp_85", "tt_temp_-40"]


def test_missing_bench_fails(tmp_path):
    assert steps.main([str(tmp_path), str(tmp_path / "out"), "--benches", "recovery"]) == 2


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "recovery" / "tt_temp_85"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(TRAN)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert steps.main([str(tmp_path / "spec"), str(tmp_path / "out"), "--benches", "recovery"]) == 2


# WHOLE RUN ON A STAND-IN NGSPICE
# The stand-in prints vddl_ns, moved by `shift` ns in the quarter-step deck.

def _fake_ngspice(tmp_path, monkeypatch, shift):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\nif grep -q 2.5e-11 \"$2\"; then echo 'vddl_ns = %s'; else echo 'vddl_ns = 3.0'; fi\n"
                      % (3.0 + shift))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    for run in ("tt_temp_-40", "ff_temp_85"):
        folder = tmp_path / "spec" / "recovery" / run
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(TRAN)


@pytest.mark.parametrize("shift, code", [(0.0099, 0), (0.0101, 1)], ids=["within", "moved"])
def test_whole_run(tmp_path, monkeypatch, capsys, shift, code):
    _fake_ngspice(tmp_path, monkeypatch, shift)
    assert steps.main([str(tmp_path / "spec"), str(tmp_path / "out"), "--benches", "recovery"]) == code
    printed = capsys.readouterr().out
    assert "| recovery | vddl_ns |" in printed
    assert "| recovery | 100p 250n | 2.5e-11 6.25e-08 | 2 |" in printed
    assert ("MOVED" in printed) == (code == 1)
    assert len((tmp_path / "out" / "figures.tsv").read_text().splitlines()) == 2
