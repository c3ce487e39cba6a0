import hashlib
import math

from ..cell import Cell, ParamError, check_name, size_tag
from ..kit import KitError, load_kit
from ..spice import subcircuit
from ..views.symbol import subcircuit_symbol
from .draw import Drawer, Stack, row, tap_row

BODY = 50.0     # longest straight body in um

# Count bounds (README, "Bounds")
MOST_SEGMENTS = 128
MOST_BODIES = 512


def ladder_name(dev, lengths, w=None):
    width = f"_w{size_tag(w)}" if w is not None else ""
    if len(set(lengths)) == 1:
        return f"ladder_{dev}_s{len(lengths)}{width}_l{size_tag(lengths[0])}"
    digest = hashlib.sha1(" ".join(f"{v:.4f}" for v in lengths).encode()).hexdigest()[:6]
    return f"ladder_{dev}_s{len(lengths)}{width}_d{digest}"


def resistor_name(dev, l, w=None):
    width = f"_w{size_tag(w)}" if w is not None else ""
    return f"resistor_{dev}{width}_l{size_tag(l)}"


def _length(kit, resistor, key, value):
    low, high = resistor.l_range
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"{key} {value!r} is not a length in um")
    if not low <= value <= high:
        raise ParamError(f"{key} {value:g} um is out of range for {resistor.name} on {kit.name}: "
                         f"{low:g} to {high:g} um")
    if not kit.on_grid(value):
        raise ParamError(f"{key} {value:g} um is off the {kit.grid:g} um grid of {kit.name}")
    return float(value)


def check_width(kit, resistor, w):
    """The body width in um: the device's own where it fixes one, else w (default the narrowest)."""
    low, high = resistor.w_range
    if low == high:
        if w is not None and w != low:
            raise ParamError(f"w {w:g} um is set by the device: {resistor.name} is {low:g} um wide; leave w out")
        return low, None
    if w is None:
        w = low
    if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w) or not low <= w <= high:
        raise ParamError(f"w {w!r} um is out of range for {resistor.name} on {kit.name}: {low:g} to {high:g} um")
    if not kit.on_grid(w):
        raise ParamError(f"w {w:g} um is off the {kit.grid:g} um grid of {kit.name}")
    return float(w), float(w)


def check_ladder(kit, dev, segments, l, w, body):
    resistor = kit.resistor(dev)
    if isinstance(segments, bool):
        raise ParamError(f"segments {segments!r} is not a count of at least 2 or a list of lengths")
    if isinstance(segments, int):
        if segments < 2:
            raise ParamError(f"segments {segments} is out of range: a ladder has at least 2 segments, with a tap "
                             f"between each two")
        if segments > MOST_SEGMENTS:
            raise ParamError(f"segments {segments} is out of range: a ladder has 2 to {MOST_SEGMENTS} segments, "
                             f"pherail's bound on a ladder's segments (README, Bounds)")
        if l is None:
            raise ParamError("l is missing: segments as a count takes the length of each segment in um")
        lengths = [_length(kit, resistor, "l", l)] * segments
    elif isinstance(segments, (list, tuple)):
        if l is not None:
            raise ParamError("l is given twice: segments as a list already holds each segment's length")
        if len(segments) < 2:
            raise ParamError(f"segments {list(segments)} is out of range: a ladder has at least 2 segments, with a "
                             f"tap between each two")
        if len(segments) > MOST_SEGMENTS:
            raise ParamError(f"segments of {len(segments)} lengths is out of range: a ladder has 2 to "
                             f"{MOST_SEGMENTS} segments, pherail's bound on a ladder's segments (README, Bounds)")
        lengths = []
        for index, value in enumerate(segments):
            if isinstance(value, (int, float)) and not isinstance(value, bool) and value <= 0:
                raise ParamError(f"segment {index + 1} length {value:g} um is out of range: every length must be "
                                 f"more than 0")
            lengths.append(_length(kit, resistor, f"segment {index + 1} length", value))
    else:
        raise ParamError(f"segments {segments!r} is not a count of at least 2 or a list of lengths")
    width = check_width(kit, resistor, w)
    body = _body(kit, resistor, body)
    check_bodies(kit, lengths, body)
    return resistor, lengths, *width, body


