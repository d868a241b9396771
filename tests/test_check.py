"""The library's GDS check against its written cases"""

import re
import shutil
import subprocess
import sys
import tomllib

import gdstk
import pytest

import gds_edits
import layout_edits
from conftest import CASES, ROOT
from outline_cells import check, magic, recipe
from outline_cells.layout import LayoutError
from outline_cells.mim import MimArray
from outline_cells.mirror import InterdigitatedMirror
from outline_cells.__main__ import main

CHECK_CASES = sorted((CASES / "check").glob("*.toml"))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Build each recipe a case names once, and hand out fresh copies of its GDS"""
    folder = tmp_path_factory.mktemp("built")
    made = {}

    def gds(recipe_path, into, edit=None):
        key = (recipe_path, edit)
        if key not in made:
            print(f"building {recipe_path}" + (f" with {edit}" if edit else ""))
            primitive = recipe.load(ROOT / recipe_path)
            layout = primitive.layout()
            if edit:
                layout = layout_edits.apply(edit, primitive, layout)
            made[key] = magic.build(layout, folder / (edit or "as_built"))
        copy = into / made[key].name
        shutil.copy(made[key], copy)
        return copy
    return gds


def run_case(path, built, tmp_path):
    case = tomllib.loads(path.read_text())
    gds = built(case["build"], tmp_path, case.get("layout_edit"))
    gds_edits.apply(gds, case.get("edit", []))
    recipe_path = ROOT / case.get("recipe", case["build"])
    print(f"case {path.stem}: expect {case['expect']}")
    try:
        report = check.check(gds, recipe_path)
    except check.CheckError as error:
        return case, None, str(error)
    for line in report.lines():
        print("  " + line)
    return case, report, None


@pytest.mark.parametrize("path", CHECK_CASES, ids=[p.stem for p in CHECK_CASES])
def test_case(path, built, tmp_path):
    case, report, error = run_case(path, built, tmp_path)
    if case["expect"] == "error":
        assert error is not None, "the check ran where it should have stopped"
        text = error
    else:
        assert error is None, error
        assert report.passed == (case["expect"] == "pass")
        text = "\n".join(report.lines())
        figures = dict(report.figures)
        for name, value in case.get("figures", {}).items():
            assert figures[name] == pytest.approx(value, abs=1e-3), name
    for phrase in case.get("says", []):
        assert phrase in text, phrase


def test_every_case_states_its_result():
    assert CHECK_CASES
    for path in CHECK_CASES:
        case = tomllib.loads(path.read_text())
        assert path.read_text().startswith("# "), path
        assert case["expect"] in ("pass", "fail", "error"), path
        assert case["expect"] == "pass" or case.get("says"), path


def test_cli_exit_codes(built, tmp_path, capsys):
    gds = built("primitives/pair_abba_n.toml", tmp_path)
    assert main(["check", str(gds), str(ROOT / "primitives/pair_abba_n.toml")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "CHECK PASS pair_abba_n"

    gds_edits.apply(gds, [{"move_gates": [1, 4], "dx": 10}])
    assert main(["check", str(gds), str(ROOT / "primitives/pair_abba_n.toml")]) == 1
    out = capsys.readouterr().out
    assert "centroid.worst_nm = 10.000" in out
    assert out.splitlines()[-1] == "CHECK FAIL pair_abba_n"

    assert main(["check", str(tmp_path / "none.gds"), str(ROOT / "primitives/pair_abba_n.toml")]) == 2
    assert "not found" in capsys.readouterr().out


def test_two_top_cells_stop(built, tmp_path):
    gds = built("primitives/pair_abba_n.toml", tmp_path)
    library = gdstk.read_gds(gds)
    library.new_cell("stray").add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(gds)
    with pytest.raises(check.CheckError, match="2 top cells"):
        check.check(gds, ROOT / "primitives/pair_abba_n.toml")


def test_centroid_of_an_l_shape():
    # an L of a 2 x 1 and a 1 x 1 square: x = (2 x 1 + 1 x 0.5) / 3, y = (2 x 0.5 + 1 x 1.5) / 3
    shape = gdstk.Polygon([(0, 0), (2, 0), (2, 1), (1, 1), (1, 2), (0, 2)])
    x, y = check.centroid(shape)
    print(f"L centroid ({x:.4f}, {y:.4f})")
    assert x == pytest.approx(5 / 6) and y == pytest.approx(5 / 6)


def test_worst_is_picked_in_either_order():
    # the larger offset is reported whichever device carries it
    for offsets in ((0.003, 0.007), (0.007, 0.003)):
        report = check.Report("order")
        gates = []
        for name, dx in zip("AB", offsets):
            gates.append((name, check.Gate((dx, 0, dx + 1, 1), 1.0, (dx + 0.5, 0.5))))
        found = {name: [gate] for name, gate in gates}
        frame = [check.Gate((0, 0, 1, 1), 1.0, (0.5, 0.5))]
        expect = check.Expectation([], [check.Device(n, "", frozenset(), 1) for n in "AB"], [], 1, 0, 0)
        check.check_centroids(frame, found, expect, report)
        figures = dict(report.figures)
        print(offsets, figures)
        assert figures["centroid.worst_nm"] == pytest.approx(7.0)
        worst = "A" if offsets[0] > offsets[1] else "B"
        assert f"{worst} is 7.000 nm" in report.failures[0][1]


def test_check_imports_no_primitive_module():
    # the check reads recipes on its own, so none of the generator's modules is loaded with it
    code = ("import sys, outline_cells.check; "
            "print(' '.join(sorted(m for m in sys.modules if m.startswith('outline_cells'))))")
    loaded = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    print(f"loaded with the check: {loaded.stdout.strip()}")
    drawn = {"outline_cells." + name for name in ("pair", "mirror", "mim", "mos", "ring", "rows", "route", "tcl")}
    assert not drawn & set(loaded.stdout.split())


MIRROR_RATIOS = [f"{a}:{b}" for a in range(1, 7) for b in range(1, 7)] + \
    [f"{a}:{b}:{c}" for a in range(1, 4) for b in range(1, 4) for c in range(1, 4)]


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_mirror_rows_agree_with_the_generator(fingers):
    # the check's rule for rows and fingers, and the generator's search, are written apart
    for ratio in MIRROR_RATIOS:
        recipe = {"name": "m", "primitive": "mirror", "ratio": ratio, "fingers": fingers}
        generator = InterdigitatedMirror("m", "sky130_fd_pr__nfet_g5v0d10v5", 2.0, 1.0, ratio, fingers)
        try:
            rows = generator.arrange()
        except LayoutError:
            with pytest.raises(check.CheckError, match="cannot be centred"):
                check.mirror_rows(recipe)
            continue
        counts = [sum(row.count(letter) for row in rows) for letter in generator.letters()]
        print(f"{ratio} x {fingers}: {len(rows)} rows, fingers {counts}")
        assert check.mirror_rows(recipe) == (len(rows), counts), ratio


def test_mim_expectation_agrees_with_the_generator():
    # units, rows and columns of the check and of the generator's pattern, for every ratio it draws
    for a in range(1, 9):
        for b in range(1, 9):
            for rows in (1, 2, 3):
                recipe = {"name": "c", "primitive": "mim", "ratio": f"{a}:{b}", "rows": rows, "w": 10.0, "l": 10.0}
                array = MimArray("c", f"{a}:{b}", 10.0, 10.0, rows)
                try:
                    columns = array.columns()
                except LayoutError:
                    with pytest.raises(check.CheckError, match="odd number of columns in both groups"):
                        check.capacitor_expectation(recipe)
                    continue
                expect = check.capacitor_expectation(recipe)
                units = {device.name: device.fingers for device in expect.devices}
                assert units == array.unit_counts(), recipe
                assert (expect.rows, expect.columns) == (rows + 2, len(columns) + 2), recipe
                assert expect.dummies == (rows + 2) * (len(columns) + 2) - rows * len(columns), recipe


@pytest.mark.parametrize("recipe, message", [
    ({"primitive": "mirror", "ratio": "1:x"}, "ratio '1:x' is not whole numbers"),
    ({"primitive": "mirror", "ratio": "1:0"}, "ratio '1:0' is not whole numbers"),
    ({"primitive": "mirror", "ratio": "4"}, "ratio '4' is not whole numbers"),
    ({"primitive": "mirror", "ratio": 4}, "ratio 4 is not whole numbers"),
    ({"primitive": "mirror", "ratio": "1:4", "fingers": 0}, "fingers = 0 must be a whole number"),
    ({"primitive": "mirror", "ratio": "1:4", "fingers": True}, "fingers = True must be a whole number"),
    ({"primitive": "mirror", "ratio": "1:1:1"}, "cannot be centred"),
    ({"primitive": "mirror", "ratio": "1:2", "pattern": "ABBB"}, "does not hold the ratio"),
    ({"primitive": "mirror", "ratio": "1:1", "pattern": "ABBA", "fingers": 2}, "comes with fingers"),
    ({"primitive": "mirror", "ratio": "1:1", "pattern": "AXXA"}, "does not hold the ratio"),
    ({"primitive": "mirror", "ratio": "1:1", "pattern": 5}, "pattern 5 does not hold the ratio"),
    ({"primitive": "mim", "ratio": "2:1", "pattern": 5}, "pattern 5 is not columns of A and B"),
    ({"primitive": "pair", "pattern": ""}, "pattern '' must be rows of A and B"),
    ({"primitive": "mim", "ratio": "2:1:1"}, "must name 2 groups"),
    ({"primitive": "mim", "ratio": "2:1", "rows": 0}, "rows = 0 must be a whole number"),
    ({"primitive": "mim", "ratio": "2:1", "pattern": "ABBA"}, "is not columns of A and B in the ratio 2:1"),
    ({"primitive": "mim", "ratio": "2:1", "pattern": ""}, "is not columns of A and B"),
], ids=lambda value: value if isinstance(value, str) else None)
def test_a_recipe_the_check_cannot_read_stops_it(recipe, message):
    recipe = {"name": "r", "device": "sky130_fd_pr__nfet_g5v0d10v5", "w": 10.0, "l": 10.0, **recipe}
    with pytest.raises(check.CheckError, match=re.escape(message)) as raised:
        if recipe["primitive"] == "mim":
            check.capacitor_expectation(recipe)
        else:
            check.expectation(recipe)
    print(raised.value)


def test_a_mirror_pattern_gives_rows_and_fingers():
    # a given pattern sets the rows and counts, here 1:1 as ABBA over BAAB
    recipe = {"name": "m", "primitive": "mirror", "ratio": "1:1", "pattern": "ABBA/BAAB"}
    assert check.mirror_rows(recipe) == (2, [4, 4])
