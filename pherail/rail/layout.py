from dataclasses import dataclass, field
import re

import klayout.db as db

from ..cell import Cell, ParamError
from ..kit import load_kit
from ..primitives.array import array
from ..primitives.draw import Drawer, Vias, up
from ..primitives.mirror import matched, mirror
from ..primitives.pair import pair
from ..primitives.ring import guard
from ..views.symbol import subcircuit_symbol
from .schematic import CELLS, cell_subcircuit

LAID_OUT = ("rail_header_ota", "rail_footer_ota", "rail_bias")
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*(\[[0-9]+\])?")
LEFT, RIGHT, ABOVE, BELOW = "left", "right", "above", "below"
BOTH = (LEFT, RIGHT)
PAIR_DUMMIES = 1


@dataclass
class Device:
    name: str
    role: str
    drain: str
    gate: str
    source: str
    body: str
    size: dict

    @property
    def key(self):
        return self.size["device"], self.size["w"], self.size["l"]


@dataclass
class Part:
    """A placed primitive cell: its ports' nets, the devices it draws, and its offset in the core in nm."""
    cell: Cell
    nets: dict
    devices: list
    polarity: str
    rank: int = 0
    offset: tuple = (0, 0)
    box: tuple = ()
    access: dict = field(default_factory=dict)


# DESCRIPTION

def describe(cell, sizes, kit, cells=CELLS):
    """Ports and devices of a cell of the description, checked against the hand model's sizes and the kit."""
    if cell not in cells:
        raise ParamError(f"cell {cell!r} is not in the rail's description: one of {', '.join(cells)}")
    ports, rows = cells[cell]
    for port in ports:
        if not isinstance(port, str) or not NET.fullmatch(port):
            raise ParamError(f"{cell}: port {port!r} is not a legal net name")
    if len(set(ports)) != len(ports):
        raise ParamError(f"{cell}: a port is listed twice in {', '.join(ports)}")
    devices, uses = [], {}
    for row in rows:
        if len(row) != 6:
            raise ParamError(f"{cell}: device {row!r} is not (instance, role, drain, gate, source, body)")
        name, role, *nets = row
        if role not in sizes:
            raise ParamError(f"{cell}: device {name} has role {role!r}, which the hand model does not size")
        for net in nets:
            if not isinstance(net, str) or not NET.fullmatch(net):
                raise ParamError(f"{cell}: device {name} has net {net!r}, which is not a legal net name")
            uses[net] = uses.get(net, 0) + 1
        kit.device(sizes[role]["device"])
        devices.append(Device(name, role, *nets, sizes[role]))
    for port in ports:
        if port not in uses:
            raise ParamError(f"{cell}: port {port} reaches no device")
    for net, count in uses.items():
        if net not in ports and count < 2:
            raise ParamError(f"{cell}: net {net} reaches one device terminal alone and is no port, so it is open")
    for polarity in ("n", "p"):
        bodies = {d.body for d in devices if kit.device(d.size["device"]).polarity == polarity}
        outside = sorted(bodies - set(ports))
        if outside:
            raise ParamError(f"{cell}: body net {outside[0]} is not a port")
    return ports, devices


