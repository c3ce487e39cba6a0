import re

from ..cell import Cell, ParamError, check_name, size_tag
from ..kit import load_kit
from ..spice import subcircuit
from ..views.symbol import subcircuit_symbol
from .array import check_params
from .draw import Drawer
from .units import BOTH, DOWN, UP, UnitRow, finish, largest, latchup_limit, oriented, reach, reach_words

PORTS = ("IN", "OUT", "S", "B")
SOURCES = ("common", "split")
DRAINS = {"A": UP, "B": DOWN}
GATES = {"A": UP, "B": UP}
RATIO = re.compile(r"([0-9]+):([0-9]+)")


def mirror_name(dev, inputs, outputs, w, l):
    return f"mirror_{dev}_r{inputs}to{outputs}_w{size_tag(w)}_l{size_tag(l)}"


def matched_name(dev, inputs, outputs, w, l, sources):
    return f"matched_{dev}_r{inputs}to{outputs}_w{size_tag(w)}_l{size_tag(l)}_{sources}"


def parse_ratio(ratio):
    """(A, B) from 'A:B', each a whole number of at least 1."""
    match = RATIO.fullmatch(ratio.strip()) if isinstance(ratio, str) else None
    if not match or int(match[1]) < 1 or int(match[2]) < 1:
        raise ParamError(f"ratio {ratio!r} is not two whole numbers of at least 1 as A:B "
                         f"(input units : output units), such as 1:8")
    inputs, outputs = int(match[1]), int(match[2])
    if inputs % 2 and outputs % 2:
        raise ParamError(f"ratio {inputs}:{outputs} has no common-centroid order in one row, because both counts "
                         f"are odd: use {2 * inputs}:{2 * outputs}")
    return inputs, outputs


