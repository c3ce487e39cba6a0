import json
import re
from types import SimpleNamespace

import klayout.db as db
import pytest

import pherail
from pherail.primitives.mirror import matched, order
from pherail.primitives.pair import rows_of
from pherail.views.symbol import symbol_pins
from test_views import subckt_ports

# CELLS
# kind, kit, dev, keyword arguments
PAIRS = {
    "sky130_centroid": ("pair", "sky130", "nfet_01v8", {"w": 1.0, "l": 0.5, "fingers": 4}),
    "sky130_interdigitated": ("pair", "sky130", "pfet_01v8", {"w": 0.42, "l": 0.15, "style": "interdigitated",
                                                              "fingers": 3, "dummies": 1}),
    "sg13g2_centroid": ("pair", "sg13g2", "sg13_lv_pmos", {"w": 2.0, "l": 0.13, "fingers": 2, "dummies": 0}),
    "sg13g2_interdigitated": ("pair", "sg13g2", "sg13_lv_nmos", {"w": 1.0, "l": 0.5, "style": "interdigitated",
                                                                 "fingers": 4}),
}
RATIOS = ("1:8", "2:8", "3:6", "2:4")
MIRRORS = {
    **{f"sky130_{ratio.replace(':', 'to')}": ("mirror", "sky130", "nfet_01v8", {"ratio": ratio, "l": 0.5})
       for ratio in RATIOS},
    **{f"sg13g2_{ratio.replace(':', 'to')}": ("mirror", "sg13g2", "sg13_lv_pmos", {"ratio": ratio, "l": 0.3, "w": 1.0})
       for ratio in RATIOS},
}
CELLS = {**PAIRS, **MIRRORS}
MATCHED = {
    "sky130_sources": ("matched", "sky130", "pfet_01v8", {"ratio": "2:2", "l": 1.0}),
    "sky130_cascodes": ("matched", "sky130", "pfet_01v8", {"ratio": "4:4", "l": 0.5, "w": 1.0, "sources": "split"}),
    "sg13g2_cascodes": ("matched", "sg13g2", "sg13_lv_nmos", {"ratio": "2:6", "l": 0.5, "w": 1.0, "sources": "split"}),
}
TRACED = {**CELLS, **MATCHED}
CENTROIDS = [key for key, case in TRACED.items() if case[0] != "pair" or "style" not in case[3]]
INTERDIGITATED = [key for key, case in PAIRS.items() if case[3].get("style") == "interdigitated"]


def spice_devices(text):
    """Device lines inside the subcircuit as nodes, W and L in um and m."""
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0]
    devices = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        values = dict(re.findall(r"\b([wlm])=(\S+)", line))
        devices.append(SimpleNamespace(name=words[0], drain=words[1], gate=words[2], source=words[3],
                                       bulk=words[4], w=float(values["w"].removesuffix("u")),
                                       l=float(values["l"].removesuffix("u")), m=int(values["m"])))
    return devices


# NET TRACE
# The GDS is read back and its conductors connected, so that each gate is matched to a device by the nets its
# poly and its two diffusion sides reach. The labels name the nets.

def connected(layout, top, kit, device):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        index = layout.find_layer(*kit.layer(name))
        return l2n.make_polygon_layer(layout.layer(*kit.layer(name)) if index is None else index, name)

    diffusion, poly = layer(device.diffusion), layer(kit.role("poly"))
    sides = diffusion - poly
    l2n.register(sides, "sides")
    contact = layer(kit.role("contact"))
    metals = [layer(kit.role(role)) for role in ("interconnect", "interconnect_via", "metal1", "via1", "metal2")
              if kit.role(role)]
    metal1 = metals[-3]
    bottom = [sides, poly, metals[0]]
    if device.tap != device.diffusion:
        bottom.append(layer(device.tap))
    for conductor in [contact, *bottom, *metals]:
        l2n.connect(conductor)
    for conductor in bottom:
        l2n.connect(conductor, contact)
    for lower, upper in zip(metals, metals[1:]):
        l2n.connect(lower, upper)
    labels = l2n.make_text_layer(layout.find_layer(*kit.layer(kit.role("metal1_label"))), "labels")
    l2n.connect(metal1, labels)
    if kit.role("metal2_label") and layout.find_layer(*kit.layer(kit.role("metal2_label"))) is not None:
        upper = l2n.make_text_layer(layout.find_layer(*kit.layer(kit.role("metal2_label"))), "labels2")
        l2n.connect(metals[-1], upper)
    l2n.extract_netlist()
    return l2n, SimpleNamespace(sides=sides, poly=poly, contact=contact, metal1=metal1, metal2=metals[-1])


def flat(layout, top, kit, name):
    index = layout.find_layer(*kit.layer(name))
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def net_name(net):
    return net.expanded_name() if net is not None else None


