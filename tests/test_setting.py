"""Setting search of the floating resistor's benches"""

import importlib.util
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "setting.py"
SETTING_CASES = CASES / "setting"
LIN_DECK = ROOT / "build" / "tb" / "lin.spice"
OFFSET_DECK = ROOT / "build" / "tb" / "offset.spice"
TARGETS = (25, 50, 100)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


setting = load("setting_post", SCRIPT)
cases = load("setting_cases", SETTING_CASES / "make_cases.py")

# R in ohms rising with VC, whose crossings the closed form gives
VC = np.array([0.0, 1.0, 2.0, 3.0])
RISING = np.array([10e3, 20e3, 40e3, 80e3])


def find(r, target, counted=None, vc=None):
    r = np.asarray(r, dtype=float)
    vc = np.arange(len(r), dtype=float) if vc is None else vc
    counted = np.ones(len(r), dtype=bool) if counted is None else np.asarray(counted)
    found = setting.find(vc, r, counted, target)
    print(f"R {r / 1e3} kOhm, counted {counted.astype(int)}, target {target / 1e3:g} kOhm: {found}")
    return found


def test_reached_target_interpolated_in_conductance():
    # 30 kOhm lies between 20 kOhm at 1 V and 40 kOhm at 2 V; in conductance it sits two thirds along
    vc, r, reached = find(RISING, 30e3, vc=VC)
    in_r = 1 + (30e3 - 20e3) / (40e3 - 20e3)
    print(f"VC {vc:.7f} V, linear in R {in_r:.7f} V")
    assert reached
    assert vc == pytest.approx(5 / 3, abs=1e-12)
    assert r == 30e3
    assert abs(vc - in_r) > 0.1


@pytest.mark.parametrize("target, vc, r", [(5e3, 0.0, 10e3), (200e3, 3.0, 80e3)], ids=["low_end", "high_end"])
def test_target_out_of_reach_takes_nearest_counted_r(target, vc, r):
    found = find(RISING, target, vc=VC)
    assert found == (vc, r, False)


@pytest.mark.parametrize("counted, target, vc, r", [
    ([True, True, True, False], 60e3, 2.0, 40e3),
    ([True, True, False, True], 60e3, 3.0, 80e3),
], ids=["uncounted_above", "uncounted_below"])
def test_crossing_beside_an_uncounted_point_is_not_taken(counted, target, vc, r):
    # 60 kOhm lies between 40 kOhm at 2 V and 80 kOhm at 3 V, one of which is not counted
    assert find(RISING, target, vc=VC)[2]
    assert find(RISING, target, counted, vc=VC) == (vc, r, False)


@pytest.mark.parametrize("r, vc", [
    ([80e3, 20e3, 20e3, 40e3, 80e3], 3.4),
    ([80e3, 40e3, 20e3, 20e3, 80e3], 3.8),
], ids=["lower_near_start", "lower_near_end"])
def test_highest_of_two_crossings(r, vc):
    # 50 kOhm is crossed once falling low in the sweep and once rising near its top
    found, _, reached = find(r, 50e3)
    assert reached
    assert found == pytest.approx(vc, abs=1e-12)


def test_no_counted_point_fails():
    with pytest.raises(setting.SettingError, match="no VC point is counted, so no setting exists"):
        find(RISING, 30e3, counted=[False] * 4)


@pytest.mark.parametrize("r, vc", [([40e3, 45e3, 62e3], 2.0), ([62e3, 45e3, 40e3], 0.0)],
                         ids=["nearest_last", "nearest_first"])
def test_nearest_by_ratio_in_both_orders(r, vc):
    # 62 kOhm is 12 kOhm from 50 kOhm and 40 kOhm only 10 kOhm, but 62/50 is the smaller ratio
    assert math.log(62 / 50) < math.log(50 / 40)
    assert find(r, 50e3, counted=[True, False, True]) == (vc, 62e3, False)


# R below a 50 kOhm target up to 1.5 V, rising above it through points that are not counted
FLAT_VC = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 2.5])
FLAT_COUNTED = [True, True, True, True, False, False]


