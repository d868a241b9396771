"""Common-centroid pair and guard ring geometry"""

import pytest

from outline_cells import Layout, LayoutError, mos
from outline_cells.pair import CommonCentroidPair, diffusion_nets, parse_pattern, section_nets
from outline_cells.ring import METAL_IN, TAP, GuardRing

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


# Split wells

def holes_of(pair):
    return [section.hole for section in pair.sections]


def overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


@pytest.mark.parametrize("pattern, fingers", [("A|BB|A", 10), ("AA|BBBB|AA", 14), ("A|B|B|A", 12)])
def test_split_finger_count(pattern, fingers):
    pair = CommonCentroidPair("pair", NFET, 2.0, 1.0, pattern)
    layout = pair.layout()
    print(f"{pattern}: {len(gates(layout))} gates in {len(pair.sections)} wells")
    assert len(gates(layout)) == fingers
    assert len(pair.sections) == pattern.count("|") + 1


@pytest.mark.parametrize("pattern, message", [
    ("A|B", "must read the same backwards"),
    ("AB|BA", "section 'AB' holds both A and B"),
    ("A|BB", "1 A and 2 B fingers"),
    ("AA|BB|AA", "4 A and 2 B fingers"),
    ("A||A", "well sections of A or B"),
    ("A|CC|A", "well sections of A or B"),
    ("A|BB|A/A|BB|A", "cannot be used with /"),
])
def test_bad_split_patterns_stop(pattern, message):
    print(f"refusing {pattern!r}")
    with pytest.raises(LayoutError, match=message):
        CommonCentroidPair("pair", NFET, 2.0, 1.0, pattern).layout()


def test_split_pfet_stops():
    print("refusing a split pfet pair")
    with pytest.raises(LayoutError, match=f"split wells are drawn for {NFET} only, not {PFET}"):
        CommonCentroidPair("pair", PFET, 2.0, 1.0, "A|BB|A").layout()


def test_split_nets_mirror_about_the_centre():
    nets = section_nets(["A", "BB", "A"])
    print(nets)
    assert nets == [["DA", "SA"], ["SB", "DB", "SB"], ["SA", "DA"]]
    assert section_nets(["AA", "BBBB", "AA"]) == [
        ["DA", "SA", "DA"], ["DB", "SB", "DB", "SB", "DB"], ["DA", "SA", "DA"]]
    assert section_nets(["A", "B", "B", "A"]) == [["DA", "SA"], ["DB", "SB"], ["SB", "DB"], ["SA", "DA"]]


@pytest.mark.parametrize("pattern", ["A|BB|A", "AA|BBBB|AA", "A|B|B|A"])
def test_split_centroids_coincide(pattern):
    pair = CommonCentroidPair("pair", NFET, 2.0, 1.0, pattern)
    pair.layout()
    centres = {"A": [], "B": []}
    for section in pair.sections:
        for net, x0, x1 in section.row.gates:
            if net in ("GA", "GB"):
                centres[net[1]].append((x0 + x1) / 2)
    mean = {d: sum(xs) / len(xs) for d, xs in centres.items()}
    print(pattern, mean)
    assert mean["A"] == mean["B"]


def test_split_sections_end_in_dummies_tied_to_their_well():
    pair = CommonCentroidPair("pair", NFET, 2.0, 1.0, "A|BB|A")
    layout = pair.layout()
    for section in pair.sections:
        order = sorted(section.row.gates, key=lambda g: g[1])
        print(section.net, [net for net, *_ in order])
        assert order[0][0] == order[-1][0] == section.net
        assert all(s.net == section.net for s in section.row.straps if s.dummy)

        # each dummy strap runs over the ring's bottom and top metal1 sides
        assert len(section.dummy_straps) == 4
        for strap in section.dummy_straps:
            assert strap.layer == "metal1"
            assert strap.y0 == section.ring[1] + METAL_IN and strap.y1 == section.ring[3] - METAL_IN
            assert strap in layout.rects
    assert "VSS" not in {s.net for section in pair.sections for s in section.row.straps}


def test_split_ports():
    layout = CommonCentroidPair("pair", NFET, 2.0, 1.0, "A|BB|A").layout()
    ports = [(label.text, label.rect.layer) for label in layout.labels]
    print(ports)
    assert [text for text, _ in ports] == ["DA", "DB", "GA", "GB", "SA", "SB", "VDD", "VSS"]
    assert all(layer == "metal2" for _, layer in ports[:6])
    assert all(layer == "metal1" for _, layer in ports[6:])


