"""Sense and size of the pair mismatch bench"""

import os
import re
import subprocess

import pytest

from conftest import ROOT

PAIRS = ["pair_abba_n", "pair_abba_baab_n", "pair_abba_p", "pair_isolated_n"]


def mismatch(tmp_path, cell, scale_a=1.0, scale_b=1.0):
    # widen the A or B fingers of the schematic, then run the bench at tt
    schematic = (ROOT / "primitives" / f"{cell}.spice").read_text()
    lines = []
    for line in schematic.splitlines():
        if re.match(r"X[AB]\d", line):
            scale = scale_a if line.startswith("XA") else scale_b
            width = float(re.search(r"w=([\d.]+)", line).group(1)) * scale
            line = re.sub(r"w=[\d.]+", f"w={width:.4f}", line)
        lines.append(line)
    bench = (ROOT / "primitives" / "tb" / f"match_{cell.removeprefix('pair_')}.sp").read_text()
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    title, body = bench.split("\n", 1)
    deck = f"{title}\n.param vdd=5.0\n.lib {library} tt\n" + "\n".join(lines) + "\n" + body
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.findall(r"^mismatch_pct = (\S+)", run.stdout, re.M)
    assert run.returncode == 0 and len(found) == 1, run.stdout + run.stderr
    return float(found[0])


@pytest.mark.parametrize("cell", PAIRS)
def test_equal_halves_match(cell, tmp_path):
    value = mismatch(tmp_path, cell)
    print(f"{cell}: {value:.5f} %")
    assert abs(value) < 0.01


@pytest.mark.parametrize("cell", PAIRS)
def test_wider_half_sets_the_sign(cell, tmp_path):
    # a 1% wider half carries close to 1% more current, to first order
    wider_a = mismatch(tmp_path, cell, scale_a=1.01)
    wider_b = mismatch(tmp_path, cell, scale_b=1.01)
    print(f"{cell}: A wider {wider_a:.3f} %, B wider {wider_b:.3f} %")
    assert 0.7 < wider_a < 1.3
    assert -1.3 < wider_b < -0.7
