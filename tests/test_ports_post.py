"""Post script of the floating resistor's port-mismatch bench"""

import importlib.util
import re

import numpy as np
import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "ports.py"
PORTS_CASES = CASES / "ports"

# Cases that must stop and the message each must give
BAD_CASES = {
    "bad_no_window": r"setting_window\.txt is missing",
    "bad_no_point": r"the run has no single point at VX - VY = 0\.5 V",
    "bad_zero_current": r"I_X is zero at VX - VY = 0\.5 V",
}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ports = load("ports_post", SCRIPT)
cases = load("ports_cases", PORTS_CASES / "make_cases.py")


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def test_mismatch_by_hand():
    # 10 uA into X against 9.85 uA out of Y, and -10 uA against -10.02 uA
    u = np.array([-0.5, 0.5])
    i_x = np.array([-10e-6, 10e-6])
    i_y = np.array([-10.02e-6, 9.85e-6])
    positive, negative = ports.mismatch(u, i_x, i_y, 0.5), ports.mismatch(u, i_x, i_y, -0.5)
    print(f"+0.5 V: {positive:+.6f} %, -0.5 V: {negative:+.6f} %")
    assert positive == pytest.approx(1.5, rel=1e-9)
    assert negative == pytest.approx(-0.2, rel=1e-9)


@pytest.mark.parametrize("case", sorted(cases.MISMATCHES))
def test_mismatch_by_drive_and_worst(case):
    result = ports.figures(PORTS_CASES / case)
    planted = cases.MISMATCHES[case]
    print(f"{case}: planted {planted}, read {result}")
    for drive, (positive, negative) in planted.items():
        assert result[f"mismatch_{drive}_pos_pct"] == pytest.approx(positive, abs=1e-9), drive
        assert result[f"mismatch_{drive}_neg_pct"] == pytest.approx(negative, abs=1e-9), drive
    for sense, index in (("pos", 0), ("neg", 1)):
        worst = max((values[index] for values in planted.values()), key=abs)
        assert result[f"mismatch_{sense}_pct"] == pytest.approx(worst, abs=1e-9), sense


def test_setting_shift_is_the_setting_above_the_centre():
    # the square-law run reaches 50 kOhm at 4.5 V, and its window is centred at 4.46 V
    result = ports.figures(PORTS_CASES / "hand")
    assert result["setting_shift_mv"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_case_stops(case, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = ports.main([str(PORTS_CASES / case)])
    output = capsys.readouterr()
    print(f"{case}: exit {code}, {output.err.strip()}")
    assert code == 1
    assert re.search(rf"^ports: {BAD_CASES[case]}", output.err)
    assert printed(output.out) == {}
    with pytest.raises((ports.PortsError, ports.setting.SettingError), match=BAD_CASES[case]):
        ports.figures(PORTS_CASES / case)


def test_cases_match_generator(tmp_path):
    # write every case afresh and compare its numbers within the stated tolerance
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    committed = sorted(path.relative_to(PORTS_CASES) for path in PORTS_CASES.rglob("*.txt"))
    assert written == committed
    compare_trees(PORTS_CASES, tmp_path, written)
