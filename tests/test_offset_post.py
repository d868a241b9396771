"""Post script of the floating resistor's offset bench"""

import importlib.util
import re

import numpy as np
import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "offset.py"
OFFSET_CASES = CASES / "offset"

# Cases that must stop and the message each must give
BAD_CASES = {
    "bad_no_window": r"setting_window\.txt is missing",
    "bad_no_zero": r"I_X keeps one sign from -0\.1 V to 0\.1 V",
    "bad_falling": r"I_X does not rise with VX - VY over the sweep",
}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


offset = load("offset_post", SCRIPT)
cases = load("offset_cases", OFFSET_CASES / "make_cases.py")


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def test_zero_crossing_by_hand():
    # I_X = (u - 1.3 mV) / 50 kOhm crosses zero between 0 V and 10 mV
    u = np.round(np.linspace(-0.1, 0.1, 21), 10)
    vos = offset.zero_crossing(u, (u - 1.3e-3) / 50e3)
    print(f"zero at {1e3 * vos:.9f} mV")
    assert vos == pytest.approx(1.3e-3, abs=1e-12)


@pytest.mark.parametrize("case", sorted(cases.OFFSETS))
def test_offset_by_drive_and_worst(case):
    result = offset.figures(OFFSET_CASES / case)
    planted = dict(zip(cases.DRIVES, cases.OFFSETS[case]))
    print(f"{case}: planted {planted}, read {result}")
    for drive, value in planted.items():
        assert result[f"vos_{drive}_mv"] == pytest.approx(value, abs=1e-9), drive
    assert result["vos_mv"] == pytest.approx(max(planted.values(), key=abs), abs=1e-9)


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_case_stops(case, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = offset.main([str(OFFSET_CASES / case)])
    output = capsys.readouterr()
    print(f"{case}: exit {code}, {output.err.strip()}")
    assert code == 1
    assert re.search(rf"^offset: {BAD_CASES[case]}", output.err)
    assert printed(output.out) == {}
    with pytest.raises((offset.OffsetError, offset.setting.SettingError), match=BAD_CASES[case]):
        offset.figures(OFFSET_CASES / case)


def test_main_prints_every_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(OFFSET_CASES / "hand"))
    code = offset.main([])
    output = capsys.readouterr()
    print(output.out)
    assert code == 0, output.err
    assert printed(output.out) == pytest.approx({"vos_mv": -2.7, "vos_balanced_mv": 1.3, "vos_y_held_mv": -2.7,
                                                 "vos_x_held_mv": 0.4, "setting_shift_mv": 40.0}, abs=1e-5)


def test_setting_shift_is_the_setting_above_the_centre():
    # the square-law run reaches 50 kOhm at 4.5 V, and its window is centred at 4.46 V
    result = offset.figures(OFFSET_CASES / "hand")
    assert cases.setting_cases.WINDOW[0] == 4.46
    assert result["setting_shift_mv"] == pytest.approx(40.0, abs=1e-6)


def test_cases_match_generator(tmp_path):
    # write every case afresh and compare its numbers within the stated tolerance
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    committed = sorted(path.relative_to(OFFSET_CASES) for path in OFFSET_CASES.rglob("*.txt"))
    assert written == committed
    compare_trees(OFFSET_CASES, tmp_path, written)
