import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from pherail import spice
from pherail.rail import leakage_sum
from pherail.rail.leakage_sum import LeakageError

CASES = ROOT / "tests" / "cases"
RUN = ROOT / "build/signoff/rail_sky130.sim.leakage/spec/leakage/tt_temp_85.0"
LISTING = (CASES / "leakage_listing.txt").read_text()
ON_PFET = "m.xload.xs1.xp.msky130_fd_pr__pfet_01v8_lvt"
OFF_PFET = "m.xload.xs2.xp.msky130_fd_pr__pfet_01v8_lvt"
NFET = "m.xload.xs1.xn.msky130_fd_pr__nfet_01v8_lvt"
BENCH_NA = 250.0


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "leakage_run.txt", folder / "run.log")
    shutil.copy(CASES / "leakage_run.sp", folder / "run.sp")
    return folder


def printed(values, skip=()):
    """ngspice print lines for the three listed devices, with zero for every parameter not given."""
    lines = ["i(vdd) = -1.0e-12", "i(vvddl) = -2.5e-07"]
    for device in (ON_PFET, NFET, OFF_PFET):
        for parameter in leakage_sum.PARAMETERS:
            if (device, parameter) not in skip:
                lines.append(f"@{device}[{parameter}] = {values.get((device, parameter), 0.0):.10e}")
    return "\n".join(lines) + "\n"


def fake_ngspice(monkeypatch, values, skip=()):
    decks = []

    def runner(deck, ngspice="ngspice", timeout=600):
        decks.append(deck.read_text())
        return LISTING if "listing expand" in decks[-1] else printed(values, skip)

    monkeypatch.setattr(leakage_sum, "run_ngspice", runner)
    return decks


# TERMINAL CURRENTS

def zero(**given):
    return {parameter: given.get(parameter, 0.0) for parameter in leakage_sum.PARAMETERS}


def test_off_pfet_draws_its_channel_current_from_the_source():
    drain, gate, source, bulk = leakage_sum.terminal_currents(zero(id=3e-9, vds=1.65), -1)
    assert (drain, gate, source, bulk) == pytest.approx((-3e-9, 0, 3e-9, 0))


def test_reverse_biased_source_junction_is_fed_from_the_bulk():
    drain, gate, source, bulk = leakage_sum.terminal_currents(zero(ibs=-1e-13, vds=1.65), -1)
    assert source == pytest.approx(-1e-13) and bulk == pytest.approx(1e-13)


def test_reverse_mode_moves_channel_and_substrate_current():
    drain, gate, source, bulk = leakage_sum.terminal_currents(zero(id=1e-9, isub=1e-12, vds=-0.5), 1)
    assert (drain, source, bulk) == pytest.approx((-1e-9, 1e-9 + 1e-12, -1e-12))


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("vds", [0.7, -0.7])
def test_terminal_currents_sum_to_zero(polarity, vds):
    values = {parameter: 1e-12 * (index + 1) for index, parameter in enumerate(leakage_sum.PARAMETERS)}
    values["vds"] = vds
    assert sum(leakage_sum.terminal_currents(values, polarity)) == pytest.approx(0, abs=1e-24)


# LISTING

def test_listing_gives_nodes_and_polarity():
    devices = leakage_sum.parse_listing(LISTING)
    assert devices[OFF_PFET] == (("xload.n2", "xload.n1", "vddl", "vdd"), -1)
    assert devices[NFET] == (("xload.n1", "xload.n0", "vssl", "0"), 1)
    assert len(devices) == 3


def test_listing_without_model_line_fails():
    with pytest.raises(LeakageError):
        leakage_sum.parse_listing(re.sub(r"(?m)^.*\.model.*$", "", LISTING))


# INPUTS

def test_setup_takes_models_temperature_and_supply():
    models, temp, vdd = leakage_sum.read_setup(CASES / "leakage_run.sp")
    assert (temp, vdd) == (85.0, 1.8)
    assert ".include /pdk/sky130A/libs.tech/combined/corners/tt.spice" in models
    assert ".param corner_factor=1" in models and not any("cells.spice" in line for line in models)