@pytest.mark.parametrize("steps", [[3, 2, 1, 0], [0, 1, 2, 3]], ids=["nearest_first", "nearest_last"])
def test_flat_run_takes_the_highest_vc(steps):
    # R of 40 kOhm (1 + 1e-9 n), whose largest n lies nearest the target
    flat = 40e3 * (1 + 1e-9 * np.array(steps, dtype=float))
    r = np.concatenate([flat, [60e3, 90e3]])
    assert find(r, 50e3, counted=FLAT_COUNTED, vc=FLAT_VC) == (1.5, flat[-1], False)


@pytest.mark.parametrize("gap, vc", [(1.5, 1.0), (0.5, 1.5)], ids=["beyond_tolerance", "within_tolerance"])
def test_tie_tolerance(gap, vc):
    # R at 1 V lies nearer the target than R at 1.5 V by gap times the tolerance in ln(R)
    nearer = 40e3 * math.exp(gap * setting.TIE_TOLERANCE)
    r = [30e3, 35e3, nearer, 40e3, 60e3, 90e3]
    found = find(r, 50e3, counted=FLAT_COUNTED, vc=FLAT_VC)
    assert found == (vc, nearer if vc == 1.0 else 40e3, False)


@pytest.mark.parametrize("target", TARGETS)
def test_read_square_law_run(target):
    expected_vc, expected_r, expected_reached = cases.square_law_setting(target)
    found = setting.read(SETTING_CASES / "square_law", target)
    print(f"{target} kOhm: {found}, closed form VC {expected_vc:.4f} V, R {expected_r:.4f} kOhm")
    assert found["vc"] == pytest.approx(expected_vc, abs=1e-9)
    assert found["r_kohm"] == pytest.approx(expected_r, rel=1e-9)
    assert found["reached"] == bool(expected_reached)


def test_read_refuses_a_setting_off_the_rule():
    with pytest.raises(setting.SettingError, match=r"setting_50k\.txt: the deck set VC = 4\.4000 V \(reached\), "
                                                   r"the rule on its sweeps gives 4\.5000 V \(reached\)"):
        setting.read(SETTING_CASES / "bad_moved", 50)


def read_window_case(case):
    return setting.read(SETTING_CASES / case, 50, window=True)


def test_read_windowed_run():
    # 50 kOhm at 4.5 V inside the window 4.0 V to 5.0 V, centred at 4.46 V
    found = read_window_case("window_square_law")
    print(found)
    assert found == {"vc": pytest.approx(4.5, abs=1e-9), "r_kohm": pytest.approx(50, rel=1e-9), "reached": True,
                     "centre": pytest.approx(cases.WINDOW[0], abs=1e-12), "shift_mv": pytest.approx(40.0, abs=1e-9)}


@pytest.mark.parametrize("case, message", [
    ("bad_window_no_crossing", r"setting_50k\.txt: the window 2\.0000 V to 3\.0000 V holds no counted crossing of 50 kOhm"),
    ("bad_window_missing", r"setting_window\.txt is missing"),
    ("bad_window_grid", r"the sweeps run from 0\.0000 V to 5\.0000 V, not over the window 4\.0000 V to 5\.0000 V"),
    ("square_law", r"setting_window\.txt is missing"),
])
def test_read_refuses_a_bad_window(case, message):
    with pytest.raises(setting.SettingError, match=message):
        read_window_case(case)


def test_window_without_crossing_reads_without_the_window():
    # the same run is a good nearest setting to a bench without a window
    found = setting.read(SETTING_CASES / "bad_window_no_crossing", 50)
    assert found["vc"] == pytest.approx(3.0, abs=1e-9)
    assert not found["reached"]


def strip_cell(path):
    """A bench deck without the floating resistor and its nodeset, for a stub cell"""
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make netlists before the tests")
    deck = re.sub(r"^\.subckt floating_resistor .*?^\.ends\n", "", path.read_text(), flags=re.M | re.S | re.I)
    assert not re.search(r"^\.subckt", deck, re.M | re.I), "the deck holds a second cell"
    # drop the cell's nodeset, whose nets and kit parameters the stub lacks
    return re.sub(r"^\.nodeset .*\n", "", deck, flags=re.M | re.I)


