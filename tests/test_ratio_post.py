"""Threshold-independence run of the tune bench"""

import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "ratio.py"
NETLIST = ROOT / "build" / "netlist" / "floating_resistor.spice"


def run(folder, corner="tt"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(found) == 1, output
    return float(found[0])


@pytest.fixture
def schematic():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlists first"
    return NETLIST.read_text()


def test_equal_bias_pairs_follow_k(tmp_path, schematic):
    """With equal bias pairs, R(sf)/R(fs) lies within 2% of K(fs)/K(sf)"""
    (tmp_path / "cells.spice").write_text(schematic)
    result = run(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert abs(figure(result.stdout, "r_ratio_error_pct")) < 2
    assert 0.9 < figure(result.stdout, "k_ratio_fs_sf") < 1.1


def test_wide_bias_pair_brings_thresholds_back(tmp_path, schematic):
    """M3 and M5 four times wider than M4 and M6 must move the ratio far outside 2%"""
    widened = re.sub(r"^(xm[35] .*\bW=)([\d.]+)", lambda m: f"{m.group(1)}{4 * float(m.group(2)):g}",
                     schematic, flags=re.M | re.I)
    assert widened != schematic
    (tmp_path / "cells.spice").write_text(widened)
    result = run(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert abs(figure(result.stdout, "r_ratio_error_pct")) > 10


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "cells.spice" in result.stderr and "r_ratio" not in result.stdout


def test_broken_netlist_fails(tmp_path, schematic):
    broken = schematic.replace(".subckt floating_resistor", ".subckt nokit_cell", 1)
    assert broken != schematic
    (tmp_path / "cells.spice").write_text(broken)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "no subcircuit floating_resistor" in result.stderr and "r_ratio" not in result.stdout


def test_other_corners_print_nothing(tmp_path):
    result = run(tmp_path, corner="ff")
    assert result.returncode == 0
    assert "=" not in result.stdout
