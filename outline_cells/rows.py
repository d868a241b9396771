"""Finger rows with their buses, for pairs and mirrors"""

from . import mos, route, rules
from .layout import LayoutError
from .ring import METAL_IN

R = rules.RULE

# Room between the diffusion's bottom edge and the first source/drain track
TRACK_DROP = 300
# Room between one row's top track and the next row's first track
ROW_SPACE = 300

ORDERS = ("drain", "source")


def diffusion_nets(row, order="drain"):
    """Drain and source nets along a row of gates, starting with a drain or a source

    A drain between two gates is shared, so both gates must belong to one device.
    """
    nets = []
    for k in range(len(row) + 1):
        if (k % 2 == 0) == (order == "drain"):
            nets.append("D" + row[k - 1 if k else 0])
        else:
            nets.append("S")
    return nets


def shared_drains(row, order="drain"):
    """Index pairs of neighbouring gates that share a drain"""
    first = 1 if order == "drain" else 0
    return [(k, k + 1) for k in range(first, len(row) - 1, 2)]


def valid_order(row, order):
    return all(row[a] == row[b] for a, b in shared_drains(row, order))


def wire_row(layout, finger_row, low, high, outer):
    """Drop straps and pads to their buses and tie the dummies to the ring on `outer`

    Returns the dummies' metal1 straps, which run from the ring's bottom side to its top side.
    """
    far_low = min(t[0] for t in low.values()) - (route.TRACK - route.VIA1) // 2 - R["via.5a-via.4a"]
    far_high = max(t[1] for t in high.values()) + (route.TRACK - route.VIA1) // 2 + R["via.5a-via.4a"]
    dummies = []
    for strap in finger_row.straps:
        if strap.dummy:
            dummies.append(layout.add("metal1", strap.x0, outer[1] + METAL_IN, strap.x1, outer[3] - METAL_IN))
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
    return dummies


def draw_rows(layout, device, w, l, rows, low_nets, high_nets, ring):
    """Draw rows of fingers, each between two dummies, with their buses, inside `ring`

    Each row is (gate nets, diffusion nets). Source and drain buses `low_nets`
    run below a row and gate buses `high_nets` above it. Returns the drawn rows
    as (row, low tracks, high tracks), the buses' x span and the ring's outline.
    The ring itself is left to the caller.
    """
    body = ring.net
    drawn = []
    y = 0
    for gate_nets, diff_nets in rows:
        # draw the row: dummy, the fingers, dummy
        low = route.tracks_below(y - TRACK_DROP, low_nets)
        islands = [([body], [body, body], True),
                   (list(gate_nets), list(diff_nets), False),
                   ([body], [body, body], True)]
        finger_row = mos.draw_row(layout, device, w, l, islands, 0, y)
        high = route.tracks_above(finger_row.y1 + TRACK_DROP, high_nets)
        drawn.append((finger_row, low, high))
        top = max(t[1] for t in high.values())
        y = top + ROW_SPACE + TRACK_DROP + route.TRACK * len(low_nets) + route.TRACK_SPACE * (len(low_nets) - 1)

    # span of every bus: from the first to the last strap of the row, dummies included
    first = drawn[0][0]
    x0 = min(s.x0 for s in first.straps)
    x1 = max(s.x1 for s in first.straps)
    bottom = min(t[0] for t in drawn[0][1].values())
    top = max(t[1] for t in drawn[-1][2].values())
    outer = ring.outline((x0, bottom - route.TRACK_SPACE, x1, top + route.TRACK_SPACE))

    for finger_row, low, high in drawn:
        wire_row(layout, finger_row, low, high, outer)
        for track in list(low.values()) + list(high.values()):
            route.bus(layout, x0, x1, track)
    return drawn, (x0, x1), outer


def join_tracks(layout, drawn, groups, span, what):
    """One metal3 riser for each group of bus names, through every row

    Risers sit side by side about the middle of the buses.
    """
    x0, x1 = span
    pitch = route.STRAP3 + R["met3.2"]
    if len(groups) * pitch > x1 - x0:
        raise LayoutError(f"{what} is too narrow for {len(groups)} risers")
    for k, names in enumerate(groups):
        xr = x0 + route.STRAP3 // 2 + k * pitch + (x1 - x0 - len(groups) * pitch) // 2
        xr -= xr % rules.GRID
        tracks = [{**low, **high}[name] for _, low, high in drawn for name in names]
        route.riser(layout, xr, tracks)


def label_buses(layout, drawn, span, nets):
    """Label the ports on the first row's buses"""
    _, low, high = drawn[0]
    tracks = {**low, **high}
    for net in nets:
        layout.label(net, "metal2", span[0], tracks[net][0], span[1], tracks[net][1])
