from pathlib import Path

import klayout.db as db

from ..cell import Cell, GdsError, ParamError, check_name, read_gds
from ..kit import TIES, load_kit
from ..spice import subcircuit
from ..views.symbol import subcircuit_symbol
from .draw import Drawer, Stack

RING_PORT = "R"


def ring_name(inner, tie):
    return f"ring_{inner}_{tie}"


def ring(kit, around, tie, cell=None, name=None):
    """A tap ring, `tie` ptap or ntap, closed around `around`: a Cell, or a GDS file with its SPICE beside it.

    The ringed cell becomes an instance. The ring cell's ports are the ringed cell's, in order; a ptap ring joins the
    port that already reaches the substrate, and a cell with no such port, and every ntap ring, gets a last port R.
    """
    if isinstance(kit, str):
        kit = load_kit(kit)
    if not isinstance(tie, str) or tie not in TIES:
        raise ParamError(f"tie {tie!r} is not a tie of a ring: one of {', '.join(TIES)}")
    table = kit.ring()
    source = _Source(kit, around, cell)
    name = ring_name(source.name, tie) if name is None else check_name(name)
    if name == source.name:
        raise ParamError(f"name {name} is the ringed cell's own name: the ring cell needs another")

    draw = Drawer.new(kit, name)
    layout = draw.layout
    inner = layout.create_cell(source.name)
    inner.copy_tree(source.top)
    draw.cell.insert(db.CellInstArray(inner.cell_index(), db.Trans()))

    # PORTS
    substrate = _substrate_ports(kit, layout, inner, source.pins)
    if len(substrate) > 1:
        raise ParamError(f"ports {' and '.join(substrate)} of {source.name} both reach the substrate, which Magic "
                         f"extracts as one net: the cell must tie the substrate through one port")
    joined = substrate[0] if tie == "ptap" and substrate else None
    ports = list(source.ports)
    ring_port = joined
    if joined is None:
        ring_port = RING_PORT
        count = 1
        while ring_port.casefold() in {p.casefold() for p in ports}:
            count += 1
            ring_port = f"{RING_PORT}{count}"
        ports.append(ring_port)

    # RING
    hole = _hole(kit, table, tie, layout, inner)
    boxes = _draw_ring(draw, kit, table, tie, hole)

    # The joined port keeps its own pin and gets a second one on the ring. Through the substrate alone the ring
    # would guard nothing, so the level above must join the two with metal.
    pins = []
    for port in source.ports:
        box, layers = source.pins[port]
        if any(value % draw.grid for value in box):
            raise ParamError(f"pin {port} of {source.name} is off the {kit.grid:g} um grid of {kit.name}, so the "
                             f"ring cell cannot carry it")
        draw.box(layers[0], *box)
        pins.append(draw.port(port, box, metal=layers))
    pins.append(draw.port(ring_port, boxes["pin"]))
    pins.sort(key=lambda pin: ports.index(pin.name))

    spice = source.spice.rstrip("\n") + "\n" + subcircuit(
        name, "pherail.ring", ports, [f"X1 {' '.join(source.ports)} {source.name}"])
    symbol = subcircuit_symbol(name, ports, label=f"{tie} ring around {source.name}")
    params = {"kit": kit.name, "around": source.name, "tie": tie, "port": ring_port, "joined": joined is not None}
    return Cell(name, layout, spice, pins, symbol, params)


