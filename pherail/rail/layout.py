from dataclasses import dataclass
import re

import klayout.db as db

from ..cell import Cell, ParamError
from ..kit import load_kit
from ..primitives.array import array
from ..primitives.draw import Drawer, Vias, up
from ..primitives.mirror import matched, mirror
from ..primitives.pair import pair
from ..primitives.ring import guard
from ..primitives.units import ABOVE, BELOW, BOTH, LEFT, RIGHT
from ..views.symbol import subcircuit_symbol
from .schematic import CELLS, cell_subcircuit

LAID_OUT = ("rail_header_ota", "rail_footer_ota", "rail_bias")
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*(\[[0-9]+\])?")
PAIR_DUMMIES = 1

# Tried in turn until the nets route: shelves filled first-fit or in order, whether a pair's tail may lie beside
# it, and the tracks' room between parts side by side.
PACKINGS = (("first", True, 1), ("first", True, 2), ("first", False, 2), ("next", False, 2), ("column", False, 2))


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
    well: bool = False
    rank: tuple = ()
    offset: tuple = (0, 0)
    box: tuple = ()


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
    device = kit.device(devices[0].size["device"])
    return Part(made, nets, [(d.name, d.role, d.size["m"]) for d in devices], device.polarity, bool(device.well))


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
        self.landing = up(max(self.cut2 + 2 * self.metal2_end, self.vias.pad), 2 * grid)

        # A stub is as tall as the via2 landing at its end, so that the two leave no notch beside a part's metal 2.
        self.stub = max(up(max(self.vias.size + 2 * self.vias.metal2_end, n("metal2_width")), 2 * grid),
                        self.landing)
        self.track = up(max(self.cut2 + 2 * self.metal3_end, n("metal3_width")), 2 * grid)
        self.pitch = up(self.track + n("metal3_space"), grid)
        self.margin = up(self.landing + n("metal2_wide_space"), grid) + self.pitch
        self.area3 = kit.um("metal3_area")
        self.grid = grid


