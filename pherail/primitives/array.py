import math

from ..cell import Cell, ParamError, check_name, size_tag
from ..kit import load_kit
from ..spice import subcircuit
from ..views.symbol import subcircuit_symbol
from .draw import Drawer, Stack, bus_width, square_side, tap_row, up, well_and_implants
from .units import largest

PORTS = ("D", "G", "S", "B")


def array_name(dev, fingers, w, l):
    return f"array_{dev}_f{fingers}_w{size_tag(w)}_l{size_tag(l)}"


def check_params(kit, dev, fingers, w, l):
    device = kit.device(dev)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ParamError(f"fingers {fingers} is out of range: a whole number of at least 1")
    for key, value, (low, high) in (("w", w, device.w_range), ("l", l, device.l_range)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not low <= value <= high:
            raise ParamError(f"{key} {value} um is out of range for {dev} on {kit.name}: {low:g} to {high:g} um")
        if not kit.on_grid(value):
            raise ParamError(f"{key} {value} um is off the {kit.grid:g} um grid of {kit.name}")
    return device


def check_reach(kit, device, fingers, w, l):
    """Refuse an array whose diffusion lies past the latch-up reach of its one tap row."""
    w_nm, l_nm = round(w / kit.dbu), round(l / kit.dbu)
    if _fits(kit, device, fingers, w_nm, l_nm):
        return
    reach = (f"so that its one tap row lies within {kit.um('latchup_tap_distance'):g} um "
             f"({kit.rule_name('latchup_tap_distance')}) of all diffusion")
    grid = round(kit.grid / kit.dbu)
    narrowest = round(device.w_range[0] / kit.dbu)
    widest = largest(lambda nm: _fits(kit, device, fingers, nm, l_nm), narrowest, w_nm - grid, grid)
    if widest is not None:
        most = _most_fingers(kit, device, fingers, w_nm, l_nm)
        fewer = f", or fingers 1 to {most} at w {w:g} um" if most else ""
        raise ParamError(f"w {w:g} um is out of range for a {fingers}-finger array of {device.name}: "
                         f"{device.w_range[0]:g} to {widest * kit.dbu:g} um{fewer}, {reach}")

    # No width fits this many fingers
    most = _most_fingers(kit, device, fingers, w_nm, l_nm)
    if most:
        raise ParamError(f"fingers {fingers} is out of range for {device.name} at w {w:g} um and l {l:g} um: "
                         f"1 to {most}, {reach}")
    most = _most_fingers(kit, device, fingers, narrowest, l_nm)
    if most:
        raise ParamError(f"fingers {fingers} is out of range for {device.name} at l {l:g} um: 1 to {most}, {reach}")
    raise ParamError(f"l {l:g} um leaves no {device.name} finger within reach of the tap row, {reach}")


def _most_fingers(kit, device, fingers, w, l):
    """Largest count below `fingers` that fits at w nm, or 0."""
    return largest(lambda count: _fits(kit, device, count, w, l), 1, fingers - 1) or 0


def array(kit, dev, fingers, w, l, name=None):
    """Multi-finger MOS array: shared diffusion, strapped source and drain, poly gate strap, body tap row."""
    if isinstance(kit, str):
        kit = load_kit(kit)
    device = check_params(kit, dev, fingers, w, l)
    check_reach(kit, device, fingers, w, l)
    name = array_name(dev, fingers, w, l) if name is None else check_name(name)

    draw = Drawer.new(kit, name)
    layout = draw.layout
    pins = _draw_array(kit, draw, device, fingers, round(w / kit.dbu), round(l / kit.dbu))

    spice = subcircuit(name, "pherail.array", PORTS,
                       [f"XM1 D G S B {device.model} w={kit.spice_length(w)} l={kit.spice_length(l)} m={fingers}"])
    symbol = subcircuit_symbol(name, list(PORTS), label=f"{dev} {fingers} x {w:g}/{l:g}")
    params = {"kit": kit.name, "dev": dev, "fingers": fingers, "w": w, "l": l}
    return Cell(name, layout, spice, pins, symbol, params)


def _region_widths(kit):
    """Source and drain regions in nm: one between two gates, one at an end of the diffusion."""
    n = kit.nm
    inner = 2 * n("contact_gate_space") + n("contact_size")
    outer = max(n("contact_diff_enclosure_end") + n("contact_size") + n("contact_gate_space"),
                n("diff_gate_extension"))
    return inner, outer


def finger_spans(kit, fingers, l):
    """Source and drain regions and gates along a diffusion of `fingers` gates l nm long, and its length, in nm."""
    inner, outer = _region_widths(kit)
    regions, gates = [], []
    x = 0
    for index in range(fingers + 1):
        width = outer if index in (0, fingers) else inner
        regions.append((x, x + width))
        x += width
        if index < fingers:
            gates.append((x, x + l))
            x += l
    return regions, gates, x


def _lower_rows(kit, device, fingers, w, l):
    """Drain bus bottom and top, and tap row top, in nm below the gates of an array of `fingers` gates w by l nm."""
    grid = round(kit.grid / kit.dbu)
    huge = kit.nm("metal1_wide_space")
    bus_height = bus_width(kit, device, finger_spans(kit, fingers, l)[2], fingers, w, l)
    drain_top = -kit.nm("poly_endcap") - up(huge + grid, grid)
    drain_bottom = drain_top - bus_height
    return drain_bottom, drain_top, drain_bottom - up(huge + grid, grid)


def _fits(kit, device, fingers, w, l):
    """Whether the tap row reaches across fingers w by l nm."""
    tap_top = _lower_rows(kit, device, fingers, w, l)[2]
    return w - tap_top + kit.nm("contact_tap_enclosure_end") <= kit.nm("latchup_tap_distance") - kit.nm("latchup_margin")


def _draw_array(kit, draw, device, fingers, w, l):
    n = kit.nm
    stack = Stack(kit)
    cut, cut_space = stack.cut, stack.cut_space
    end_enclosure = n("contact_diff_enclosure_end")
    to_gate = n("contact_gate_space")
    top_cut = stack.top_cut
    m1_side, m1_end = stack.metal_side, stack.metal_end
    poly = kit.role("poly")
    metal = kit.role("metal1")

    # SOURCE AND DRAIN REGIONS
    # One contact column per stripe, because a second column saved too little resistance for its area.
    regions, gates, length = finger_spans(kit, fingers, l)
    diffusion = draw.box(device.diffusion, 0, 0, length, w)

    rows = draw.row(draw.up(end_enclosure), w - end_enclosure, cut, cut_space)
    if not rows:
        raise ParamError(f"w {w * kit.dbu:g} um takes no contact on {kit.name}")
    local, top_rows = stack.column(rows)
    stripe_bottom, stripe_top = top_rows[0] - m1_end, top_rows[-1] + top_cut + m1_end

    # GATE STRAP
    # Where contacts land on metal 1, the strap is contacted under the gate pad alone, because the source
    # stripes cross it on metal 1.
    strap_gap = max(n("poly_diff_space"),
                    n("poly_contact_pdiff_space" if device.polarity == "p" else "poly_contact_diff_space")
                    - n("contact_poly_enclosure_end"))
    strap_bottom = w + draw.up(strap_gap + draw.grid)
    poly_end = n("contact_poly_enclosure_end")
    strap_top = strap_bottom + cut + 2 * poly_end
    strap_cut = strap_bottom + poly_end

    pad = max(top_cut + 2 * m1_end, square_side(kit, "metal1_area"))
    first_stripe_left = regions[0][0] + end_enclosure + stack.offset() - m1_side
    pad_right = draw.down(min(first_stripe_left, 0) - n("metal1_space") - 2 * draw.grid)
    pad_left = pad_right - draw.up(pad)
    pad_middle = (pad_left + pad_right) // 2
    top_cut_left = draw.down(pad_middle - top_cut // 2)
    strap_left = pad_left if stack.local else min(pad_left, top_cut_left - poly_end)
    strap_right = gates[-1][1]
    draw.box(poly, strap_left, strap_bottom, strap_right, strap_top)
    for left, right in gates:
        draw.box(poly, left, -n("poly_endcap"), right, strap_bottom)

    if stack.local:
        gate_cuts = draw.row(strap_left + poly_end, strap_right - poly_end, cut, cut_space)
    else:
        gate_cuts = [top_cut_left]
    for left in gate_cuts:
        draw.box(stack.contact, left, strap_cut, left + cut, strap_cut + cut)
    if kit.role("poly_contact_implant"):
        grow = n("poly_contact_implant_enclosure")
        draw.box(kit.role("poly_contact_implant"), gate_cuts[0] - grow, strap_cut - grow,
                 gate_cuts[-1] + cut + grow, strap_cut + cut + grow)

    gate_top_bottom = draw.down(strap_cut + cut // 2 - top_cut // 2)
    if stack.local:
        local_end = stack.local_end
        draw.box(stack.local, gate_cuts[0] - local_end, strap_cut, gate_cuts[-1] + cut + local_end, strap_cut + cut)
        draw.box(stack.via, top_cut_left, gate_top_bottom, top_cut_left + top_cut, gate_top_bottom + top_cut)
        if gate_cuts[0] - local_end > top_cut_left:
            draw.box(stack.local, top_cut_left, strap_cut, gate_cuts[0], strap_cut + cut)
    pad_bottom = draw.down(gate_top_bottom + top_cut // 2 - (pad_right - pad_left) // 2)
    gate_pad = draw.box(metal, pad_left, pad_bottom, pad_right, pad_bottom + (pad_right - pad_left))

    # BUSES
    drain_bottom, drain_top, tap_top = _lower_rows(kit, device, fingers, w, l)
    bus_height = drain_top - drain_bottom
    huge = n("metal1_wide_space")
    source_bottom = max(strap_top, gate_pad[3]) + draw.up(huge + draw.grid)
    source_top = source_bottom + bus_height
    bus_left = regions[0][0] + end_enclosure - m1_side
    bus_right = regions[-1][1] - end_enclosure + m1_side
    source_bus = draw.box(metal, bus_left, source_bottom, bus_right, source_top)
    drain_bus = draw.box(metal, bus_left, drain_bottom, bus_right, drain_top)

    # STRIPES
    for index, (left, right) in enumerate(regions):
        cut_left = left + (end_enclosure if index == 0 else to_gate)
        top_left = stack.draw_column(draw, cut_left, rows, local, top_rows)
        stripe_left, stripe_right = top_left - m1_side, top_left + top_cut + m1_side
        if index % 2 == 0:
            draw.box(metal, stripe_left, stripe_bottom, stripe_right, source_bottom)
        else:
            draw.box(metal, stripe_left, drain_top, stripe_right, stripe_top)

    # BODY TAP
    tap_bottom = tap_top - (cut + 2 * n("contact_tap_enclosure_end"))
    tap, body_bus = tap_row(draw, stack, device, 0, length, tap_bottom)

    # IMPLANTS, WELL AND MARKERS
    well_and_implants(draw, device, diffusion, [tap], (gates[0][0], 0, gates[-1][1], w))

    # PORTS
    ports = {"D": drain_bus, "G": gate_pad, "S": source_bus, "B": body_bus}
    return [draw.port(port, ports[port]) for port in PORTS]
