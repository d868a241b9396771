"""Bus routing above and below finger rows"""

from . import rules

R = rules.RULE

VIA1 = R["via.1a+2*via.4a"]
VIA2 = R["via2.1a+2*via2.4"]
TRACK = 300
TRACK_SPACE = 300
PITCH = TRACK + TRACK_SPACE
# Metal3 strap over a via2, enclosing it on every side
STRAP3 = VIA2 + 2 * R["met3.4"]


def via1(layout, cx, y0, y1):
    """Via1 centred on cx, inside a track from y0 to y1"""
    cy = (y0 + y1) // 2
    half = VIA1 // 2
    layout.add("via1", cx - half, cy - half, cx + half, cy + half)
    return cy - half, cy + half


def tracks_below(top, nets):
    """Track boxes (y0, y1) for nets, the first one just under `top`"""
    return {net: (top - TRACK - i * PITCH, top - i * PITCH) for i, net in enumerate(nets)}


def tracks_above(bottom, nets):
    return {net: (bottom + i * PITCH, bottom + TRACK + i * PITCH) for i, net in enumerate(nets)}


def drop(layout, column, track, reach):
    """Run a strap from its column to the farthest track and put a via1 on its own track

    Every strap runs to the same far track, so straps of A and B have equal length.
    """
    cx = (column.x0 + column.x1) // 2
    vy0, vy1 = via1(layout, cx, *track)
    if reach < column.y0:
        layout.add("metal1", column.x0, reach, column.x1, column.y0)
    else:
        layout.add("metal1", column.x0, column.y1, column.x1, reach)
    return vy0, vy1


def bus(layout, x0, x1, track):
    layout.add("metal2", x0, track[0], x1, track[1])


def riser(layout, x, tracks):
    """Metal3 strap at x joining one net's tracks on several rows through via2"""
    half = VIA2 // 2
    for y0, y1 in tracks:
        cy = (y0 + y1) // 2
        layout.add("via2", x - half, cy - half, x + half, cy + half)
    low = min(y0 for y0, _ in tracks)
    high = max(y1 for _, y1 in tracks)
    cys = [(y0 + y1) // 2 for y0, y1 in tracks]
    layout.add("metal3", x - STRAP3 // 2, min(cys) - STRAP3 // 2, x + STRAP3 // 2, max(cys) + STRAP3 // 2)
    return low, high