def trace(folder, cell, kit, dev):
    layout = db.Layout()
    layout.read(str(folder / f"{cell.name}.gds"))
    assert len(layout.top_cells()) == 1
    top = layout.top_cells()[0]
    device = kit.device(dev)
    l2n, layers = connected(layout, top, kit, device)

    # Taps share the diffusion layer on sg13g2, so the islands are those a gate crosses.
    diffusion, poly = flat(layout, top, kit, device.diffusion), flat(layout, top, kit, kit.role("poly"))
    gate_region = (diffusion & poly).merged()
    islands = diffusion.interacting(gate_region)
    sides = diffusion - poly
    gates = []
    for polygon in gate_region.each():
        box = polygon.bbox()
        island = islands.interacting(db.Region(polygon))
        nets = sorted(net_name(l2n.probe_net(layers.sides, piece.bbox().center()))
                      for piece in (sides & island).each())
        gates.append(SimpleNamespace(box=box, area=polygon.area(), island=island,
                                     gate=net_name(l2n.probe_net(layers.poly, box.center())), sides=tuple(nets)))
    circuit = l2n.netlist().circuit_by_name(cell.name)
    return SimpleNamespace(layout=layout, top=top, l2n=l2n, layers=layers, circuit=circuit, gates=gates)


def gates_of(drawn, device):
    return [gate for gate in drawn.gates
            if gate.gate == device.gate and gate.sides == tuple(sorted((device.drain, device.source)))]


def dummy_gates(drawn):
    return [gate for gate in drawn.gates if gate.gate == "B" and gate.sides == ("B", "B")]


def centroid(gates):
    return (sum(gate.box.center().x for gate in gates) / len(gates),
            sum(gate.box.center().y for gate in gates) / len(gates))


def draw(key, folder):
    kind, kit_name, dev, arguments = TRACED[key]
    kit = pherail.load_kit(kit_name)
    cell = {"pair": pherail.pair, "mirror": pherail.mirror, "matched": matched}[kind](kit, dev, **arguments)
    cell.write(folder)
    spice = (folder / f"{cell.name}.spice").read_text()
    return SimpleNamespace(key=key, kind=kind, kit=kit, dev=dev, arguments=arguments, cell=cell, folder=folder,
                           spice=spice, devices=spice_devices(spice), **vars(trace(folder, cell, kit, dev)))


# Each cell is drawn and traced once for the whole module, on first use.
@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    drawn = {}

    def get(key):
        if key not in drawn:
            drawn[key] = draw(key, tmp_path_factory.mktemp(key))
        return drawn[key]

    return get


def expected_dummies(drawn):
    if drawn.kind != "pair":
        return 2
    rows = 1 if drawn.arguments.get("style") == "interdigitated" else 2
    return 2 * drawn.arguments.get("dummies", 2) * rows


# GATES AGAINST THE NETLIST

@pytest.mark.parametrize("key", TRACED)
def test_gates_match_spice(cells, key):
    drawn = cells(key)
    matched = 0
    for device in drawn.devices:
        gates = gates_of(drawn, device)
        w, l = round(device.w / drawn.layout.dbu), round(device.l / drawn.layout.dbu)

        assert len(gates) == device.m, f"{device.name}: {len(gates)} gates for m={device.m}"
        assert sum(gate.area for gate in gates) == device.m * w * l
        assert all((gate.box.width(), gate.box.height()) == (l, w) for gate in gates), device.name
        matched += len(gates)

    assert len(drawn.devices) == 2
    assert len(dummy_gates(drawn)) == expected_dummies(drawn)
    assert len(drawn.gates) == matched + expected_dummies(drawn), \
        [(gate.gate, gate.sides) for gate in drawn.gates]


@pytest.mark.parametrize("key", TRACED)
def test_every_named_net_is_whole(cells, key):
    drawn = cells(key)
    names = [net.name for net in drawn.circuit.each_net() if net.name]
    ports = subckt_ports(drawn.spice)

    assert sorted(names) == sorted(ports)


# COMMON CENTROID
# The centroids of the two halves, or of the input and output units, must fall on one point within a grid step.
# The interdigitated pair is one row, so its centroids share y but sit one pitch apart in x.

@pytest.mark.parametrize("key", CENTROIDS)
def test_centroids_coincide(cells, key):
    drawn = cells(key)
    grid = round(drawn.kit.grid / drawn.layout.dbu)
    first, second = (centroid(gates_of(drawn, device)) for device in drawn.devices)

    assert abs(first[0] - second[0]) <= grid, (first, second)
    assert abs(first[1] - second[1]) <= grid, (first, second)


@pytest.mark.parametrize("key", INTERDIGITATED)
def test_interdigitated_centroids_apart_in_x(cells, key):
    drawn = cells(key)
    grid = round(drawn.kit.grid / drawn.layout.dbu)
    first, second = (centroid(gates_of(drawn, device)) for device in drawn.devices)

    assert abs(first[0] - second[0]) > grid, (first, second)
    assert abs(first[1] - second[1]) <= grid, (first, second)


