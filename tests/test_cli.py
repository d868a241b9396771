"""Recipes, the command line and the Magic runner"""

import os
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
}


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
