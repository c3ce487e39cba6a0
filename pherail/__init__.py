from .cell import Cell, ParamError, Pin
from .kit import Kit, KitError, known_kits, load_kit
from .primitives import array, decap, ladder, mim, mirror, pair, resistor, ring
from .rail.schematic import rail

__all__ = ["Cell", "Kit", "KitError", "ParamError", "Pin", "array", "decap", "known_kits", "ladder", "load_kit", "mim",
           "mirror", "pair", "rail", "resistor", "ring"]
