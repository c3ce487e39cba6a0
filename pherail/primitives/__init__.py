from .array import array
from .mirror import mirror
from .pair import pair

__all__ = ["array", "mirror", "pair"]
