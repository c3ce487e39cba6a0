import json
import math
import re
from types import SimpleNamespace

import klayout.db as db
import pytest

import pherail
from pherail.cell import ParamError
from pherail.views.symbol import symbol_pins
from test_pair_mirror_layout import spice_devices
from test_views import subckt_ports

# CELLS
# kind, kit, keyword arguments, the segment lengths asked for (ladders and resistors)
LADDERS = {
    "sky130_ladder_count": ("ladder", "sky130", {"dev": "res_xhigh_po_0p35", "segments": 3, "l": 4.0}, [4.0] * 3),
    "sky130_ladder_split": ("ladder", "sky130", {"dev": "res_xhigh_po_1p41", "segments": [12.005, 5.0], "body": 5.0},
                            [12.005, 5.0]),
    "sky130_ladder_default_body": ("ladder", "sky130", {"dev": "res_xhigh_po_0p69", "segments": [50.005, 50.0]},
                                   [50.005, 50.0]),
    "sg13g2_ladder_split": ("ladder", "sg13g2", {"dev": "rhigh", "segments": 3, "l": 6.0, "w": 1.0, "body": 4.0},
                            [6.0] * 3),
    "sky130_resistor": ("resistor", "sky130", {"dev": "res_xhigh_po_0p69", "l": 12.0, "body": 5.0}, [12.0]),
    "sg13g2_resistor": ("resistor", "sg13g2", {"dev": "rhigh", "l": 3.0}, [3.0]),
}
MIMS = {
    "sky130_mim": ("mim", "sky130", {"w": 5.0, "l": 5.0}, None),
    "sky130_mim_least": ("mim", "sky130", {"w": 1.0, "l": 1.0}, None),
    "sg13g2_mim": ("mim", "sg13g2", {"w": 5.0, "l": 5.0}, None),
    "sg13g2_mim_least": ("mim", "sg13g2", {"w": 1.14, "l": 1.145}, None),
}
DECAPS = {
    "sky130_decap": ("decap", "sky130", {"dev": "nfet_01v8", "fingers": 4, "w": 1.0, "l": 1.0}, None),
    "sg13g2_decap": ("decap", "sg13g2", {"dev": "sg13_lv_pmos", "fingers": 2, "w": 1.0, "l": 0.5}, None),
}
CELLS = {**LADDERS, **MIMS, **DECAPS}
BUILD = {"ladder": pherail.ladder, "resistor": pherail.resistor, "mim": pherail.mim, "decap": pherail.decap}


def expected_ports(kind, lengths):
    if kind in ("ladder", "resistor"):
        return ["TOP", *(f"T{k}" for k in range(1, len(lengths))), "BOT", "B"]
    return ["TOP", "BOT"] if kind == "mim" else ["G", "S"]


def resistor_lines(text):
    """XR lines inside the subcircuit as name, nodes, and width (None where the model sets it) and length in um."""
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0]
    lines = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or not words[0].startswith("XR"):
            continue
        values = dict(re.findall(r"\b([wl])=(\S+)", line))
        lines.append(SimpleNamespace(name=words[0], start=words[1], end=words[2], bulk=words[3], model=words[4],
                                     w=float(values["w"].removesuffix("u")) if "w" in values else None,
                                     l=float(values["l"].removesuffix("u"))))
    return lines


def draw(key, folder):
    kind, kit_name, arguments, lengths = CELLS[key]
    kit = pherail.load_kit(kit_name)
    cell = BUILD[kind](kit, **arguments)
    cell.write(folder)
    layout = db.Layout()
    layout.read(str(folder / f"{cell.name}.gds"))
    assert len(layout.top_cells()) == 1
    spice = (folder / f"{cell.name}.spice").read_text()
    pins = json.loads((folder / f"{cell.name}.pins.json").read_text())["pins"]
    return SimpleNamespace(key=key, kind=kind, kit=kit, arguments=arguments, lengths=lengths, cell=cell,
                           folder=folder, layout=layout, top=layout.top_cells()[0], spice=spice, pins=pins)


# Each cell is drawn and read back once for the whole module, on first use.
@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    drawn = {}

    def get(key):
        if key not in drawn:
            drawn[key] = draw(key, tmp_path_factory.mktemp(key))
        return drawn[key]

    return get


def region(drawn, name):
    index = drawn.layout.find_layer(*drawn.kit.layer(name))
    return db.Region() if index is None else db.Region(drawn.top.begin_shapes_rec(index)).merged()


def pin_box(drawn, pin):
    return db.Box(*(round(value / drawn.layout.dbu) for value in pin["box"]))


def pin_layers(kit):
    """Pin and label layer of every metal a port can lie on."""
    layers = {kit.role("metal1"): (kit.role("metal1_pin"), kit.role("metal1_label"))}
    capacitor = kit.capacitor()
    for metal, pin, label in (capacitor.top, capacitor.bottom):
        layers[metal] = (pin, label)
    return layers