def run_stub(folder, stub, deck_path=LIN_DECK, centre=None):
    """Run a bench's deck with a stub cell in place of the floating resistor

    With centre, the window's centre is that many volts, in place of the
    corner's nominal setting, whose kit parameters the run lacks.
    """
    deck = strip_cell(deck_path)
    if centre is not None:
        deck, count = re.subn(r"^bsetting_centre .*$", f"bsetting_centre setting_centre 0 v={centre}", deck, flags=re.M)
        assert count == 1, "the deck holds no window centre"
    title, body = deck.split("\n", 1)
    (folder / "deck.sp").write_text(f"{title}\n.param vdd=5.0\n{(SETTING_CASES / stub).read_text()}{body}")

    # keep the user's own ngspice start-up file out of the run
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running ngspice on {deck_path.name} with {stub} in {folder}", flush=True)
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                               timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = {name: float(value) for name, value in re.findall(r"^(setting_\w+) = (\S+)$", completed.stdout, re.M)}
    print(found)
    return completed, found


def check_against_rule(folder, found, target):
    # repeat the search in Python on the sweeps that the deck wrote
    vc, r, reached = setting.from_sweeps(folder, target * 1e3)
    print(f"{target} kOhm: deck VC {found[f'setting_{target}k_vc']} V, rule {vc:.6f} V, reached {reached}")
    assert found[f"setting_{target}k_vc"] == pytest.approx(vc, abs=1e-5)
    assert found[f"setting_{target}k_r_kohm"] == pytest.approx(r / 1e3, rel=1e-5)
    assert found[f"setting_{target}k_reached"] == float(reached)
    assert found[f"setting_{target}k_r_check_kohm"] == pytest.approx(r / 1e3, rel=1e-5)
    assert setting.read(folder, target)["reached"] == reached


def test_deck_linear_stub(tmp_path):
    completed, found = run_stub(tmp_path, "stub_linear.spice")
    assert completed.returncode == 0, completed.stdout + completed.stderr

    # count VC = 0 V to 4.76 V, below the ports' step at 4.765 V
    assert found["setting_points_counted"] == 477
    for target in TARGETS:
        check_against_rule(tmp_path, found, target)

    # reach 25 and 50 kOhm where G = g0 + g1 VC
    g0, g1 = cases.LINEAR["g0"], cases.LINEAR["g1"]
    for target in (25, 50):
        assert found[f"setting_{target}k_vc"] == pytest.approx((1 / (target * 1e3) - g0) / g1, abs=1e-5)
        assert found[f"setting_{target}k_reached"] == 1

    # miss 100 kOhm, which R from the slopes crosses between 4.76 V and the uncounted 4.77 V
    run = setting.tune.read_run(str(tmp_path))
    r_x, r_y = setting.tune.slopes(run)
    vc = run["tune_balanced_0.1.txt"][:, 0]
    top = int(np.flatnonzero(np.isclose(vc, 4.76))[0])
    print(f"R {(r_x[top] + r_y[top]) / 2e3:.3f} kOhm at 4.76 V, {(r_x[top + 1] + r_y[top + 1]) / 2e3:.3f} kOhm at 4.77 V")
    assert (r_x[top] + r_y[top]) / 2 < 100e3 < (r_x[top + 1] + r_y[top + 1]) / 2
    assert found["setting_100k_vc"] == pytest.approx(4.76, abs=1e-9)
    assert found["setting_100k_r_kohm"] == pytest.approx(1e-3 / (g0 + g1 * 4.76), rel=1e-5)
    assert found["setting_100k_reached"] == 0


