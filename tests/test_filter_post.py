"""Post script of the Sallen-Key bench"""

import math
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

sys.path.insert(0, str(CASES))
from case_files import load  # noqa: E402

SCRIPT = ROOT / "sallen_key" / "filter.py"
FILTER_CASES = CASES / "filter"
RUN = CASES / "filter_run"
LIMITS = ROOT / "signoff" / "floating_resistor.limits.toml"

filter_post = load("filter_post", SCRIPT)
cases = load("filter_cases", FILTER_CASES / "make_cases.py")

# Damaged cases and the message each must give
BAD_CASES = {
    "bad_missing_setting": r"setting_100k\.txt is missing",
    "bad_missing_ac": r"filter_ac_25k\.txt is missing",
    "bad_missing_steps": r"filter_r_50k\.txt is missing",
    "bad_garbled_line": r"filter_ac_50k\.txt: line 7 is not numeric: '1\.1220184543e\+04  9\.99999",
    "bad_header": r"filter_r_25k\.txt: header is not 'i-sweep v_in v_a v_b i_in'",
    "bad_two_steps": r"filter_r_100k\.txt: 2 points, fewer than 3",
    "bad_negative_gain": r"filter_ac_100k\.txt: the gain is not positive at 954993 Hz",
    "bad_r_just_past": r"filter_r_50k\.txt: R1 is 52\.55 kOhm, \+5\.1% from the setting's 50 kOhm",
    "bad_gain": r"filter_ac_25k\.txt: the gain at 10000 Hz is 1\.011, not 1 within 1%",
    "bad_ratio": r"filter_ac_25k\.txt: C1 / C2 is 1\.0000, not 68 / 34 within 1%",
    "bad_never_falls": r"filter_ac_50k\.txt: the gain does not fall to half power below its low-frequency value by 1e\+07 Hz",
}
# the 100-point-a-decade grid reads a cutoff this closely, in percentage points
GRID_TOLERANCE = 0.015
# and a peaked response's cutoff, where the gain falls faster, as a share
PEAKED_TOLERANCE = 5e-4
# the case files hold 11 digits, so R from a 10 mV drop on 2.5 V reads this closely
FILE_TOLERANCE = 1e-6


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def post(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def filter_limits():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    row = next(row for row in rows if row["name"] == "filter")
    return row["min"], row["max"]


def hand_lcapy(case, target, shares=(1.0, 1.0), unit=cases.C_UNIT):
    """The cutoff that the case's R and C give in closed form, in Hz"""
    r1, r2 = (share * cases.setting_r(target) for share in shares)
    return cases.half_power(r1, r2, cases.C1_UNITS * unit, cases.C2_UNITS * unit)


@pytest.mark.parametrize("case", list(cases.GOOD) + ["r_just_under"])
def test_cutoff_errors_against_hand(case):
    print(f"reading the {case} case", flush=True)
    figures = filter_post.figures(FILTER_CASES / case)
    errors = cases.GOOD.get(case, cases.HAND)
    for target, error in errors.items():
        share = 1 + cases.R_OFF[case] if case in cases.R_OFF else 1.0
        want_lcapy = hand_lcapy(case, target, shares=(share, 1.0) if target == 50 else (1.0, 1.0))
        print(f"  {target} kOhm: lcapy {figures[f'fc_lcapy_{target}k_khz']:.4f} kHz, hand {want_lcapy / 1e3:.4f} kHz,"
              f" error {figures[f'fc_error_{target}k_pct']:+.4f}%, made {100 * error:+.2f}%")
        assert figures[f"fc_lcapy_{target}k_khz"] * 1e3 == pytest.approx(want_lcapy, rel=FILE_TOLERANCE)
        if case not in cases.R_OFF:
            assert figures[f"fc_error_{target}k_pct"] == pytest.approx(100 * error, abs=GRID_TOLERANCE)
    worst = max(errors.values(), key=abs)
    assert figures["fc_error_pct"] == pytest.approx(100 * worst, abs=GRID_TOLERANCE)


def test_just_past_and_under_both_limits():
    # a cutoff 5.05% off either way breaks the row, 4.95% meets it
    low, high = filter_limits()
    values = {case: filter_post.figures(FILTER_CASES / case)["fc_error_pct"]
              for case in ("just_past_plus", "just_past_minus", "just_under_plus", "just_under_minus")}
    print(f"limits {low} to {high}: {values}")
    assert values["just_past_plus"] > high and values["just_past_minus"] < low
    assert low < values["just_under_plus"] < high and low < values["just_under_minus"] < high


def test_worst_keeps_its_sign_in_both_orders():
    # the larger magnitude wins whether it is negative or positive and wherever it stands
    got = {case: filter_post.figures(FILTER_CASES / case)["fc_error_pct"]
           for case in ("negative_worst_last", "negative_worst_first", "positive_worst_last", "positive_worst_first")}
    print(got)
    assert got["negative_worst_last"] == pytest.approx(-4.0, abs=GRID_TOLERANCE)
    assert got["negative_worst_first"] == pytest.approx(-4.0, abs=GRID_TOLERANCE)
    assert got["positive_worst_last"] == pytest.approx(4.0, abs=GRID_TOLERANCE)
    assert got["positive_worst_first"] == pytest.approx(4.0, abs=GRID_TOLERANCE)
    assert filter_post.worst({25: 3.0, 50: -4.0, 100: 1.0}) == (-4.0, 50)
    assert filter_post.worst({25: -4.0, 50: 3.0, 100: 1.0}) == (-4.0, 25)
    assert filter_post.worst({25: -3.0, 50: 4.0}) == (4.0, 50)
    assert filter_post.worst({25: 4.0, 50: -3.0}) == (4.0, 25)


def test_unequal_resistors_against_closed_form():
    # R1 3% high and R2 3% low move the cutoff, and lcapy follows the closed form of that Q
    figures = filter_post.figures(FILTER_CASES / "unequal_r")
    for target in (25, 50, 100):
        want = hand_lcapy("unequal_r", target, shares=cases.UNEQUAL)
        print(f"  {target} kOhm: R1 {figures[f'r1_{target}k_kohm']:.4f}, R2 {figures[f'r2_{target}k_kohm']:.4f} kOhm,"
              f" lcapy {figures[f'fc_lcapy_{target}k_khz']:.4f} kHz, hand {want / 1e3:.4f} kHz")
        assert figures[f"r1_{target}k_kohm"] == pytest.approx(cases.UNEQUAL[0] * cases.setting_r(target) / 1e3, rel=FILE_TOLERANCE)
        assert figures[f"r2_{target}k_kohm"] == pytest.approx(cases.UNEQUAL[1] * cases.setting_r(target) / 1e3, rel=FILE_TOLERANCE)
        assert figures[f"fc_lcapy_{target}k_khz"] * 1e3 == pytest.approx(want, rel=FILE_TOLERANCE)
    assert figures["fc_error_pct"] == pytest.approx(3.0, abs=GRID_TOLERANCE)


def test_corner_capacitance_sets_the_reference():
    # with the MiM unit 13.6% high the reference follows it, and a nominal one would be 12% off
    figures = filter_post.figures(FILTER_CASES / "corner_capacitance")
    nominal = hand_lcapy("hand", 50) / 1e3
    print(f"C1 {figures['c1_pf']:.4f} pF, lcapy {figures['fc_lcapy_50k_khz']:.3f} kHz, nominal C gives {nominal:.3f} kHz")
    assert figures["c1_pf"] == pytest.approx(68 * cases.CORNER_UNIT * 1e12, rel=1e-9)
    assert figures["c2_pf"] == pytest.approx(34 * cases.CORNER_UNIT * 1e12, rel=1e-9)
    assert figures["fc_lcapy_50k_khz"] == pytest.approx(nominal / 1.136, rel=FILE_TOLERANCE)
    assert figures["fc_error_pct"] == pytest.approx(3.0, abs=GRID_TOLERANCE)


def test_lcapy_against_closed_form():
    # equal resistors and C1 = 2 C2 are maximally flat, so the cutoff is 1 / (2 pi R sqrt(C1 C2))
    for r in (25e3, 50e3, 100e3):
        c2 = 34 * 206e-15
        transfer = filter_post.lcapy_transfer(r, r, 2 * c2, c2)
        got = filter_post.lcapy_cutoff(transfer, 1e5)
        want = 1 / (2 * math.pi * r * math.sqrt(2 * c2 * c2))
        print(f"R {r / 1e3:g} kOhm: lcapy {got:.6f} Hz, closed form {want:.6f} Hz")
        assert got == pytest.approx(want, rel=1e-9)

    # swapping C1 and C2 lowers Q to 0.35 and the cutoff by 38%, which the closed form sees too
    swapped = filter_post.lcapy_cutoff(filter_post.lcapy_transfer(50e3, 50e3, c2, 2 * c2), 1e5)
    assert swapped == pytest.approx(cases.half_power(50e3, 50e3, c2, 2 * c2), rel=1e-9)
    assert swapped / (1 / (2 * math.pi * 50e3 * math.sqrt(2) * c2)) < 0.7


def test_lag_model_against_the_speed_section():
    # a one-pole lag at 2, 5, 10, 20 and 30 times the cutoff moves it up by about 35.6%, 29.4%, 15.3%, 7.5% and 4.9%
    r, c2 = 50e3, 34 * 206e-15
    fc = filter_post.closed_form(r, 2 * c2, c2)
    for ratio, shift in ((2, 35.6), (5, 29.4), (10, 15.3), (20, 7.5), (30, 4.9)):
        got = 100 * (filter_post.lcapy_cutoff(filter_post.lcapy_transfer(r, r, 2 * c2, c2, lag_hz=ratio * fc), fc) / fc - 1)
        print(f"lag at {ratio} times the cutoff: {got:+.2f}%, the Speed section {shift:+.1f}%")
        assert got == pytest.approx(shift, abs=0.15)


def test_peaked_case_against_the_lag_model():
    # the case's own closed form of a lagging tile and lcapy's inductor model give the same cutoff
    figures = filter_post.figures(FILTER_CASES / "peaked")
    r = cases.setting_r(50)
    c1, c2 = 68 * cases.C_UNIT, 34 * cases.C_UNIT
    fc = cases.half_power(r, r, c1, c2)
    lagged = filter_post.lcapy_cutoff(filter_post.lcapy_transfer(r, r, c1, c2, lag_hz=cases.LAGS["peaked"][50] * fc), fc)
    print(f"sim {figures['fc_sim_50k_khz']:.3f} kHz, lcapy with the lag {lagged / 1e3:.3f} kHz,"
          f" peak {figures['peak_50k_db']:.3f} dB")
    assert figures["fc_sim_50k_khz"] * 1e3 == pytest.approx(lagged, rel=PEAKED_TOLERANCE)
    assert figures["peak_50k_db"] > 3 and figures["peak_db"] == figures["peak_50k_db"]

    # take the peak of the case's closed form on a grid a hundred times finer,
    # which the case's own grid misses by under 0.02 dB
    fine = np.geomspace(cases.FREQUENCY[0], cases.FREQUENCY[-1], 30001)
    want = 20 * math.log10(np.max(cases.response(fine, r, r, c1, c2, cases.LAGS["peaked"][50] * fc)))
    print(f"peak {figures['peak_50k_db']:.4f} dB, closed form {want:.4f} dB")
    assert figures["peak_50k_db"] == pytest.approx(want, abs=0.02)


def test_greatest_peak_in_both_orders():
    # a lag at twice the cutoff peaks higher than one at five times, at 25 or at 100 kOhm
    peaks = {}
    for case in ("peaked_most_at_25k", "peaked_most_at_100k"):
        figures = filter_post.figures(FILTER_CASES / case)
        peaks[case] = {target: figures[f"peak_{target}k_db"] for target in (25, 50, 100)}
        print(f"{case}: {peaks[case]}, greatest {figures['peak_db']:.3f} dB")
        assert figures["peak_db"] == max(peaks[case].values())
    assert peaks["peaked_most_at_25k"][25] > peaks["peaked_most_at_25k"][100] > 0
    assert peaks["peaked_most_at_100k"][100] > peaks["peaked_most_at_100k"][25] > 0


def test_post_prints_every_figure():
    result = post(FILTER_CASES / "hand")
    figures = printed(result.stdout)
    assert result.returncode == 0
    for target in (25, 50, 100):
        for name in ("r", "r1", "r2", "fc_sim", "fc_lcapy", "fc_error", "peak"):
            unit = {"fc_sim": "khz", "fc_lcapy": "khz", "fc_error": "pct", "peak": "db"}.get(name, "kohm")
            assert f"{name}_{target}k_{unit}" in figures
    for name in ("fc_error_pct", "peak_db", "c1_pf", "c2_pf"):
        assert name in figures


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_damaged_case_fails(case):
    result = post(FILTER_CASES / case)
    assert result.returncode == 1
    assert re.search(BAD_CASES[case], result.stderr)


def test_recorded_run_against_the_library_capacitance():
    # the MiM units that the deck measured at tt against the library's typical capacitance
    from outline_cells.mim import MimArray

    figures = filter_post.figures(RUN)
    array = MimArray(name="filter_caps", ratio="2:1", w=10, l=10, rows=34, pattern="ABA")
    groups = array.capacitance()
    print(f"deck C1 {figures['c1_pf']:.4f} pF, C2 {figures['c2_pf']:.4f} pF;"
          f" library {groups['A'] / 1e3:.4f} pF, {groups['B'] / 1e3:.4f} pF")
    assert array.unit_counts() == {"A": 68, "B": 34}
    assert figures["c1_pf"] == pytest.approx(groups["A"] / 1e3, rel=0.005)
    assert figures["c2_pf"] == pytest.approx(groups["B"] / 1e3, rel=0.005)


def test_recorded_run_resistances_against_the_setting_tile():
    # R1 and R2 from the filter's current step against R that the setting tile measured at +-0.1 V
    figures = filter_post.figures(RUN)
    for target in (25, 50, 100):
        check = filter_post.setting.read_named(RUN / f"setting_{target}k.txt")["r_check_kohm"]
        print(f"{target} kOhm: R1 {figures[f'r1_{target}k_kohm']:.4f}, R2 {figures[f'r2_{target}k_kohm']:.4f},"
              f" setting tile {check:.4f} kOhm")
        assert figures[f"r1_{target}k_kohm"] == pytest.approx(check, rel=0.005)
        assert figures[f"r2_{target}k_kohm"] == pytest.approx(check, rel=0.005)


def test_cases_match_generator(tmp_path):
    print("writing the cases again into a temporary folder", flush=True)
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.glob("*/*") if path.is_file())
    committed = sorted(path.relative_to(FILTER_CASES) for path in FILTER_CASES.glob("*/*") if path.is_file())
    assert written == committed
    compare_trees(FILTER_CASES, tmp_path, written)
