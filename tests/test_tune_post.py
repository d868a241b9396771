"""Post script of the floating resistor's tune bench"""

import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "tune.py"
TUNE_CASES = CASES / "tune"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tune = load("tune_post", SCRIPT)
cases = load("tune_cases", TUNE_CASES / "make_cases.py")
PROBE = cases.index_of(cases.PROBE_VC)

# Bar of the monotonic row, from the project's configuration
CONFIG = tomllib.loads((ROOT / "signoff" / "floating_resistor.toml").read_text())
RISE_MAX = next(row["max"] for row in CONFIG["spec"] if row["name"] == "monotonic")

# Damaged cases and the message each must give
BAD_CASES = {
    "bad_missing_file": r"missing from .*bad_missing_file: tune_x_held_-0\.5\.txt",
    "bad_garbled_line": r"tune_y_held_0\.5\.txt: line 5: i_x '1\.0934e-0S' is not a number",
    "bad_short_line": r"tune_balanced_0\.5\.txt: line 7 holds 3 values, not 4",
    "bad_missing_column": r"tune_balanced_-0\.1\.txt: header names 'v-sweep i_x i_y', not 'v-sweep i_x i_y i_dd'",
    "bad_nan": r"tune_balanced_-0\.5\.txt: line 4: i_y is NaN",
    "bad_grid_shifted": r"tune_x_held_0\.5\.txt: VC grid differs from tune_balanced_0\.1\.txt at line 6",
    "bad_grid_short": r"tune_y_held_-0\.5\.txt: VC grid has 10 points, tune_balanced_0\.1\.txt has 11",
    "bad_empty_file": r"tune_balanced_0\.1\.txt: empty file",
    "bad_header_only": r"tune_balanced_0\.1\.txt: header only, no VC points",
}


def read(case):
    return tune.read_run(str(TUNE_CASES / case))


def run_script(*arguments, signoff_dir=None, cwd=ROOT):
    # run as signoff does, from the project root, unless told otherwise
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def hand_resistance(a):
    return 1 / (2 * cases.K * a)


def test_hand_calculation():
    """r_x at a = 1.25 V without mirror error is 1/(2 K a), within 0.5%"""
    r_x, r_y = tune.slopes(read("square_law"))
    expected = hand_resistance(1.25)
    print(f"r_x {r_x[PROBE]:.1f} ohm, r_y {r_y[PROBE]:.1f} ohm, hand {expected:.1f} ohm")
    assert r_x[PROBE] == pytest.approx(expected, rel=0.005)
    assert r_y[PROBE] == pytest.approx(expected, rel=0.005)


def test_l1_slopes_agree_but_ports_reject():
    """Design review case L1: e = 2%, a = 1.25 V.

    At +0.1 V and -0.1 V the port currents differ by 13.3% and 11.7% (the
    review estimated 14%), yet r_x and r_y agree, so the slope condition
    accepts the point as L1 requires. The same e leaves I_X and I_Y 2.9% and
    2.8% apart at +0.5 V and -0.5 V, so the full count rejects the point by
    the port-agreement condition of R2-1.
    """
    run = read("mirror_error_2pct")
    r_x, r_y = tune.slopes(run)
    small = {step: tune.port_mismatch(run[f"tune_balanced_{step}.txt"])[PROBE] for step in ["0.1", "-0.1"]}
    large = {step: tune.port_mismatch(run[f"tune_balanced_{step}.txt"])[PROBE] for step in ["0.5", "-0.5"]}
    print(f"ports at +-0.1 V: {small}, at +-0.5 V: {large}, r_x / r_y - 1 = {r_x[PROBE] / r_y[PROBE] - 1:.2e}")
    assert all(0.10 < abs(value) < 0.15 for value in small.values())
    assert tune.slope_agreement(r_x, r_y)[PROBE]
    assert all(0.025 < abs(value) < 0.032 for value in large.values())
    assert not tune.port_agreement(run)[PROBE]
    assert not tune.counted(run)[PROBE]


def test_smaller_mirror_error_is_counted():
    """e = 1% at a = 1.25 V keeps the ports within 2% at +-0.5 V, so the point is counted"""
    run = read("mirror_error_1pct")
    for name in run:
        mismatch = tune.port_mismatch(run[name])[PROBE]
        print(f"{name}: {100 * mismatch:.2f} %")
        if "_0.1" not in name and "_-0.1" not in name:
            assert abs(mismatch) < 0.02
    assert tune.counted(run)[PROBE]


