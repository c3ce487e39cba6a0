import pytest

from pherail.spice import SpiceError, printed, run_batch


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


@pytest.fixture
def deck(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    path = folder / "run.sp"
    path.write_text("* deck\n.end\n")
    return path


def test_returns_output_and_keeps_log(tmp_path, deck):
    ngspice = fake_ngspice(tmp_path, 'echo "ron_ohm = 1"; echo "threads $OMP_NUM_THREADS" >&2')
    assert run_batch(deck, ngspice) == "ron_ohm = 1\n"
    assert deck.with_suffix(".log").read_text() == "ron_ohm = 1\nthreads 1\n"


def test_missing_ngspice_fails(tmp_path, deck):
    with pytest.raises(SpiceError, match="not installed"):
        run_batch(deck, str(tmp_path / "no_ngspice"))


def test_failing_run_fails_and_keeps_log(tmp_path, deck):
    with pytest.raises(SpiceError, match="exited with 3"):
        run_batch(deck, fake_ngspice(tmp_path, 'echo "Error: no such model"; exit 3'))
    assert "no such model" in deck.with_suffix(".log").read_text()


def test_run_past_timeout_fails(tmp_path, deck):
    with pytest.raises(SpiceError, match="ran past"):
        run_batch(deck, fake_ngspice(tmp_path, "sleep 5"), timeout=0.5)


# PRINTED FIGURES

def test_printed_keeps_every_value_in_order():
    text = "gm_ns = 425.5\nNo. of Data Rows : 3\n  gm_ns =  3.6e+02\ncrossover_hz=12\n"
    assert printed(text) == {"gm_ns": [425.5, 360.0]}


@pytest.mark.parametrize("line", ["gm_ns = 3.6x", "gm_ns = 3.6 targ= 1e-9", "gm_ns = "])
def test_printed_value_that_is_no_number_fails(line):
    with pytest.raises(SpiceError, match="holds no number"):
        printed(line + "\n")
