from .cell import Cell, ParamError, Pin
from .kit import Kit, KitError, known_kits, load_kit
from .primitives import array, mirror, pair
from .rail.schematic import rail

__all__ = ["Cell", "Kit", "KitError", "ParamError", "Pin", "array", "known_kits", "load_kit", "mirror", "pair", "rail"]
