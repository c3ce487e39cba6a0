from ..cell import Cell, ParamError, check_name, size_tag
from ..kit import load_kit
from ..spice import subcircuit
from ..views.symbol import subcircuit_symbol
from .array import check_params, finger_spans
from .draw import Drawer, Stack, tap_row, up, well_and_implants
from .units import latchup_limit, reach_words

PORTS = ("G", "S")
MOST_FINGERS = 256     # README, "Bounds"


def decap_name(dev, fingers, w, l):
    return f"decap_{dev}_f{fingers}_w{size_tag(w)}_l{size_tag(l)}"


class Plan:
    """Heights in nm above the diffusion's lower edge: the tap row below, the gate strap above."""

    def __init__(self, kit, device):
        n = kit.nm
        grid = round(kit.grid / kit.dbu)
        stack = Stack(kit)
        cut, poly_end = stack.cut, n("contact_poly_enclosure_end")

        # The implants of diffusion and tap meet between them, the tap's keeps clear of the gates where the kit asks
        # for it, and the gates' end caps keep clear of the tap.
        implant = n("implant_diff_enclosure")
        self.tap_height = cut + 2 * n("contact_tap_enclosure_end")
        self.tap_gap = up(max(n("difftap_space"), n("poly_endcap") + n("poly_diff_space"), 2 * implant,
                              implant + kit.nm_or_zero("implant_gate_enclosure", device),
                              implant + (kit.nm_or_zero("tap_implant_gate_space", device) if device.tap_implant else 0)),
                          grid)

        contact_space = n("poly_contact_pdiff_space" if device.polarity == "p" else "poly_contact_diff_space")
        self.strap_gap = up(max(n("poly_diff_space"), contact_space - poly_end), grid)
        self.strap_height = cut + 2 * poly_end
        self.space = up(n("metal1_wide_space") + grid, grid)


def reach(kit, device, w):
    """Distance in nm from the diffusion's far edge to the near edge of the tap's contacts."""
    return round(w / kit.dbu) + Plan(kit, device).tap_gap + kit.nm("contact_tap_enclosure_end")


def check_decap(kit, dev, fingers, w, l):
    device = check_params(kit, dev, fingers, w, l)
    if fingers > MOST_FINGERS:
        raise ParamError(f"fingers {fingers} is out of range for a decap: 1 to {MOST_FINGERS}, pherail's bound on a "
                         f"decap's fingers (README, Bounds); tile a larger decap from several cells")
    if reach(kit, device, w) > latchup_limit(kit):
        grid = round(kit.grid / kit.dbu)
        widest = latchup_limit(kit) - reach(kit, device, 0)
        widest = widest // grid * grid
        raise ParamError(f"w {w:g} um is out of range for a decap of {dev}: {device.w_range[0]:g} to "
                         f"{widest * kit.dbu:g} um, {reach_words(kit)}")
    return device


def decap(kit, dev, fingers, w, l, name=None):
    """MOS decap: one row of fingers on shared diffusion, the gate strapped above, source, drain and body tied below."""
    if isinstance(kit, str):
        kit = load_kit(kit)
    device = check_decap(kit, dev, fingers, w, l)
    name = decap_name(dev, fingers, w, l) if name is None else check_name(name)

    draw = Drawer.new(kit, name)
    layout = draw.layout
    ports = _draw(kit, draw, device, fingers, round(w / kit.dbu), round(l / kit.dbu))

    spice = subcircuit(name, "pherail.decap", PORTS,
                       [f"XM1 S G S S {device.model} w={kit.spice_length(w)} l={kit.spice_length(l)} m={fingers}"])
    symbol = subcircuit_symbol(name, list(PORTS), label=f"{dev} decap {fingers} x {w:g}/{l:g}")
    params = {"kit": kit.name, "dev": dev, "fingers": fingers, "w": w, "l": l}
    return Cell(name, layout, spice, [draw.port(port, ports[port]) for port in PORTS], symbol, params)