def check_bodies(kit, lengths, body):
    """Refuse a resistor or ladder of more straight bodies than MOST_BODIES, counted as _build splits them."""
    grid = round(kit.grid / kit.dbu)
    count = sum(len(split(round(length / kit.dbu), round(body / kit.dbu), grid)) for length in lengths)
    if count > MOST_BODIES:
        what = f"l {lengths[0]:g} um" if len(lengths) == 1 else f"{len(lengths)} segments of {sum(lengths):g} um in all"
        raise ParamError(f"bodies {count} is out of range: {what} at a longest body of {body:g} um takes {count} "
                         f"straight bodies, and a cell holds 1 to {MOST_BODIES}, pherail's bound on a resistor's "
                         f"bodies (README, Bounds); take a longer body or fewer um")


def _body(kit, resistor, body):
    if isinstance(body, bool) or not isinstance(body, (int, float)) or not math.isfinite(body) \
            or body < resistor.l_range[0]:
        raise ParamError(f"body {body!r} um is out of range: the longest straight body is at least "
                         f"{resistor.l_range[0]:g} um")
    if not kit.on_grid(body):
        raise ParamError(f"body {body:g} um is off the {kit.grid:g} um grid of {kit.name}")
    return float(body)


def ladder(kit, dev, segments, l=None, w=None, body=BODY, name=None):
    """Resistor ladder: segments in series with a tap between each two, a dummy body at each end, a body tap row."""
    if isinstance(kit, str):
        kit = load_kit(kit)
    resistor, lengths, w, w_tag, body = check_ladder(kit, dev, segments, l, w, body)
    name = ladder_name(dev, lengths, w_tag) if name is None else check_name(name)
    taps = [f"T{k}" for k in range(1, len(lengths))]
    ports = ["TOP", *taps, "BOT", "B"]
    cell = _build(kit, resistor, name, "pherail.ladder", lengths, w, body, ports)
    cell.symbol = subcircuit_symbol(name, ports, label=f"{dev} {len(lengths)} segments")
    cell.params = {"kit": kit.name, "dev": dev, "lengths": lengths, "w": w, "body": body}
    return cell


def resistor(kit, dev, l, w=None, body=BODY, name=None):
    """One resistor of length l, folded into straight bodies joined on metal, with a dummy at each end."""
    if isinstance(kit, str):
        kit = load_kit(kit)
    device = kit.resistor(dev)
    length = _length(kit, device, "l", l)
    w, w_tag = check_width(kit, device, w)
    body = _body(kit, device, body)
    check_bodies(kit, [length], body)
    name = resistor_name(dev, length, w_tag) if name is None else check_name(name)
    ports = ["TOP", "BOT", "B"]
    cell = _build(kit, device, name, "pherail.resistor", [length], w, body, ports)
    cell.symbol = subcircuit_symbol(name, ports, label=f"{dev} {length:g} um")
    cell.params = {"kit": kit.name, "dev": dev, "l": length, "w": w, "body": body}
    return cell


