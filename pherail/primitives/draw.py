import math

import klayout.db as db

from ..cell import Pin
from ..kit import KitError


class Drawer:
    """Boxes and labels on the kit's layers, in database units, held to the kit's grid."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.grid = round(kit.grid / kit.dbu)

    @classmethod
    def new(cls, kit, name):
        """A drawer on a new layout in the kit's units, holding one top cell `name`."""
        layout = db.Layout()
        layout.dbu = kit.dbu
        return cls(kit, layout, layout.create_cell(name))

    def box(self, layer, left, bottom, right, top):
        if not layer:
            raise KitError(f"kit {self.kit.name}: a drawing asked for a layer that the kit does not have")
        for value in (left, bottom, right, top):
            if value % self.grid:
                raise KitError(f"kit {self.kit.name}: {layer} edge at {value} nm is off the {self.grid} nm grid")
        index = self.layout.layer(*self.kit.layer(layer))
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))
        return (left, bottom, right, top)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*self.kit.layer(layer))
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def up(self, value):
        return up(value, self.grid)

    def down(self, value):
        return (value // self.grid) * self.grid

    def row(self, start, stop, size, space):
        return row(start, stop, size, space, self.grid)

    def port(self, name, box, metal=None):
        """Pin and label of a port, as the pins file lists it: on metal 1, or on (metal, pin, label) layers."""
        kit = self.kit
        metal, pin, label = metal or (kit.role("metal1"), kit.role("metal1_pin"), kit.role("metal1_label"))
        left, bottom, right, top = box
        self.box(pin, *box)
        self.label(label, name, self.down((left + right) // 2), self.down((bottom + top) // 2))
        return Pin(name, metal, kit.layer(metal), tuple(v / round(1 / kit.dbu) for v in box))


def up(value, grid):
    return -(-value // grid) * grid


def row(start, stop, size, space, grid):
    """Cuts of `size` at `space` centred in [start, stop], on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    offset = ((stop - start - span) // 2) // grid * grid
    return [start + offset + i * (size + space) for i in range(count)]


class Stack:
    """How a column of contacts reaches metal 1: through local interconnect and its vias where the kit has them,
    or straight up where contacts land on metal 1."""

    def __init__(self, kit):
        n = kit.nm
        self.kit = kit
        self.grid = round(kit.grid / kit.dbu)
        self.contact = kit.role("contact")
        self.local = kit.role("interconnect")
        self.cut = n("contact_size")
        self.cut_space = n("contact_space")
        if self.local:
            self.via = kit.role("interconnect_via")
            self.top_cut, self.top_space = n("interconnect_via_size"), n("interconnect_via_space")
            self.local_end = n("interconnect_contact_enclosure_end")
            self.local_area = kit.um("interconnect_area")
        else:
            self.top_cut, self.top_space = self.cut, self.cut_space
        self.metal_side = n("metal1_cut_enclosure")
        self.metal_end = n("metal1_cut_enclosure_end")

    def offset(self):
        """Left edge of the top cut over a contact column whose left edge is 0."""
        return (self.cut - self.top_cut) // 2

    def column(self, rows):
        """Local interconnect extent (or None) and top cut rows over contacts at `rows`."""
        if not self.local:
            return None, list(rows)
        bottom, top = rows[0] - self.local_end, rows[-1] + self.cut + self.local_end
        length = round(self.local_area * 1e6) // self.cut + self.grid
        if top - bottom < length:
            extra = up((length - (top - bottom)) // 2 + self.grid, self.grid)
            bottom, top = bottom - extra, top + extra
        return (bottom, top), row(bottom, top, self.top_cut, self.top_space, self.grid)

    def draw_column(self, draw, left, rows, local, top_rows):
        """Contacts, local strap and top cuts of one column; returns the left edge of the top cuts."""
        for y in rows:
            draw.box(self.contact, left, y, left + self.cut, y + self.cut)
        if not self.local:
            return left
        draw.box(self.local, left, local[0], left + self.cut, local[1])
        top_left = left + self.offset()
        for y in top_rows:
            draw.box(self.via, top_left, y, top_left + self.top_cut, y + self.top_cut)
        return top_left


def well_and_implants(draw, device, diffusion, taps, gates):
    """Implants of the diffusion and the taps, the well around them all, and the device's markers.
    Boxes are (left, bottom, right, top) in nm; `diffusion` and `gates` bound the devices' diffusion and gates."""
    kit = draw.kit
    n = lambda rule: kit.nm(rule, device)
    left, bottom, right, top = diffusion
    implant = n("implant_diff_enclosure")
    implant_end = max(implant, kit.nm_or_zero("implant_gate_enclosure", device))
    if device.implant:
        draw.box(device.implant, left - implant, bottom - implant_end, right + implant, top + implant_end)
    if device.tap_implant:
        for tap in taps:
            draw.box(device.tap_implant, tap[0] - implant, tap[1] - implant, tap[2] + implant, tap[3] + implant)
    if device.well:
        well = max(n("nwell_pdiff_enclosure"), n("nwell_ntap_enclosure"))
        boxes = [diffusion, *taps]
        draw.box(device.well, min(b[0] for b in boxes) - well, min(b[1] for b in boxes) - well,
                 max(b[2] for b in boxes) + well, max(b[3] for b in boxes) + well)

    marker = n("marker_gate_enclosure")
    marker_diff = kit.nm_or_zero("marker_diff_enclosure", device)
    box = [gates[0] - marker, gates[1] - marker, gates[2] + marker, gates[3] + marker]
    if marker_diff:
        box = [min(box[0], left - marker_diff), min(box[1], bottom - marker_diff),
               max(box[2], right + marker_diff), max(box[3], top + marker_diff)]
    for layer in device.markers:
        draw.box(layer, *box)


def square_side(kit, rule):
    """Side in nm of the smallest square that meets an area rule."""
    return up(math.ceil(math.sqrt(kit.um(rule)) * 1000), round(kit.grid / kit.dbu))


class Vias:
    """Cuts from metal 1 to metal 2 and the metal around them."""

    def __init__(self, kit):
        n = kit.nm
        self.layer = kit.role("via1")
        self.metal2 = kit.role("metal2")
        if not self.layer:
            raise KitError(f"kit {kit.name} has no via1 and metal2 roles, which this cell needs")
        self.size, self.space = n("via1_size"), n("via1_space")
        self.metal1_side, self.metal1_end = n("metal1_via1_enclosure"), n("metal1_via1_enclosure_end")
        self.metal2_side, self.metal2_end = n("metal2_via1_enclosure"), n("metal2_via1_enclosure_end")
        self.metal2_width = max(n("metal2_width"), self.size + 2 * self.metal2_side)
        self.pad = self.size + 2 * max(self.metal1_end, self.metal2_end)

    def column(self, draw, left, bottom, top):
        """A column of cuts `size` wide from `left`, inside metal 1 that spans bottom to top; returns the cut rows."""
        rows = draw.row(bottom + self.metal1_end, top - self.metal1_end, self.size, self.space)
        for y in rows:
            draw.box(self.layer, left, y, left + self.size, y + self.size)
        return rows


# Each bus may drop this share of its row's on-resistance end to end, as much as the SKY130 header array's buses
# dropped when array_ron was signed off (2.19 um wide along 17.49 um, against 20 Ohm).
BUS_BUDGET = 0.05


def bus_width(kit, device, length, fingers, w, l):
    """Width in nm of a metal 1 bus along a row `length` nm long that carries the current of `fingers` fingers w by
    l nm in parallel."""
    grid = round(kit.grid / kit.dbu)
    on_resistance = kit.value("ron_w", device) * l / round(device.l_range[0] / kit.dbu) / (fingers * w * kit.dbu)
    width = up(math.ceil(kit.value("metal1_sheet_resistance") * length / (BUS_BUDGET * on_resistance)), grid)

    # The widest arrays of the Makefile sit at their tap row's latch-up reach with buses an eighth of the row, so
    # no bus grows past that, nor past the kit's widest-metal threshold, beyond which it would need a far larger
    # space to its neighbours.
    most = up(length // 8, grid)
    if kit.has("metal1_huge_width"):
        most = min(most, kit.nm("metal1_huge_width") - grid)

    least = max(kit.nm("metal1_width"), math.ceil(kit.um("metal1_area") / kit.dbu ** 2 / length))
    if kit.role("via1"):
        least = max(least, Vias(kit).pad)
    return up(max(min(width, most), least), grid)


def tap_row(draw, stack, device, left, right, bottom):
    """Body tap from left to right with its contacts and metal 1; returns the tap and the metal boxes."""
    kit = draw.kit
    cut, tap_end = stack.cut, kit.nm("contact_tap_enclosure_end")
    top = bottom + cut + 2 * tap_end
    tap = draw.box(device.tap, left, bottom, right, top)
    cuts = draw.row(left + tap_end, right - tap_end, cut, stack.cut_space)
    for x in cuts:
        draw.box(stack.contact, x, bottom + tap_end, x + cut, bottom + tap_end + cut)
    if stack.local:
        draw.box(stack.local, cuts[0], bottom + tap_end - stack.local_end, cuts[-1] + cut, top - tap_end + stack.local_end)
        for x in draw.row(cuts[0], cuts[-1] + cut, stack.top_cut, stack.top_space):
            draw.box(stack.via, x, bottom + tap_end, x + stack.top_cut, bottom + tap_end + stack.top_cut)
    metal = draw.box(kit.role("metal1"), cuts[0] - stack.metal_end, bottom, cuts[-1] + cut + stack.metal_end, top)
    return tap, metal