class _Source:
    """The ringed cell: its layout's top cell, name, SPICE text, ports in order, and pin boxes in nm."""

    def __init__(self, kit, around, cell):
        if isinstance(around, Cell):
            if around.layout is None:
                raise ParamError(f"around {around.name} has no layout to ring")
            if cell is not None and cell != around.name:
                raise ParamError(f"cell {cell} is not the cell given: {around.name}")
            self.layout, self.top, self.name = around.layout, around.top, around.name
            self.spice, self.origin = around.spice, f"cell {around.name}"
            self._check_layers(kit)
            self.ports = _subcircuit_ports(self.spice, self.name, self.origin)
            self.pins = self._pins_of_cell(kit, around)
            return
        path = Path(around)
        try:
            self.layout, self.top = read_gds(path, cell)
        except GdsError as error:
            hint = ": name the one to ring with cell" if error.several else ""
            raise ParamError(f"around {error}{hint}") from None
        self.name = self.top.name
        check_name(self.name)
        if abs(self.layout.dbu - kit.dbu) > 1e-12:
            raise ParamError(f"around {path} has a database unit of {self.layout.dbu:g} um, not {kit.name}'s "
                             f"{kit.dbu:g} um")
        self._check_layers(kit, str(path))
        spice = path.with_suffix(".spice")
        if not spice.is_file():
            raise ParamError(f"around {path} has no {spice.name} beside it, which must hold subcircuit {self.name}")
        self.spice, self.origin = spice.read_text(), str(spice)
        self.ports = _subcircuit_ports(self.spice, self.name, self.origin)
        self.pins = self._pins_of_labels(kit, str(path))

    def _check_layers(self, kit, where=None):
        known = {pair: name for name, pair in kit.layers.items()}
        for index in self.layout.layer_indexes():
            if self.top.bbox_per_layer(index).empty():
                continue
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) not in known:
                raise ParamError(f"around {where or self.name} has shapes on layer {info.layer}/{info.datatype}, "
                                 f"which kit {kit.name} does not have: is it drawn for another kit?")

    def _pins_of_cell(self, kit, cell):
        triples = {triple[0]: triple for triple in kit.port_layers()}
        scale = round(1 / kit.dbu)
        pins = {}
        for pin in cell.pins:
            if pin.layer not in triples:
                raise ParamError(f"port {pin.name} of {cell.name} is on {pin.layer or 'no layer'}, which is not a "
                                 f"metal that takes ports on {kit.name}")
            pins[pin.name] = (tuple(round(v * scale) for v in pin.box), triples[pin.layer])
        return self._in_order(pins)

    def _pins_of_labels(self, kit, where):
        pins = {}
        for triple in kit.port_layers():
            metal, pin, label = (self.layout.find_layer(*kit.layer(layer)) for layer in triple)
            if label is None:
                continue
            for shape in self.top.shapes(label).each(db.Shapes.STexts):
                point = shape.text_pos
                box = None
                for layer in (pin, metal):
                    if layer is None or box is not None:
                        continue
                    for under in self.top.shapes(layer).each_touching(db.Box(point, point)):
                        box = under.bbox()
                        break
                if box is None:
                    raise ParamError(f"label {shape.text_string} in {where} lies on no pin or {triple[0]} shape")
                pins.setdefault(shape.text_string, ((box.left, box.bottom, box.right, box.top), triple))
        folded = {key.casefold(): value for key, value in pins.items()}
        for port in self.ports:
            if port not in pins and port.casefold() in folded:
                pins[port] = folded[port.casefold()]
        return self._in_order(pins, where)

    def _in_order(self, pins, where=None):
        missing = [port for port in self.ports if port not in pins]
        if missing:
            raise ParamError(f"port {missing[0]} of subcircuit {self.name} has no pin in {where or self.origin}")
        return {port: pins[port] for port in self.ports}


def _subcircuit_ports(text, name, origin):
    """Ports of subcircuit `name` in SPICE text, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].casefold() == name.casefold():
            ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            if not ports:
                raise ParamError(f"subcircuit {name} in {origin} has no ports")
            return ports
    raise ParamError(f"{origin} holds no subcircuit {name}")


def _region(layout, cell, kit, name):
    if not name:
        return db.Region()
    index = layout.find_layer(*kit.layer(name))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _substrate_ports(kit, layout, cell, pins):
    """Ports whose pins reach a p-tap outside every well, through contacts, metal 1 and metal 2."""
    table = kit.ring()
    ties = dict(table.ties)
    ptap = _region(layout, cell, kit, table.tap) & _region(layout, cell, kit, ties["ptap"].implant)
    ptap -= _region(layout, cell, kit, ties["ntap"].well)
    roles = {role: kit.role(role) for role in ("poly", "contact", "interconnect", "interconnect_via", "metal1",
                                               "via1", "metal2")}
    regions = {role: _region(layout, cell, kit, layer) for role, layer in roles.items()}
    regions["ptap"] = ptap
    above = "interconnect" if roles["interconnect"] else "metal1"
    links = [("ptap", "contact"), ("poly", "contact"), ("contact", above), ("metal1", "via1"), ("via1", "metal2")]
    if roles["interconnect"]:
        links += [("interconnect", "interconnect_via"), ("interconnect_via", "metal1")]
    reached = {role: db.Region() for role in regions}
    reached["ptap"] = ptap
    changed = True
    while changed:
        changed = False
        for a, b in links + [(b, a) for a, b in links]:
            if reached[a].is_empty():
                continue
            grown = regions[b].interacting(reached[a])
            if grown.count() > reached[b].count():
                reached[b] = grown
                changed = True
    by_layer = {layer: reached[role] for role, layer in roles.items() if layer}
    found = []
    for port, (box, triple) in pins.items():
        region = by_layer.get(triple[0])
        if region is not None and not region.interacting(db.Region(db.Box(*box))).is_empty():
            found.append(port)
    return found


def _hole(kit, table, tie, layout, cell):
    """The box inside the ring's tap, in nm: the ringed cell's bounding box, and each space of the table kept from
    the cell's shapes on its layers by the ring's layer it names."""
    grid = round(kit.grid / kit.dbu)
    reach = _reach(kit, tie)
    box = cell.bbox()
    for space in table.spaces:
        if space.tie and space.tie != tie or space.part not in reach:
            continue
        extra = round(space.value / kit.dbu) + reach[space.part]
        for layer in space.layers:
            index = layout.find_layer(*kit.layer(layer))
            shapes = db.Box() if index is None else cell.bbox_per_layer(index)
            if not shapes.empty():
                box += shapes.enlarged(extra, extra)
    left, bottom = (box.left // grid) * grid, (box.bottom // grid) * grid
    right, top = -(-box.right // grid) * grid, -(-box.top // grid) * grid
    return left, bottom, right, top


def _reach(kit, tie):
    """How far in nm each of the ring's layers reaches inward past the inner edge of its tap."""
    ties = dict(kit.ring().ties)
    reach = {"tap": 0, "metal1": 0, "contact": -kit.nm("contact_tap_enclosure_end")}
    if kit.role("interconnect"):
        reach["interconnect"] = 0
    if ties[tie].implant:
        reach["implant"] = kit.nm("implant_diff_enclosure")
    if ties[tie].well:
        reach["well"] = _well_enclosure(kit)
    return reach