class Router:
    """Named tracks on metal 3 running up and down, one a net, reached from the ports by stubs on metal 2 and by via
    stacks dropped onto the ports beneath them. It keeps the metal 2 it draws, by net, so that a route can be tried
    against what is drawn before it is drawn."""

    def __init__(self, draw, kit):
        self.draw, self.kit = draw, kit
        self.metals = Metals(kit)
        self.spans = {}
        self.metal2 = []
        self.cuts = {}
        self.space2 = up(kit.nm("metal2_wide_space"), self.metals.grid)
        self.space1 = up(kit.nm("metal2_space"), self.metals.grid)
        self.cut2_space = kit.nm("via2_space")

    def _down(self, value):
        return value // self.metals.grid * self.metals.grid

    # GEOMETRY

    def _cut1(self, box, x, toward=None):
        """Metal 1 patch and via1 cut on a metal 1 box: centred on x, or at the end of the box toward a side."""
        vias = self.metals.vias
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
        cut = (start + vias.metal1_end, self._down((bottom + top) // 2 - vias.size // 2))
        metal = (start, min(bottom, cut[1] - vias.metal1_side), start + patch,
                 max(top, cut[1] + vias.size + vias.metal1_side))
        return metal, cut

    def _landing(self, x, y):
        half = self.metals.landing // 2
        return (x - half, y - half, x + half, y + half)

    def plan(self, how, layer, box, x):
        """The metal 2 boxes of a route, and the y at which it meets its track."""
        metals = self.metals
        if how == "drop":
            y = self._down((box[1] + box[3]) // 2)
            if layer == "metal1":
                _, cut = self._cut1(box, x)
                y = cut[1] + metals.vias.size // 2
            y = self._down(y - metals.cut2 // 2) + metals.cut2 // 2
            return [self._landing(x, y)], y
        toward = LEFT if x < box[0] else RIGHT
        if layer == "metal1":
            _, cut = self._cut1(box, None, toward)
            start, y = cut[0] + metals.vias.size // 2, cut[1] + metals.vias.size // 2
        else:
            start, y = (box[0] if toward == LEFT else box[2]), self._down((box[1] + box[3]) // 2)
        y = self._down(y - metals.cut2 // 2) + metals.cut2 // 2
        half, reach = metals.stub // 2, metals.landing // 2
        near = start + (metals.vias.size // 2 + metals.vias.metal2_end) * (1 if toward == LEFT else -1)
        return [(min(x - reach, near), y - half, max(x + reach, near), y + half), self._landing(x, y)], y

    def clear(self, net, boxes):
        """Whether boxes of metal 2 on net keep their space from the metal 2 of every other net drawn so far; none
        of it is wide enough for the wide-metal space."""
        space = self.space1
        for other, drawn in self.metal2:
            if other == net:
                continue
            for box in boxes:
                if box[0] < drawn[2] + space and drawn[0] < box[2] + space and \
                        box[1] < drawn[3] + space and drawn[1] < box[3] + space:
                    return False
        return True

    # DRAWING

    def via1(self, box, x, toward=None):
        metal, cut = self._cut1(box, x, toward)
        size = self.metals.vias.size
        self.draw.box(self.metals.vias.layer, cut[0], cut[1], cut[0] + size, cut[1] + size)
        self.draw.box(self.kit.role("metal1"), *metal)
        return cut[0] + size // 2, cut[1] + size // 2

    def via2(self, x, y):
        """A via2 centred on (x, y) with its metal 2 landing."""
        metals, draw = self.metals, self.draw
        left, bottom = self._down(x - metals.cut2 // 2), self._down(y - metals.cut2 // 2)
        draw.box(metals.via2, left, bottom, left + metals.cut2, bottom + metals.cut2)
        draw.box(metals.vias.metal2, *self._landing(x, bottom + metals.cut2 // 2))

    def route(self, net, how, layer, box, x):
        boxes, y = self.plan(how, layer, box, x)
        if layer == "metal1":
            self.via1(box, x, None if how == "drop" else (LEFT if x < box[0] else RIGHT))

        # A joint too near one already on the track shares its via2, with metal 2 run between the two.
        apart = max(self.metals.cut2 + self.cut2_space, self.metals.landing + self.space2)
        near = [other for other in self.cuts.get(x, []) if abs(other - y) < apart]
        if near:
            half = self.metals.landing // 2
            boxes.append((x - half, min(y, near[0]) - half, x + half, max(y, near[0]) + half))
        else:
            self.via2(x, y)
            self.cuts.setdefault(x, []).append(y)
        for shape in boxes:
            self.draw.box(self.metals.vias.metal2, *shape)
        self.metal2 += [(net, shape) for shape in boxes]
        low, high = self.spans.get((net, x), (y, y))
        self.spans[(net, x)] = (min(low, y), max(high, y))

    def street(self, net, y, start, end):
        """Metal 2 along a gap at y from the track at start to the track at end, with a via2 at each."""
        metals = self.metals
        y = self._down(y - metals.cut2 // 2) + metals.cut2 // 2
        half = metals.landing // 2
        box = (min(start, end) - half, y - half, max(start, end) + half, y + half)
        self.draw.box(metals.vias.metal2, *box)
        self.metal2.append((net, box))
        for x in (start, end):
            self.via2(x, y)
            self.cuts.setdefault(x, []).append(y)
            low, high = self.spans.get((net, x), (y, y))
            self.spans[(net, x)] = (min(low, y), max(high, y))

    def tracks(self):
        """Draw each track over its joints; returns {net: [(x, bottom, top), ...]}."""
        metals = self.metals
        out = {}
        for (net, x), (low, high) in self.spans.items():
            half = metals.track // 2
            reach = metals.cut2 // 2 + metals.metal3_end
            bottom, top = low - reach, high + reach
            self.draw.box(metals.metal3, x - half, bottom, x + half, top)
            out.setdefault(net, []).append((x, bottom, top))
        return out


def _accesses(part, port, scale):
    """Where a port of a placed part can be reached: (layer role, box in nm, sides)."""
    dx, dy = part.offset
    found = part.cell.access.get(port)
    if not found:
        pins = [pin for pin in part.cell.pins if pin.name == port]
        found = [("metal1", tuple(round(v * scale) for v in pin.box), BOTH) for pin in pins]
    return [(layer, (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy), sides) for layer, box, sides in found]


def _reach(router, part_boxes, net, ends, x):
    """{end: route} for the ports of a net that a track at x reaches: ("drop", layer, box) onto a box beneath it,
    or ("stub", layer, box) from a box on a side that the port opens to, crossing no other part, each with its
    metal 2 clear of every other net's."""
    metals = router.metals
    half = metals.landing // 2
    found = {}
    for number, (index, options) in enumerate(ends):
        for layer, box, sides in options:
            if box[0] + half <= x <= box[2] - half and not set(sides) & {ABOVE, BELOW}:
                route = ("drop", layer, box)
            elif (x < box[0] and LEFT in sides) or (x > box[2] and RIGHT in sides):
                route = ("stub", layer, box)
                boxes, _ = router.plan("stub", layer, box, x)
                margin = router.space2
                if any(other_index != index and boxes[0][0] < other[2] + margin and other[0] < boxes[0][2] + margin
                       and boxes[0][1] < other[3] + margin and other[1] < boxes[0][3] + margin
                       for other_index, other in enumerate(part_boxes)):
                    continue
            else:
                continue
            if router.clear(net, router.plan(*route, x)[0]):
                found[number] = route
                break
    return found


def _slots(metals, side, column, reach):
    """Track positions on the pitch: over the parts from the edge on `side` inward, then beside them, nearest
    first, on that side and then on the other."""
    low, high = column
    count = max((high - low - metals.track) // metals.pitch + 1, 0)
    inside = [low + metals.track // 2 + step * metals.pitch for step in range(count)]
    steps = range(1, reach // metals.pitch + 2)
    left = [low - metals.margin - metals.track // 2 - (step - 1) * metals.pitch for step in steps]
    right = [high + metals.margin + metals.track // 2 + (step - 1) * metals.pitch for step in steps]
    return inside + left + right if side == LEFT else inside[::-1] + right + left


def _shelves(parts, width, apart, first_fit, beside):
    """Parts in order, filled into shelves no wider than `width`: each into the first shelf with room, or into the
    last one. Of a pair and the part that joins its sources, the second placed goes into the first's shelf where
    beside is true and it fits, and else into a shelf that takes no other part."""
    linked = {}
    for part in parts:
        partner = _partner(part, parts)
        if partner is not None:
            linked[id(part)], linked[id(partner)] = partner, part
    shelves, closed = [], set()
    for part in parts:
        room = [number for number, shelf in enumerate(shelves)
                if number not in closed and _fits(shelf, part, width, apart)]
        if not first_fit:
            room = [number for number in room if number == len(shelves) - 1]
        other = linked.get(id(part))
        home = next((number for number, shelf in enumerate(shelves) if other in shelf), None)
        if home is not None:
            room = [home] if beside and _fits(shelves[home], part, width, apart) else []
            if not room:
                closed.add(len(shelves))
        if room:
            shelves[room[0]].append(part)
        else:
            shelves.append([part])
    return shelves


def _fits(shelf, part, width, apart):
    sizes = sum(p.cell.top.bbox().width() for p in shelf) + part.cell.top.bbox().width()
    return sizes + sum(apart(a, b) for a, b in zip(shelf, shelf[1:] + [part])) <= width


class RouteError(ParamError):
    """A placement whose nets can't all be routed."""


# CELL

def rail_cell(design, cell, cells=CELLS):
    """A cell of the rail laid out from its description: placed primitive cells in shelves, routed on named
    tracks, inside a guard ring tied to the NMOS body net, with its ports on metal 3 at the edge. Where the parts
    side by side can't be routed, fewer share a shelf."""
    kit = load_kit(design.kit)
    ports, devices = describe(cell, design.sizes, kit, cells)
    parts = parts_of(cell, kit, devices)
    for packing in PACKINGS[:-1]:
        try:
            return _assemble(kit, design, cell, ports, devices, parts, *packing)
        except RouteError:
            pass
    return _assemble(kit, design, cell, ports, devices, parts, *PACKINGS[-1])


def _assemble(kit, design, cell, ports, devices, parts, packing, beside, room):
    scale = round(1 / kit.dbu)
    metals = Metals(kit)
    grid = metals.grid

    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(cell)
    core = layout.create_cell(f"{cell}_core")
    draw = Drawer(kit, layout, core)

    # PLACEMENT
    # Shelves as wide as the widest part, from the top down. A part that joins a pair's sources lies under or
    # over the pair's middle. Parts in wells of their own keep the wells' space, and others the larger of the
    # implants' and the diffusions' spaces.
    gap = up(kit.nm("nwell_space"), grid)
    near = up(max(kit.nm(rule) for rule in ("implant_space", "nwell_ndiff_space", "difftap_space",
                                             "metal1_wide_space")), grid)
    street = up(metals.landing + 2 * up(kit.nm("metal2_wide_space"), grid), grid)
    apart = lambda left, right: (gap if left.well and right.well else near) + room * metals.pitch
    width = max(part.cell.top.bbox().width() for part in parts)
    shelves = _shelves(parts, width if packing != "column" else 0, apart, packing == "first", beside)
    cursor = 0
    for shelf in shelves:
        boxes = [part.cell.top.bbox() for part in shelf]
        used = sum(box.width() for box in boxes) + sum(apart(a, b) for a, b in zip(shelf, shelf[1:]))
        x = -(used // 2) // grid * grid
        for number, (part, bbox) in enumerate(zip(shelf, boxes)):
            _put(part, x - bbox.left, cursor - bbox.top)
            if number + 1 < len(shelf):
                x = up(part.box[2] + apart(part, shelf[number + 1]), grid)
        following = shelves.index(shelf) + 1
        wells = following < len(shelves) and any(part.well for part in shelf) and \
            any(part.well for part in shelves[following])
        space = gap if wells else near
        if any(_partner(part, parts) in shelf for part in shelf):
            space = max(space, street)
        cursor = min(part.box[1] for part in shelf) - space
    for shelf in shelves:
        partner = _partner(shelf[0], parts) if len(shelf) == 1 else None
        if partner is not None:
            part, bbox = shelf[0], shelf[0].cell.top.bbox()
            middle = (partner.box[0] + partner.box[2]) // 2
            x = min(max(middle - bbox.width() // 2, -(width // 2)), width // 2 - bbox.width()) // grid * grid
            _put(part, x - bbox.left, part.offset[1])
    for index, part in enumerate(parts):
        placed = layout.create_cell(f"{cell}_part{index}")
        placed.copy_tree(part.cell.top)
        core.insert(db.CellInstArray(placed.cell_index(), db.Trans(*part.offset)))
    part_boxes = [part.box for part in parts]

    # NETS
    joints = {}
    for index, part in enumerate(parts):
        for port, net in part.nets.items():
            joints.setdefault(net, []).append((index, _accesses(part, port, scale)))
    router = Router(draw, kit)
    column = (min(box[0] for box in part_boxes), max(box[2] for box in part_boxes))

    # Nets reached from above or below (a pair's sources) take a track over that part's middle.
    for net, ends in joints.items():
        middle = [(i, a) for i, options in ends for a in options if a[2][0] in (ABOVE, BELOW)]
        if not middle:
            continue
        if net in ports:
            raise ParamError(f"{cell}: port {net} is reached through the middle of a pair, not from the edge")
        others = [i for i, options in ends if not any(a[2][0] in (ABOVE, BELOW) for a in options)]
        pair = part_boxes[middle[0][0]]
        beside_pair = [i for i in others if part_boxes[i][1] < pair[3] and pair[1] < part_boxes[i][3]]
        below = bool(beside_pair) or bool(others) and part_boxes[others[0]][3] < pair[1]
        layer, box, _ = next(a for _, a in middle if a[2][0] == (BELOW if below else ABOVE))
        x = (box[0] + box[2]) // 2 // grid * grid
        router.route(net, "drop", layer, box, x)
        rest = [(i, options) for i, options in ends if i not in {j for j, _ in middle}]

        # A part beside the pair is reached along metal 2 in the gap under their shelf.
        if beside_pair:
            shelf_bottom = min(part.box[1] for shelf in shelves if parts[middle[0][0]] in shelf for part in shelf)
            layer, box, _ = rest[0][1][0]
            across = (box[0] + box[2]) // 2 // grid * grid
            router.street(net, shelf_bottom - street // 2, x, across)
            x = across
            router.route(net, "drop", layer, box, x)
            rest = rest[1:]
        found = _reach(router, part_boxes, net, rest, x)
        if len(found) < len(rest) or any(how != "drop" for how, _, _ in found.values()):
            raise RouteError(f"{cell}: net {net} has a port away from the track over its pair's middle")
        for how, layer, box in found.values():
            router.route(net, how, layer, box, x)

    # Every other net takes the track that reaches most of its ports with the shortest stubs, over the parts or
    # else beside them, and more tracks where one can't reach them all, each joined to those before it through a
    # port that both reach. The internal nets, which carry the amplifiers' nanoamperes, go first and the supplies
    # last, since these have the most ports to share a track.
    pending = []
    supplies = {device.body for device in devices}
    for net, ends in joints.items():
        if any(key[0] == net for key in router.spans):
            continue
        sides = set(BOTH)
        for index, options in ends:
            sides &= {side for a in options for side in a[2]}
        pending.append((net in supplies, net in ports, len(sides), net, sides or set(BOTH), ends))
    count = {LEFT: 0, RIGHT: 0}
    for *_, net, sides, ends in sorted(pending, key=lambda item: item[:3]):
        side = min(sides, key=lambda s: (count[s], s))
        count[side] += 1
        reached = set()
        while len(reached) < len(ends):
            best = None
            for x in _slots(metals, side, column, len(pending) * metals.pitch):
                if any(abs(x - other) < metals.pitch for _, other in router.spans):
                    continue
                found = _reach(router, part_boxes, net, ends, x)
                new = set(found) - reached
                if not new or (reached and not set(found) & reached):
                    continue
                stubs = sum(shape[2] - shape[0] for number in new
                            for shape in router.plan(*found[number], x)[0][:1] if found[number][0] == "stub")
                score = (len(new), -stubs)
                if best is None or score > best[3]:
                    best = (x, found, new, score)
            if best is None:
                raise RouteError(f"{cell}: net {net} finds no track that reaches its ports")
            x, found, new, _ = best
            joined = sorted(set(found) & reached)[:1]
            for number in sorted(new) + joined:
                router.route(net, *found[number], x)
            reached |= new
    tracks = {net: max(found, key=lambda track: track[2] - track[1]) for net, found in router.tracks().items()}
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
            _, y = router.via1((x - width, band[0], x + width, band[1]), x)
            router.via2(x, y)

    spice = "\n".join([f"* {cell}: written by pherail.rail from the hand model, {design.kit}",
                       *cell_subcircuit(design, cell), ""])
    symbol = subcircuit_symbol(cell, list(ports), label=f"{design.kit} rail cell")
    area = edge.width() * edge.height() * kit.dbu ** 2
    params = {"kit": kit.name, "design": design, "area_um2": round(area, 1),
              "parts": [(part.cell.name, part.cell.spice.split()[4], part.nets, part.devices) for part in parts]}
    return Cell(cell, layout, spice, pins, symbol, params)


def _put(part, dx, dy):
    bbox = part.cell.top.bbox()
    part.offset = (dx, dy)
    part.box = (bbox.left + dx, bbox.bottom + dy, bbox.right + dx, bbox.top + dy)


def _partner(part, parts):
    """The part whose pair sources this part joins over a middle track, if any."""
    nets = set(part.nets.values())
    for other in parts:
        if other is not part and any(sides[0] in (ABOVE, BELOW) for port, found in other.cell.access.items()
                                     for _, _, sides in found if other.nets.get(port) in nets):
            return other
    return None


def rail_cells(design, names=LAID_OUT):
    return [rail_cell(design, name) for name in names]