def test_r2_1_equal_slopes_and_port_mismatch():
    """Second review case R2-1: equal slopes and 6% port mismatch at +-0.5 V is not counted"""
    run = read("port_mismatch_6pct")
    r_x, r_y = tune.slopes(run)
    positive = tune.port_mismatch(run["tune_balanced_0.5.txt"])[PROBE]
    negative = tune.port_mismatch(run["tune_balanced_-0.5.txt"])[PROBE]
    print(f"r_x / r_y - 1 = {r_x[PROBE] / r_y[PROBE] - 1:.2e}, ports {100 * positive:.2f} %, {100 * negative:.2f} %")
    assert r_x[PROBE] == pytest.approx(r_y[PROBE], rel=1e-6)
    assert 0.055 < abs(positive) < 0.065 and 0.055 < abs(negative) < 0.065
    assert not tune.counted(run)[PROBE]


def test_slopes_3pct_apart():
    run = read("slopes_3pct_apart")
    r_x, r_y = tune.slopes(run)
    print(f"r_x / r_y - 1 = {r_x[PROBE] / r_y[PROBE] - 1:.4f}")
    assert r_x[PROBE] / r_y[PROBE] - 1 == pytest.approx(0.03, abs=1e-6)
    assert tune.port_agreement(run)[PROBE]
    mask = tune.counted(run)
    assert not mask[PROBE]
    assert mask.sum() == len(mask) - 1


@pytest.mark.parametrize("vc, gap", sorted(cases.SLOPE_POINTS.items()))
def test_slope_limit(vc, gap):
    run = read("slope_limits")
    r_x, r_y = tune.slopes(run)
    index = cases.index_of(vc)
    measured = r_x[index] / r_y[index] - 1
    mask = tune.counted(run)
    print(f"VC {vc} V: slopes {100 * measured:+.4f} % apart, counted {mask[index]}")
    assert measured == pytest.approx(gap, abs=1e-6)
    assert mask[index] == (abs(gap) < 0.02)

    # leave the points without a perturbation counted
    others = [cases.index_of(point) for point in cases.SLOPE_POINTS]
    assert np.delete(mask, others).all()


@pytest.mark.parametrize("drive", cases.DRIVES)
@pytest.mark.parametrize("step", ["0.5", "-0.5"])
@pytest.mark.parametrize("vc, mismatch", sorted(cases.PORT_POINTS.items()))
def test_port_limit(drive, step, vc, mismatch):
    run = read(f"port_limits_{drive}_{step}")
    index = cases.index_of(vc)
    measured = tune.port_mismatch(run[f"tune_{drive}_{step}.txt"])[index]
    mask = tune.counted(run)
    print(f"{drive} {step} V at VC {vc} V: ports {100 * measured:+.4f} % apart, counted {mask[index]}")
    assert measured == pytest.approx(mismatch, abs=1e-6)
    assert mask[index] == (abs(mismatch) < 0.02)
    others = [cases.index_of(point) for point in cases.PORT_POINTS]
    assert np.delete(mask, others).all()


@pytest.mark.parametrize("case, first, last", [("square_law", "r_min", "r_max"), ("square_law_falling", "r_max", "r_min")])
def test_extremes_at_either_end(case, first, last):
    # R follows 1/(2 K a), rising with VC in one case and falling in the other
    result = tune.figures(read(case))
    print(result)
    a = cases.overdrive(falling=case.endswith("falling"))
    ends = {first: (a[0], 0.0), last: (a[-1], cases.VDD)}
    for name, (overdrive, vc) in ends.items():
        assert result[f"{name}_kohm"] == pytest.approx(hand_resistance(overdrive) / 1e3, rel=1e-6)
        assert result[f"vc_{name.removeprefix('r_')}_v"] == vc
    assert result["r_vdd_kohm"] == pytest.approx(hand_resistance(a[-1]) / 1e3, rel=1e-6)
    assert result["points_counted"] == len(cases.GRID)


def test_extremes_over_counted_points_only():
    # the lowest R of the sweep lies at VC = 0, where the ports disagree
    run = read("mirror_error_1pct")
    r_x, r_y = tune.slopes(run)
    resistance = (r_x + r_y) / 2
    mask = tune.counted(run)
    result = tune.figures(run)
    print(result, f"lowest R of the sweep {resistance.min() / 1e3:.3f} kOhm")
    assert not mask[0] and mask.any()
    assert result["points_counted"] == mask.sum()
    assert result["r_min_kohm"] == pytest.approx(resistance[mask].min() / 1e3)
    assert result["r_min_kohm"] > 2 * resistance.min() / 1e3
    assert result["r_max_kohm"] == pytest.approx(resistance[mask].max() / 1e3)


@pytest.mark.parametrize("case", sorted(cases.RISES))
def test_planted_rise(case):
    # take the larger of the planted rises, each against R one step above its VC
    vc, rise = max(cases.RISES[case].items(), key=lambda item: item[1])
    expected = 100 * rise
    completed = run_script(TUNE_CASES / case)
    figures = printed(completed.stdout)
    print(f"{case}: planted {cases.RISES[case]}, r_rise_pct = {figures.get('r_rise_pct')}"
          f" at {figures.get('vc_rise_v')} V, hand {expected:.4f} at {vc} V")
    assert completed.returncode == 0, completed.stderr
    assert figures["r_rise_pct"] == pytest.approx(expected, abs=1e-5)
    assert figures["vc_rise_v"] == vc
    assert (figures["r_rise_pct"] > RISE_MAX) == (expected > RISE_MAX)

    # compare the unrounded figure too
    result = tune.figures(read(case))
    assert result["r_rise_pct"] == pytest.approx(expected, abs=1e-6)
    assert result["vc_rise_v"] == vc