def tap_width(kit):
    return kit.nm("contact_size") + 2 * kit.nm("contact_tap_enclosure_end")


def _well_enclosure(kit):
    """The well's enclosure of the ring's tap, grown where needed to the well's least width."""
    grid = round(kit.grid / kit.dbu)
    enclosure = kit.nm("nwell_ntap_enclosure")
    short = kit.nm("nwell_width") - (tap_width(kit) + 2 * enclosure)
    if short > 0:
        enclosure += -(-short // (2 * grid)) * grid
    return enclosure


def _band(draw, layer, hole, width):
    """A closed band `width` nm wide around `hole`: four sides and four corner squares."""
    left, bottom, right, top = hole
    sides = [(left, bottom - width, right, bottom), (right, bottom, right + width, top),
             (left, top, right, top + width), (left - width, bottom, left, top)]
    corners = [(left - width, bottom - width, left, bottom), (right, bottom - width, right + width, bottom),
               (right, top, right + width, top + width), (left - width, top, left, top + width)]
    for box in sides + corners:
        draw.box(layer, *box)


def _cuts(draw, layer, hole, width, size, space):
    """A loop of cuts `size` nm square centred in a band `width` nm wide around `hole`: one in each corner square,
    and rows along the sides, `space` from each other and from the corner cuts."""
    left, bottom, right, top = hole
    inset = (width - size) // 2 // draw.grid * draw.grid
    corner = [(left - width + inset, bottom - width + inset), (right + inset, bottom - width + inset),
              (right + inset, top + inset), (left - width + inset, top + inset)]
    for x, y in corner:
        draw.box(layer, x, y, x + size, y + size)
    low, high = left - width + inset + size + space, right + inset - space
    for x in draw.row(low, high, size, space):
        draw.box(layer, x, bottom - width + inset, x + size, bottom - width + inset + size)
        draw.box(layer, x, top + inset, x + size, top + inset + size)
    low, high = bottom - width + inset + size + space, top + inset - space
    for y in draw.row(low, high, size, space):
        draw.box(layer, left - width + inset, y, left - width + inset + size, y + size)
        draw.box(layer, right + inset, y, right + inset + size, y + size)


def _draw_ring(draw, kit, table, tie, hole):
    """Tap, implant, well, contacts, local interconnect and metal 1 of the ring around `hole`; returns its pin box."""
    stack = Stack(kit)
    width = tap_width(kit)
    ties = dict(table.ties)
    _band(draw, table.tap, hole, width)
    for layer, grow in ((ties[tie].implant, kit.nm("implant_diff_enclosure")),
                        (ties[tie].well, _well_enclosure(kit) if ties[tie].well else 0)):
        if layer:
            _band(draw, layer, (hole[0] + grow, hole[1] + grow, hole[2] - grow, hole[3] - grow), width + 2 * grow)
    _cuts(draw, stack.contact, hole, width, stack.cut, stack.cut_space)
    if stack.local:
        _band(draw, stack.local, hole, width)
        _cuts(draw, stack.via, hole, width, stack.top_cut, stack.top_space)
    _band(draw, kit.role("metal1"), hole, width)
    middle = ((hole[0] + hole[2]) // 2 - width // 2) // draw.grid * draw.grid
    return {"pin": (middle, hole[1] - width, middle + width, hole[1])}


def guard(draw, kit, tie, inner):
    """A tap ring drawn in draw's cell around its instance of `inner`, kept from inner's shapes as ring() keeps it;
    returns the hole inside the tap and the tap's width, in nm."""
    table = kit.ring()
    hole = _hole(kit, table, tie, draw.layout, inner)
    _draw_ring(draw, kit, table, tie, hole)
    return hole, tap_width(kit)
