"""The library's GDS check against its written cases"""

import shutil
import tomllib

import gdstk
import pytest

import gds_edits
import layout_edits
from conftest import CASES, ROOT
from outline_cells import check, magic, recipe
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