def split(length, body, grid):
    """Straight bodies in nm for one segment `length` nm long, none past `body` nm, as equal as the grid allows."""
    count = -(-length // body)
    base = length // count // grid * grid
    extra = (length - count * base) // grid
    return [base + grid if index < extra else base for index in range(count)]


def _tap_device(kit):
    for device in kit.devices.values():
        if device.polarity == "n" and not device.well:
            return device
    raise KitError(f"kit {kit.name} has no substrate device whose tap a resistor can use for its body")


class Head:
    """Contacts, local interconnect and metal of a head below a body whose lower end is at y 0, in nm."""

    def __init__(self, kit, resistor, w):
        n = lambda rule: kit.nm(rule, resistor)
        grid = round(kit.grid / kit.dbu)
        self.stack = Stack(kit)
        enclosure = n("resistor_contact_enclosure")
        width = round(resistor.contact_width / kit.dbu) or w - 2 * enclosure
        count = resistor.contacts
        if width <= 0 or count * width + (count - 1) * n("resistor_contact_space") + 2 * enclosure > w:
            raise KitError(f"kit {kit.name}: the contacts of {resistor.name} do not fit a {w * kit.dbu:g} um head")
        if count == 1:
            lefts = [(w - width) // 2 // grid * grid]
        else:
            step = (w - 2 * enclosure - width) / (count - 1)
            lefts = [enclosure + round(k * step / grid) * grid for k in range(count)]
            if lefts[1] - lefts[0] - width < n("resistor_contact_space"):
                raise KitError(f"kit {kit.name}: {count} contacts of {resistor.name} break "
                               f"{kit.rule_name('resistor_contact_space', resistor)} in a {w * kit.dbu:g} um head")
        gap, length = round(resistor.contact_gap / kit.dbu), round(resistor.contact_length / kit.dbu)
        self.cuts = [(x, -gap - length, x + width, -gap) for x in lefts]
        self.length = gap + length + enclosure         # head poly past the body's end

        stack = self.stack
        left, bottom, right, top = lefts[0], -gap - length, lefts[-1] + width, -gap
        if stack.local:
            grow = stack.local_end
            self.local = (left - grow, bottom - grow, right + grow, top + grow)
            columns = _row(self.local[0], self.local[2], stack.top_cut, stack.top_space, grid)
            rows = _row(self.local[1], self.local[3], stack.top_cut, stack.top_space, grid)
            self.vias = [(x, y, x + stack.top_cut, y + stack.top_cut) for x in columns for y in rows]
            left, bottom = columns[0], rows[0]
            right, top = columns[-1] + stack.top_cut, rows[-1] + stack.top_cut
        else:
            self.local, self.vias = None, []
        end = stack.metal_end
        self.metal = (left - end, bottom - end, right + end, top + end)

    def draw(self, draw, x, y, flip):
        """The head at body corner (x, y); flip turns it to the body's upper end. Returns its metal."""
        def place(box):
            left, bottom, right, top = box
            if flip:
                bottom, top = -top, -bottom
            return (x + left, y + bottom, x + right, y + top)

        stack = self.stack
        for cut in self.cuts:
            draw.box(stack.contact, *place(cut))
        if self.local:
            draw.box(stack.local, *place(self.local))
            for via in self.vias:
                draw.box(stack.via, *place(via))
        return draw.box(draw.kit.role("metal1"), *place(self.metal))


def _row(start, stop, size, space, grid):
    cuts = row(start, stop, size, space, grid)
    if not cuts:
        raise KitError(f"a resistor head {stop - start} nm wide takes no via")
    return cuts


def _build(kit, resistor, name, maker, lengths, w, body, ports):
    draw = Drawer.new(kit, name)
    layout = draw.layout
    grid = draw.grid
    n = lambda rule: kit.nm(rule, resistor)
    metal, poly = kit.role("metal1"), kit.role("poly")
    w_nm = round(w / kit.dbu)
    head = Head(kit, resistor, w_nm)

    # BODIES
    # Each segment is split into straight bodies; a dummy as long as its neighbour lies at each end.
    segments = [split(round(length / kit.dbu), round(body / kit.dbu), grid) for length in lengths]
    actives = [(index, length) for index, bodies in enumerate(segments) for length in bodies]
    bodies = [(None, actives[0][1]), *actives, (None, actives[-1][1])]

    # PITCH
    cut_left, cut_right = head.cuts[0][0], head.cuts[-1][2]
    space = max(n("resistor_space"), n("resistor_contact_space") - cut_left - (w_nm - cut_right),
                kit.nm("metal1_wide_space") - (w_nm - (head.metal[2] - head.metal[0])))
    pitch = w_nm + draw.up(space)

    # Where bodies differ in length, a body cover must also keep its space from the heads of shorter neighbours.
    if len({length for _, length in bodies}) > 1 and resistor.body_cover:
        reach = max(round(cover.enclosure / kit.dbu) for cover in resistor.body_cover)
        pitch = max(pitch, draw.up(w_nm + reach + kit.nm_or_zero("resistor_body_cover_space", resistor)))

    pads = []
    for index, (_, length) in enumerate(bodies):
        x = index * pitch
        if resistor.body_poly:
            draw.box(poly, x, -head.length, x + w_nm, length + head.length)
        else:
            draw.box(poly, x, -head.length, x + w_nm, 0)
            draw.box(poly, x, length, x + w_nm, length + head.length)
        for layer in resistor.body:
            draw.box(layer, x, 0, x + w_nm, length)
        for cover in resistor.body_cover:
            grow = round(cover.enclosure / kit.dbu)
            draw.box(cover.layer, x - grow, 0, x + w_nm + grow, length)
        pads.append((head.draw(draw, x, 0, False), head.draw(draw, x, length, True)))
    right = (len(bodies) - 1) * pitch + w_nm
    tallest = max(length for _, length in bodies)

    # COVERS
    covers = {}
    for cover in resistor.cover:
        grow = round(cover.enclosure / kit.dbu)
        covers[cover.layer] = [-grow, -head.length - grow, right + grow, tallest + head.length + grow]

    # BODY TAP
    # A tap implant too close to the same cover layer is merged with it, and the tap narrowed to keep its
    # enclosure.
    device = _tap_device(kit)
    stack = head.stack
    wide = draw.up(kit.nm("metal1_wide_space") + grid)
    tap_height = stack.cut + 2 * kit.nm("contact_tap_enclosure_end")
    tap_top = min(-head.length - n("resistor_tap_space"), pads[0][0][1] - wide)
    tap_bottom = draw.down(tap_top) - tap_height
    implant = kit.nm("implant_diff_enclosure")
    tap_left, tap_right = 0, right
    merged = device.tap_implant in covers and \
        covers[device.tap_implant][1] - (tap_bottom + tap_height + implant) < kit.nm("implant_space")
    if merged:
        box = covers[device.tap_implant]
        tap_left, tap_right = box[0] + implant, box[2] - implant
        box[1] = tap_bottom - implant
    tap, body_metal = tap_row(draw, stack, device, tap_left, tap_right, tap_bottom)
    if device.tap_implant and not merged:
        draw.box(device.tap_implant, tap[0] - implant, tap[1] - implant, tap[2] + implant, tap[3] + implant)
    for layer, box in covers.items():
        draw.box(layer, *box)

    # DUMMIES
    # Both heads of a dummy go to the body, so the dummy is a shorted device that LVS drops.
    for index in (0, len(bodies) - 1):
        lower, upper = pads[index]
        draw.box(metal, lower[0], body_metal[1], lower[2], upper[3])

    # JOINS AND PORTS
    # The chain enters the first body at its upper end and turns at alternate ends.
    chain = list(range(1, len(bodies) - 1))
    boxes = {"TOP": pads[chain[0]][1]}
    for position, (here, there) in enumerate(zip(chain, chain[1:])):
        upper = position % 2 == 1
        one, two = pads[here][1 if upper else 0], pads[there][1 if upper else 0]
        high = one if one[3] >= two[3] else two
        low = two if high is one else one
        if low[3] != high[3]:
            draw.box(metal, low[0], low[1], low[2], high[3])
        join = draw.box(metal, one[0], high[1], two[2], high[3])
        segment, following = bodies[here][0], bodies[there][0]
        if following != segment:
            boxes[f"T{following}"] = join
    last = len(chain) - 1
    boxes["BOT"] = pads[chain[-1]][1 if last % 2 == 1 else 0]
    boxes["B"] = body_metal

    # NETLIST
    lines = []
    count = 0
    size = f"w={kit.spice_length(w)} " if resistor.spice_width else ""
    for segment, bodies_nm in enumerate(segments):
        start = "TOP" if segment == 0 else f"T{segment}"
        end = "BOT" if segment == len(segments) - 1 else f"T{segment + 1}"
        nodes = [start] + [f"N{segment + 1}_{k + 1}" for k in range(len(bodies_nm) - 1)] + [end]
        for k, length in enumerate(bodies_nm):
            count += 1
            lines.append(f"XR{count} {nodes[k]} {nodes[k + 1]} B {resistor.model} {size}"
                         f"l={kit.spice_length(length * kit.dbu)}")
    spice = subcircuit(name, maker, ports, lines)
    pins = [draw.port(port, boxes[port]) for port in ports]
    return Cell(name, layout, spice, pins, "")