def test_deck_counts_as_the_tune_post(tmp_path):
    completed, found = run_stub(tmp_path, "stub_bands.spice")
    assert completed.returncode == 0, completed.stdout + completed.stderr

    # show that each band breaks its own condition and no other
    run = setting.tune.read_run(str(tmp_path))
    vc = run["tune_balanced_0.1.txt"][:, 0]
    r_x, r_y = setting.tune.slopes(run)
    slopes_agree = setting.tune.slope_agreement(r_x, r_y)
    ports_agree = {drive: np.all([np.abs(setting.tune.port_mismatch(run[f"tune_{drive}_{step}.txt"])) <= 0.02
                                  for step in ("0.5", "-0.5")], axis=0) for drive in ("balanced", "y_held", "x_held")}
    conditions = {"slopes": slopes_agree, **ports_agree}
    expected = np.ones(len(vc), dtype=bool)
    for name, (low, high) in cases.BANDS.items():
        inside = (vc > low) & (vc < high)
        print(f"{name} band {low} V to {high} V: {inside.sum()} points, conditions met "
              f"{ {key: int(agree[inside].sum()) for key, agree in conditions.items()} }")
        for key, agree in conditions.items():
            met = agree[inside]
            assert not met.any() if key == name else met.all(), (name, key)
        expected &= ~inside

    # count as the tune post does, 501 points less the four bands
    assert found["setting_points_counted"] == expected.sum() == setting.tune.counted(run).sum() == 300
    assert np.array_equal(setting.tune.counted(run), expected)
    for target in TARGETS:
        check_against_rule(tmp_path, found, target)

    # 100 kOhm falls inside the x_held band, so take the nearer counted R by ratio, 122.4 kOhm at 4.98 V,
    # though 79.8 kOhm at 4.46 V is nearer in ohms
    g0, g1 = cases.LINEAR["g0"], cases.LINEAR["g1"]
    below, above = 1 / (g0 + g1 * 4.46), 1 / (g0 + g1 * 4.98)
    assert 100e3 - below < above - 100e3 and math.log(above / 100e3) < math.log(100e3 / below)
    assert found["setting_100k_vc"] == pytest.approx(4.98, abs=1e-9)
    assert found["setting_100k_r_kohm"] == pytest.approx(above / 1e3, rel=1e-5)
    assert found["setting_100k_reached"] == 0


def test_deck_vee_stub(tmp_path):
    completed, found = run_stub(tmp_path, "stub_vee.spice")
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert found["setting_points_counted"] == 501
    for target in TARGETS:
        check_against_rule(tmp_path, found, target)

    # take the upper of the two crossings of 50 and 100 kOhm
    g0, g1, corner = cases.VEE["g0"], cases.VEE["g1"], cases.VEE["corner"]
    for target in (50, 100):
        assert found[f"setting_{target}k_vc"] == pytest.approx(corner + (1 / (target * 1e3) - g0) / g1, abs=1e-5)
        assert found[f"setting_{target}k_reached"] == 1

    # miss 25 kOhm, lying below the R at either end, and take VC = 5 V, the nearer end
    assert found["setting_25k_vc"] == 5
    assert found["setting_25k_r_kohm"] == pytest.approx(1e-3 / (g0 + g1 * (5 - corner)), rel=1e-5)
    assert found["setting_25k_reached"] == 0


def test_deck_flat_clamp_stub(tmp_path):
    completed, found = run_stub(tmp_path, "stub_clamp.spice")
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert found["setting_points_counted"] == 501
    for target in TARGETS:
        check_against_rule(tmp_path, found, target)

    # show R in the written files flat over the clamp, far inside the tie tolerance
    g0, g1, r_clamp = cases.CLAMP["g0"], cases.CLAMP["g1"], cases.CLAMP["r_clamp"]
    knee = (g0 - 1 / r_clamp) / -g1
    run = setting.tune.read_run(str(tmp_path))
    vc = run["tune_balanced_0.1.txt"][:, 0]
    r_x, r_y = setting.tune.slopes(run)
    resistance = ((r_x + r_y) / 2)[vc < knee]
    spread = resistance.max() / resistance.min() - 1
    least = vc[np.argmin(resistance)]
    print(f"clamp below {knee:.4f} V: {resistance.size} points, R spread {spread:.2e}, least R of the files at {least:.2f} V")
    assert spread < 1e-3 * setting.TIE_TOLERANCE

    # miss 25 kOhm, below the clamp, and take its highest point, far from where the least R lies
    top = math.floor(knee * 100) / 100
    assert least < top - setting.VC_TOLERANCE
    assert found["setting_25k_vc"] == pytest.approx(top, abs=1e-9)
    assert found["setting_25k_r_kohm"] == pytest.approx(r_clamp / 1e3, rel=1e-6)
    assert found["setting_25k_reached"] == 0

    # reach 50 and 100 kOhm on the linear G above the clamp
    for target in (50, 100):
        assert found[f"setting_{target}k_vc"] == pytest.approx((1 / (target * 1e3) - g0) / g1, abs=1e-5)
        assert found[f"setting_{target}k_reached"] == 1


