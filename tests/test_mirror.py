"""Interdigitated mirror arrangement and geometry"""

from fractions import Fraction

import pytest

from outline_cells import LayoutError
from outline_cells.mirror import InterdigitatedMirror, parse_pattern, parse_ratio
from outline_cells.rows import diffusion_nets, valid_order

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def mirror(ratio, fingers=1, pattern="", device=NFET):
    return InterdigitatedMirror("mirror", device, 2.0, 1.0, ratio, fingers, pattern)


def means(rows):
    """Mean position of each group's fingers, as exact fractions"""
    places = {}
    for y, row in enumerate(rows):
        for x, letter in enumerate(row):
            places.setdefault(letter, []).append((x, y))
    return {letter: (Fraction(sum(p[0] for p in spots), len(spots)), Fraction(sum(p[1] for p in spots), len(spots)))
            for letter, spots in places.items()}


def test_ratio_of_one_is_the_least():
    assert parse_ratio("1:1") == [1, 1]
    assert parse_ratio(" 2 : 3 ") == [2, 3]
    with pytest.raises(LayoutError, match="0 must be 1 or more"):
        parse_ratio("1:0")


@pytest.mark.parametrize("ratio, fingers, rows", [
    ("1:1", 1, ["AB", "BA"]),
    ("1:1", 2, ["ABBA"]),
    ("1:4", 1, ["ABBBB", "BBBBA"]),
    ("1:4", 2, ["BBBBAABBBB"]),
    ("2:3", 1, ["BAABB", "BBAAB"]),
    ("1:2", 1, ["ABB", "BBA"]),
    ("2:2", 1, ["ABBA"]),
])
def test_arrangement(ratio, fingers, rows):
    made = mirror(ratio, fingers).arrange()
    print(f"{ratio} x{fingers}: {made}")
    assert made == rows


@pytest.mark.parametrize("ratio", [f"1:{n}" for n in range(1, 9)] + ["2:3", "3:5", "1:2:2", "2:1", "5:7", "1:1:2"])
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_every_group_is_centred(ratio, fingers):
    primitive = mirror(ratio, fingers)
    rows = primitive.arrange()
    counts = [n * fingers * len(rows) for n in parse_ratio(ratio)]
    centres = means(rows)
    print(f"{ratio} x{fingers}: {rows} {primitive.orders}")
    assert len(rows) <= 2
    assert [sum(row.count(c) for row in rows) for c in "ABCDEFG"[:len(counts)]] == counts
    assert len(set(centres.values())) == 1
    assert all(valid_order(row, order) for row, order in zip(rows, primitive.orders))


def test_second_row_mirrors_the_first():
    primitive = mirror("2:3")
    first, second = primitive.arrange()
    nets = [diffusion_nets(row, order) for row, order in zip(primitive.rows, primitive.orders)]
    assert second == first[::-1]
    assert nets[1] == nets[0][::-1]


def test_pattern_may_be_given():
    assert parse_pattern("AB/BA", [1, 1]) == (["AB", "BA"], ["drain", "drain"])
    assert parse_pattern("BBAABB", [1, 2]) == (["BBAABB"], ["source"])
    assert mirror("1:1", pattern="BAAB").arrange() == ["BAAB"]


def test_pattern_and_fingers_together_stop():
    with pytest.raises(LayoutError, match="either a pattern or fingers"):
        mirror("1:1", 2, "ABBA").arrange()


def gate_centres(primitive, layout, layer):
    """Mean gate position of each group, read from the drawn rectangles"""
    gates = [r for r in layout.rects if r.layer == layer]
    rows = sorted({g.y0 for g in gates})
    places = {}
    for row, y in zip(primitive.rows, rows):
        # fingers of each row in x order: dummy, the row, dummy
        line = sorted((g for g in gates if g.y0 == y), key=lambda g: g.x0)
        assert len(line) == len(row) + 2
        for letter, gate in zip(row, line[1:-1]):
            places.setdefault(letter, []).append(((gate.x0 + gate.x1) / 2, (gate.y0 + gate.y1) / 2))
    return {c: tuple(sum(p[i] for p in spots) / len(spots) for i in (0, 1)) for c, spots in places.items()}


@pytest.mark.parametrize("ratio, fingers, device", [
    ("1:1", 2, NFET), ("1:4", 1, NFET), ("2:3", 1, NFET), ("1:2", 1, PFET), ("1:2:2", 1, NFET)])
def test_drawn_centroids_coincide(ratio, fingers, device):
    primitive = mirror(ratio, fingers, device=device)
    layout = primitive.layout()
    centres = gate_centres(primitive, layout, "mvpfet" if device == PFET else "mvnfet")
    print(ratio, centres)
    assert len(set(centres.values())) == 1


def test_ports_and_diode_riser():
    layout = mirror("1:1", 2).layout()
    assert [label.text for label in layout.labels] == ["DA", "DB", "S", "VSS"]
    # one riser joins the reference's drain bus to the gate bus
    assert len([r for r in layout.rects if r.layer == "via2"]) == 2
    assert len([r for r in layout.rects if r.layer == "metal3"]) == 1


def test_two_rows_join_every_net():
    layout = mirror("1:4").layout()
    # risers for DA with the gates, S and DB, through both rows
    assert len([r for r in layout.rects if r.layer == "metal3"]) == 3
    assert len([r for r in layout.rects if r.layer == "via2"]) == 4 + 2 + 2


def test_pfet_mirror_sits_in_its_well():
    layout = mirror("1:2", device=PFET).layout()
    assert [label.text for label in layout.labels] == ["DA", "DB", "S", "VDD"]
    assert not [r for r in layout.rects if r.layer == "mvnfet"]
    assert len([r for r in layout.rects if r.layer == "nwell"]) == 1
