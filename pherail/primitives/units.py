import math
from dataclasses import dataclass

from ..cell import ParamError
from .draw import Stack, Vias, bus_width, row, square_side, tap_row, up, well_and_implants

UP, DOWN = "up", "down"

# Sides from which the level above may reach a port: along metal 2 from the left or right, or from above or below
# on metal 3 alone.
LEFT, RIGHT, ABOVE, BELOW = "left", "right", "above", "below"
BOTH = (LEFT, RIGHT)


@dataclass(frozen=True)
class Unit:
    label: str          # the device it belongs to, or "" for a dummy
    source_left: bool   # source region left of the gate


class Side:
    """One side of a row, drawn as if it were the upper side: y above the diffusion's top edge, the gate pad on the
    left. The lower side is the upper one turned half a turn about the row's centre."""

    def __init__(self, draw, row, turned, origin):
        self.draw = draw
        self.row = row
        self.turned = turned
        self.x0, self.y0 = origin

    def span(self, left, right):
        """A row x span in this side's coordinates, and back."""
        return (self.row.length - right, self.row.length - left) if self.turned else (left, right)

    def to_row(self, left, bottom, right, top):
        if self.turned:
            left, bottom, right, top = self.row.length - right, self.row.w - top, self.row.length - left, self.row.w - bottom
        return left, bottom, right, top

    def box(self, layer, left, bottom, right, top):
        left, bottom, right, top = self.to_row(left, bottom, right, top)
        return self.draw.box(layer, self.x0 + left, self.y0 + bottom, self.x0 + right, self.y0 + top)


def pitch(kit, l):
    """Width of the regions beside a gate l nm long, and the pitch of the units, in nm."""
    n = kit.nm
    outer = max(n("contact_diff_enclosure_end") + n("contact_size") + n("contact_gate_space"), n("diff_gate_extension"))
    return outer, 2 * outer + l + n("difftap_space")


