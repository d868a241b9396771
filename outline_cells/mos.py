"""MOS finger rows for the 5 V devices"""

from dataclasses import dataclass, field

from . import rules
from .layout import LayoutError

R = rules.RULE

# Contact to gate, wide enough that an end diffusion meets the MV diffusion width
CONTACT_TO_GATE = max(R["licon.11"], (R["difftap.14"] - R["licon.1"]) // 2)
SD = 2 * CONTACT_TO_GATE + R["licon.1"]

# Metal1 strap over a diffusion contact, as wide as a drawn via1
STRAP = R["via.1a+2*via.4a"]
STRAP_INSET = (SD - STRAP) // 2


@dataclass
class Column:
    """A source/drain strap or a gate pad, for the router"""
    net: str
    x0: int
    x1: int
    y0: int
    y1: int
    dummy: bool = False


@dataclass
class Row:
    x0: int
    x1: int
    y0: int
    y1: int
    straps: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    gates: list = field(default_factory=list)


def check_device(device, l):
    if device not in rules.DEVICES:
        raise LayoutError(f"device {device!r} is not one of {', '.join(sorted(rules.DEVICES))}")
    if l < rules.MIN_L:
        raise LayoutError(f"L = {l / 1000:g} um is below the project's {rules.MIN_L / 1000:g} um")


def poly_contact_gap(device):
    """Poly contact to the device's own diffusion"""
    if rules.DEVICES[device]["polarity"] == "p":
        return R["licon.9+psdm.5a"]
    return R["licon.14"]


def pad_top(device, w):
    """Top of a gate's metal1 pad above the diffusion's bottom edge"""
    return w + poly_contact_gap(device) + R["licon.1"] + R["met1.4"]


def draw_row(layout, device, w, l, islands, x0=0, y0=0):
    """Draw islands of fingers on one row; each island is (gate nets, diffusion nets)

    Diffusion k of an island lies left of gate k. Dummy islands are marked by
    a True third item and get the same drawing.
    """
    check_device(device, l)
    if w < R["difftap.14"]:
        raise LayoutError(f"W = {w / 1000:g} um is below the MV diffusion width {R['difftap.14'] / 1000:g} um")
    kind = rules.DEVICES[device]
    row = Row(x0, x0, y0, y0 + w)
    x = x0
    for index, island in enumerate(islands):
        gate_nets, diff_nets, dummy = island
        if len(diff_nets) != len(gate_nets) + 1 or not gate_nets:
            raise LayoutError(f"island {index} needs one more diffusion than its {len(gate_nets)} gates")
        if index:
            x += R["difftap.15a"]
        right = x + len(gate_nets) * l + len(diff_nets) * SD
        layout.add(kind["diff"], x, y0, right, y0 + w)

        # diffusion contacts, local interconnect, mcon and straps
        for k, net in enumerate(diff_nets):
            xs = x + k * (SD + l)
            cx0, cx1 = xs + CONTACT_TO_GATE, xs + CONTACT_TO_GATE + R["licon.1"]
            cy0, cy1 = y0 + R["licon.5c"], y0 + w - R["licon.5c"]
            layout.add(kind["diffc"], cx0, cy0, cx1, cy1)
            layout.add("locali", cx0, cy0 - R["li.5"], cx1, cy1 + R["li.5"])
            layout.add("viali", cx0, cy0, cx1, cy1)
            strap = Column(net, xs + STRAP_INSET, xs + STRAP_INSET + STRAP, y0, y0 + w, dummy)
            layout.add("metal1", strap.x0, strap.y0, strap.x1, strap.y1)
            row.straps.append(strap)

        # gates with a poly contact above the diffusion
        for k, net in enumerate(gate_nets):
            xg = x + SD + k * (SD + l)
            layout.add(kind["gate"], xg, y0, xg + l, y0 + w)
            layout.add("poly", xg, y0 - R["poly.8"], xg + l, y0)
            py0 = y0 + w + poly_contact_gap(device)
            py1 = py0 + R["licon.1"]
            layout.add("poly", xg, y0 + w, xg + l, py1 + R["licon.8"])
            layout.add("polycont", xg + R["licon.8a"], py0, xg + l - R["licon.8a"], py1)
            layout.add("locali", xg, py0, xg + l, py1)
            layout.add("viali", xg + R["licon.8a"], py0, xg + l - R["licon.8a"], py1)
            inset = R["licon.8a"] - R["met1.5"]
            pad = Column(net, xg + inset, xg + l - inset, py0 - R["met1.4"], py1 + R["met1.4"], dummy)
            layout.add("metal1", pad.x0, pad.y0, pad.x1, pad.y1)
            row.pads.append(pad)
            row.gates.append((net, xg, xg + l))
        x = right
    row.x1 = x
    row.y1 = y0 + pad_top(device, w)
    return row
