from ..cell import Cell, ParamError, check_name, size_tag
from ..kit import load_kit
from ..spice import subcircuit
from ..views.symbol import subcircuit_symbol
from .array import check_params
from .draw import Drawer, up
from .units import ABOVE, BELOW, BOTH, DOWN, LEFT, RIGHT, UP, UnitRow, finish, largest, latchup_limit, oriented, reach, reach_words

PORTS = ("D1", "D2", "G1", "G2", "S", "B")
STYLES = ("centroid", "interdigitated")
DRAINS = {"A": UP, "B": DOWN}


def pair_name(dev, fingers, w, l, style, dummies):
    return f"pair_{dev}_f{fingers}_w{size_tag(w)}_l{size_tag(l)}_{style}_d{dummies}"


def rows_of(style, fingers):
    """Labels of each row, top row first: A is half 1, B half 2."""
    if style == "interdigitated":
        return [["AB"[i % 2] for i in range(2 * fingers)]]
    return [["AB"[i % 2] for i in range(fingers)], ["BA"[i % 2] for i in range(fingers)]]


def check_pair(kit, dev, w, l, style, dummies, fingers):
    if not isinstance(style, str) or style not in STYLES:
        raise ParamError(f"style {style!r} is not a pair style: one of {', '.join(STYLES)}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ParamError(f"dummies {dummies} is out of range: a whole number of at least 0")
    least = 2 if style == "centroid" else 1
    if style == "centroid" and (isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2
                                or fingers % 2):
        raise ParamError(f"fingers {fingers} is out of range for the centroid style: an even number of at least 2, "
                         f"because each of its two rows holds half of each half")
    device = check_params(kit, dev, fingers, w, l)

    def fits(count=fingers, ends=dummies, width=w):
        active = count if style == "centroid" else 2 * count
        return reach(kit, device, active + 2 * ends, active, width, l) <= latchup_limit(kit)

    if fits():
        return device

    # Name the finger count where fewer fingers fit, or else each of dummies and w that fits alone.
    where = f"a {style} pair of {dev}"
    most = largest(lambda count: fits(count=count), least, fingers - least, least)
    if most is not None:
        raise ParamError(f"fingers {fingers} is out of range for {where} at w {w:g} um and {dummies} dummies: "
                         f"{least} to {most}, {reach_words(kit)}")
    grid = round(kit.grid / kit.dbu)
    narrowest = round(device.w_range[0] / kit.dbu)
    widest = largest(lambda nm: fits(width=nm * kit.dbu), narrowest, round(w / kit.dbu) - grid, grid)
    most = largest(lambda ends: fits(ends=ends), 0, dummies - 1)
    ranges = []
    if most is not None:
        ranges.append(f"dummies 0 to {most} at w {w:g} um")
    if widest is not None:
        ranges.append(f"w {device.w_range[0]:g} to {widest * kit.dbu:g} um with {dummies} dummies")
    if not ranges:
        raise ParamError(f"w {w:g} um is out of range for {where}: no finger that wide is within reach of the tap row, "
                         f"{reach_words(kit)}")
    raise ParamError(f"dummies {dummies} and w {w:g} um are out of range for {where} of {fingers} fingers a half: "
                     f"{', or '.join(ranges)}, {reach_words(kit)}")


def pair(kit, dev, w, l, style="centroid", dummies=2, fingers=2, name=None):
    """Differential pair of two halves of `fingers` fingers each, w by l, with dummies at each end of each row."""
    if isinstance(kit, str):
        kit = load_kit(kit)
    device = check_pair(kit, dev, w, l, style, dummies, fingers)
    name = pair_name(dev, fingers, w, l, style, dummies) if name is None else check_name(name)

    draw = Drawer.new(kit, name)
    layout = draw.layout
    labels = rows_of(style, fingers)
    rows = [UnitRow(kit, device, oriented(row, dummies), w, l, DRAINS, DRAINS) for row in labels]
    if style == "interdigitated":
        ports, access = _one_row(draw, kit, device, rows[0])
    else:
        ports, access = _two_rows(draw, kit, device, rows)

    size = f"{device.model} w={kit.spice_length(w)} l={kit.spice_length(l)} m={fingers}"
    spice = subcircuit(name, "pherail.pair", PORTS, [f"XM1 D1 G1 S B {size}", f"XM2 D2 G2 S B {size}"])
    symbol = subcircuit_symbol(name, list(PORTS), label=f"{dev} 2 x {fingers} x {w:g}/{l:g} {style}")
    params = {"kit": kit.name, "dev": dev, "w": w, "l": l, "style": style, "dummies": dummies, "fingers": fingers}
    return Cell(name, layout, spice, [draw.port(port, ports[port]) for port in PORTS], symbol, params,
                access=access)


def _one_row(draw, kit, device, row):
    left, right = row.extent()
    out = row.draw(draw, tap_span=(left, right))
    finish(draw, kit, device, [out], [out[DOWN]["tap"]])
    ports = {"D1": out[UP]["bus"], "D2": out[DOWN]["bus"], "G1": out[UP]["pad"], "G2": out[DOWN]["pad"],
             "S": out["bridge"], "B": out[DOWN]["body"]}
    access = {port: [("metal1", box, BOTH)] for port, box in ports.items() if port != "S"}
    access["S"] = [("metal2", out["plate"], BOTH)]
    return ports, access


def _two_rows(draw, kit, device, rows):
    """Two rows with the halves swapped in the second, so that both centroids fall on the cell's centre.

    Each row keeps its half 1 drains and gates above it and its half 2 ones below. The metal 2 runners join the
    rows: half 1 on the left, half 2 on the right, each the same length, and the body taps above and below are
    joined by metal 1 on both sides.
    """
    top_row, bottom_row = rows
    vias = bottom_row.vias
    metal, metal2 = kit.role("metal1"), vias.metal2
    grid = bottom_row.grid
    space2 = up(kit.nm("metal2_wide_space"), grid)
    space1 = bottom_row.space

    # RUNNER COLUMNS
    # Gate runners over the pads, drain runners outside them, body strips outermost
    pad = bottom_row.pad_spans[UP]
    middle = (pad[0] + pad[1]) // 2
    gate_runner = (middle - vias.metal2_width // 2, middle - vias.metal2_width // 2 + vias.metal2_width)
    drain_runner = (gate_runner[0] - space2 - vias.metal2_width, gate_runner[0] - space2)
    drain_via = (drain_runner[0] + drain_runner[1]) // 2 - vias.size // 2
    body_right = (drain_via - vias.metal1_end - space1) // grid * grid
    body = (body_right - bottom_row.pad, body_right)
    mirror = lambda span: (bottom_row.length - span[1], bottom_row.length - span[0])

    # ROWS
    pitch = bottom_row.w + 2 * (bottom_row.bus_gap + bottom_row.bus_height) + space1
    tap_span = (body[0], mirror(body)[1])
    lower = bottom_row.draw(draw, (0, 0), tap_span, DOWN, dummies_to_tap=False)
    upper = top_row.draw(draw, (0, pitch), tap_span, UP, dummies_to_tap=False)

    # RUNNERS
    # Each runner has a via at each row, on the gate pad or on the drain bus carried out under it.
    for side, runner in ((UP, gate_runner), (DOWN, mirror(gate_runner))):
        _runner(draw, vias, runner, [_via(vias, grid, runner, out[side]["pad"]) for out in (lower, upper)])
    for side, runner in ((UP, drain_runner), (DOWN, mirror(drain_runner))):
        ends = []
        for out in (lower, upper):
            bus = out[side]["bus"]
            via = _via(vias, grid, runner, bus)
            draw.box(metal, min(bus[0], via[0] - vias.metal1_end), bus[1],
                     max(bus[2], via[0] + vias.size + vias.metal1_end), bus[3])
            ends.append(via)
        _runner(draw, vias, runner, ends)
    for span in (body, mirror(body)):
        draw.box(metal, span[0], lower[DOWN]["body"][1], span[1], upper[UP]["body"][3])

    # DUMMY TIES
    # A metal 1 bar at the middle of each row's diffusion runs from its dummy stripes out to the body strip.
    height = bottom_row.pad
    for out, y0 in ((lower, 0), (upper, pitch)):
        bottom = y0 + (bottom_row.w - height) // 2 // grid * grid
        if out["dummy_left"]:
            draw.box(metal, body[1] - grid, bottom, max(s[1] for s in out["dummy_left"]), bottom + height)
        if out["dummy_right"]:
            draw.box(metal, min(s[0] for s in out["dummy_right"]), bottom, mirror(body)[0] + grid, bottom + height)

    # SOURCE LINK
    # Metal 2 at the middle joins the two source plates across the channel.
    middle = lower["bridge"]
    draw.box(metal2, middle[0], lower["plate"][3] - vias.metal2_end, middle[2], upper["plate"][1] + vias.metal2_end)

    finish(draw, kit, device, [lower, upper], [lower[DOWN]["tap"], upper[UP]["tap"]])
    ports = {"D1": upper[UP]["bus"], "D2": lower[DOWN]["bus"], "G1": upper[UP]["pad"], "G2": lower[DOWN]["pad"],
             "S": upper["bridge"], "B": upper[UP]["body"]}

    # The runners close the sides to a wire that crosses them, so each half is reached from its own side, its
    # gate on the pad below its drain runner's end, and the sources from above or below on metal 3.
    access = {"D1": [("metal1", upper[UP]["bus"], (LEFT,))], "G1": [("metal1", lower[UP]["pad"], (LEFT,))],
              "D2": [("metal1", lower[DOWN]["bus"], (RIGHT,))], "G2": [("metal1", upper[DOWN]["pad"], (RIGHT,))],
              "S": [("metal2", lower["plate"], (BELOW,)), ("metal2", upper["plate"], (ABOVE,))],
              "B": [("metal1", upper[UP]["body"], BOTH), ("metal1", lower[DOWN]["body"], BOTH)]}
    return ports, access


def _via(vias, grid, span, box):
    """Lower left corner of a via centred on `span` in x and on `box` in y."""
    return (((span[0] + span[1]) // 2 - vias.size // 2) // grid * grid,
            ((box[1] + box[3]) // 2 - vias.size // 2) // grid * grid)


def _runner(draw, vias, span, ends):
    """A metal 2 runner over `span` in x, with a via at each end's lower left corner."""
    for x, y in ends:
        draw.box(vias.layer, x, y, x + vias.size, y + vias.size)
    bottom = min(y for _, y in ends) - vias.metal2_end
    top = max(y for _, y in ends) + vias.size + vias.metal2_end
    draw.box(vias.metal2, span[0], bottom, span[1], top)
