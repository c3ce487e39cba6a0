from .array import array

__all__ = ["array"]
