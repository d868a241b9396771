"""MiM unit-capacitor array: recipes, geometry, capacitance and bench"""

import os
import re
import subprocess

import pytest

from conftest import ROOT
from outline_cells import LayoutError, check, recipe, rules
from outline_cells.mim import MimArray, column_pattern, parse_ratio

M = rules.MIM_RULE

def shapes(layout, layer):
    return [r for r in layout.rects if r.layer == layer]


def centre(rect):
    return ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)


@pytest.mark.parametrize("ratio, message", [
    ("0:1", "zero columns"),
    ("1:0", "zero columns"),
    ("-2:1", "-2 is negative"),
    ("2:-1.5", "-1.5 is negative"),
    ("2:0.5", "'0.5' is not a whole number"),
    ("2:1.0", "'1.0' is not a whole number"),
    ("a:b", "'a' is not a whole number"),
    ("2:", "'' is not a whole number"),
    ("", "exactly two groups"),
    ("3:2:1", "exactly two groups, such as \"2:1\", not 3"),
    (2, "must be a string"),
])
def test_bad_ratio_stops(ratio, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        parse_ratio(ratio)


@pytest.mark.parametrize("ratio, pattern", [
    ("2:1", "ABA"), ("1:2", "BAB"), ("2:2", "ABBA"), ("4:2", "ABAABA"), ("3:2", "ABABA"), (" 2 : 1 ", "ABA"),
])
def test_column_pattern_reads_the_same_backwards(ratio, pattern):
    built = column_pattern(parse_ratio(ratio))
    print(f"{ratio!r}: {built}")
    assert built == pattern


@pytest.mark.parametrize("ratio", ["1:1", "3:1", "1:3", "3:5"])
def test_two_odd_groups_stop(ratio):
    with pytest.raises(LayoutError, match="odd number of columns in both groups"):
        column_pattern(parse_ratio(ratio))


@pytest.mark.parametrize("pattern, message", [
    ("ABBA", "2 A and 2 B columns, which is not the ratio 2:1"),
    ("AAB", "must read the same backwards"),
    ("BAA", "must read the same backwards"),
    ("ACA", "columns of A and B"),
    ("", "columns of A and B"),
    ("AAAA", "4 A and 0 B columns"),
])
def test_bad_pattern_stops(pattern, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        MimArray("mim", "2:1", 10.0, 10.0, pattern=pattern).layout()


def test_given_pattern_in_the_ratio_draws():
    array = MimArray("mim", "2:1", 5.0, 5.0, pattern="AABBAA")
    array.layout()
    assert array.columns() == "AABBAA"
    assert array.unit_counts() == {"A": 4, "B": 2}


@pytest.mark.parametrize("rows", [0, -1, 1.5, True, "2"])
def test_bad_rows_stop(rows):
    with pytest.raises(LayoutError, match="must be a positive whole number"):
        MimArray("mim", "2:1", 10.0, 10.0, rows=rows).layout()


@pytest.mark.parametrize("w, l, message", [
    (0.995, 10.0, "w = 0.995 um is below the MiM cap width"),
    (10.0, 0.995, "l = 0.995 um is below the MiM cap width"),
    (1.0, 20.005, "longer than 20 times its width"),
    (20.005, 1.0, "longer than 20 times its width"),
    (10.002, 10.0, "off the 5 nm grid"),
])
def test_bad_unit_size_stops(w, l, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        MimArray("mim", "2:1", w, l).layout()


@pytest.mark.parametrize("w, l", [(1.0, 1.0), (1.0, 20.0), (20.0, 1.0)])
def test_unit_at_the_limits_draws(w, l):
    layout = MimArray("mim", "2:1", w, l).layout()
    caps = shapes(layout, "mimcap")
    print(f"{w} x {l}: {len(caps)} caps")
    assert len(caps) == 15
    assert all(c.width == round(w * 1000) and c.height == round(l * 1000) for c in caps)


def test_other_kit_stops():
    with pytest.raises(LayoutError, match="kit 'nokit'"):
        MimArray("mim", "2:1", 10.0, 10.0, kit="nokit").layout()


@pytest.mark.parametrize("ratio, rows", [("2:1", 2), ("1:2", 1), ("2:2", 3), ("3:2", 2), ("4:2", 1)])
def test_groups_share_the_array_centre(ratio, rows):
    array = MimArray("mim", ratio, 4.0, 6.0, rows=rows)
    layout = array.layout()
    caps = shapes(layout, "mimcap")
    x0, y0 = min(c.x0 for c in caps), min(c.y0 for c in caps)
    x1, y1 = max(c.x1 for c in caps), max(c.y1 for c in caps)
    middle = ((x0 + x1) / 2, (y0 + y1) / 2)
    for group in "AB":
        boxes = [u.box for u in array.units if u.group == group]
        mean = tuple(sum((b[i] + b[i + 2]) / 2 for b in boxes) / len(boxes) for i in (0, 1))
        print(f"{ratio} x {rows}: {group} at {mean}, centre {middle}")
        assert mean == middle
    counts = parse_ratio(ratio)
    assert array.unit_counts() == {"A": rows * counts[0], "B": rows * counts[1]}


def test_every_edge_unit_is_a_dummy_with_its_tie():
    array = MimArray("mim", "2:1", 10.0, 10.0, rows=2)
    layout = array.layout()
    last_column, last_row = max(u.column for u in array.units), max(u.row for u in array.units)
    for unit in array.units:
        edge = unit.column in (0, last_column) or unit.row in (0, last_row)
        assert (unit.group == "D") == edge, unit
    assert len(array.ties) == 14
    vias = shapes(layout, "via3")
    for tie in array.ties:
        # the via lies outside the dummy's cap, on its outer side, at the kit's spacing
        x0, y0, x1, y1 = tie.unit.box
        vx0, vy0, vx1, vy1 = tie.via
        gap = max(x0 - vx1, vx0 - x1, y0 - vy1, vy0 - y1)
        assert gap == M["capm.5-via3.4"], tie
        assert any((v.x0, v.y0, v.x1, v.y1) == tie.via for v in vias)


def test_caps_keep_their_spacing_and_plate_surround():
    layout = MimArray("mim", "2:1", 10.0, 10.0, rows=2).layout()
    caps = shapes(layout, "mimcap")
    plate = shapes(layout, "metal3")[0]
    for a in caps:
        assert min(a.x0 - plate.x0, a.y0 - plate.y0, plate.x1 - a.x1, plate.y1 - a.y1) >= M["capm.3"]
        for b in caps:
            if a is not b:
                gap = max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)
                assert gap >= M["capm.2a"]


def test_a_runs_up_and_b_runs_down_the_same_length():
    array = MimArray("mim", "2:1", 10.0, 10.0, rows=2)
    layout = array.layout()
    labels = {label.text: label.rect for label in layout.labels}
    caps = [u.box for u in array.units]
    top, bottom = max(b[3] for b in caps), min(b[1] for b in caps)
    assert labels["TA"].y0 > top and labels["TB"].y1 < bottom
    assert labels["TA"].width == labels["TB"].width
    assert labels["TA"].y0 - top == bottom - labels["TB"].y1
    # vertical tracks: metal4 of track width reaching the buses
    tracks = [r for r in shapes(layout, "metal4") if r.width == M["met4.1"] and r.height > 10000]
    up = [r for r in tracks if r.y1 == labels["TA"].y1]
    down = [r for r in tracks if r.y0 == labels["TB"].y0]
    print(f"{len(up)} tracks up, {len(down)} down")
    assert len(up) == 2 and len(down) == 1
    assert {r.height for r in up} == {r.height for r in down}


def test_ports_are_labelled_in_order():
    layout = MimArray("mim", "2:1", 10.0, 10.0).layout()
    assert [(label.text, label.rect.layer) for label in layout.labels] == [
        ("TA", "metal4"), ("TB", "metal4"), ("BOT", "metal3"), ("VSS", "metal1")]


def test_capacitance_matches_the_hand_figure():
    # unit 10 x 10 um, dw = -0.025 um, so wc = lc = 9.975 um
    # area 2.00 fF/um2 x 9.975 x 9.975 = 199.00125 fF
    # edge 0.19 fF/um x 2 x (9.975 + 9.975) = 7.581 fF
    # unit 206.58225 fF; A holds 4 units = 826.329 fF, B holds 2 units = 413.1645 fF
    figures = recipe.load(ROOT / "primitives/mim_2to1.toml").capacitance()
    print(figures)
    assert figures["A"] == pytest.approx(826.329, rel=1e-3)
    assert figures["B"] == pytest.approx(413.1645, rel=1e-3)


def kit_copy(root, corner_text=None, model_text=None):
    # a stand-in kit with the two files the capacitance reads
    kit = os.environ["PDK_ROOT"]
    for relative, text in (("sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice", corner_text),
                           ("sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice", model_text)):
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text if text is not None else open(os.path.join(kit, relative)).read())
    return root


def test_capacitance_reads_the_kit_copy(tmp_path):
    array = MimArray("mim", "2:1", 10.0, 10.0, rows=2)
    assert array.capacitance(kit_copy(tmp_path)) == array.capacitance()


@pytest.mark.parametrize("corner, model, message", [
    ("+ cpmimc = 0.19e-15\n", None, "no value of camimc"),
    ("+ camimc = two\n+ cpmimc = 0.19e-15\n", None, "no value of camimc"),
    ("+ camimc= 2.00e-15\n", None, "no value of cpmimc"),
    (None, "+ m3_dw = -0.025meg\n", "no value of m3_dw"),
    (None, "", "no value of m3_dw"),
])
def test_capacitance_stops_on_garbled_kit_files(tmp_path, corner, model, message):
    with pytest.raises(LayoutError, match=message):
        MimArray("mim", "2:1", 10.0, 10.0).capacitance(kit_copy(tmp_path, corner, model))


def test_capacitance_stops_without_the_kit(tmp_path, monkeypatch):
    with pytest.raises(LayoutError, match="cannot read camimc"):
        MimArray("mim", "2:1", 10.0, 10.0).capacitance(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LayoutError, match="PDK_ROOT None is not a folder"):
        MimArray("mim", "2:1", 10.0, 10.0).capacitance()


def ratio_bench(tmp_path, scale_b=1.0):
    # run the ratio bench on the schematic at tt, B units widened by scale_b
    schematic = (ROOT / "primitives/mim_2to1.spice").read_text()
    lines = []
    for line in schematic.splitlines():
        if line.startswith("XB"):
            width = float(re.search(r"w=([\d.]+)", line).group(1)) * scale_b
            line = re.sub(r"w=[\d.]+", f"w={width:.4f}", line)
        lines.append(line)
    bench = (ROOT / "primitives/tb/ratio_mim_2to1.sp").read_text()
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    title, body = bench.split("\n", 1)
    (tmp_path / "deck.sp").write_text(f"{title}\n.lib {library} tt\n" + "\n".join(lines) + "\n" + body)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert run.returncode == 0 and {"c_a_ff", "c_b_ff", "ratio_error_pct"} <= set(found), run.stdout + run.stderr
    return {name: float(value) for name, value in found.items()}


def test_bench_reads_the_schematic(tmp_path):
    figures = ratio_bench(tmp_path)
    library = recipe.load(ROOT / "primitives/mim_2to1.toml").capacitance()
    print(figures, library)
    assert abs(figures["ratio_error_pct"]) < 1e-3
    # The combined library models the cap as 2.00 fF/um2 over (w + 0.15) x (l + 0.15)
    # with no edge term, 0.26% below the figure the library reads from the ngspice model.
    assert figures["c_a_ff"] == pytest.approx(library["A"], rel=5e-3)
    assert figures["c_b_ff"] == pytest.approx(library["B"], rel=5e-3)


def test_wider_b_sets_the_sign(tmp_path):
    # B units 1% wider hold about 1% more, so A over twice B falls by about 1%
    value = ratio_bench(tmp_path, scale_b=1.01)["ratio_error_pct"]
    print(f"B wider: {value:.3f} %")
    assert -1.1 < value < -0.9


@pytest.mark.parametrize("dx", [0.005, -0.005])
def test_check_flags_a_unit_of_another_size(dx):
    # a cap 5 nm wider or narrower than the recipe's unit fails, an exact one passes
    expect = check.capacitor_expectation({"name": "mim", "ratio": "2:1", "w": 10.0, "l": 10.0})
    names = {"top": "TA", "bottom": "BOT"}
    exact = check.Unit((0, 0, 10.0, 10.0), 100.0, (5.0, 5.0), "top", "bottom")
    other = check.Unit((20.0, 0, 30.0 + dx, 10.0), 100.0, (25.0, 5.0), "top", "bottom")
    report = check.Report("mim")
    check.check_groups([exact, other], names, expect, (10.0, 10.0), report)
    sizes = [message for what, message in report.failures if "the recipe asks for 10.000 x 10.000" in message]
    print(report.failures)
    assert len(sizes) == 1 and "(25.000, 5.000)" in sizes[0]
