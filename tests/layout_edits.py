"""Layout edits made before Magic builds a check case"""

from outline_cells import route
from outline_cells.ring import TAP

# Room left between a shortened strap and the ring it no longer touches
STRAP_CLEAR = 300


def dummy_to_vss(primitive, layout):
    """Take the leftmost dummy of an isolated-well pair off its well's ring and wire it to VSS

    The dummy's two metal1 straps are shortened so they stop short of the
    section's ring, and a metal2 wire at the height of the diffusion joins them
    to the left side of the outer p-tap ring through via1 at both ends.
    """
    section = primitive.sections[0]
    ring = section.ring
    straps = section.dummy_straps[:2]
    for strap in straps:
        layout.rects.remove(strap)
        layout.add("metal1", strap.x0, ring[1] + TAP + STRAP_CLEAR, strap.x1, ring[3] - TAP - STRAP_CLEAR)

    # wire from the outer ring's left side to the dummy's left strap
    column = section.row.straps[0]
    middle = (column.y0 + column.y1) // 2
    middle -= middle % 5
    x_ring = layout.bbox()[0] + TAP // 2
    x_strap = (straps[0].x0 + straps[0].x1) // 2
    half = route.TRACK // 2
    layout.add("metal2", x_ring - route.VIA1 // 2, middle - half, x_strap + route.VIA1 // 2, middle + half)
    for x in (x_ring, x_strap):
        route.via1(layout, x, middle - half, middle + half)
    return layout


def reference_at_left_end(primitive, layout):
    """Redraw a one-row 1:4 mirror of two fingers a step as AABBBBBBBB

    The library's own arrangement is BBBBAABBBB. With the reference's two
    fingers at the left end, the output's mean position moves one finger pitch
    right of the row's centre and the reference's four pitches left.
    """
    def arrange():
        primitive.rows, primitive.orders = ["AABBBBBBBB"], ["source"]
        return primitive.rows
    primitive.arrange = arrange
    return primitive.layout()



def mim_dummy_untied(primitive, layout):
    """Drop the via3 that ties the left dummy of the first active row to the bottom plate

    The dummy keeps its contact and metal4 strap, so its top plate floats on a net of its own.
    """
    tie = next(tie for tie in primitive.ties if tie.unit.column == 0 and tie.unit.row == 1)
    layout.rects = [rect for rect in layout.rects
                    if not (rect.layer == "via3" and (rect.x0, rect.y0, rect.x1, rect.y1) == tie.via)]
    return layout


EDITS = {"dummy_to_vss": dummy_to_vss, "reference_at_left_end": reference_at_left_end,
         "mim_dummy_untied": mim_dummy_untied}


def apply(name, primitive, layout):
    return EDITS[name](primitive, layout)
