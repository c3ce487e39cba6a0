from ..cell import ParamError
from ..kit import load_kit
from ..primitives import ladder, mim, resistor
from .layout import rail_cells
from .schematic import LADDER


def parts(design):
    """The rail pair's cells at the sizes of its hand model: ladder, reference resistor, Miller capacitors, and the
    laid-out cells of its description."""
    kit = load_kit(design.kit)
    choices, sizes = design.choices, design.sizes
    lengths = [design.ladder[part + "_length"] for _, _, _, part in LADDER]
    cells = [ladder(kit, choices["ladder"]["device"], lengths, name="rail_ladder"),
             resistor(kit, choices["reference"]["device"], design.reference_length, name="rail_reference")]
    capacitor = kit.capacitor()
    for role in ("header_miller", "footer_miller"):
        size = sizes[role]
        if size["device"] != capacitor.name:
            raise ParamError(f"{role} is a {size['device']}, but kit {kit.name} draws {capacitor.name} alone")
        cells.append(mim(kit, size["w"], size["l"], name=f"rail_{role}"))
    return cells + rail_cells(design)
