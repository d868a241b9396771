"""Post script of the floating resistor's hand bench"""

import importlib.util
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "hand.py"
HAND_CASES = CASES / "hand"
SIGNOFF = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "5", "SIGNOFF_TEMP": "27"}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


hand = load("hand_post", SCRIPT)
cases = load("hand_cases", HAND_CASES / "make_cases.py")
sizing = hand.sizing

# Cases that must stop and the message each must give
BAD_CASES = {
    "never_crosses": r"R never crosses 50 kOhm over VC 3\.00 V to 5\.00 V",
    "top_just_below": r"R never crosses 50 kOhm over VC 3\.00 V to 5\.00 V",
    "bad_not_vdd": r"the sweep ends at 4\.9 V, not at VDD = 5 V",
    "bad_missing_file": r"hand_ac_0\.5\.txt is missing",
    "bad_garbled_line": r"hand_0\.1\.txt line 5 is not numeric: '3\.15000000e\+00  8\.\d+S-06",
    "bad_nan": r"hand_-0\.1\.txt line 7 has not 3 finite numbers: '3\.25000000e\+00 +nan",
    "bad_sweeps_shifted": r"hand_0\.1\.txt and hand_-0\.1\.txt do not share one VC sweep",
    "bad_sweeps_short": r"hand_0\.1\.txt and hand_-0\.1\.txt do not share one VC sweep",
}


@pytest.fixture(scope="module")
def tt_kit():
    print("characterising tt at the committed sizes", flush=True)
    return sizing.characterise(sizing.corner_from_env(SIGNOFF), sizing.load_sizes(ROOT / sizing.CHOSEN))


def figures(case):
    return hand.figures(HAND_CASES / case, None, 0.0)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def test_crossing_interpolated_in_conductance():
    vc, r = hand.slope_r(HAND_CASES / "square_law")
    result = figures("square_law")

    # show that interpolating R itself would miss by far more than the tolerance
    k = int(np.searchsorted(vc, cases.CROSSING))
    in_r = vc[k - 1] + (cases.TARGET - r[k - 1]) / (r[k] - r[k - 1]) * (vc[k] - vc[k - 1])
    print(f"crossing {result['vc_50k_v']:.7f} V, planted {cases.CROSSING} V, linear in R {in_r:.7f} V")
    assert abs(in_r - cases.CROSSING) > 1e-4
    assert result["vc_50k_v"] == pytest.approx(cases.CROSSING, abs=1e-6)


def test_crossing_on_upper_branch():
    vc, r = hand.slope_r(HAND_CASES / "two_crossings")
    result = figures("two_crossings")
    print(f"R {r[0] / 1e3:.1f} kOhm at {vc[0]} V, crossing found at {result['vc_50k_v']:.7f} V")
    assert r[vc < cases.LOWER_TOP + 1e-9].min() > cases.TARGET
    assert result["vc_50k_v"] == pytest.approx(cases.CROSSING, abs=1e-6)


def test_crossing_just_below_top():
    vc, r = hand.slope_r(HAND_CASES / "top_just_above")
    result = figures("top_just_above")
    expected = cases.VDD + 1 / (2 * cases.K * cases.TARGET * 1.001) - 1 / (2 * cases.K * cases.TARGET)
    print(f"R at VDD {r[-1] / 1e3:.3f} kOhm, crossing {result['vc_50k_v']:.7f} V, expected {expected:.7f} V")
    assert r[-2] < cases.TARGET < r[-1]
    assert vc[-2] < result["vc_50k_v"] < vc[-1]
    assert result["vc_50k_v"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("case", ["never_crosses", "top_just_below"])
def test_no_crossing_fails(case):
    _, r = hand.slope_r(HAND_CASES / case)
    print(f"{case}: R from {r.min() / 1e3:.2f} to {r.max() / 1e3:.2f} kOhm")
    with pytest.raises(hand.BenchError, match=BAD_CASES[case]):
        figures(case)


@pytest.mark.parametrize("case", sorted(cases.GAPS))
def test_ac_gap_largest_magnitude(case):
    gaps = cases.GAPS[case]
    result = figures(case)
    print(f"{case}: planted {gaps}, worst {result['r_ac_gap_pct']:+.6f} %")
    assert result["r_ac_gap_pct"] == pytest.approx(max(gaps, key=abs), abs=1e-6)
    for drop, gap in zip(cases.DROPS, gaps):
        assert result[f"r_ac_gap_{drop.replace('.', 'p')}v_pct"] == pytest.approx(gap, abs=1e-6), drop


def test_no_ac_gap_on_square_law():
    result = figures("square_law")
    print(result)
    assert result["r_ac_gap_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_case_stops(case, tt_kit, monkeypatch, capsys):
    # run main as signoff would, with the tt kit characterised once for every case
    monkeypatch.chdir(ROOT)
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(HAND_CASES / case))
    monkeypatch.setattr(sizing, "characterise", lambda corner, sizes: tt_kit)
    monkeypatch.setattr(sizing, "netlist_sizes", lambda path: sizing.load_sizes(ROOT / sizing.CHOSEN))
    code = hand.main()
    output = capsys.readouterr()
    print(f"{case}: exit {code}, {output.err.strip()}")
    assert code == 1
    assert re.search(rf"^hand: {BAD_CASES[case]}", output.err)
    assert printed(output.out) == {}


def test_typical_run():
    # read one ngspice run of the floating resistor at tt, 5 V, 27 C
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "hand_run")], cwd=ROOT,
                               env={**environment, **SIGNOFF}, capture_output=True, text=True, timeout=300)
    result = printed(completed.stdout)
    print(completed.stdout, completed.stderr)
    assert completed.returncode == 0, completed.stderr
    assert -15 <= result["r_error_pct"] <= 15
    assert abs(result["r_ac_gap_pct"]) <= 1
    assert 4.0 < result["vc_50k_v"] < 5.0


def test_cases_match_generator(tmp_path):
    # write every synthetic case afresh and compare its numbers within the stated tolerance
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    committed = sorted(path.relative_to(HAND_CASES) for path in HAND_CASES.rglob("*.txt"))
    assert written == committed
    compare_trees(HAND_CASES, tmp_path, written)


def test_sweep_short_of_the_ac_points_fails():
    # a sweep that starts 0.8 V below VDD cannot give the dc slope 1 V below it
    vc = np.linspace(4.2, 5.0, 81)
    with pytest.raises(hand.BenchError, match=r"does not reach VDD - 1 V"):
        hand.ac_gap(HAND_CASES / "square_law", vc, np.full_like(vc, 50e3))