def test_split_source_buses_tie_to_their_own_rings():
    pair = CommonCentroidPair("pair", NFET, 2.0, 1.0, "A|BB|A")
    layout = pair.layout()
    buses = {label.text: label.rect for label in layout.labels}
    for section in pair.sections:
        for side in ((section.ring[0], section.ring[0] + TAP), (section.ring[2] - TAP, section.ring[2])):
            vias = [r for r in layout.rects if r.layer == "via1"
                    and side[0] <= r.x0 and r.x1 <= side[1]]
            nets = [net for net, bus in buses.items()
                    if bus.layer == "metal2" and any(bus.y0 <= v.y0 and v.y1 <= bus.y1 for v in vias)]
            print(section.net, side, nets)
            assert nets == [section.net]


def test_split_wells():
    pair = CommonCentroidPair("pair", NFET, 2.0, 1.0, "A|BB|A")
    layout = pair.layout()
    nwell = [r for r in layout.rects if r.layer == "nwell"]
    pwell = [r for r in layout.rects if r.layer == "pwell"]
    dnwell = [r for r in layout.rects if r.layer == "dnwell"]
    holes = holes_of(pair)
    print(f"{len(holes)} holes, {len(nwell)} n-well rectangles")
    assert len(dnwell) == 1
    deep = dnwell[0]

    # p-well fills the holes, and n-well covers the deep n-well and its band but never a hole
    assert sorted((r.x0, r.y0, r.x1, r.y1) for r in pwell) == sorted(holes)
    assert not any(overlap((r.x0, r.y0, r.x1, r.y1), hole) for r in nwell for hole in holes)
    band = (deep.x0 - 400, deep.y0 - 400, deep.x1 + 400, deep.y1 + 400)
    hole_area = sum((h[2] - h[0]) * (h[3] - h[1]) for h in holes)
    assert sum(r.width * r.height for r in nwell) + hole_area == (band[2] - band[0]) * (band[3] - band[1])
    assert min(r.x0 for r in nwell) == band[0] and max(r.x1 for r in nwell) == band[2]

    # deep n-well encloses every hole by 1.03 um, and strips are at least the n-well width
    for hole in holes:
        assert min(hole[0] - deep.x0, hole[1] - deep.y0, deep.x1 - hole[2], deep.y1 - hole[3]) >= 1030
    for left, right in zip(holes, holes[1:]):
        assert right[0] - left[2] >= 840

    # each section ring clears its hole edge by the p-tap to n-well spacing
    for section in pair.sections:
        assert section.hole == tuple(v + d for v, d in zip(section.ring, (-130, -130, 130, 130)))
    taps = [r for r in layout.rects if r.layer == "mvnsubdiff"]
    assert taps and all(not overlap((t.x0, t.y0, t.x1, t.y1), hole) for t in taps for hole in holes)


def test_split_layout_is_mirror_symmetric():
    layout = CommonCentroidPair("pair", NFET, 2.0, 1.0, "A|BB|A").layout()
    x0, _, x1, _ = layout.bbox()
    shapes = {(r.layer, r.x0, r.y0, r.x1, r.y1) for r in layout.rects}
    mirrored = {(layer, x0 + x1 - b, y0, x0 + x1 - a, y1) for layer, a, y0, b, y1 in shapes}
    print(f"{len(shapes)} shapes about x = {(x0 + x1) / 2} nm")
    assert mirrored == shapes


def test_ntap_ring_without_its_well():
    layout = Layout("ring")
    GuardRing("ntap").draw(layout, (0, 0, 6000, 4000), well=False)
    print(f"{len(layout.rects)} rectangles")
    assert not [r for r in layout.rects if r.layer == "nwell"]


def test_split_wells_in_the_gds(tmp_path):
    # build with Magic and read the stream back: the isolated p-wells are DNWELL less NWELL
    gdstk = pytest.importorskip("gdstk")
    from outline_cells import magic
    pair = CommonCentroidPair("pair_split", NFET, 2.0, 1.0, "A|BB|A")
    gds = magic.build(pair.layout(), tmp_path)
    print(f"built {gds}")
    flat = gdstk.read_gds(gds)["pair_split"].copy("flat").flatten()

    def layer(number, datatype):
        return [p for p in flat.polygons if (p.layer, p.datatype) == (number, datatype)]

    holes = [gdstk.rectangle((h[0] / 1000, h[1] / 1000), (h[2] / 1000, h[3] / 1000)) for h in holes_of(pair)]
    isolated = gdstk.boolean(layer(64, 18), layer(64, 20), "not", precision=1e-4)
    assert sum(p.area() for p in gdstk.boolean(isolated, holes, "xor", precision=1e-4)) < 1e-6
    for hole in holes:
        taps = gdstk.boolean(layer(65, 44), [hole], "and", precision=1e-4)
        assert taps
        assert not gdstk.boolean(taps, layer(94, 20), "not", precision=1e-4)
