"""Common-centroid pair with dummies"""

from dataclasses import dataclass

from . import mos, route, rules
from .layout import Layout, LayoutError, nm
from .ring import GuardRing, METAL_IN

R = rules.RULE

SD_NETS = ("DA", "S", "DB")
GATE_NETS = ("GA", "GB")
# Room between the diffusion's bottom edge and the first source/drain track
TRACK_DROP = 300
# Room between one row's top track and the next row's first track
ROW_SPACE = 300


def parse_pattern(pattern):
    """Split 'ABBA/BAAB' into rows and check that it can be drawn as a common-centroid pair"""
    if not isinstance(pattern, str) or not pattern:
        raise LayoutError(f"pattern {pattern!r} must be rows of A and B separated by /")
    rows = pattern.split("/")
    for row in rows:
        if not row or set(row) - {"A", "B"}:
            raise LayoutError(f"pattern {pattern!r} must be rows of A and B separated by /")
        if len(row) != len(rows[0]):
            raise LayoutError(f"pattern {pattern!r} has rows of unequal length")
        # source and drain alternate along a row, so a shared drain needs one device on both sides
        for k in range(2, len(row), 2):
            if row[k - 1] != row[k]:
                raise LayoutError(f"pattern {pattern!r}: gates {k} and {k + 1} of row {row!r} would share a drain")
    cells = [(x, y, c) for y, row in enumerate(rows) for x, c in enumerate(row)]
    count = {d: sum(1 for *_, c in cells if c == d) for d in "AB"}
    if count["A"] != count["B"]:
        raise LayoutError(f"pattern {pattern!r} has {count['A']} A and {count['B']} B fingers")
    for axis in (0, 1):
        sums = {d: sum(cell[axis] for cell in cells if cell[2] == d) for d in "AB"}
        if sums["A"] != sums["B"]:
            raise LayoutError(f"pattern {pattern!r} does not share one centroid")
    return rows


def diffusion_nets(row):
    """Drain, source, drain ... along a row of gates"""
    nets = []
    for k in range(len(row) + 1):
        if k % 2:
            nets.append("S")
        else:
            neighbour = row[k - 1] if k else row[0]
            nets.append("D" + neighbour)
    return nets


@dataclass
class CommonCentroidPair:
    """Two matched devices in unit fingers, a dummy at each row end, inside a guard ring

    Ports: DA, DB, GA, GB, S and the ring's net (VSS for nfet in the substrate,
    VDD for pfet in its n-well). Dummies tie gate, source and drain to the ring's net.
    """
    name: str
    device: str
    w: float
    l: float
    pattern: str = "ABBA"
    kit: str = rules.KIT

    def layout(self):
        if self.kit != rules.KIT:
            raise LayoutError(f"kit {self.kit!r} is not supported; the library draws for {rules.KIT!r} only")
        w, l = nm(self.w, "W"), nm(self.l, "L")
        mos.check_device(self.device, l)
        rows = parse_pattern(self.pattern)
        ring = GuardRing("ntap" if rules.DEVICES[self.device]["polarity"] == "p" else "ptap")
        body = ring.net
        layout = Layout(self.name, self.kit)

        drawn = []
        y = 0
        for row in rows:
            # draw the row: dummy, the pattern's fingers, dummy
            tracks_low = route.tracks_below(y - TRACK_DROP, SD_NETS)
            y_diff = y
            islands = [([body], [body, body], True),
                       (["G" + c for c in row], diffusion_nets(row), False),
                       ([body], [body, body], True)]
            finger_row = mos.draw_row(layout, self.device, w, l, islands, 0, y_diff)
            tracks_high = route.tracks_above(finger_row.y1 + TRACK_DROP, GATE_NETS)
            drawn.append((finger_row, tracks_low, tracks_high))
            top = max(t[1] for t in tracks_high.values())
            low_next = top + ROW_SPACE + TRACK_DROP + route.TRACK * len(SD_NETS) + route.TRACK_SPACE * (len(SD_NETS) - 1)
            y = low_next

        # span of every bus: from the first to the last strap of the row, dummies included
        first = drawn[0][0]
        x0 = min(s.x0 for s in first.straps)
        x1 = max(s.x1 for s in first.straps)
        bottom = min(t[0] for t in drawn[0][1].values())
        top = max(t[1] for t in drawn[-1][2].values())
        outer = ring.outline((x0, bottom - route.TRACK_SPACE, x1, top + route.TRACK_SPACE))

        for finger_row, low, high in drawn:
            far_low = min(t[0] for t in low.values()) - (route.TRACK - route.VIA1) // 2 - R["via.5a-via.4a"]
            far_high = max(t[1] for t in high.values()) + (route.TRACK - route.VIA1) // 2 + R["via.5a-via.4a"]
            for strap in finger_row.straps:
                if strap.dummy:
                    layout.add("metal1", strap.x0, outer[1] + METAL_IN, strap.x1, outer[3] - METAL_IN)
                else:
                    route.drop(layout, strap, low[strap.net], far_low)
            for pad in finger_row.pads:
                if pad.dummy:
                    # join the dummy gate's pad to the straps either side of it
                    left = max(s.x1 for s in finger_row.straps if s.x1 <= pad.x0)
                    right = min(s.x0 for s in finger_row.straps if s.x0 >= pad.x1)
                    layout.add("metal1", left, pad.y0, right, pad.y1)
                else:
                    route.drop(layout, pad, high[pad.net], far_high)
            for track in list(low.values()) + list(high.values()):
                route.bus(layout, x0, x1, track)

        # join each net's buses on every row with a metal3 riser
        if len(rows) > 1:
            nets = SD_NETS + GATE_NETS
            pitch = route.STRAP3 + R["met3.2"]
            if len(nets) * pitch > x1 - x0:
                raise LayoutError(f"pattern {self.pattern!r} is too narrow for {len(nets)} risers")
            for k, net in enumerate(nets):
                xr = x0 + route.STRAP3 // 2 + k * pitch + (x1 - x0 - len(nets) * pitch) // 2
                xr -= xr % rules.GRID
                tracks = [(low if net in low else high)[net] for _, low, high in drawn]
                route.riser(layout, xr, tracks)

        # label the ports on the first row's buses
        finger_row, low, high = drawn[0]
        for net in ("DA", "DB", "GA", "GB", "S"):
            track = (low if net in low else high)[net]
            layout.label(net, "metal2", x0, track[0], x1, track[1])

        ring.draw(layout, outer)
        return layout