def bodies(drawn):
    """Body lengths in um, left to right, the dummy at each end included."""
    resistor = drawn.kit.resistor(drawn.arguments["dev"])
    boxes = sorted((polygon.bbox() for polygon in region(drawn, resistor.body[0]).each()),
                   key=lambda box: box.left)
    return [box.height() * drawn.layout.dbu for box in boxes]


def segments_of(lines):
    """Body lengths per segment, walking the chain from TOP to BOT."""
    segments, current = [], []
    for line in lines:
        current.append(line.l)
        if not line.end.startswith("N"):
            segments.append(current)
            current = []
    assert not current, "chain ends on an internal node"
    return segments


# PORTS

@pytest.mark.parametrize("key", CELLS)
def test_ports_follow_pins_and_symbol(cells, key):
    drawn = cells(key)
    ports = subckt_ports(drawn.spice)
    symbol = (drawn.folder / f"{drawn.cell.name}.sym").read_text()

    assert ports == expected_ports(drawn.kind, drawn.lengths)
    assert [pin["name"] for pin in drawn.pins] == ports
    assert symbol_pins(symbol) == ports


@pytest.mark.parametrize("key", CELLS)
def test_every_label_on_its_pin_box(cells, key):
    drawn = cells(key)
    layout, layers = drawn.layout, pin_layers(drawn.kit)
    pins = {pin["name"]: pin for pin in drawn.pins}
    labelled = set()

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in drawn.top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            assert text.string in pins, f"label {text.string} names no port"
            pin = pins[text.string]
            box = pin_box(drawn, pin)
            pin_layer, label_layer = layers[pin["layer"]]

            assert (info.layer, info.datatype) == drawn.kit.layer(label_layer), \
                f"label {text.string} on {info}, not on {label_layer}"
            assert box.contains(text.position()), f"label {text.string} at {text.position()} is outside {box}"
            assert (db.Region(box) - region(drawn, pin_layer)).is_empty(), f"no {pin_layer} under {text.string}"
            labelled.add(text.string)

    assert labelled == set(pins)


@pytest.mark.parametrize("key", CELLS)
def test_every_pin_box_on_its_metal(cells, key):
    drawn = cells(key)
    for pin in drawn.pins:
        box = db.Region(pin_box(drawn, pin))
        assert tuple(pin["gds"]) == drawn.kit.layer(pin["layer"])
        assert (box - region(drawn, pin["layer"])).is_empty(), f"port {pin['name']} is off {pin['layer']}"


# MIM PLATES

@pytest.mark.parametrize("key", MIMS)
def test_mim_top_and_bottom_metals(cells, key):
    drawn = cells(key)
    capacitor = drawn.kit.capacitor()
    pins = {pin["name"]: pin for pin in drawn.pins}

    assert pins["TOP"]["layer"] == capacitor.top[0]
    assert pins["BOT"]["layer"] == capacitor.bottom[0]
    assert tuple(pins["TOP"]["gds"]) == drawn.kit.layer(capacitor.top[0])
    assert tuple(pins["BOT"]["gds"]) == drawn.kit.layer(capacitor.bottom[0])


@pytest.mark.parametrize("key", MIMS)
def test_mim_netlist_line(cells, key):
    drawn = cells(key)
    capacitor = drawn.kit.capacitor()
    unit = drawn.kit.spice_unit
    w, l = drawn.arguments["w"], drawn.arguments["l"]
    body = drawn.spice.split(".subckt", 1)[1].split(".ends", 1)[0].splitlines()[1:]

    assert [line.split() for line in body if line.strip()] == \
        [["XC1", "TOP", "BOT", capacitor.model, f"w={w:g}{unit}", f"l={l:g}{unit}"]]


# DECAP

@pytest.mark.parametrize("key", DECAPS)
def test_decap_ties_source_drain_and_body(cells, key):
    drawn = cells(key)
    arguments = drawn.arguments
    devices = spice_devices(drawn.spice)

    assert len(devices) == 1
    device = devices[0]
    assert (device.drain, device.gate, device.source, device.bulk) == ("S", "G", "S", "S")
    assert (device.w, device.l, device.m) == (arguments["w"], arguments["l"], arguments["fingers"])
    assert drawn.kit.device(arguments["dev"]).model in drawn.spice


# LADDER NETLIST

@pytest.mark.parametrize("key", LADDERS)
def test_one_line_per_body(cells, key):
    drawn = cells(key)
    lines = resistor_lines(drawn.spice)
    drawn_bodies = bodies(drawn)

    assert len(lines) == len(drawn_bodies) - 2
    assert [line.l for line in lines] == pytest.approx(drawn_bodies[1:-1], abs=1e-6)