def test_deck_without_counted_point_gives_no_setting(tmp_path):
    completed, found = run_stub(tmp_path, "stub_no_point.spice")
    print(completed.stdout[-400:])
    assert completed.returncode != 0
    assert "setting: no VC point is counted, so no setting exists" in completed.stdout
    assert found == {"setting_points_counted": 0}
    assert not list(tmp_path.glob("setting_*.txt"))
    assert not list(tmp_path.glob("lin_*.txt"))


def test_cases_match_generator(tmp_path):
    # write every case afresh and compare its numbers within the stated tolerance
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    committed = sorted(path.relative_to(SETTING_CASES) for path in SETTING_CASES.rglob("*")
                       if path.is_file() and path.suffix in (".txt", ".spice"))
    assert written == committed
    compare_trees(SETTING_CASES, tmp_path, written)


def half_window():
    """The half-width of the offset bench's window, as its deck sets it"""
    found = re.search(r"^set setting_window = (\S+)$", strip_cell(OFFSET_DECK), re.M)
    assert found, "the offset deck sets no window"
    return float(found[1])


def window_of(centre, vdd=5.0):
    # the deck snaps both ends to the 10 mV grid and cuts them at 0 V and VDD
    half = half_window()
    return max(0.0, round((centre - half) / 0.01) * 0.01), min(vdd, round((centre + half) / 0.01) * 0.01)


def test_windowed_deck_finds_the_full_search_crossing(tmp_path):
    # 50 kOhm of the linear stub lies at 3.5714 V, 21.4 mV above the centre
    completed, found = run_stub(tmp_path, "stub_linear.spice", OFFSET_DECK, centre=3.55)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    low, high = window_of(3.55)
    g0, g1 = cases.LINEAR["g0"], cases.LINEAR["g1"]
    assert found["setting_window_centre_v"] == pytest.approx(3.55, abs=1e-12)
    assert (found["setting_window_from_v"], found["setting_window_to_v"]) == pytest.approx((low, high), abs=1e-9)
    assert found["setting_points_counted"] == round((high - low) / 0.01) + 1
    assert found["setting_50k_vc"] == pytest.approx((1 / 50e3 - g0) / g1, abs=1e-5)
    assert found["setting_50k_reached"] == 1
    check_against_rule(tmp_path, found, 50)

    # sweep only the window, and read it as the post does
    grid = setting.tune.read_run(str(tmp_path))["tune_balanced_0.1.txt"][:, 0]
    assert grid[0] == pytest.approx(low, abs=1e-9) and grid[-1] == pytest.approx(high, abs=1e-9)
    chosen = setting.read(tmp_path, 50, window=True)
    assert chosen["centre"] == pytest.approx(3.55, abs=1e-12)
    assert chosen["shift_mv"] == pytest.approx(21.4, abs=0.1)


def test_windowed_deck_takes_the_crossing_inside_its_window(tmp_path):
    # the vee stub crosses 50 kOhm at 0.2846 V and 4.5154 V; a window at 0.3 V holds only the lower one
    assert window_of(0.3)[1] < 4.5
    completed, found = run_stub(tmp_path, "stub_vee.spice", OFFSET_DECK, centre=0.3)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    g0, g1, corner = cases.VEE["g0"], cases.VEE["g1"], cases.VEE["corner"]
    assert found["setting_50k_vc"] == pytest.approx(corner - (1 / 50e3 - g0) / g1, abs=1e-5)
    assert found["setting_50k_reached"] == 1