class SideStack:
    """Distances above the diffusion of a row `length` nm long of `fingers` active fingers w by l nm, in nm: gate
    strap, its pad, bus and tap. Both sides of a row take the same ones."""

    def __init__(self, kit, device, length, fingers, w, l):
        n = kit.nm
        grid = round(kit.grid / kit.dbu)
        stack, vias = Stack(kit), Vias(kit)
        cut, poly_end = n("contact_size"), n("contact_poly_enclosure_end")
        contact_space = n("poly_contact_pdiff_space" if device.polarity == "p" else "poly_contact_diff_space")
        self.strap_gap = up(max(n("poly_diff_space"), contact_space - poly_end, n("poly_endcap") + n("poly_space")),
                            grid)
        self.strap_height = cut + 2 * poly_end
        pad = max(stack.top_cut + 2 * stack.metal_end, square_side(kit, "metal1_area"), vias.pad)
        self.pad = up(pad, 2 * grid)
        strap_cut = self.strap_gap + poly_end
        self.pad_bottom = (strap_cut + cut // 2 - self.pad // 2) // grid * grid
        self.space = up(n("metal1_wide_space") + grid, grid)
        self.bus_gap = max(self.strap_gap + self.strap_height, self.pad_bottom + self.pad) + self.space

        # Every bus of a row takes the width for the current of all its active fingers.
        self.bus_height = bus_width(kit, device, length, fingers, w, l)
        self.tap_gap = self.bus_gap + self.bus_height + self.space
        self.tap_height = cut + 2 * n("contact_tap_enclosure_end")


def reach(kit, device, count, active, w, l):
    """Distance in nm from the far edge of a row's diffusion to the near edge of its tap's contacts, for a row of
    `count` units w by l um, `active` of them not dummies."""
    w_nm, l_nm = round(w / kit.dbu), round(l / kit.dbu)
    length = count * pitch(kit, l_nm)[1] - kit.nm("difftap_space")
    stack = SideStack(kit, device, length, active, w_nm, l_nm)
    return w_nm + stack.tap_gap + kit.nm("contact_tap_enclosure_end")


def largest(fits, low, high, step=1):
    """The largest of low, low + step, ... up to high for which fits() holds, where it holds up to some value and
    not beyond; None where it fails at low."""
    if low > high or not fits(low):
        return None
    lowest, highest = 0, (high - low) // step
    while lowest < highest:
        middle = (lowest + highest + 1) // 2
        if fits(low + middle * step):
            lowest = middle
        else:
            highest = middle - 1
    return low + lowest * step


class UnitRow:
    """A row of one-finger islands, each with a source and a drain region, at one pitch.

    Every source goes up to a metal 2 plate over the row. Each device's drains run to a bus above or below the
    row, and its gates to a poly strap on that side, whose metal 1 pad lies left of the row for the upper strap and
    right of it for the lower one. Dummies are tied to the body: those on the left take their gate strap below the
    row and those on the right above it, on the sides where no gate strap passes on its way to its pad.
    """

    def __init__(self, kit, device, units, w, l, drains, gates, tap_side=DOWN):
        n = kit.nm
        self.kit, self.device, self.units = kit, device, list(units)
        self.w, self.l = round(w / kit.dbu), round(l / kit.dbu)
        self.drains, self.gates, self.tap_side = drains, gates, tap_side
        self.grid = round(kit.grid / kit.dbu)
        self.stack = Stack(kit)
        self.vias = Vias(kit)

        # ISLANDS
        cut, to_gate = n("contact_size"), n("contact_gate_space")
        self.outer, self.pitch = pitch(kit, self.l)
        self.island = self.pitch - n("difftap_space")
        self.length = len(self.units) * self.pitch - n("difftap_space")
        self.islands, self.gate_spans, self.columns = [], [], []
        for index, unit in enumerate(self.units):
            left = index * self.pitch
            gate = (left + self.outer, left + self.outer + self.l)
            self.islands.append((left, left + self.island))
            self.gate_spans.append(gate)
            left_column, right_column = gate[0] - to_gate - cut, gate[1] + to_gate
            source, drain = (left_column, right_column) if unit.source_left else (right_column, left_column)
            self.columns.append({"source": source, "drain": drain})

        active = [i for i, unit in enumerate(self.units) if unit.label]
        if not active:
            raise ParamError("a row needs at least one unit that is not a dummy")
        self.first, self.last = active[0], active[-1]

        # CONTACT COLUMNS
        stack = self.stack
        end_enclosure = n("contact_diff_enclosure_end")
        self.rows = row(up(end_enclosure, self.grid), self.w - end_enclosure, cut, n("contact_space"), self.grid)
        if not self.rows:
            raise ParamError(f"w {w:g} um takes no contact on {kit.name}")
        self.local, self.top_rows = stack.column(self.rows)
        self.stripe_bottom = self.top_rows[0] - stack.metal_end
        self.stripe_top = self.top_rows[-1] + stack.top_cut + stack.metal_end
        self.stripe_width = stack.top_cut + 2 * stack.metal_side
        self.source_width = max(self.stripe_width, self.vias.size + 2 * self.vias.metal1_side)
        via_height = self.vias.size + 2 * self.vias.metal1_end
        middle = self.w // 2
        self.source_bottom = min(self.stripe_bottom, self._down(middle - via_height // 2))
        self.source_top = max(self.stripe_top, self.source_bottom + via_height)
        # A source stripe meets the others only through metal 2, so on a narrow finger it is a metal 1 island,
        # which is drawn out along the finger to the layer's least area.
        least = up(math.ceil(kit.um("metal1_area") / kit.dbu ** 2 / up(self.source_width, self.grid)), self.grid)
        short = least - (self.source_top - self.source_bottom)
        if short > 0:
            self.source_bottom -= up(short // 2, self.grid)
            self.source_top = self.source_bottom + least

        # SIDE STACK
        stack_up = SideStack(kit, device, self.length, len(active), self.w, self.l)
        self.strap_gap, self.strap_height = stack_up.strap_gap, stack_up.strap_height
        self.pad, self.pad_bottom, self.space = stack_up.pad, stack_up.pad_bottom, stack_up.space
        self.bus_gap, self.bus_height = stack_up.bus_gap, stack_up.bus_height
        self.tap_gap, self.tap_height = stack_up.tap_gap, stack_up.tap_height

        # Bus span: the active units' outer stripes, the same on both sides
        self.bus_span = (self._stripe(self._outer_column(self.first, left=True))[0],
                         self._stripe(self._outer_column(self.last, left=False))[1])

        # Gate pads, in row x: left of every stripe for the upper strap, right of every stripe for the lower one
        stripes = [self._stripe(c, self.source_width) for columns in self.columns for c in columns.values()]
        pad_right = self._down(min(min(left for left, _ in stripes), 0) - self.space)
        pad_left = up(max(max(right for _, right in stripes), self.length) + self.space, self.grid)
        self.pad_spans = {UP: (pad_right - self.pad, pad_right), DOWN: (pad_left, pad_left + self.pad)}

    # GEOMETRY

    def _down(self, value):
        return (value // self.grid) * self.grid

    def _outer_column(self, index, left):
        columns = sorted(self.columns[index].values())
        return columns[0] if left else columns[1]

    def _stripe(self, column, width=None):
        width = width or self.stripe_width
        middle = column + self.stack.offset() + self.stack.top_cut // 2
        left = self._down(middle - width // 2)
        return left, left + up(width, self.grid)

    def extent(self):
        """Left and right edge of the row with its gate pads."""
        return self.pad_spans[UP][0], self.pad_spans[DOWN][1]

    def middle(self):
        """The row's centre in x, between the two middle units or on the middle unit's source."""
        count = len(self.units)
        if count % 2:
            return self._stripe(self.columns[count // 2]["source"], self.source_width)
        left = self._stripe(self.columns[count // 2 - 1]["source"], self.source_width)
        right = self._stripe(self.columns[count // 2]["source"], self.source_width)
        return left[0], right[1]

    # DRAWING

    def draw(self, draw, origin=(0, 0), tap_span=None, tap_side=None, dummies_to_tap=True, split_sources=False):
        """Draw the row with its lower left diffusion corner at origin; returns the boxes the cell wires up.

        With dummies_to_tap false the dummy stripes stop at the diffusion, and the caller ties them to the body
        from the side, where no bus crosses them. With split_sources each device's sources go to a metal 2 plate of
        their own, over the half of the diffusion on the side of its drain bus, and no bridge joins the middle."""
        kit, stack, device = self.kit, self.stack, self.device
        x0, y0 = origin
        metal = kit.role("metal1")
        poly = kit.role("poly")
        tap_side = tap_side or self.tap_side
        endcap = kit.nm("poly_endcap")
        box = lambda layer, l, b, r, t: draw.box(layer, x0 + l, y0 + b, x0 + r, y0 + t)
        sides = {UP: Side(draw, self, False, origin), DOWN: Side(draw, self, True, origin)}
        out = {"islands": [], "gates": [], "sources": []}
        local = None if self.local is None else (y0 + self.local[0], y0 + self.local[1])
        top_rows = [y0 + y for y in self.top_rows]

        # ISLANDS, CONTACTS AND SOURCES
        spans = self._source_spans(split_sources)
        for index, unit in enumerate(self.units):
            left, right = self.islands[index]
            out["islands"].append(box(device.diffusion, left, 0, right, self.w))
            for region, column in self.columns[index].items():
                stack.draw_column(draw, x0 + column, [y0 + y for y in self.rows], local, top_rows)
                if unit.label and region == "source":
                    stripe = self._stripe(column, self.source_width)
                    box(metal, stripe[0], self.source_bottom, stripe[1], self.source_top)
                    via_left = (stripe[0] + stripe[1]) // 2 - self.vias.size // 2
                    via_left = self._down(via_left)
                    bottom, top = spans[self.drains[unit.label]] if split_sources else spans[None]
                    rows = self.vias.column(draw, x0 + via_left, y0 + bottom, y0 + top)
                    out["sources"].append((via_left, rows[0] - y0, via_left + self.vias.size,
                                           rows[-1] - y0 + self.vias.size, unit.label))
                else:
                    stripe = self._stripe(column)
                    box(metal, stripe[0], self.stripe_bottom, stripe[1], self.stripe_top)

        # GATE STRAPS, BUSES AND TAP ON EACH SIDE
        middle = self.length // 2
        for side_name, side in sides.items():
            gates = [i for i, unit in enumerate(self.units) if unit.label and self.gates[unit.label] == side_name]
            drains = [i for i, unit in enumerate(self.units) if unit.label and self.drains[unit.label] == side_name]
            dummies = [i for i, unit in enumerate(self.units) if not unit.label
                       and (self.gate_spans[i][0] > middle) == (side_name == UP)]
            out[side_name] = self._draw_side(side, gates, drains, dummies, tap_side == side_name, tap_span,
                                             dummies_to_tap)

        # GATES
        # Each finger runs from its end cap on the far side into the strap on its own side.
        for index, unit in enumerate(self.units):
            left, right = self.gate_spans[index]
            if unit.label:
                side = self.gates[unit.label]
            else:
                side = UP if left > middle else DOWN
            reach = self.strap_gap + self.strap_height // 2
            if side == UP:
                out["gates"].append(box(poly, left, -endcap, right, self.w + reach))
            else:
                out["gates"].append(box(poly, left, -reach, right, self.w + endcap))

        # Dummy stripes at each end, for a tie from the side
        stripes = [self._stripe(c) for c in self._dummy_columns(self._all_dummies())]
        out["dummy_left"] = [s for s in stripes if s[1] < self.length // 2]
        out["dummy_right"] = [s for s in stripes if s[0] > self.length // 2]

        # SOURCE PLATE AND MIDDLE BRIDGE
        # The bridge joins the two middle sources on metal 1, where the cell labels S.
        vias = self.vias

        def plate(sources):
            return box(vias.metal2, min(s[0] for s in sources) - vias.metal2_end,
                       min(s[1] for s in sources) - vias.metal2_end,
                       max(s[2] for s in sources) + vias.metal2_end, max(s[3] for s in sources) + vias.metal2_end)

        if split_sources:
            out["plates"] = {label: plate([s for s in out["sources"] if s[4] == label]) for label in self.drains}
            return out
        out["plate"] = plate(out["sources"])
        left, right = self.middle()
        out["bridge"] = box(metal, left, self.source_bottom, right, self.source_top)
        return out

    def _source_spans(self, split):
        """Metal 1 spans in y that take each source's vias: the whole stripe, or the half on each drain's side."""
        if not split:
            return {None: (self.source_bottom, self.source_top)}
        if sorted(self.drains.values()) != [DOWN, UP]:
            raise ParamError("split sources need one device with its drains above the row and one below")
        vias = self.vias
        gap = up(self.kit.nm("metal2_wide_space") // 2 + self.grid, self.grid)
        middle = self._down(self.w // 2)
        spans = {UP: (middle + gap, self.source_top), DOWN: (self.source_bottom, middle - gap)}
        for bottom, top in spans.values():
            if top - bottom < vias.size + 2 * vias.metal1_end:
                raise ParamError(f"w {self.w * self.kit.dbu:g} um is too narrow for split sources: each half of "
                                 f"the finger must take a via of {vias.size * self.kit.dbu:g} um")
        return spans

    def _draw_side(self, side, gates, drains, dummies, tap_here, tap_span, dummies_to_tap):
        kit, stack = self.kit, self.stack
        n = kit.nm
        metal, poly = kit.role("metal1"), kit.role("poly")
        cut, poly_end = stack.cut, n("contact_poly_enclosure_end")
        w = self.w
        out = {}

        strap_bottom = w + self.strap_gap
        strap_cut = strap_bottom + poly_end

        # GATE STRAP AND PAD
        if gates:
            spans = [side.span(*self.gate_spans[i]) for i in gates]
            pad_left, pad_right = side.span(*self.pad_spans[UP if not side.turned else DOWN])
            pad_bottom = w + self.pad_bottom
            top_cut = stack.top_cut
            top_cut_left = self._down((pad_left + pad_right) // 2 - top_cut // 2)
            strap_left = pad_left if stack.local else min(pad_left, top_cut_left - poly_end)
            strap_right = max(right for _, right in spans)
            side.box(poly, strap_left, strap_bottom, strap_right, strap_bottom + self.strap_height)
            if stack.local:
                cuts = row(strap_left + poly_end, strap_right - poly_end, cut, stack.cut_space, self.grid)
            else:
                cuts = [top_cut_left]
            for x in cuts:
                side.box(stack.contact, x, strap_cut, x + cut, strap_cut + cut)
            self._poly_implant(side, cuts[0], cuts[-1] + cut, strap_cut)
            if stack.local:
                side.box(stack.local, min(cuts[0] - stack.local_end, top_cut_left), strap_cut,
                         cuts[-1] + cut + stack.local_end, strap_cut + cut)
                via_bottom = self._down(strap_cut + cut // 2 - top_cut // 2)
                side.box(stack.via, top_cut_left, via_bottom, top_cut_left + top_cut, via_bottom + top_cut)
            out["pad"] = side.box(metal, pad_left, pad_bottom, pad_right, pad_bottom + self.pad)

        # DUMMY STRAP
        # It ends over the outermost dummy column, where a contact ties it to that column's stripe.
        if dummies:
            spans = [side.span(*self.gate_spans[i]) for i in dummies]
            outer = max(side.span(c, c + cut)[0] for c in self._dummy_columns(dummies))
            strap_left = min(left for left, _ in spans)
            side.box(poly, strap_left, strap_bottom, outer + cut + poly_end, strap_bottom + self.strap_height)
            side.box(stack.contact, outer, strap_cut, outer + cut, strap_cut + cut)
            self._poly_implant(side, outer, outer + cut, strap_cut)
            if stack.local:
                length = max(round(stack.local_area * 1e6) // cut + self.grid, cut + 2 * stack.local_end)
                extra = up(max(length - cut, 0) // 2, self.grid)
                side.box(stack.local, outer - extra, strap_cut, outer + cut + extra, strap_cut + cut)
                via_left = outer + stack.offset()
                via_bottom = self._down(strap_cut + cut // 2 - stack.top_cut // 2)
                side.box(stack.via, via_left, via_bottom, via_left + stack.top_cut, via_bottom + stack.top_cut)
            out["dummy_contact_top"] = strap_cut + cut + stack.metal_end

        # BUS AND DRAIN STRIPES
        bus_bottom = w + self.bus_gap
        left, right = side.span(*self.bus_span)
        if drains:
            out["bus"] = side.box(metal, left, bus_bottom, right, bus_bottom + self.bus_height)
            stripe_top = w - self.stripe_bottom if side.turned else self.stripe_top
            for index in drains:
                stripe = side.span(*self._stripe(self.columns[index]["drain"]))
                side.box(metal, stripe[0], stripe_top - stack.metal_end, stripe[1], bus_bottom)

        # TAP
        # Every dummy stripe runs to the tap; on the other side only the outermost one, to the dummy strap's contact.
        stripe_top = w - self.stripe_bottom if side.turned else self.stripe_top
        columns = []
        if tap_here:
            tap_bottom = w + self.tap_gap
            row_box = side.to_row(0, tap_bottom, 0, tap_bottom + self.tap_height)
            left, right = tap_span or (0, self.length)
            out["tap"], out["body"] = tap_row(side.draw, stack, self.device, side.x0 + left, side.x0 + right,
                                              side.y0 + row_box[1])
            if dummies_to_tap:
                columns, reach = self._dummy_columns(self._all_dummies()), tap_bottom + self.tap_height // 2
        if dummies and not columns:
            columns = [max(self._dummy_columns(dummies), key=lambda c: side.span(c, c + cut)[0])]
            reach = out["dummy_contact_top"]
        for column in columns:
            stripe = side.span(*self._stripe(column))
            side.box(metal, stripe[0], stripe_top - stack.metal_end, stripe[1], reach)
        return out

    def _all_dummies(self):
        return [i for i, unit in enumerate(self.units) if not unit.label]

    def _dummy_columns(self, indices):
        return [c for i in indices for c in self.columns[i].values()]

    def _poly_implant(self, side, left, right, bottom):
        kit = self.kit
        implant = kit.role("poly_contact_implant")
        if implant:
            grow = kit.nm("poly_contact_implant_enclosure")
            side.box(implant, left - grow, bottom - grow, right + grow, bottom + self.stack.cut + grow)



def oriented(labels, dummies):
    """Units for a row of labels with `dummies` at each end, sources facing the row's middle."""
    units = [""] * dummies + list(labels) + [""] * dummies
    middle = (len(units) - 1) / 2
    return [Unit(label, index > middle or index == middle) for index, label in enumerate(units)]


def latchup_limit(kit):
    return kit.nm("latchup_tap_distance") - kit.nm("latchup_margin")


def reach_words(kit):
    return (f"so that the tap row lies within {kit.um('latchup_tap_distance'):g} um "
            f"({kit.rule_name('latchup_tap_distance')}) of all diffusion")


def finish(draw, kit, device, rows, taps):
    """Implants, well and markers around every row's islands and gates."""
    islands = [box for row in rows for box in row["islands"]]
    gates = [box for row in rows for box in row["gates"]]
    diffusion = (min(b[0] for b in islands), min(b[1] for b in islands),
                 max(b[2] for b in islands), max(b[3] for b in islands))
    gate_box = (min(b[0] for b in gates), diffusion[1], max(b[2] for b in gates), diffusion[3])
    well_and_implants(draw, device, diffusion, taps, gate_box)
