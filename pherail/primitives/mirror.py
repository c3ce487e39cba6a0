import re

from ..cell import Cell, ParamError, check_name, size_tag
from ..kit import load_kit
from ..spice import subcircuit
from ..views.symbol import subcircuit_symbol
from .array import check_params
from .draw import Drawer
from .units import DOWN, UP, UnitRow, finish, largest, latchup_limit, oriented, reach, reach_words

PORTS = ("IN", "OUT", "S", "B")
DRAINS = {"A": UP, "B": DOWN}
GATES = {"A": UP, "B": UP}
RATIO = re.compile(r"([0-9]+):([0-9]+)")


def mirror_name(dev, inputs, outputs, w, l):
    return f"mirror_{dev}_r{inputs}to{outputs}_w{size_tag(w)}_l{size_tag(l)}"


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
    layout = draw.layout
    row = UnitRow(kit, device, oriented(order(inputs, outputs), 1), w, l, DRAINS, GATES)
    left, right = row.extent()
    out = row.draw(draw, tap_span=(left, right))
    finish(draw, kit, device, [out], [out[DOWN]["tap"]])

    # DIODE
    # The input bus runs on over the gate pad, and a riser ties the two.
    metal = kit.role("metal1")
    pad, bus = out[UP]["pad"], out[UP]["bus"]
    draw.box(metal, pad[0], bus[1], bus[0], bus[3])
    draw.box(metal, pad[0], pad[1], pad[2], bus[1])
    ports = {"IN": bus, "OUT": out[DOWN]["bus"], "S": out["bridge"], "B": out[DOWN]["body"]}

    size = f"{device.model} w={kit.spice_length(w)} l={kit.spice_length(l)}"
    spice = subcircuit(name, "pherail.mirror", PORTS,
                       [f"XM1 IN IN S B {size} m={inputs}", f"XM2 OUT IN S B {size} m={outputs}"])
    symbol = subcircuit_symbol(name, list(PORTS), label=f"{dev} {inputs}:{outputs} x {w:g}/{l:g}")
    params = {"kit": kit.name, "dev": dev, "ratio": f"{inputs}:{outputs}", "w": w, "l": l}
    return Cell(name, layout, spice, [draw.port(port, ports[port]) for port in PORTS], symbol, params)