@pytest.mark.parametrize("stub, centre", [("stub_linear.spice", 2.0), ("stub_vee.spice", 4.95), ("stub_linear.spice", 0.03)],
                         ids=["below_the_crossing", "cut_at_vdd", "cut_at_zero"])
def test_window_without_crossing_stops_the_deck(tmp_path, stub, centre):
    # the linear stub crosses 50 kOhm at 3.5714 V and the vee stub at 0.2846 V and 4.5154 V, outside each window
    low, high = window_of(centre)
    assert (high < 3.5714 or low > 3.5714) if stub == "stub_linear.spice" else 0.2846 < low and high < 5.0 + 1e-9
    completed, found = run_stub(tmp_path, stub, OFFSET_DECK, centre=centre)
    print(completed.stdout[-600:])
    assert completed.returncode != 0
    assert (found["setting_window_from_v"], found["setting_window_to_v"]) == pytest.approx((low, high), abs=1e-9)
    assert found["setting_points_counted"] == round((high - low) / 0.01) + 1
    assert re.search(rf"^setting: VC = {low:g} V to {high:g} V, the window about the nominal setting, holds no"
                     r" counted crossing of 50 kOhm$", completed.stdout, re.M)
    assert not list(tmp_path.glob("setting_50k.txt"))
    assert not list(tmp_path.glob("offset_*.txt"))


def test_window_cut_at_both_ends():
    # a centre within the half-width of either end keeps the window inside the supply
    half = half_window()
    assert window_of(0.03)[0] == 0.0 and window_of(4.95)[1] == 5.0
    assert window_of(0.03)[1] == pytest.approx(0.03 + half) and window_of(4.95)[0] == pytest.approx(4.95 - half)


def test_window_without_counted_point_stops_the_deck(tmp_path):
    # the linear stub's ports differ by 5% above 4.765 V, so a window that starts above it counts no point
    centre = 4.77 + half_window()
    assert window_of(centre)[0] > 4.765
    completed, found = run_stub(tmp_path, "stub_linear.spice", OFFSET_DECK, centre=centre)
    assert completed.returncode != 0
    assert found["setting_points_counted"] == 0
    assert "setting: no VC point is counted, so no setting exists" in completed.stdout
    assert not list(tmp_path.glob("setting_50k.txt"))


def test_lin_deck_searches_the_whole_supply(tmp_path):
    # a bench without the variable setting_window prints no window and sweeps from 0 V to VDD
    completed, found = run_stub(tmp_path, "stub_linear.spice")
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert not any(name.startswith("setting_window") for name in found)
    grid = setting.tune.read_run(str(tmp_path))["tune_balanced_0.1.txt"][:, 0]
    assert (grid[0], grid[-1], len(grid)) == (0.0, 5.0, 501)


@pytest.mark.parametrize("end", ["window_from", "window_to"])
@pytest.mark.parametrize("moved, refused", [(0.9e-6, False), (1.1e-6, True)], ids=["just_under", "just_past"])
def test_window_must_match_the_sweeps_within_the_grid_tolerance(tmp_path, end, moved, refused):
    # move one end of the window file off the sweeps' first or last point by about the tolerance of 1e-6 V
    folder = tmp_path / "run"
    shutil.copytree(SETTING_CASES / "window_square_law", folder)
    row = setting.read_named(folder / "setting_window.txt")
    row[end] += moved
    names = list(cases.WINDOW_NAMES)
    (folder / "setting_window.txt").write_text(cases.row_text(names, [row[name] for name in names]))
    if refused:
        with pytest.raises(setting.SettingError, match="not over the window"):
            setting.read(folder, 50, window=True)
    else:
        assert setting.read(folder, 50, window=True)["reached"]