def test_planted_rises_straddle_the_bar():
    below, above = (100 * cases.RISES[case][2.5] for case in ("rise_just_under", "rise_just_past"))
    print(f"rises of {below:.2f}% and {above:.2f}% against the bar of {RISE_MAX}%")
    assert below < RISE_MAX < above


@pytest.mark.parametrize("case", ["square_law", "square_law_falling"])
def test_rise_of_square_law(case):
    # R of 1/(2 K a) against R one step above at VC = 0, or against R at the top when R falls with VC
    a = cases.overdrive(falling=case.endswith("falling"))
    expected = 100 * (a[-1] / a[0] - 1) if case.endswith("falling") else 100 * (a[1] / a[0] - 1)
    result = tune.figures(read(case))
    print(f"{case}: r_rise_pct = {result['r_rise_pct']:.6g} at {result['vc_rise_v']} V, hand {expected:.6g}")
    assert result["r_rise_pct"] == pytest.approx(expected, rel=1e-6)
    assert result["vc_rise_v"] == 0
    assert (result["r_rise_pct"] < 0) == (case == "square_law")


@pytest.mark.parametrize("case", sorted(cases.SLOPE_FAULTS))
def test_resistance_without_value_stops(case):
    vc, factor = cases.SLOPE_FAULTS[case]
    message = rf"R at VC = {vc:g} V is \S+ ohm, not a finite positive resistance"
    completed = run_script(TUNE_CASES / case)
    print(f"{case}: slopes {factor:g} times the square law's at {vc} V, exit {completed.returncode},"
          f" {completed.stderr.strip()}")
    assert completed.returncode == 1
    assert re.search(message, completed.stderr)
    assert printed(completed.stdout) == {}
    with pytest.raises(tune.TuneError, match=message):
        tune.figures(read(case))


@pytest.mark.parametrize("case", sorted(cases.IDD_PEAKS))
def test_idd_peak(case):
    name, vc, peak = cases.IDD_PEAKS[case]
    completed = run_script(TUNE_CASES / case)
    figures = printed(completed.stdout)
    print(f"peak planted in {name} at VC {vc} V, idd_max_ua = {figures.get('idd_max_ua')}")
    assert completed.returncode == 0, completed.stderr
    assert figures["idd_max_ua"] == pytest.approx(peak * 1e6, rel=1e-6)


def test_no_point_counted():
    completed = run_script(TUNE_CASES / "mirror_error_2pct")
    figures = printed(completed.stdout)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    assert figures["points_counted"] == 0
    assert {"idd_max_ua", "r_vdd_kohm"} <= figures.keys()
    assert not {"r_min_kohm", "r_max_kohm", "vc_min_v", "vc_max_v"} & figures.keys()
    assert "no VC point was counted" in completed.stdout


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_case_stops(case):
    completed = run_script(TUNE_CASES / case)
    print(f"{case}: exit {completed.returncode}, {completed.stderr.strip()}")
    assert completed.returncode != 0
    assert re.search(BAD_CASES[case], completed.stderr)
    assert printed(completed.stdout) == {}
    with pytest.raises(tune.TuneError, match=BAD_CASES[case]):
        read(case)


def test_typical_run():
    # one ngspice run of a draft circuit at tt, 5 V, 27 C, thinned to every 5th point
    completed = run_script(TUNE_CASES / "typical_tt")
    figures = printed(completed.stdout)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    assert figures["points_counted"] >= 1
    assert 20 < figures["r_min_kohm"] < 40
    assert 50 < figures["idd_max_ua"] < 150


def test_signoff_dir_wins_over_argument(tmp_path):
    # run from another folder to show that nothing is read relative to the cwd
    completed = run_script(TUNE_CASES / "bad_nan", signoff_dir=TUNE_CASES / "square_law", cwd=tmp_path)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    expected = tune.figures(read("square_law"))
    figures = printed(completed.stdout)
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


def test_no_folder_gives_usage():
    completed = run_script()
    print(completed.stderr)
    assert completed.returncode != 0
    assert "usage" in completed.stderr


def test_cases_match_generator(tmp_path):
    # write every synthetic case afresh and compare its numbers within the stated tolerance
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    committed = sorted(path.relative_to(TUNE_CASES) for path in TUNE_CASES.rglob("*.txt")
                       if path.parent.name != "typical_tt")
    assert written == committed
    compare_trees(TUNE_CASES, tmp_path, written)