def order(inputs, outputs):
    """Labels in a mirror-symmetric order: A for input units, B for output ones, A spread evenly over each half."""
    count = inputs + outputs
    half, pairs = count // 2, inputs // 2
    left = ["B"] * half
    for k in range(pairs):
        left[(2 * k + 1) * half // (2 * pairs)] = "A"
    middle = ["A" if inputs % 2 else "B"] if count % 2 else []
    return left + middle + left[::-1]


def check_mirror(kit, dev, ratio, l, w):
    inputs, outputs = parse_ratio(ratio)
    count = inputs + outputs
    device = check_params(kit, dev, count, w, l)

    # A dummy lies at each end of the row.
    def fits(units=count, width=w):
        return reach(kit, device, units + 2, units, width, l) <= latchup_limit(kit)

    if fits():
        return device, inputs, outputs
    most = largest(lambda units: fits(units=units), 3, count - 1)
    if most is not None:
        raise ParamError(f"ratio {inputs}:{outputs} puts {count} units in one row, out of range for {dev} at "
                         f"w {w:g} um: 3 to {most} units, {reach_words(kit)}")
    grid = round(kit.grid / kit.dbu)
    widest = largest(lambda nm: fits(width=nm * kit.dbu), round(device.w_range[0] / kit.dbu),
                     round(w / kit.dbu) - grid, grid)
    if widest is not None:
        raise ParamError(f"w {w:g} um is out of range for a {inputs}:{outputs} mirror of {dev}: "
                         f"{device.w_range[0]:g} to {widest * kit.dbu:g} um, {reach_words(kit)}")
    raise ParamError(f"ratio {inputs}:{outputs} puts {count} units in one row, out of range for {dev}: no mirror "
                     f"of that many units is within reach of the tap row, {reach_words(kit)}")


def mirror(kit, dev, ratio, l, w=2, name=None):
    """Current mirror of A input and B output units, each one finger w by l, with a dummy at each end."""
    if isinstance(kit, str):
        kit = load_kit(kit)
    device, inputs, outputs = check_mirror(kit, dev, ratio, l, w)
    name = mirror_name(dev, inputs, outputs, w, l) if name is None else check_name(name)

    draw = Drawer.new(kit, name)
    out = _row(draw, kit, device, inputs, outputs, w, l)

    # DIODE
    # The input bus runs on over the gate pad, and a riser ties the two.
    metal = kit.role("metal1")
    pad, bus = out[UP]["pad"], out[UP]["bus"]
    draw.box(metal, pad[0], bus[1], bus[0], bus[3])
    draw.box(metal, pad[0], pad[1], pad[2], bus[1])
    ports = {"IN": bus, "OUT": out[DOWN]["bus"], "S": out["bridge"], "B": out[DOWN]["body"]}
    access = {"IN": [("metal1", bus, BOTH), ("metal1", pad, BOTH)], "OUT": [("metal1", out[DOWN]["bus"], BOTH)],
              "S": [("metal2", out["plate"], BOTH)], "B": [("metal1", out[DOWN]["body"], BOTH)]}

    size = f"{device.model} w={kit.spice_length(w)} l={kit.spice_length(l)}"
    spice = subcircuit(name, "pherail.mirror", PORTS,
                       [f"XM1 IN IN S B {size} m={inputs}", f"XM2 OUT IN S B {size} m={outputs}"])
    symbol = subcircuit_symbol(name, list(PORTS), label=f"{dev} {inputs}:{outputs} x {w:g}/{l:g}")
    params = {"kit": kit.name, "dev": dev, "ratio": f"{inputs}:{outputs}", "w": w, "l": l}
    return Cell(name, draw.layout, spice, [draw.port(port, ports[port]) for port in PORTS], symbol, params,
                access=access)


def matched(kit, dev, ratio, l, w=2, sources="common", name=None):
    """Two devices of A and B units on one gate, in the mirror's order and with its dummies, but with no diode:
    a matched pair of current sources (sources common) or a cascode pair (sources split, each on its own plate)."""
    if isinstance(kit, str):
        kit = load_kit(kit)
    if sources not in SOURCES:
        raise ParamError(f"sources {sources!r} is not a way to join the sources: one of {', '.join(SOURCES)}")
    device, inputs, outputs = check_mirror(kit, dev, ratio, l, w)
    name = matched_name(dev, inputs, outputs, w, l, sources) if name is None else check_name(name)

    draw = Drawer.new(kit, name)
    split = sources == "split"
    out = _row(draw, kit, device, inputs, outputs, w, l, split)
    body = out[DOWN]["body"]
    ports = {"D1": out[UP]["bus"], "D2": out[DOWN]["bus"], "G": out[UP]["pad"], "B": body}
    access = {port: [("metal1", box, BOTH)] for port, box in ports.items()}
    metal2 = (kit.role("metal2"), kit.role("metal2_pin"), kit.role("metal2_label"))
    if split:
        if not metal2[1]:
            raise ParamError(f"kit {kit.name} has no metal 2 pin layer, which split sources need for their ports")
        order = ("D1", "D2", "G", "S1", "S2", "B")
        plates = {"S1": out["plates"]["A"], "S2": out["plates"]["B"]}
        pins = {port: draw.port(port, box, metal=metal2) for port, box in plates.items()}
        access.update({port: [("metal2", box, BOTH)] for port, box in plates.items()})
        lines = ["XM1 D1 G S1 B", "XM2 D2 G S2 B"]
    else:
        order = ("D1", "D2", "G", "S", "B")
        pins = {"S": draw.port("S", out["bridge"])}
        access["S"] = [("metal2", out["plate"], BOTH)]
        lines = ["XM1 D1 G S B", "XM2 D2 G S B"]
    pins.update({port: draw.port(port, box) for port, box in ports.items()})

    size = f"{device.model} w={kit.spice_length(w)} l={kit.spice_length(l)}"
    spice = subcircuit(name, "pherail.matched", order,
                       [f"{lines[0]} {size} m={inputs}", f"{lines[1]} {size} m={outputs}"])
    symbol = subcircuit_symbol(name, list(order), label=f"{dev} {inputs}:{outputs} x {w:g}/{l:g} {sources}")
    params = {"kit": kit.name, "dev": dev, "ratio": f"{inputs}:{outputs}", "w": w, "l": l, "sources": sources}
    return Cell(name, draw.layout, spice, [pins[port] for port in order], symbol, params, access=access)


def _row(draw, kit, device, inputs, outputs, w, l, split=False):
    """The row of a mirror's order with its tap below, drawn at the origin, with implants and well."""
    row = UnitRow(kit, device, oriented(order(inputs, outputs), 1), w, l, DRAINS, GATES)
    left, right = row.extent()
    out = row.draw(draw, tap_span=(left, right), split_sources=split)
    finish(draw, kit, device, [out], [out[DOWN]["tap"]])
    return out