def parts_of(cell, kit, devices):
    """The primitive cells that draw the devices: mirrors and matched rows for devices on one gate, centroid
    pairs for two devices on one source, and arrays for the rest."""
    parts, left = [], list(devices)

    # ONE GATE
    groups = {}
    for device in devices:
        groups.setdefault((device.key, device.gate, device.body), []).append(device)
    for (key, gate, body), group in groups.items():
        if len(group) < 2:
            continue
        dev, w, l = key
        diodes = [d for d in group if d.drain == d.gate]
        if len(group) > 2:
            parts += _branches(cell, kit, group, diodes, body)
            left = [d for d in left if d not in group]
            continue
        if all(d.size["m"] % 2 for d in group):
            continue
        first, second = (diodes[0], next(d for d in group if d is not diodes[0])) if diodes else group
        ratio = f"{first.size['m']}:{second.size['m']}"
        base = f"{cell}_{first.name.lower()}"
        if diodes:
            if first.source != second.source:
                raise ParamError(f"{cell}: mirror {first.name} and {second.name} has two sources")
            made = mirror(kit, dev, ratio, l, w=w, name=base)
            nets = {"IN": first.drain, "OUT": second.drain, "S": first.source, "B": body}
        elif first.source == second.source:
            made = matched(kit, dev, ratio, l, w=w, sources="common", name=base)
            nets = {"D1": first.drain, "D2": second.drain, "G": gate, "S": first.source, "B": body}
        else:
            made = matched(kit, dev, ratio, l, w=w, sources="split", name=base)
            nets = {"D1": first.drain, "D2": second.drain, "G": gate, "S1": first.source, "S2": second.source,
                    "B": body}
        parts.append(_part(kit, made, nets, group))
        left = [d for d in left if d not in group]

    # ONE SOURCE
    groups = {}
    for device in left:
        if device.drain != device.gate:
            groups.setdefault((device.key, device.source, device.body), []).append(device)
    for (key, source, body), group in groups.items():
        if len(group) != 2 or group[0].gate == group[1].gate or group[0].size["m"] != group[1].size["m"] \
                or group[0].size["m"] % 2:
            continue
        dev, w, l = key
        first, second = group
        made = pair(kit, dev, w, l, style="centroid", dummies=PAIR_DUMMIES, fingers=first.size["m"],
                    name=f"{cell}_{first.name.lower()}")
        nets = {"D1": first.drain, "D2": second.drain, "G1": first.gate, "G2": second.gate, "S": source, "B": body}
        parts.append(_part(kit, made, nets, group))
        left = [d for d in left if d not in group]

    # SINGLE DEVICES
    for device in left:
        dev, w, l = device.key
        made = array(kit, dev, device.size["m"], w, l, name=f"{cell}_{device.name.lower()}")
        nets = {"D": device.drain, "G": device.gate, "S": device.source, "B": device.body}
        parts.append(_part(kit, made, nets, [device]))

    # Rows of each type together, PMOS on top; in each, the sources on the supply away from the devices between.
    for part in parts:
        sources = {net for port, net in part.nets.items() if port.startswith("S")}
        on_body = sources == {part.nets["B"]}
        part.rank = (part.polarity == "n", on_body if part.polarity == "n" else not on_body)
    order = [d.name for d in devices]
    parts.sort(key=lambda part: (part.rank, order.index(part.devices[0][0])))
    return parts


def _branches(cell, kit, group, diodes, body):
    """A mirror of several outputs as one row an output, each with as many input units as output units, and the
    input's units left over in the row with the fewest units."""
    names = ", ".join(d.name for d in group)
    if len(diodes) != 1 or len({d.source for d in group}) != 1:
        raise ParamError(f"{cell}: devices {names} share a gate, but only a mirror of one input and one source is "
                         f"drawn as several rows")
    diode = diodes[0]
    outputs = [d for d in group if d is not diode]
    shares = [d.size["m"] for d in outputs]
    spare = diode.size["m"] - sum(shares)
    if spare < 0:
        raise ParamError(f"{cell}: input {diode.name} has fewer units than its outputs {names}, so each output row "
                         f"can't take as many input units as it has")
    shares[min(range(len(shares)), key=lambda i: shares[i] + outputs[i].size["m"])] += spare
    dev, w, l = diode.key
    parts = []
    for output, share in zip(outputs, shares):
        made = mirror(kit, dev, f"{share}:{output.size['m']}", l, w=w,
                      name=f"{cell}_{diode.name.lower()}_{output.name.lower()}")
        nets = {"IN": diode.drain, "OUT": output.drain, "S": diode.source, "B": body}
        part = _part(kit, made, nets, [diode, output])
        part.devices[0] = (diode.name, diode.role, share)
        parts.append(part)
    return parts


def _part(kit, made, nets, devices):
    polarity = kit.device(devices[0].size["device"]).polarity
    return Part(made, nets, [(d.name, d.role, d.size["m"]) for d in devices], polarity)


# ROUTING

