"""Closed guard ring of substrate or well tap"""

from dataclasses import dataclass

from . import rules
from .layout import Layout, LayoutError

R = rules.RULE

KINDS = {
    "ptap": {"tap": "mvpsubdiff", "contact": "mvpsubdiffcont", "net": "VSS", "use": "ground"},
    "ntap": {"tap": "mvnsubdiff", "contact": "mvnsubdiffcont", "net": "VDD", "use": "power"},
}

# Tap width: one contact with its diffusion overlap either side, as the MV diffusion width asks
TAP = max(R["difftap.14"], R["licon.1"] + 2 * R["licon.5c"])
CONTACT_IN = (TAP - R["licon.1"]) // 2
METAL_IN = CONTACT_IN - R["met1.4"]


@dataclass
class GuardRing:
    """A ring of tap, contacts, local interconnect and metal1 along its whole length"""
    kind: str = "ptap"
    clearance: int = 500
    net: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise LayoutError(f"ring kind {self.kind!r} is not one of {', '.join(KINDS)}")
        self.net = self.net or KINDS[self.kind]["net"]

    def outline(self, box):
        """Outer edge of the ring drawn around a content box"""
        x0, y0, x1, y1 = box
        margin = self.clearance + TAP
        return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    def draw(self, layout, outer, label=True, well=True):
        """Draw the ring with its outer edge on `outer`; return the metal1 inner edge

        An n-tap ring fills its outline with n-well unless `well` is False, for
        a caller that draws a well with holes of its own.
        """
        kind = KINDS[self.kind]
        x0, y0, x1, y1 = outer
        if x1 - x0 < 4 * TAP or y1 - y0 < 4 * TAP:
            raise LayoutError(f"ring outline {outer} is too small to close")
        xi0, yi0, xi1, yi1 = x0 + TAP, y0 + TAP, x1 - TAP, y1 - TAP

        # tap, as four sides that overlap at the corners
        sides = [(x0, y0, x1, yi0), (x0, yi1, x1, y1), (x0, yi0, xi0, yi1), (xi1, yi0, x1, yi1)]
        for side in sides:
            layout.add(kind["tap"], *side)

        # local interconnect and metal1 loops over the contacts
        c0, c1 = CONTACT_IN, CONTACT_IN + R["licon.1"]
        m0, m1 = METAL_IN, TAP - METAL_IN
        for lo, hi, layer in ((c0, c1, "locali"), (m0, m1, "metal1")):
            layout.add(layer, x0 + lo, y0 + lo, x1 - lo, y0 + hi)
            layout.add(layer, x0 + lo, y1 - hi, x1 - lo, y1 - lo)
            layout.add(layer, x0 + lo, y0 + hi, x0 + hi, y1 - hi)
            layout.add(layer, x1 - hi, y0 + hi, x1 - lo, y1 - hi)

        # contacts: rows along the bottom and top, columns between them
        end = c0 + R["li.5"]
        layout.add(kind["contact"], x0 + end, y0 + c0, x1 - end, y0 + c1)
        layout.add(kind["contact"], x0 + end, y1 - c1, x1 - end, y1 - c0)
        gap = c1 + R["licon.2"]
        layout.add(kind["contact"], x0 + c0, y0 + gap, x0 + c1, y1 - gap)
        layout.add(kind["contact"], x1 - c1, y0 + gap, x1 - c0, y1 - gap)

        # mcon rows and columns inside the metal1 loop
        end = m0 + R["met1.5"]
        layout.add("viali", x0 + end, y0 + c0, x1 - end, y0 + c1)
        layout.add("viali", x0 + end, y1 - c1, x1 - end, y1 - c0)
        gap = c1 + R["mcon.2"]
        layout.add("viali", x0 + c0, y0 + gap, x0 + c1, y1 - gap)
        layout.add("viali", x1 - c1, y0 + gap, x1 - c0, y1 - gap)

        if self.kind == "ntap" and well:
            margin = R["difftap.19"]
            layout.add("nwell", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        if label:
            layout.label(self.net, "metal1", x0 + m0, y0 + m0, x1 - m0, y0 + m1, use=kind["use"])
        return (x0 + m1, y0 + m1, x1 - m1, y1 - m1)

    def around(self, inner, name=None):
        """A new layout holding `inner` inside a closed ring"""
        layout = Layout(name or inner.name, inner.kit)
        layout.rects.extend(inner.rects)
        layout.labels.extend(inner.labels)
        self.draw(layout, self.outline(inner.bbox()))
        return layout
