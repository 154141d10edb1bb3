"""SKY130 layout primitives and the cusp_supervisor block."""

from .cell import Cell, LayoutError, Pin

__all__ = ["Cell", "LayoutError", "Pin"]