class Metals:
    """Cut and metal sizes in nm for stubs on metal 2 and tracks on metal 3, from the rule table."""

    def __init__(self, kit):
        n = kit.nm
        grid = round(kit.grid / kit.dbu)
        self.vias = Vias(kit)
        self.via2 = kit.role("via2")
        self.metal3 = kit.role("metal3")
        if not self.via2:
            raise ParamError(f"kit {kit.name} has no via2 and metal3 roles, which the rail's cells route on")
        self.cut2 = n("via2_size")
        self.metal2_end = max(n("metal2_via2_enclosure_end"), self.vias.metal2_end)
        self.metal3_end = max(n("metal3_via2_enclosure_end"), n("metal3_via2_enclosure"))
        self.stub = up(max(self.vias.size + 2 * self.vias.metal2_end, self.cut2 + 2 * n("metal2_via2_enclosure"),
                           n("metal2_width")), 2 * grid)
        self.landing = up(max(self.cut2 + 2 * self.metal2_end, self.vias.pad), 2 * grid)
        self.track = up(max(self.cut2 + 2 * self.metal3_end, n("metal3_width")), 2 * grid)
        self.pitch = up(self.track + n("metal3_space"), grid)
        self.margin = up(self.landing + n("metal2_wide_space"), grid) + self.pitch
        self.area3 = kit.um("metal3_area")
        self.grid = grid


