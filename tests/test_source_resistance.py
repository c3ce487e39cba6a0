import pytest

from pherail.checks import source_resistance
from pherail.checks.source_resistance import NetlistError, read, source_voltages, value

# Half 1 reaches S through 10 Ohm, half 2 through 30 Ohm.
PLAIN = """* two devices, extracted
.subckt cell D1 D2 G1 G2 S B
X0 D1__a G1__a S__t1 B nfet w=4 l=0.5
X1 S__t2 G2__a D2__a B nfet w=4 l=0.5
X2 B B B B nfet w=4 l=0.5
R0 S S__t1 10
R1 S S__t2 30
R2 D1 D1__a 5
C0 S B 1f
.ends cell
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(path, *extra):
    return source_resistance.main([str(path), *extra])


# SOLVE

def test_each_half_through_its_own_resistor(tmp_path, capsys):
    assert run(write(tmp_path, PLAIN)) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["source_rise_G1_mv"]) == pytest.approx(0.2)
    assert float(figures["source_rise_G2_mv"]) == pytest.approx(0.6)
    assert float(figures["source_resistance_difference_ohm"]) == pytest.approx(-20)


def test_swapped_halves_swap_the_sign(tmp_path, capsys):
    assert run(write(tmp_path, PLAIN), "--gates", "G2,G1") == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["source_resistance_difference_ohm"]) == pytest.approx(20)


def test_units_of_a_half_share_its_current(tmp_path):
    # Two half 1 devices behind 10 and 30 Ohm take 10 uA each; a shared 5 Ohm feeds both.
    text = PLAIN.replace("X2 B B B B nfet w=4 l=0.5\n", "X2 D1__a G1__b S__t3 B nfet w=4 l=0.5\n")
    text = text.replace("R0 S S__t1 10\n", "R0 S__n S__t1 10\nR3 S__n S__t3 30\nR4 S S__n 5\n")
    devices, resistors = read(write(tmp_path, text))
    terminals, means = source_voltages(devices, resistors, "S", ["G1", "G2"], 20e-6)
    assert sorted(terminals["G1"]) == pytest.approx([20e-6 * 5 + 10e-6 * 10, 20e-6 * 5 + 10e-6 * 30])
    assert means["G1"] == pytest.approx(20e-6 * 5 + 10e-6 * 20)


def test_source_listed_first_is_found(tmp_path):
    devices, resistors = read(write(tmp_path, PLAIN))
    _, means = source_voltages(devices, resistors, "S", ["G2", "G1"], 1e-3)
    assert means["G2"] == pytest.approx(30e-3)


@pytest.mark.parametrize("text, number", [("20u", 20e-6), ("1.5k", 1500), ("2meg", 2e6), ("231.8", 231.8)])
def test_spice_numbers(text, number):
    assert value(text) == pytest.approx(number)


# FAILURES

@pytest.mark.parametrize("case, edit, words", [
    ("garbled_resistor", ("R1 S S__t2 30", "R1 S S__t2 thirty"), ("unparsed", "R1")),
    ("zero_resistor", ("R1 S S__t2 30", "R1 S S__t2 0"), ("unparsed", "R1")),
    ("short_device", ("X1 S__t2 G2__a D2__a B nfet w=4 l=0.5", "X1 S__t2 G2__a"), ("unparsed", "X1")),
    ("unknown_element", ("C0 S B 1f", "L0 S B 1n"), ("unparsed", "L0")),
    ("no_half_2", ("G2__a", "G3__a"), ("G2",)),
    ("floating_terminal", ("R1 S S__t2 30", "R1 S__x S__t2 30"), ("reach", "S")),
    ("source_off_the_port", ("X1 S__t2 G2__a", "X1 Q__t2 G2__a"), ("X1", "S")),
])
def test_bad_netlist_fails(tmp_path, capsys, case, edit, words):
    assert edit[0] in PLAIN
    path = write(tmp_path, PLAIN.replace(edit[0], edit[1], 1))
    assert run(path) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    message = captured.err.strip()
    assert "\n" not in message
    for word in words:
        assert word in message, message


def test_missing_netlist_fails(tmp_path, capsys):
    assert run(tmp_path / "absent.spice") == 2
    assert "absent.spice" in capsys.readouterr().err


def test_netlist_without_devices_fails(tmp_path, capsys):
    assert run(write(tmp_path, "* nothing\nR0 S S__t1 10\n")) == 2
    assert "no device" in capsys.readouterr().err


@pytest.mark.parametrize("gates", ["G1", "G1,", "G1,G2,G3"])
def test_gates_must_name_two_nets(tmp_path, capsys, gates):
    assert run(write(tmp_path, PLAIN), "--gates", gates) == 2
    assert "--gates" in capsys.readouterr().err


def test_garbled_current_fails(tmp_path, capsys):
    assert run(write(tmp_path, PLAIN), "--current", "lots") == 2
    assert capsys.readouterr().out == ""


def test_error_type_is_one_line(tmp_path):
    with pytest.raises(NetlistError) as caught:
        read(tmp_path / "absent.spice")
    assert "\n" not in str(caught.value)