def _draw(kit, draw, device, fingers, w, l):
    n = kit.nm
    stack = Stack(kit)
    plan = Plan(kit, device)
    cut = stack.cut
    poly, metal = kit.role("poly"), kit.role("metal1")
    end_enclosure, to_gate = n("contact_diff_enclosure_end"), n("contact_gate_space")
    poly_end = n("contact_poly_enclosure_end")

    # DIFFUSION AND GATES
    regions, gates, length = finger_spans(kit, fingers, l)
    diffusion = draw.box(device.diffusion, 0, 0, length, w)

    rows = draw.row(draw.up(end_enclosure), w - end_enclosure, cut, stack.cut_space)
    if not rows:
        raise ParamError(f"w {w * kit.dbu:g} um takes no contact on {kit.name}")
    local, top_rows = stack.column(rows)
    stripe_top = top_rows[-1] + stack.top_cut + stack.metal_end

    # GATE STRAP
    # Contacted along its whole length, so that no finger hangs on poly alone. Its metal keeps the wide-metal space
    # from the stripes' tops, and on a kit with local interconnect the strap's keeps its space from the columns'.
    lift = (cut - stack.top_cut) // 2 if stack.local else 0
    strap_cut = max(w + plan.strap_gap + poly_end, stripe_top + plan.space + stack.metal_side - lift)
    if stack.local:
        strap_cut = max(strap_cut, local[1] + n("interconnect_space"))
    strap_cut = draw.up(strap_cut)
    strap_bottom = strap_cut - poly_end
    strap_top = strap_bottom + plan.strap_height
    draw.box(poly, 0, strap_bottom, length, strap_top)
    for left, right in gates:
        draw.box(poly, left, -n("poly_endcap"), right, strap_bottom)
    cuts = draw.row(poly_end, length - poly_end, cut, stack.cut_space)
    for x in cuts:
        draw.box(stack.contact, x, strap_cut, x + cut, strap_cut + cut)
    if kit.role("poly_contact_implant"):
        grow = n("poly_contact_implant_enclosure")
        draw.box(kit.role("poly_contact_implant"), cuts[0] - grow, strap_cut - grow, cuts[-1] + cut + grow,
                 strap_cut + cut + grow)
    if stack.local:
        draw.box(stack.local, cuts[0] - stack.local_end, strap_cut, cuts[-1] + cut + stack.local_end, strap_cut + cut)
        via_bottom = draw.down(strap_cut + cut // 2 - stack.top_cut // 2)
        for x in draw.row(cuts[0], cuts[-1] + cut, stack.top_cut, stack.top_space):
            draw.box(stack.via, x, via_bottom, x + stack.top_cut, via_bottom + stack.top_cut)
        gate_metal = (cuts[0] - stack.metal_end, via_bottom - stack.metal_side,
                      cuts[-1] + cut + stack.metal_end, via_bottom + stack.top_cut + stack.metal_side)
    else:
        gate_metal = (cuts[0] - stack.metal_end, strap_cut - stack.metal_side,
                      cuts[-1] + cut + stack.metal_end, strap_cut + cut + stack.metal_side)
    gate_bus = draw.box(metal, *gate_metal)

    # BODY TAP
    tap_top = -plan.tap_gap
    tap, body_bus = tap_row(draw, stack, device, 0, length, tap_top - plan.tap_height)

    # STRIPES
    # Source and drain alike run down to the tap's metal.
    for index, (left, right) in enumerate(regions):
        cut_left = left + (end_enclosure if index == 0 else to_gate)
        top_left = stack.draw_column(draw, cut_left, rows, local, top_rows)
        draw.box(metal, top_left - stack.metal_side, body_bus[1], top_left + stack.top_cut + stack.metal_side, stripe_top)

    # IMPLANTS, WELL AND MARKERS
    # The tap lies too close to stay out of a thick-oxide marker, so the marker covers it too.
    well_and_implants(draw, device, diffusion, [tap], (gates[0][0], 0, gates[-1][1], w))
    grow = max(n("marker_gate_enclosure"), kit.nm_or_zero("marker_diff_enclosure", device))
    for layer in device.markers:
        draw.box(layer, min(tap[0], 0) - grow, tap[1] - grow, max(tap[2], length) + grow, w)
    return {"G": gate_bus, "S": body_bus}
