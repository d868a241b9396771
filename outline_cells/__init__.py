"""Matched layout primitives for SKY130, written as Magic Tcl"""

from .layout import Label, Layout, LayoutError, Rect

__all__ = ["Label", "Layout", "LayoutError", "Rect"]
