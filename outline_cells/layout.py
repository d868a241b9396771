"""Layout of rectangles on Magic layer names"""

from dataclasses import dataclass, field

from . import rules

# Magic layer names the library may paint
LAYERS = {
    "mvnfet", "mvpfet", "mvndiff", "mvpdiff", "mvndiffc", "mvpdiffc",
    "mvpsubdiff", "mvnsubdiff", "mvpsubdiffcont", "mvnsubdiffcont",
    "poly", "polycont", "locali", "viali", "metal1", "via1", "metal2",
    "via2", "metal3", "via3", "metal4", "nwell", "pwell", "dnwell",
    "mimcap", "mimcc",
}

# Layers a port label may sit on
METALS = {"locali", "metal1", "metal2", "metal3", "metal4"}


class LayoutError(ValueError):
    """A recipe or a layout the library refuses to draw"""


def on_grid(value, what):
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"{what} = {value!r} is not an integer number of nanometres")
    if value % rules.GRID:
        raise LayoutError(f"{what} = {value} nm is off the {rules.GRID} nm grid")
    return value


def nm(microns, what):
    """Convert a recipe value in um to integer nm, refusing anything off grid"""
    if isinstance(microns, bool) or not isinstance(microns, (int, float)):
        raise LayoutError(f"{what} = {microns!r} is not a number of um")
    value = round(microns * 1000)
    if abs(value - microns * 1000) > 1e-6:
        raise LayoutError(f"{what} = {microns} um is not a whole number of nanometres")
    return on_grid(value, what)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    text: str
    rect: Rect
    port: int = 0          # 0 for a plain label, else the port index
    use: str = "signal"    # signal, power or ground


@dataclass
class Layout:
    name: str
    kit: str = rules.KIT
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def __post_init__(self):
        if self.kit != rules.KIT:
            raise LayoutError(f"kit {self.kit!r} is not supported; the library draws for {rules.KIT!r} only")
        if not self.name or not self.name.replace("_", "a").isalnum() or not self.name[0].isalpha():
            raise LayoutError(f"cell name {self.name!r} must be a letter followed by letters, digits or _")

    def add(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise LayoutError(f"layer {layer!r} is not a Magic layer the library paints")
        for what, value in (("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1)):
            on_grid(value, f"{layer} {what}")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{layer} rectangle ({x0}, {y0}) - ({x1}, {y1}) is empty")
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def label(self, text, layer, x0, y0, x1, y1, use="signal"):
        """Label a port on metal; ports are numbered in the order they are made"""
        if layer not in METALS:
            raise LayoutError(f"port {text!r} must sit on metal, not on {layer!r}")
        if any(existing.text == text for existing in self.labels):
            raise LayoutError(f"port {text!r} is labelled twice")
        rect = self.add(layer, x0, y0, x1, y1)
        label = Label(text, rect, len(self.labels) + 1, use)
        self.labels.append(label)
        return label

    def extend(self, other, dx=0, dy=0):
        """Copy another layout's rectangles into this one, moved by (dx, dy)"""
        on_grid(dx, "dx")
        on_grid(dy, "dy")
        for rect in other.rects:
            self.add(rect.layer, rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r.layer in layers]
        if not chosen:
            raise LayoutError(f"cell {self.name!r} has no shapes on {sorted(layers) if layers else 'any layer'}")
        return (min(r.x0 for r in chosen), min(r.y0 for r in chosen),
                max(r.x1 for r in chosen), max(r.y1 for r in chosen))