def test_missing_run_log(run, capsys):
    (run / "run.log").unlink()
    assert leakage_sum.main([str(run)]) == 2
    assert "run.log" in capsys.readouterr().out


def test_run_log_without_the_figure(run, capsys):
    shutil.copy(CASES / "leakage_no_figure.txt", run / "run.log")
    assert leakage_sum.main([str(run)]) == 2
    assert "domain_standby_na" in capsys.readouterr().out


def test_garbled_number(run, capsys):
    shutil.copy(CASES / "leakage_garbled.txt", run / "run.log")
    assert leakage_sum.main([str(run)]) == 2
    assert "not a number" in capsys.readouterr().out


def test_missing_device_current(run, monkeypatch, capsys):
    fake_ngspice(monkeypatch, {(OFF_PFET, "id"): 250e-9}, skip={(NFET, "ibd")})
    assert leakage_sum.main([str(run)]) == 2
    assert f"{NFET}[ibd]" in capsys.readouterr().out


# NGSPICE

def test_ngspice_absent(run, tmp_path):
    assert leakage_sum.main([str(run), "--ngspice", str(tmp_path / "no_ngspice")]) == 2


def test_ngspice_failing(run, tmp_path, monkeypatch):
    failed = subprocess.CompletedProcess([], 1, stdout="", stderr="Error: no such device\n")
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: failed)
    assert leakage_sum.main([str(run), "--work", str(tmp_path / "work")]) == 2
    assert "no such device" in (tmp_path / "work" / "listing.log").read_text()


# JUDGING

@pytest.mark.parametrize("ratio, code", [(1.0999, 0), (1.1001, 1), (0.9001, 0), (0.8999, 1)])
def test_bound_in_both_directions(run, monkeypatch, capsys, ratio, code):
    decks = fake_ngspice(monkeypatch, {(OFF_PFET, "id"): BENCH_NA * ratio * 1e-9, (OFF_PFET, "vds"): 1.65})
    assert leakage_sum.main([str(run)]) == code

    out = capsys.readouterr().out
    assert f"device_sum_na = {BENCH_NA * ratio:.6g}" in out and f"bench_na = {BENCH_NA:g}" in out
    assert f"agree = {'yes' if code == 0 else 'no'}" in out
    assert "vvddl vddl 0 1.652871" in decks[1] and "vvssl vssl 0 0.147631" in decks[1]


def test_rails_are_summed_apart(run, monkeypatch, capsys):
    values = {(ON_PFET, "id"): 2e-12, (OFF_PFET, "id"): 240e-9, (OFF_PFET, "vds"): 1.65, (OFF_PFET, "ibs"): -1e-9}
    fake_ngspice(monkeypatch, values)
    assert leakage_sum.main([str(run)]) == 0
    out = capsys.readouterr().out
    assert "from_vdd_na = 1.002" in out and "from_vddl_na = 239" in out


def test_zero_bench_cannot_be_judged():
    with pytest.raises(LeakageError):
        leakage_sum.judge(250.0, 0.0)


# SECOND SIMULATION

# CI installs ngspice and signoff, so this run fails rather than passes where either is missing.
def test_device_sum_matches_the_bench_at_tt_85(tmp_path, capsys):
    # The exit status of signoff judges the bench's own rows, which are not under test here, so it is not checked.
    subprocess.run(["signoff", "sim", "signoff/rail_sky130.toml", "leakage", "--schematic", "--corner", "tt",
                    "--samples", "0", "--at", "temp=85"], cwd=ROOT, capture_output=True, timeout=600)
    assert leakage_sum.main([str(RUN), "--work", str(tmp_path)]) == 0

    out = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    devices, sources = float(out["device_sum_na"]), float(out["sources_na"])
    assert abs(devices - sources) / sources < 1e-3, f"devices {devices} nA against sources {sources} nA"
