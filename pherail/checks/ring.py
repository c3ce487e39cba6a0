"""Guard ring continuity: `pherail check ring GDS [--cell NAME] [--kit KIT]`.

The ring's own shapes are those of the top cell (not of its instances) that do not lie wholly inside the bounding box
of its instances, the ringed cell; the ring cell's copies of the ringed cell's pins are left out so. Its tap, its local interconnect (where the kit
has one) and its metal 1 must each merge into exactly one closed loop whose hole holds the bounding box of the
ringed instances, and no stretch of the ring longer than twice a cut layer's pitch may be bare of that layer's cuts.
Prints one line a layer and a verdict; exits 0 when the ring is closed, 1 when it is not, 2 on bad input.
"""
import argparse
import math
import sys

import klayout.db as db

from ..cell import GdsError, read_gds
from ..kit import KitError, known_kits, load_kit

# Printed for an open loop, and never for a closed one: the ring_open fault's `says` (FR-1).
OPEN = "OPEN LOOP"


class RingInputError(Exception):
    """A file, cell or kit that the check cannot read: never a pass."""


def load(path, cell=None, kit=None):
    """The layout, its cell, the kit and the ringed bounding box of a ring cell in a GDS file."""
    try:
        layout, top = read_gds(path, cell)
    except GdsError as error:
        raise RingInputError(f"{error}: name one with --cell" if error.several else str(error)) from None
    if top.child_instances() == 0:
        raise RingInputError(f"{path}: {top.name} holds no ring, as it places no ringed cell")
    ringed = db.Box()
    for instance in top.each_inst():
        ringed += instance.bbox()
    kits = [load_kit(kit)] if kit is not None else [load_kit(name) for name in known_kits()]
    found = [k for k in kits if _shapes(layout, top, k, k.ring().tap, ringed).count() and _shapes(
        layout, top, k, k.role("metal1"), ringed).count()]
    if not found:
        names = ", ".join(k.name for k in kits)
        raise RingInputError(f"{path}: {top.name} holds no ring: no tap and metal 1 of kit {names} outside its "
                             f"instances")
    if len(found) > 1:
        raise RingInputError(f"{path}: {top.name} has rings of kits {', '.join(k.name for k in found)}: "
                             f"name one with --kit")
    return layout, top, found[0], ringed


def _shapes(layout, cell, kit, layer_name, ringed):
    """The cell's own shapes on a layer that do not lie wholly inside the ringed box, merged."""
    index = layout.find_layer(*kit.layer(layer_name))
    if index is None:
        return db.Region()
    region = db.Region(cell.shapes(index))
    region.merged_semantics = False
    region = region.not_inside(db.Region(ringed))
    region.merged_semantics = True
    region.min_coherence = True     # shapes that touch only at a corner stay apart: a point carries no current
    region.merge()
    return region


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _where(box, dbu):
    return f"({_um(box.center().x, dbu)}, {_um(box.center().y, dbu)}) um"


def judge_loop(region, ringed, dbu):
    """(ok, text) for one layer's merged region: one polygon with one hole that holds the ringed box."""
    if region.is_empty():
        return False, "no shapes, so no loop"
    pieces = list(region.each_merged())
    if len(pieces) > 1:
        where = "; ".join(_where(p.bbox(), dbu) for p in pieces[:4])
        return False, f"{len(pieces)} separate pieces, not one loop, centred at {where}"
    piece = pieces[0]
    if piece.holes() == 0:
        return False, f"{OPEN}, {_gap(region, dbu)}"
    if piece.holes() > 1:
        return False, f"one piece with {piece.holes()} holes, not one loop"
    hole = db.Region(db.Polygon(list(piece.each_point_hole(0))))
    if not (db.Region(ringed) - hole).is_empty():
        return False, (f"a closed loop whose hole, {_size(hole.bbox(), dbu)} at {_where(hole.bbox(), dbu)}, does "
                       f"not hold the ringed cell, {_size(ringed, dbu)} at {_where(ringed, dbu)}")
    return True, "one closed loop around the ringed cell"


def _size(box, dbu):
    return f"{_um(box.width(), dbu)} x {_um(box.height(), dbu)} um"


