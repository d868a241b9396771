"""Recipes, the command line and the Magic runner"""

import os
import re
import stat

import gdstk
import pytest

from conftest import CASES, ROOT
from outline_cells import magic, recipe
from outline_cells.__main__ import main
from outline_cells.layout import LayoutError

BAD_RECIPES = {
    "garbled.toml": "cannot be read",
    "unknown_key.toml": "unknown key fingers",
    "missing_key.toml": "missing key l",
    "unknown_primitive.toml": "'ladder' is not one of",
    "short_channel.toml": "0.5",
    "wrong_kit.toml": "nokit",
    "no_such_recipe.toml": "not found",
    "mirror_ratio_zero.toml": re.escape("ratio '0:4': 0 must be 1 or more"),
    "mirror_ratio_negative.toml": re.escape("ratio '1:-2': -2 must be 1 or more"),
    "mirror_ratio_fraction.toml": re.escape("ratio '1:1.5': 1.5 is not a whole number"),
    "mirror_ratio_number.toml": re.escape("ratio 4 must be whole numbers separated by :"),
    "mirror_ratio_text.toml": re.escape("'four' is not a number"),
    "mirror_three_odd.toml": re.escape("cannot be centred: 3 groups have an odd number of fingers"),
    "mirror_pattern_off_centre.toml": re.escape("pattern 'ABBBB' cannot be centred"),
    "mirror_pattern_shared_drain.toml": re.escape("row 'ABAB' puts two groups on one drain"),
    "mirror_pattern_wrong_ratio.toml": re.escape("holds 2:2 fingers, not the ratio 1:2"),
    "mirror_fingers_zero.toml": re.escape("fingers = 0 must be a whole number, 1 or more"),
    "mirror_short_channel.toml": re.escape("L = 0.495 um is below"),
    "mim_ratio_zero.toml": "a group of zero columns",
    "mim_ratio_negative.toml": "-1 is negative",
    "mim_ratio_fraction.toml": "'1.5' is not a whole number",
    "mim_three_groups.toml": "exactly two groups",
    "mim_one_group.toml": "exactly two groups",
    "mim_ratio_odd.toml": r"double it \(\"2:2\"\) or give a pattern",
    "mim_pattern_off_centre.toml": "'AAB' does not put both groups on the array's centre",
    "mim_narrow_unit.toml": "below the MiM cap width 1 um",
}


# Recipes in tests/cases that must build
GOOD_RECIPES = {"good_pair.toml", "mirror_1to4_wide.toml", "mirror_1to3_n.toml", "mim_one_row.toml"}


def fake_magic(folder, body):
    # put a stand-in magic ahead of the real one on PATH
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("name", sorted(BAD_RECIPES))
def test_bad_recipe_is_refused(name):
    print(f"loading {name}")
    with pytest.raises(LayoutError, match=BAD_RECIPES[name]):
        recipe.load(CASES / name).layout()


@pytest.mark.parametrize("name", sorted(BAD_RECIPES))
def test_bad_recipe_leaves_no_output(name, tmp_path, capsys):
    out = tmp_path / "gds"
    assert main(["build", str(CASES / name), "--out", str(out)]) == 1
    assert "outline_cells:" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_every_recipe_case_is_listed():
    found = {path.name for path in CASES.glob("*.toml")}
    assert found - GOOD_RECIPES == set(BAD_RECIPES) - {"no_such_recipe.toml"}


def test_shipped_recipes_load():
    recipes = sorted((ROOT / "primitives").glob("*.toml"))
    print(f"{len(recipes)} recipes")
    assert recipes
    for path in recipes:
        assert recipe.load(path).layout().name == path.stem


@pytest.mark.parametrize("body", ["exit 1", "exit 0", "echo 'outline_cells: wrote pair_case'; exit 0"])
def test_failing_magic_leaves_no_output(body, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_magic(tmp_path, body))
    out = tmp_path / "gds"
    with pytest.raises(magic.MagicError, match="magic failed on pair_case"):
        magic.build(recipe.load(CASES / "good_pair.toml").layout(), out)
    assert not any(out.iterdir())


def test_magic_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_magic(tmp_path, "sleep 5"))
    out = tmp_path / "gds"
    with pytest.raises(magic.MagicError, match="timed out"):
        magic.build(recipe.load(CASES / "good_pair.toml").layout(), out, timeout=1)
    assert not any(out.iterdir())


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.build(recipe.load(CASES / "good_pair.toml").layout(), tmp_path / "gds")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_magic(tmp_path, "exit 0"))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT is not set"):
        magic.build(recipe.load(CASES / "good_pair.toml").layout(), tmp_path / "gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="magicrc not found"):
        magic.build(recipe.load(CASES / "good_pair.toml").layout(), tmp_path / "gds")


def test_magic_writes_the_pair(tmp_path):
    out = tmp_path / "gds"
    layout = recipe.load(CASES / "good_pair.toml").layout()
    gds = magic.build(layout, out)
    print(f"built {gds}")
    assert sorted(p.name for p in out.iterdir()) == [
        "pair_case.gds", "pair_case.mag", "pair_case.magic.log", "pair_case.tcl"]

    # read the stream back and look for the ports and the gate count
    library = gdstk.read_gds(gds)
    top = [cell for cell in library.top_level() if cell.name == "pair_case"]
    assert len(top) == 1
    flat = top[0].copy("flat").flatten()
    texts = {label.text for label in flat.labels}
    assert {"DA", "DB", "GA", "GB", "S", "VSS"} <= texts
    assert flat.polygons
