from .array import array
from .decap import decap
from .ladder import ladder, resistor
from .mim import mim
from .mirror import matched, mirror
from .pair import pair
from .ring import ring

__all__ = ["array", "decap", "ladder", "matched", "mim", "mirror", "pair", "resistor", "ring"]