class Router:
    """Named tracks on metal 3 running up and down, one a net, reached from the ports by stubs on metal 2."""

    def __init__(self, draw, kit):
        self.draw, self.kit = draw, kit
        self.metals = Metals(kit)
        self.spans = {}

    def _down(self, value):
        return value // self.metals.grid * self.metals.grid

    def via2(self, x, y):
        """A via2 centred on (x, y) with its metal 2 landing; returns the y it joins the track at."""
        metals, draw = self.metals, self.draw
        left, bottom = self._down(x - metals.cut2 // 2), self._down(y - metals.cut2 // 2)
        draw.box(metals.via2, left, bottom, left + metals.cut2, bottom + metals.cut2)
        half = metals.landing // 2
        draw.box(self.metals.vias.metal2, x - half, bottom + metals.cut2 // 2 - half, x + half,
                 bottom + metals.cut2 // 2 + half)
        return bottom + metals.cut2 // 2

    def via1(self, box, x, toward=None):
        """A via1 on metal 1 `box`, centred on x or else at the end of the box toward a side, with metal 1 grown
        around it to the enclosure the rule table asks for; returns the cut's centre."""
        vias, draw = self.metals.vias, self.draw
        left, bottom, right, top = box
        if top - bottom < vias.size + 2 * vias.metal1_side:
            raise ParamError(f"a port of {(top - bottom) * self.kit.dbu:g} um is too narrow for a via")
        patch = vias.size + 2 * vias.metal1_end
        if toward == LEFT:
            start = left if right - left >= patch else right - patch
        elif toward == RIGHT:
            start = right - patch if right - left >= patch else left
        else:
            start = self._down(x - patch // 2)
        cut_left = start + vias.metal1_end
        cut_bottom = self._down((bottom + top) // 2 - vias.size // 2)
        draw.box(vias.layer, cut_left, cut_bottom, cut_left + vias.size, cut_bottom + vias.size)
        draw.box(self.kit.role("metal1"), start, min(bottom, cut_bottom - vias.metal1_side), start + patch,
                 max(top, cut_bottom + vias.size + vias.metal1_side))
        return cut_left + vias.size // 2, cut_bottom + vias.size // 2

    def stub(self, net, layer, box, x):
        """From a port's box to the track at x, along metal 2 at the box's middle."""
        metals, draw = self.metals, self.draw
        toward = LEFT if x < box[0] else RIGHT
        if layer == "metal1":
            start, y = self.via1(box, None, toward)
        else:
            start, y = (box[0] if toward == LEFT else box[2]), self._down((box[1] + box[3]) // 2)
        half = metals.stub // 2
        reach = metals.landing // 2
        near = start + (metals.vias.size // 2 + metals.vias.metal2_end) * (1 if toward == LEFT else -1)
        draw.box(metals.vias.metal2, min(x - reach, near), y - half, max(x + reach, near), y + half)
        self.join(net, x, self.via2(x, y))

    def drop(self, net, layer, box, x):
        """Down from the track at x onto a port's box beneath it."""
        if layer == "metal1":
            _, y = self.via1(box, x)
        else:
            y = self._down((box[1] + box[3]) // 2)
        self.join(net, x, self.via2(x, y))

    def join(self, net, x, y):
        low, high, _ = self.spans.get(net, (y, y, x))
        self.spans[net] = (min(low, y), max(high, y), x)

    def tracks(self):
        """Draw each net's track over its joints; returns {net: (x, bottom, top)}."""
        metals = self.metals
        out = {}
        for net, (low, high, x) in self.spans.items():
            half = metals.track // 2
            reach = metals.cut2 // 2 + metals.metal3_end
            bottom, top = low - reach, high + reach
            self.draw.box(metals.metal3, x - half, bottom, x + half, top)
            out[net] = (x, bottom, top)
        return out


def _accesses(part, port, scale):
    """Where a port of a placed part can be reached: (layer role, box in nm, sides)."""
    dx, dy = part.offset
    found = part.cell.access.get(port)
    if not found:
        pins = [pin for pin in part.cell.pins if pin.name == port]
        found = [("metal1", tuple(round(v * scale) for v in pin.box), BOTH) for pin in pins]
    return [(layer, (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy), sides) for layer, box, sides in found]


def _reach(metals, options, x):
    """How a track at x reaches a port: ("drop", layer, box) onto a box beneath it, ("stub", layer, box) from a box
    on a side that the port opens to, or None."""
    half = metals.landing // 2
    for layer, box, sides in options:
        if box[0] + half <= x <= box[2] - half and not set(sides) & {ABOVE, BELOW}:
            return "drop", layer, box
    for layer, box, sides in options:
        if (x < box[0] and LEFT in sides) or (x > box[2] and RIGHT in sides):
            return "stub", layer, box
    return None


def _slot(metals, side, column, taken, ends):
    """The first track over the column, from its edge on `side` toward the middle, clear of the tracks taken and
    reaching every port of the net; (x, routes), or (None, None) where none does."""
    middle = (column[0] + column[1]) // 2
    step = 0
    while True:
        offset = metals.track // 2 + step * metals.pitch
        x = column[0] + offset if side == LEFT else column[1] - offset
        if (x >= middle - metals.pitch) if side == LEFT else (x <= middle + metals.pitch):
            return None, None
        step += 1
        if any(abs(x - other) < metals.pitch for other in taken):
            continue
        routes = [_reach(metals, options, x) for _, options in ends]
        if all(routes):
            return x, routes


# CELL

def rail_cell(design, cell, cells=CELLS):
    """A cell of the rail laid out from its description: placed primitive cells in a column, routed on named
    tracks, inside a guard ring tied to the NMOS body net, with its ports on metal 3 at the edge."""
    kit = load_kit(design.kit)
    ports, devices = describe(cell, design.sizes, kit, cells)
    parts = parts_of(cell, kit, devices)
    scale = round(1 / kit.dbu)
    metals = Metals(kit)
    grid = metals.grid

    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(cell)
    core = layout.create_cell(f"{cell}_core")
    draw = Drawer(kit, layout, core)

    # PLACEMENT
    gap = up(kit.nm("nwell_space"), grid)
    cursor = 0
    for index, part in enumerate(parts):
        bbox = part.cell.top.bbox()
        dx = -((bbox.left + bbox.right) // 2 // grid * grid)
        dy = cursor - bbox.top
        part.offset = (dx, dy)
        part.box = (bbox.left + dx, bbox.bottom + dy, bbox.right + dx, bbox.top + dy)
        placed = layout.create_cell(f"{cell}_part{index}")
        placed.copy_tree(part.cell.top)
        core.insert(db.CellInstArray(placed.cell_index(), db.Trans(dx, dy)))
        cursor = part.box[1] - gap

    # NETS
    joints = {}
    for index, part in enumerate(parts):
        for port, net in part.nets.items():
            joints.setdefault(net, []).append((index, _accesses(part, port, scale)))
    router = Router(draw, kit)
    left_edge = min(part.box[0] for part in parts) - metals.margin
    right_edge = max(part.box[2] for part in parts) + metals.margin
    channels = {LEFT: [], RIGHT: []}

    # Nets reached from above or below (a pair's sources) take a track over the column's middle.
    for net, ends in joints.items():
        middle = [(i, a) for i, options in ends for a in options if a[2][0] in (ABOVE, BELOW)]
        if not middle:
            continue
        if net in ports:
            raise ParamError(f"{cell}: port {net} is reached through the middle of the column, not from its edge")
        others = [i for i, options in ends if not any(a[2][0] in (ABOVE, BELOW) for a in options)]
        below = bool(others) and min(others) > middle[0][0]
        layer, box, _ = next(a for _, a in middle if a[2][0] == (BELOW if below else ABOVE))
        x = (box[0] + box[2]) // 2 // grid * grid
        router.drop(net, layer, box, x)
        for index, options in ends:
            if any(a[2][0] in (ABOVE, BELOW) for a in options):
                continue
            under = [a for a in options if a[1][0] + metals.landing // 2 <= x <= a[1][2] - metals.landing // 2]
            if not under:
                raise ParamError(f"{cell}: net {net} reaches port of {parts[index].cell.name} away from the "
                                 f"column's middle track")
            router.drop(net, under[0][0], under[0][1], x)

    # Every other net takes a track over the column, from its edge inward, where each of its ports is reached by a
    # drop or by a stub that crosses no other wiring, and else one in a channel beside the column.
    pending = []
    for net, ends in joints.items():
        if net in router.spans:
            continue
        sides = set(BOTH)
        for index, options in ends:
            sides &= {side for a in options for side in a[2]}
        if not sides:
            raise ParamError(f"{cell}: net {net} has ports that open to opposite sides of the column")
        pending.append((len(sides), net, sides, ends))
    taken = [x for _, _, x in router.spans.values()]
    column = (min(part.box[0] for part in parts), max(part.box[2] for part in parts))
    for _, net, sides, ends in sorted(pending, key=lambda item: item[0]):
        side = min(sides, key=lambda s: (len(channels[s]), s))
        channels[side].append(net)
        x, routes = _slot(metals, side, column, taken, ends)
        if routes is None:
            step = sum(1 for other in taken if other < column[0] or other > column[1])
            if side == LEFT:
                x = left_edge - step * metals.pitch - metals.track // 2
            else:
                x = right_edge + step * metals.pitch + metals.track // 2
            routes = [_reach(metals, options, x) for _, options in ends]
        taken.append(x)
        for how, layer, box in routes:
            (router.drop if how == "drop" else router.stub)(net, layer, box, x)
    tracks = router.tracks()
    for net in ports:
        x, bottom, tops = tracks[net]
        draw.label(kit.role("metal3_label"), net, x, (bottom + tops) // 2 // grid * grid)
    core.flatten(-1, True)

    # RING
    # The ring is tied to the NMOS body net by a via stack where that net's track crosses it.
    outer = Drawer(kit, layout, top)
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    bodies = {d.body for d in devices if kit.device(d.size["device"]).polarity == "n"}
    if len(bodies) != 1:
        raise ParamError(f"{cell}: the NMOS devices' bodies are on {len(bodies)} nets, and a ptap ring ties one")
    tied = bodies.pop()
    hole, width = guard(outer, kit, "ptap", core)
    edge = top.bbox()
    middle = (edge.bottom + edge.top) // 2

    # PORTS
    metal3 = (kit.role("metal3"), kit.role("metal3_pin"), kit.role("metal3_label"))
    pins = []
    for net in ports:
        x, bottom, tops = tracks[net]
        half = metals.track // 2
        upward = (bottom + tops) // 2 > middle
        end = edge.top if upward else edge.bottom
        span = (tops, end) if upward else (end, bottom)
        outer.box(metal3[0], x - half, span[0], x + half, span[1])
        length = up(max(metals.track, round(metals.area3 * 1e6) // metals.track + grid), grid)
        pin = (x - half, end - length, x + half, end) if upward else (x - half, end, x + half, end + length)
        pins.append(outer.port(net, pin, metal=metal3))
        if net == tied:
            band = (hole[3], hole[3] + width) if upward else (hole[1] - width, hole[1])
            router.draw = outer
            router.via1((x - width, band[0], x + width, band[1]), x)
            router.via2(x, (band[0] + band[1]) // 2 // grid * grid)

    spice = "\n".join([f"* {cell}: written by pherail.rail from the hand model, {design.kit}", 
                       *cell_subcircuit(design, cell), ""])
    symbol = subcircuit_symbol(cell, list(ports), label=f"{design.kit} rail cell")
    area = edge.width() * edge.height() * kit.dbu ** 2
    params = {"kit": kit.name, "design": design, "area_um2": round(area, 1),
              "parts": [(part.cell.name, part.nets, part.devices) for part in parts]}
    return Cell(cell, layout, spice, pins, symbol, params)


def rail_cells(design, names=LAID_OUT):
    return [rail_cell(design, name) for name in names]
