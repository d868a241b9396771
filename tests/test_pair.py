"""Common-centroid pair and guard ring geometry"""

import pytest

from outline_cells import Layout, LayoutError, mos
from outline_cells.pair import CommonCentroidPair, diffusion_nets, parse_pattern
from outline_cells.ring import TAP, GuardRing

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def gates(layout, layer="mvnfet"):
    return [r for r in layout.rects if r.layer == layer]


@pytest.mark.parametrize("pattern, fingers", [("ABBA", 6), ("ABBA/BAAB", 12), ("ABBAABBA", 10)])
def test_finger_count(pattern, fingers):
    layout = CommonCentroidPair("pair", NFET, 2.0, 1.0, pattern).layout()
    print(f"{pattern}: {len(gates(layout))} gates")
    assert len(gates(layout)) == fingers
    assert all(g.width == 1000 and g.height == 2000 for g in gates(layout))


def test_pfet_pair_is_in_an_nwell():
    layout = CommonCentroidPair("pair", PFET, 2.0, 0.5, "ABBA").layout()
    assert len(gates(layout, "mvpfet")) == 6
    assert not gates(layout, "mvnfet")
    well = [r for r in layout.rects if r.layer == "nwell"]
    assert len(well) == 1
    x0, y0, x1, y1 = layout.bbox()
    assert (well[0].x0, well[0].y0, well[0].x1, well[0].y1) == (x0, y0, x1, y1)


def test_gate_centroids_coincide():
    for pattern in ("ABBA", "ABBA/BAAB"):
        layout = CommonCentroidPair("pair", NFET, 2.0, 1.0, pattern).layout()
        rows = sorted({g.y0 for g in gates(layout)})
        # fingers of each row in x order: dummy, pattern, dummy
        centres = {"A": [], "B": []}
        for row, y in zip(pattern.split("/"), rows):
            line = sorted((g for g in gates(layout) if g.y0 == y), key=lambda g: g.x0)[1:-1]
            for device, g in zip(row, line):
                centres[device].append(((g.x0 + g.x1) / 2, (g.y0 + g.y1) / 2))
        mean = {d: tuple(sum(c[i] for c in pts) / len(pts) for i in (0, 1)) for d, pts in centres.items()}
        print(pattern, mean)
        assert mean["A"] == mean["B"]


def test_diffusion_nets_alternate():
    assert diffusion_nets("ABBA") == ["DA", "S", "DB", "S", "DA"]
    assert diffusion_nets("BAAB") == ["DB", "S", "DA", "S", "DB"]


@pytest.mark.parametrize("pattern, message", [
    ("ABAB", "share a drain"),
    ("AABB", "share a drain"),
    ("AB/AB", "one centroid"),
    ("ABBAA", "3 A and 2 B fingers"),
    ("ABBA/BA", "unequal length"),
    ("ACCA", "rows of A and B"),
    ("", "rows of A and B"),
])
def test_bad_patterns_stop(pattern, message):
    with pytest.raises(LayoutError, match=message):
        parse_pattern(pattern)


def test_short_channel_stops():
    with pytest.raises(LayoutError, match="L = 0.45 um is below"):
        CommonCentroidPair("pair", NFET, 2.0, 0.45).layout()


def test_channel_at_limit_draws():
    assert len(gates(CommonCentroidPair("pair", NFET, 2.0, 0.5).layout())) == 6


@pytest.mark.parametrize("device", ["sky130_fd_pr__nfet_01v8", "nfet_g5v0d10v5", ""])
def test_other_device_stops(device):
    with pytest.raises(LayoutError, match=f"device '{device}' is not one of"):
        CommonCentroidPair("pair", device, 2.0, 1.0).layout()


def test_other_kit_stops():
    with pytest.raises(LayoutError, match="kit 'nokit'"):
        CommonCentroidPair("pair", NFET, 2.0, 1.0, kit="nokit").layout()


def test_narrow_width_stops():
    with pytest.raises(LayoutError, match="W = 0.28 um is below"):
        CommonCentroidPair("pair", NFET, 0.28, 1.0).layout()


def test_off_grid_width_stops():
    with pytest.raises(LayoutError, match="W = 2002 nm is off the 5 nm grid"):
        CommonCentroidPair("pair", NFET, 2.002, 1.0).layout()


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_stays_inside_its_outline(kind):
    layout = Layout("ring")
    outer = (0, 0, 6000, 4000)
    GuardRing(kind).draw(layout, outer)
    drawn = [r for r in layout.rects if r.layer != "nwell"]
    print(f"{kind}: {len(drawn)} ring rectangles")
    for rect in drawn:
        assert outer[0] <= rect.x0 and rect.x1 <= outer[2], rect
        assert outer[1] <= rect.y0 and rect.y1 <= outer[3], rect


@pytest.mark.parametrize("layer", ["mvpsubdiff", "metal1", "locali"])
def test_ring_layers_form_a_closed_loop(layer):
    layout = Layout("ring")
    outer = (0, 0, 6000, 4000)
    GuardRing("ptap").draw(layout, outer, label=False)
    rects = [r for r in layout.rects if r.layer == layer]

    def covered(x, y):
        return any(r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1 for r in rects)

    # walk the centre line of the tap band all the way round
    mid = TAP // 2
    points = [(x, mid) for x in range(mid, 6000 - mid, 5)] + [(x, 4000 - mid) for x in range(mid, 6000 - mid, 5)]
    points += [(mid, y) for y in range(mid, 4000 - mid, 5)] + [(6000 - mid, y) for y in range(mid, 4000 - mid, 5)]
    assert all(covered(x, y) for x, y in points)


def test_ring_around_content_clears_it():
    inner = Layout("inner")
    inner.add("mvndiff", 0, 0, 1000, 1000)
    ringed = GuardRing("ptap", clearance=500).around(inner)
    tap = [r for r in ringed.rects if r.layer == "mvpsubdiff"]
    assert min(r.x0 for r in tap) == -500 - TAP
    assert ringed.labels[0].text == "VSS"


def test_ring_too_small_stops():
    with pytest.raises(LayoutError, match="too small"):
        GuardRing("ptap").draw(Layout("ring"), (0, 0, 1000, 1000))


def test_unknown_ring_kind_stops():
    with pytest.raises(LayoutError, match="'nwelltap'"):
        GuardRing("nwelltap")


def test_row_needs_one_more_diffusion_than_gates():
    with pytest.raises(LayoutError, match="one more diffusion"):
        mos.draw_row(Layout("row"), NFET, 2000, 1000, [(["G"], ["D"], False)])