@pytest.mark.parametrize("key", LADDERS)
def test_chain_runs_top_to_bottom(cells, key):
    drawn = cells(key)
    lines = resistor_lines(drawn.spice)
    resistor = drawn.kit.resistor(drawn.arguments["dev"])
    width = drawn.arguments.get("w", resistor.w_range[0]) if resistor.spice_width else None

    assert lines[0].start == "TOP" and lines[-1].end == "BOT"
    assert all(first.end == second.start for first, second in zip(lines, lines[1:]))
    assert all((line.bulk, line.model, line.w) == ("B", resistor.model, width) for line in lines)
    assert [line.name for line in lines] == [f"XR{k}" for k in range(1, len(lines) + 1)]

    segment = 1
    for line in lines[:-1]:
        if line.end.startswith("N"):
            assert re.fullmatch(rf"N{segment}_\d+", line.end), line.end
        else:
            assert line.end == f"T{segment}"
            segment += 1
    assert segment == len(drawn.lengths)


@pytest.mark.parametrize("key", LADDERS)
def test_segments_sum_to_lengths(cells, key):
    drawn = cells(key)
    segments = segments_of(resistor_lines(drawn.spice))

    assert [sum(bodies) for bodies in segments] == pytest.approx(drawn.lengths, abs=1e-6)


@pytest.mark.parametrize("key", LADDERS)
def test_long_segment_split(cells, key):
    drawn = cells(key)
    body = drawn.arguments.get("body", 50.0)
    grid = drawn.kit.grid

    for length, bodies in zip(drawn.lengths, segments_of(resistor_lines(drawn.spice))):
        assert len(bodies) == math.ceil(length / body - 1e-9), (length, bodies)
        assert max(bodies) <= body + 1e-9, (length, bodies)
        assert max(bodies) - min(bodies) <= grid + 1e-9, (length, bodies)


# HEADS AGAINST THE NETLIST
# Metal 1 is merged and each body's two heads are found in a strip past its ends. A node of the netlist must be one
# piece of metal in the layout, two nodes two pieces, and every port's pin box must sit on the piece of its node.

def heads(drawn):
    """Metal 1 pieces at the lower and upper end of each active body, left to right, as indexes into the pieces."""
    resistor = drawn.kit.resistor(drawn.arguments["dev"])
    boxes = sorted((polygon.bbox() for polygon in region(drawn, resistor.body[0]).each()), key=lambda box: box.left)
    pieces = list(region(drawn, drawn.kit.role("metal1")).each())
    bus = [index for index, piece in enumerate(pieces)
           if db.Region(piece).interacting(db.Region(pin_box(drawn, drawn.pins[-1]))).count()]
    assert len(bus) == 1
    reach = round(3.0 / drawn.layout.dbu)

    def piece_at(box):
        found = [index for index, piece in enumerate(pieces)
                 if index not in bus and db.Region(piece).interacting(db.Region(box)).count()]
        assert len(found) == 1, f"{len(found)} metal pieces at {box}"
        return found[0]

    ends = [(piece_at(db.Box(box.left, box.bottom - reach, box.right, box.bottom)),
             piece_at(db.Box(box.left, box.top, box.right, box.top + reach))) for box in boxes[1:-1]]
    return pieces, bus[0], ends


def piece_of_pin(drawn, pieces, name):
    box = db.Region(pin_box(drawn, next(pin for pin in drawn.pins if pin["name"] == name)))
    found = [index for index, piece in enumerate(pieces) if db.Region(piece).interacting(box).count()]
    assert len(found) == 1, f"port {name} touches {len(found)} metal pieces"
    return found[0]


@pytest.mark.parametrize("key", LADDERS)
def test_heads_join_as_netlist(cells, key):
    drawn = cells(key)
    pieces, bus, ends = heads(drawn)
    lines = resistor_lines(drawn.spice)
    assert len(ends) == len(lines)

    nodes = {"TOP": piece_of_pin(drawn, pieces, "TOP")}
    for line, pair in zip(lines, ends):
        assert nodes[line.start] in pair, f"{line.name} does not start on {line.start}"
        lower, upper = pair
        assert lower != upper, f"{line.name} is shorted"
        assert line.end not in nodes, f"{line.end} is reached twice"
        nodes[line.end] = upper if nodes[line.start] == lower else lower

    assert len(set(nodes.values())) == len(nodes)
    assert bus not in nodes.values()
    for pin in drawn.pins[:-1]:
        assert piece_of_pin(drawn, pieces, pin["name"]) == nodes[pin["name"]], f"port {pin['name']} off its node"
    assert piece_of_pin(drawn, pieces, "B") == bus


# A body limit off the grid must be refused, or else met with bodies no longer than it.
@pytest.mark.parametrize("kit, dev, lengths", [("sky130", "res_xhigh_po_1p41", [8.005, 2.0]),
                                               ("sg13g2", "rhigh", [8.005, 2.0])], ids=["sky130", "sg13g2"])
def test_off_grid_body_never_exceeded(kit, dev, lengths):
    body = 4.003
    try:
        cell = pherail.ladder(kit, dev, lengths, body=body)
    except ParamError as error:
        assert "body" in str(error)
        return
    longest = max(line.l for line in resistor_lines(cell.spice))
    assert longest <= body, f"a body of {longest:g} um past the {body:g} um limit"