def row_labels(drawn):
    """Labels of the active gates per row, top row first, left to right, A for the first device line."""
    first, second = drawn.devices
    labelled = [(gate, "A") for gate in gates_of(drawn, first)] + [(gate, "B") for gate in gates_of(drawn, second)]
    rows = {}
    for gate, label in labelled:
        rows.setdefault(gate.box.center().y, []).append((gate.box.center().x, label))
    return [[label for _, label in sorted(rows[y])] for y in sorted(rows, reverse=True)]


@pytest.mark.parametrize("key", TRACED)
def test_rows_follow_order(cells, key):
    drawn = cells(key)
    if drawn.kind == "pair":
        arguments = drawn.arguments
        expected = rows_of(arguments.get("style", "centroid"), arguments.get("fingers", 2))
    else:
        inputs, outputs = (int(count) for count in drawn.arguments["ratio"].split(":"))
        expected = [order(inputs, outputs)]

    assert row_labels(drawn) == expected


# EQUAL WIRING OF THE HALVES
# Sources are one net, so each half's source contacts are those in the islands of its own gates.

def net_shapes(drawn, name, layer):
    net = drawn.circuit.net_by_name(name)
    assert net is not None, f"no net {name}"
    return drawn.l2n.shapes_of_net(net, layer, True)


@pytest.mark.parametrize("key", PAIRS)
def test_drain_wiring_equal(cells, key):
    drawn = cells(key)
    layers = drawn.layers
    first, second = (net_shapes(drawn, drain, layers.metal1) for drain in ("D1", "D2"))
    assert first.area() == second.area() > 0
    assert first.merged().perimeter() == second.merged().perimeter()

    first, second = (net_shapes(drawn, drain, layers.metal2) for drain in ("D1", "D2"))
    assert first.area() == second.area()

    first, second = (net_shapes(drawn, drain, layers.contact).count() for drain in ("D1", "D2"))
    assert first == second > 0


@pytest.mark.parametrize("key", PAIRS)
def test_source_contacts_equal(cells, key):
    drawn = cells(key)
    contacts = net_shapes(drawn, "S", drawn.layers.contact)
    counts = []
    for device in drawn.devices:
        islands = db.Region()
        for gate in gates_of(drawn, device):
            islands = islands + gate.island
        counts.append(contacts.interacting(islands).count())

    assert counts[0] == counts[1] > 0
    assert sum(counts) == contacts.count()


# MIRROR ORDER

ORDERS = [(inputs, outputs) for inputs in range(1, 13) for outputs in range(1, 13)
          if inputs % 2 == 0 or outputs % 2 == 0]


@pytest.mark.parametrize("inputs, outputs", ORDERS, ids=[f"{a}to{b}" for a, b in ORDERS])
def test_order_symmetric(inputs, outputs):
    labels = order(inputs, outputs)
    count = len(labels)

    assert count == inputs + outputs
    assert (labels.count("A"), labels.count("B")) == (inputs, outputs)
    assert all(labels[i] == labels[count - 1 - i] for i in range(count)), labels
    if count % 2:
        assert labels[count // 2] == ("A" if inputs % 2 else "B"), labels


# VIEWS

@pytest.mark.parametrize("key", CELLS)
def test_symbol_pins_follow_ports(cells, key):
    drawn = cells(key)
    ports = subckt_ports(drawn.spice)
    symbol = (drawn.folder / f"{drawn.cell.name}.sym").read_text()

    assert ports == (["D1", "D2", "G1", "G2", "S", "B"] if drawn.kind == "pair" else ["IN", "OUT", "S", "B"])
    assert symbol_pins(symbol) == ports


@pytest.mark.parametrize("key", CELLS)
def test_every_pin_labelled_inside_its_box(cells, key):
    drawn = cells(key)
    kit, layout = drawn.kit, drawn.layout
    pins = json.loads((drawn.folder / f"{drawn.cell.name}.pins.json").read_text())["pins"]
    index = layout.find_layer(*kit.layer(kit.role("metal1_label")))
    assert index is not None
    labels = [shape.text for shape in drawn.top.shapes(index).each() if shape.is_text()]

    assert [pin["name"] for pin in pins] == subckt_ports(drawn.spice)
    for pin in pins:
        box = db.Box(*(round(value / layout.dbu) for value in pin["box"]))
        spots = [text.position() for text in labels if text.string == pin["name"]]
        assert spots, f"port {pin['name']} has no label"
        assert all(box.contains(spot) for spot in spots), f"label {pin['name']} at {spots} is outside {box}"


# MATCHED ROWS
# Split sources each take a via in half the finger, so a finger too narrow for two is refused.

@pytest.mark.parametrize("arguments, words", [
    ({"w": 0.5, "sources": "split"}, ("w 0.5", "split")),
    ({"sources": "apart"}, ("apart", "common")),
    ({"ratio": "1:3"}, ("1:3",)),
])
def test_matched_refused(arguments, words):
    arguments = {"ratio": "2:2", "l": 0.5, **arguments}
    with pytest.raises(pherail.ParamError) as error:
        matched(pherail.load_kit("sky130"), "nfet_01v8", **arguments)
    assert all(word in str(error.value) for word in words)
