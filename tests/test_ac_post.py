"""Post script of the floating resistor's admittance bench"""

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

sys.path.insert(0, str(CASES))
from case_files import load  # noqa: E402

SCRIPT = ROOT / "floating_resistor" / "tb" / "ac.py"
AC_CASES = CASES / "ac"

ac = load("ac_post", SCRIPT)
cases = load("ac_cases", AC_CASES / "make_cases.py")

# Damaged cases and the message each must give
BAD_CASES = {
    "bad_missing_file": r"ac_100k\.txt is missing",
    "bad_missing_cap": r"ac_cap\.txt is missing",
    "bad_garbled_line": r"ac_50k\.txt: line 7 is not numeric: '1\.3335214322e\+01  1\.9999999989S-05",
    "bad_header": r"ac_25k\.txt: header is not 'frequency y_x y_y'",
    "bad_step_nan": r"ac_step_50k\.txt: line 40 does not hold 4 finite numbers",
    "low_frequency_just_past": r"ac_50k\.txt: abs\(I_X / V_X\) at 10 Hz is 2\.1e-05 S, \+5\.0% from 1 / 50 kOhm",
    "step_unsettled": r"ac_step_50k\.txt: I_X has not settled by 5e-05 s",
}
# the 40-point-a-decade grid reads a one-pole f3dB this closely
GRID_TOLERANCE = 0.005


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def post(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def hand_fc(r_ohm, c_unit=cases.C_UNIT):
    return 1 / (2 * math.pi * r_ohm * c_unit * math.sqrt(68 * 34))


def expected(poles):
    """Every figure of a one-pole case from its poles, in closed form"""
    worst = {target: min(pair) for target, pair in poles.items()}
    r_used = {target: cases.setting_cases.square_law_setting(target)[1] * 1e3 for target in poles}
    ratios = {target: worst[target] / hand_fc(r_used[target]) for target in poles}
    pole_x, pole_y = poles[50]
    at_x, at_y = (1 / math.sqrt(1 + (1e6 / pole) ** 2) for pole in (pole_x, pole_y))
    return {
        **{f"f3db_{target}k_khz": worst[target] / 1e3 for target in poles},
        **{f"fc_{target}k_khz": hand_fc(r_used[target]) / 1e3 for target in poles},
        "f3db_ratio_min": min(ratios.values()),
        "flatness_db": 10 * math.log10(1 + (1e6 / min(pole_x, pole_y)) ** 2),
        "port_asymmetry_pct": 100 * (at_x - at_y) / at_x,
        "f3db_step_50k_khz": worst[50] / 1e3,
    }


@pytest.mark.parametrize("case", list(cases.GOOD) + ["low_frequency_just_under"])
def test_one_pole_cases_against_hand(case):
    print(f"reading the {case} case", flush=True)
    figures = ac.figures(AC_CASES / case)
    want = expected(cases.GOOD.get(case, cases.HAND))
    if case == "low_frequency_just_under":
        # the 5% higher I_X at 50 kOhm moves only the asymmetry
        pole_x, pole_y = cases.HAND[50]
        at_x = 1.0499 / math.sqrt(1 + (1e6 / pole_x) ** 2)
        at_y = 1 / math.sqrt(1 + (1e6 / pole_y) ** 2)
        want["port_asymmetry_pct"] = 100 * (at_x - at_y) / at_x
    for name, value in want.items():
        print(f"  {name}: post {figures[name]:.5g}, hand {value:.5g}")
    for name in ("fc_25k_khz", "fc_50k_khz", "fc_100k_khz"):
        assert figures[name] == pytest.approx(want[name], rel=1e-9)
    for name in ("f3db_25k_khz", "f3db_50k_khz", "f3db_100k_khz", "f3db_ratio_min", "f3db_step_50k_khz"):
        assert figures[name] == pytest.approx(want[name], rel=GRID_TOLERANCE)
    assert figures["flatness_db"] == pytest.approx(want["flatness_db"], rel=1e-3)
    assert figures["port_asymmetry_pct"] == pytest.approx(want["port_asymmetry_pct"], abs=0.05)


def test_least_ratio_follows_the_setting():
    # the least ratio sits at 50 kOhm in the hand case, at 25 kOhm and at 100 kOhm in the others
    least = {}
    for case in ("hand", "least_at_25k", "least_at_100k"):
        figures = ac.figures(AC_CASES / case)
        ratios = {target: figures[f"f3db_ratio_{target}k"] for target in (25, 50, 100)}
        least[case] = min(ratios, key=ratios.get)
        print(f"{case}: ratios {ratios}, least {figures['f3db_ratio_min']:.4f}")
        assert figures["f3db_ratio_min"] == ratios[least[case]]
    assert least == {"hand": 50, "least_at_25k": 25, "least_at_100k": 100}


def test_worse_port_in_both_orders():
    # swapping the poles of I_X and I_Y keeps f3dB and flatness and turns the asymmetry's sign
    hand, swapped = ac.figures(AC_CASES / "hand"), ac.figures(AC_CASES / "y_worse")
    print(f"hand {hand['f3db_50k_khz']:.2f} kHz {hand['port_asymmetry_pct']:+.2f}%,"
          f" swapped {swapped['f3db_50k_khz']:.2f} kHz {swapped['port_asymmetry_pct']:+.2f}%")
    assert hand["f3db_50k_khz"] == swapped["f3db_50k_khz"]
    assert hand["flatness_db"] == swapped["flatness_db"]
    assert hand["port_asymmetry_pct"] < 0 < swapped["port_asymmetry_pct"]
    assert ac.worse(1.0, 2.0, True) == (1.0, "x") and ac.worse(2.0, 1.0, True) == (1.0, "y")
    assert ac.worse(1.0, 2.0, False) == (2.0, "y") and ac.worse(2.0, 1.0, False) == (2.0, "x")


def test_step_transform_of_a_first_order_step():
    # the transform of an exponential step gives back its pole, at twice and half the pole too
    pole = 300e3
    time = np.concatenate([[0.0], np.geomspace(1e-10, 40e-6, 4000)])
    drive = np.where(time > 0, 1.0, 0.0)
    current = np.where(time > 0, 1 - np.exp(-2 * math.pi * pole * time), 0.0)
    frequency = np.array([pole / 2, pole, 2 * pole])
    magnitude = np.abs(ac.step_response(time, drive, current, frequency))
    want = 1 / np.sqrt(1 + (frequency / pole) ** 2)
    print(f"transform {magnitude}, one pole {want}")
    assert magnitude == pytest.approx(want, rel=2e-3)


def test_f3db_of_a_flat_curve_is_infinite():
    frequency = 10 ** (1 + np.arange(81) / 40)
    assert ac.f3db(frequency, np.full(frequency.size, 2e-5), "flat") == math.inf
    assert ac.bounded(math.inf, frequency[-1]) == (1000.0, True)
    assert ac.bounded(400.0, frequency[-1]) == (400.0, False)


def test_neither_current_falls_gives_the_sweep_top():
    # take 100 MHz, the top of the sweep, as a lower bound of f3dB at 50 kOhm and say so
    figures = ac.figures(AC_CASES / "neither_falls")
    print({name: value for name, value in figures.items() if name.startswith("f3db_")})
    assert figures["f3db_50k_khz"] == pytest.approx(1e5) and figures["f3db_50k_above_sweep"] == 1
    assert figures["f3db_25k_above_sweep"] == 0 and figures["f3db_100k_above_sweep"] == 0


def test_one_flat_current_takes_the_other():
    # I_X rises with frequency and never falls 3 dB, so f3dB is I_Y's at every setting
    figures = ac.figures(AC_CASES / "x_never_falls")
    print({name: figures[name] for name in ("f3db_25k_khz", "f3db_50k_khz", "f3db_100k_khz")})
    for target, (_, pole_y) in cases.HAND.items():
        assert figures[f"f3db_{target}k_khz"] == pytest.approx(pole_y / 1e3, rel=GRID_TOLERANCE)


def test_post_prints_every_figure():
    result = post(AC_CASES / "hand")
    figures = printed(result.stdout)
    assert result.returncode == 0
    for name in ("f3db_25k_khz", "f3db_50k_khz", "f3db_100k_khz", "f3db_ratio_min", "flatness_db",
                 "port_asymmetry_pct", "f3db_step_50k_khz", "step_error_pct", "c_unit_ff"):
        assert name in figures


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_damaged_case_fails(case):
    result = post(AC_CASES / case)
    assert result.returncode == 1
    assert re.search(BAD_CASES[case], result.stderr)


def test_cases_match_generator(tmp_path):
    print("writing the cases again into a temporary folder", flush=True)
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.glob("*/*") if path.is_file())
    committed = sorted(path.relative_to(AC_CASES) for path in AC_CASES.glob("*/*") if path.is_file())
    assert written == committed
    compare_trees(AC_CASES, tmp_path, written)
