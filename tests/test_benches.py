"""Sense and size of the pair and mirror benches"""

import os
import re
import subprocess

import pytest

from conftest import ROOT

PAIRS = ["pair_abba_n", "pair_abba_baab_n", "pair_abba_p", "pair_isolated_n"]
MIRRORS = ["mirror_1to1_n", "mirror_1to4_n", "mirror_2to3_n", "mirror_1to2_p"]


def run(tmp_path, cell, bench, figure, scale_a=1.0, scale_b=1.0):
    # widen the A or B fingers of the schematic, then run the bench at tt
    schematic = (ROOT / "primitives" / f"{cell}.spice").read_text()
    lines = []
    for line in schematic.splitlines():
        if re.match(r"X[AB]\d", line):
            scale = scale_a if line.startswith("XA") else scale_b
            width = float(re.search(r"w=([\d.]+)", line).group(1)) * scale
            line = re.sub(r"w=[\d.]+", f"w={width:.4f}", line)
        lines.append(line)
    deck = (ROOT / "primitives" / "tb" / f"{bench}.sp").read_text()
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    title, body = deck.split("\n", 1)
    text = f"{title}\n.param vdd=5.0\n.lib {library} tt\n" + "\n".join(lines) + "\n" + body
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.findall(rf"^{figure} = (\S+)", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return float(found[0])


def figure(tmp_path, cell, **scales):
    """The pair's mismatch of A against B, or the mirror's error against its ratio"""
    if cell.startswith("pair_"):
        return run(tmp_path, cell, f"match_{cell.removeprefix('pair_')}", "mismatch_pct", **scales)
    return run(tmp_path, cell, f"ratio_{cell.removeprefix('mirror_')}", "ratio_error_pct", **scales)


@pytest.mark.parametrize("cell", PAIRS + MIRRORS)
def test_schematic_reads_zero(cell, tmp_path):
    value = figure(tmp_path, cell)
    print(f"{cell}: {value:.5f} %")
    assert abs(value) < 0.01


@pytest.mark.parametrize("cell", PAIRS + MIRRORS)
def test_wider_fingers_set_the_sign(cell, tmp_path):
    # a 1% wider A raises the pair's A current by close to 1%, and lowers a
    # mirror's output by as much, because A is the mirror's reference
    wider_a = figure(tmp_path, cell, scale_a=1.01)
    wider_b = figure(tmp_path, cell, scale_b=1.01)
    sense = 1 if cell in PAIRS else -1
    print(f"{cell}: A wider {wider_a:.3f} %, B wider {wider_b:.3f} %")
    assert 0.7 < sense * wider_a < 1.3
    assert -1.3 < sense * wider_b < -0.7
