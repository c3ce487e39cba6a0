import math

from ..cell import Cell, ParamError, check_name, size_tag
from ..kit import load_kit
from ..spice import subcircuit
from ..views.symbol import subcircuit_symbol
from .draw import Drawer, up

PORTS = ("TOP", "BOT")


def mim_name(dev, w, l):
    return f"mim_{dev}_w{size_tag(w)}_l{size_tag(l)}"


def check_mim(kit, w, l):
    capacitor = kit.capacitor()
    for key, value, (low, high) in (("w", w, capacitor.w_range), ("l", l, capacitor.l_range)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not low <= value <= high:
            raise ParamError(f"{key} {value!r} um is out of range for {capacitor.name} on {kit.name}: "
                             f"{low:g} to {high:g} um")
        if not kit.on_grid(value):
            raise ParamError(f"{key} {value:g} um is off the {kit.grid:g} um grid of {kit.name}")
    if kit.has("mim_area", capacitor) and w * l < kit.um("mim_area", capacitor) - 1e-9:
        raise ParamError(f"w {w:g} um by l {l:g} um is under the least area of {capacitor.name} on {kit.name}: "
                         f"{kit.um('mim_area', capacitor):g} um2 ({kit.rule_name('mim_area', capacitor)})")
    return capacitor


def mim(kit, w, l, name=None):
    """MIM capacitor: the insulator w by l over the bottom plate, cut through to the top plate over it."""
    if isinstance(kit, str):
        kit = load_kit(kit)
    capacitor = check_mim(kit, w, l)
    name = mim_name(capacitor.name, w, l) if name is None else check_name(name)

    draw = Drawer.new(kit, name)
    layout = draw.layout
    n = lambda rule: kit.nm(rule, capacitor)
    width, length = round(w / kit.dbu), round(l / kit.dbu)

    # PLATES
    # The bottom plate runs on past the insulator's left edge, where its port lies clear of the top plate.
    enclosure = n("mim_bottom_enclosure")
    tab = up(max(2 * n("mim_bottom_width"), n("mim_top_width")), draw.grid)
    draw.box(capacitor.insulator, 0, 0, width, length)
    bottom_metal, bottom_pin, bottom_label = capacitor.bottom
    draw.box(bottom_metal, -enclosure - tab, -enclosure, width + enclosure, length + enclosure)
    bottom_port = (-enclosure - tab, -enclosure, -enclosure, length + enclosure)

    # CUTS
    size, space, inset = n("mim_cut_size"), n("mim_cut_space"), n("mim_cut_enclosure")
    columns = draw.row(inset, width - inset, size, space)
    rows = draw.row(inset, length - inset, size, space)
    if not columns or not rows:
        raise ParamError(f"w {w:g} um by l {l:g} um takes no cut to the top plate on {kit.name}")
    for x in columns:
        for y in rows:
            draw.box(capacitor.cut, x, y, x + size, y + size)
    grow = n("mim_top_enclosure")
    top_metal = [columns[0] - grow, rows[0] - grow, columns[-1] + size + grow, rows[-1] + size + grow]
    least = n("mim_top_width")
    for low, high in ((0, 2), (1, 3)):
        short = least - (top_metal[high] - top_metal[low])
        if short > 0:
            top_metal[low] -= up(short // 2, draw.grid)
            top_metal[high] = top_metal[low] + least
    top_port = draw.box(capacitor.top[0], *top_metal)

    spice = subcircuit(name, "pherail.mim", PORTS,
                       [f"XC1 TOP BOT {capacitor.model} w={kit.spice_length(w)} l={kit.spice_length(l)}"])
    pins = [draw.port("TOP", top_port, capacitor.top), draw.port("BOT", bottom_port, capacitor.bottom)]
    symbol = subcircuit_symbol(name, list(PORTS), label=f"{capacitor.name} {w:g} x {l:g}")
    params = {"kit": kit.name, "dev": capacitor.name, "w": w, "l": l}
    return Cell(name, layout, spice, pins, symbol, params)
