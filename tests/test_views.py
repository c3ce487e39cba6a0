import json
import subprocess

import klayout.db as db
import pytest

import pherail
from pherail.views.symbol import symbol_pins

ARRAYS = {
    "nfet": ("sky130", "nfet_01v8", 8, 2.0, 0.15),
    "pfet_hvt": ("sky130", "pfet_01v8_hvt", 40, 5.0, 0.15),
    "pfet_lvt_odd": ("sky130", "pfet_01v8_lvt", 3, 0.42, 0.35),
    "sg13g2_pmos": ("sg13g2", "sg13_lv_pmos", 40, 5.0, 0.13),
    "sg13g2_hv_nmos_odd": ("sg13g2", "sg13_hv_nmos", 3, 0.3, 0.45),
}


def subckt_ports(text):
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise AssertionError("no .subckt line")


def order_faults(symbol_text, ports):
    pins = symbol_pins(symbol_text)
    faults = [f"symbol pin {i + 1} is {pin}, subcircuit port {i + 1} is {port}"
              for i, (pin, port) in enumerate(zip(pins, ports)) if pin != port]
    if len(pins) != len(ports):
        faults.append(f"symbol has {len(pins)} pins, subcircuit has {len(ports)} ports")
    return faults


def swap_pins(symbol_text, first, second):
    swapped = {first: second, second: first}
    lines = []
    for line in symbol_text.splitlines(keepends=True):
        if line.startswith("B 5 "):
            for name in swapped:
                if f"{{name={name} " in line:
                    line = line.replace(f"{{name={name} ", f"{{name={swapped[name]} ")
                    break
        lines.append(line)
    return "".join(lines)


@pytest.fixture(scope="module", params=ARRAYS.values(), ids=ARRAYS.keys())
def written(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    kit = pherail.load_kit(request.param[0])
    cell = pherail.array(kit, *request.param[1:])
    cell.write(folder)
    return folder, cell.name, kit


def read_top(path):
    layout = db.Layout()
    layout.read(str(path))
    assert len(layout.top_cells()) == 1
    return layout, layout.top_cells()[0]


def top_shapes(layout, top, pair):
    index = layout.find_layer(*pair)
    assert index is not None, f"layer {pair} not in layout"
    return top.shapes(index)


# LAYOUT LABELS AND PINS

def test_every_port_labelled_on_met1(written):
    folder, name, kit = written
    ports = subckt_ports((folder / f"{name}.spice").read_text())
    layout, top = read_top(folder / f"{name}.gds")
    met1 = db.Region(top_shapes(layout, top, kit.layer(kit.role("metal1")))).merged()
    labels = [shape.text for shape in top_shapes(layout, top, kit.layer(kit.role("metal1_label"))).each()
              if shape.is_text()]

    assert ports
    for port in ports:
        spots = [text.position() for text in labels if text.string == port]
        assert spots, f"port {port} has no label"
        assert any(polygon.inside(spot) for spot in spots for polygon in met1.each()), \
            f"label {port} at {spots} is off met1"


def test_pins_json_on_met1(written):
    folder, name, kit = written
    ports = subckt_ports((folder / f"{name}.spice").read_text())
    pins = json.loads((folder / f"{name}.pins.json").read_text())["pins"]
    layout, top = read_top(folder / f"{name}.gds")
    met1 = db.Region(top_shapes(layout, top, kit.layer(kit.role("metal1"))))

    assert sorted(pin["name"] for pin in pins) == sorted(ports)
    for pin in pins:
        left, bottom, right, top_edge = (round(value / layout.dbu) for value in pin["box"])
        assert left < right and bottom < top_edge, pin
        assert pin["layer"] == kit.role("metal1") and tuple(pin["gds"]) == kit.layer(kit.role("metal1")), pin
        assert (db.Region(db.Box(left, bottom, right, top_edge)) - met1).is_empty(), f"pin {pin['name']} is off met1"


# SYMBOL

def test_symbol_follows_port_order(written):
    folder, name, _ = written
    ports = subckt_ports((folder / f"{name}.spice").read_text())
    symbol = (folder / f"{name}.sym").read_text()

    assert symbol_pins(symbol) == ports
    assert order_faults(symbol, ports) == []


@pytest.mark.parametrize("pair", [("D", "G"), ("G", "D"), ("D", "B"), ("S", "B")], ids="-".join)
def test_swapped_symbol_pins_reported(pair):
    cell = pherail.array("sky130", "nfet_01v8", 2, 1.0, 0.15)
    ports = subckt_ports(cell.spice)
    swapped = swap_pins(cell.symbol, *pair)

    assert sorted(symbol_pins(swapped)) == sorted(ports)
    faults = order_faults(swapped, ports)
    assert len(faults) == 2, faults
    assert all(pair[0] in fault and pair[1] in fault for fault in faults)


# XSCHEM NETLIST

def pin_centres(symbol_text):
    centres = []
    for line in symbol_text.splitlines():
        if line.startswith("B 5 "):
            x1, y1, x2, y2 = (float(v) for v in line.split()[2:6])
            name = line.split("name=")[1].split()[0]
            centres.append(((x1 + x2) / 2, (y1 + y2) / 2, name))
    return centres


def test_xschem_netlists_ports_in_order(tmp_path):
    cell = pherail.array("sky130", "nfet_01v8", 2, 1, 0.15)
    cell.write(tmp_path)
    nets = {port: f"net_{port.lower()}" for port in cell.ports}
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell.name}.sym}} 0 0 0 0 {{name=x1}}"]
    for index, (x, y, port) in enumerate(pin_centres(cell.symbol)):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab={nets[port]}}}")
    (tmp_path / "top.sch").write_text("\n".join(lines) + "\n")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)

    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(tmp_path), "top.sch"],
                   cwd=tmp_path, env={"HOME": str(home), "PATH": __import__("os").environ["PATH"]},
                   capture_output=True, timeout=120)
    netlist = (tmp_path / "top.spice").read_text()
    instance = next(line.split() for line in netlist.splitlines() if line.lower().startswith("x1 "))
    assert instance[1:-1] == list(nets.values()) and instance[-1] == cell.name