def _gap(region, dbu):
    """Where an open loop is open: the part of a rectangular band around its hull that it leaves bare.

    The band's width w is the one at which a closed band over the hull would have the loop's area,
    A = 2 w (W + H) - 4 w^2, rounded down so that the band lies within a closed loop's own."""
    hull = region.bbox()
    half = hull.width() + hull.height()
    discriminant = half * half - 4 * region.area()
    width = int((half - math.sqrt(discriminant)) // 4) if discriminant >= 0 else min(hull.width(), hull.height()) // 2
    band = db.Region(hull) - db.Region(hull.enlarged(-width, -width))
    gaps = sorted((band - region).each_merged(), key=lambda p: -p.area())
    if not gaps:
        return f"its ends not found within {_size(hull, dbu)} at {_where(hull, dbu)}"
    box = gaps[0].bbox()
    return f"a gap of {_size(box, dbu)} at {_where(box, dbu)}"


def _centre_line(band):
    outer, hole = band
    return ((outer.left + hole.left) / 2, (outer.bottom + hole.bottom) / 2,
            (outer.right + hole.right) / 2, (outer.top + hole.top) / 2)


def bare_stretch(band, cuts):
    """Longest stretch along the centre line of a rectangular band that no cut covers, in database units, and where
    along the loop it begins (counted anticlockwise from the lower left corner).

    `band` is (outer box, hole box), `cuts` a list of boxes. Each cut covers its own length along the side nearest
    its centre. With no cut the whole loop is bare."""
    left, bottom, right, top = _centre_line(band)
    width, height = right - left, top - bottom
    length = 2 * (width + height)
    spans = []
    for cut in cuts:
        x, y = (cut.left + cut.right) / 2, (cut.bottom + cut.top) / 2
        sides = [  # distance to the side, position along the loop, half length along the side
            (abs(y - bottom), min(max(x, left), right) - left, cut.width() / 2),
            (abs(x - right), width + min(max(y, bottom), top) - bottom, cut.height() / 2),
            (abs(y - top), width + height + right - min(max(x, left), right), cut.width() / 2),
            (abs(x - left), 2 * width + height + top - min(max(y, bottom), top), cut.height() / 2),
        ]
        _, place, half = min(sides, key=lambda side: side[0])
        spans.append((place - half, place + half))
    if not spans:
        return length, 0.0
    spans.sort()
    reach = spans[0][1]
    longest, start = spans[0][0] + length - max(end for _, end in spans), max(end for _, end in spans)
    for begin, end in spans[1:]:
        if begin - reach > longest:
            longest, start = begin - reach, reach
        reach = max(reach, end)
    return longest, start % length


def point_on_loop(band, place):
    """The point `place` database units along the centre line from its lower left corner, anticlockwise."""
    left, bottom, right, top = _centre_line(band)
    width, height = right - left, top - bottom
    for length, start, step in ((width, (left, bottom), (1, 0)), (height, (right, bottom), (0, 1)),
                                (width, (right, top), (-1, 0)), (height, (left, top), (0, -1))):
        if place <= length:
            return start[0] + step[0] * place, start[1] + step[1] * place
        place -= length
    return left, bottom


def judge(path, cell=None, kit=None):
    """(ok, lines) for the ring cell in a GDS file; RingInputError where the file cannot be judged."""
    layout, top, kit, ringed = load(path, cell, kit)
    dbu = layout.dbu
    lines = []
    ok = True
    loops = {}
    layers = [("tap", kit.ring().tap)]
    if kit.role("interconnect"):
        layers.append(("local interconnect", kit.role("interconnect")))
    layers.append(("metal 1", kit.role("metal1")))
    for description, layer in layers:
        region = _shapes(layout, top, kit, layer, ringed)
        good, text = judge_loop(region, ringed, dbu)
        loops[layer] = region if good else None
        ok &= good
        lines.append(f"{description} {layer} {_pair(kit, layer)}: {text}")

    cut_layers = [("contacts", kit.role("contact"), kit.ring().tap, "contact_size", "contact_space")]
    if kit.role("interconnect"):
        cut_layers.append(("vias", kit.role("interconnect_via"), kit.role("interconnect"), "interconnect_via_size",
                           "interconnect_via_space"))
    for description, layer, under, size, space in cut_layers:
        pitch = kit.nm(size) + kit.nm(space)
        head = f"{description} {layer} {_pair(kit, layer)}"
        if loops[under] is None:
            ok = False
            lines.append(f"{head}: not judged, as {under} is no closed loop")
            continue
        piece = next(loops[under].each_merged())
        outer = piece.bbox()
        hole = db.Polygon(list(piece.each_point_hole(0))).bbox()
        inside = _shapes(layout, top, kit, layer, ringed) & (db.Region(outer) - db.Region(hole))
        boxes = [p.bbox() for p in inside.each_merged()]
        longest, start = bare_stretch((outer, hole), boxes)
        good = longest <= 2 * pitch
        ok &= good
        x, y = point_on_loop((outer, hole), start)
        verdict = "" if good else f", TOO LONG: it begins at ({_um(x, dbu)}, {_um(y, dbu)}) um"
        lines.append(f"{head}: {len(boxes)} on the ring, longest bare stretch {_um(longest, dbu)} um of at most "
                     f"{_um(2 * pitch, dbu)} um (twice the pitch){verdict}")
    lines.append(f"ring {top.name} ({kit.name}): {'CLOSED' if ok else 'FAILED'}")
    return ok, lines


def _pair(kit, layer):
    number, datatype = kit.layer(layer)
    return f"{number}/{datatype}"


def main(argv=None, prog="pherail check ring"):
    parser = argparse.ArgumentParser(prog=prog, description="Continuity of a guard ring drawn by pherail prim ring.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the ring cell, where the file has several top cells")
    parser.add_argument("--kit", help="the kit, where the file's layers leave it open")
    args = parser.parse_args(argv)
    try:
        ok, lines = judge(args.gds, args.cell, args.kit)
    except (RingInputError, KitError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(prog="python3 -m pherail.checks.ring"))
