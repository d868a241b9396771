"""Post script of the floating resistor's linearity bench"""

import importlib.util
import re
import subprocess

import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "lin.py"
LIN_CASES = CASES / "lin"
CONFIG = "signoff/floating_resistor.toml"

# Damaged cases and the message each must give
BAD_CASES = {
    "bad_missing_file": r"lin_50k_x_held\.txt is missing",
    "bad_garbled_line": r"lin_50k_balanced\.txt: line 5 is not numeric: '-3\.5000000000e-01 -7\.0000000000S-06",
    "bad_no_zero": r"the sweep has no inner point at VX - VY = 0",
    "bad_short_range": r"the sweep covers -0\.5 V to 0\.45 V, not \+-0\.5 V",
}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lin = load("lin_post", SCRIPT)
cases = load("lin_cases", LIN_CASES / "make_cases.py")
OVERDRIVE = 1 / (2 * cases.K * 50e3)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def hand_deviation(headroom, a=OVERDRIVE, u=0.5):
    """Chord against slope in % at u, with currents in units of K

    I_X = I2 - I1 with I1 = (a - u)^2 / 2, and I2 = (a + u)^2 / 2 in saturation or
    (a + u) D - D^2 / 2 in triode, so the slope at u = 0 is 2 a.
    """
    first = (a - u) ** 2 / 2 if u < a else 0.0
    gate = a + u
    second = gate ** 2 / 2 if gate <= headroom else gate * headroom - headroom ** 2 / 2
    return 100 * (2 * a * u / (second - first) - 1)


def expected_by_sign(triode):
    # expect a bend on the triode device's side only
    expected = {}
    for drive, (headroom, m1_triode) in triode.items():
        bent = hand_deviation(headroom)
        expected[f"deviation_{drive}_pos_pct"] = 0.0 if m1_triode else bent
        expected[f"deviation_{drive}_neg_pct"] = bent if m1_triode else 0.0
    return expected


def check_figure(result, name, value):
    if value == 0:
        assert abs(result[name]) < 1e-9, name
    else:
        assert result[name] == pytest.approx(value, rel=1e-6), name


def test_hand_calculation_by_drive_and_sign():
    result = lin.figures(LIN_CASES / "hand")
    expected = expected_by_sign(cases.HAND)
    for name, value in expected.items():
        print(f"{name}: post {result[name]:+.6f} %, hand {value:+.6f} %")
        check_figure(result, name, value)

    # find the balanced bend at +0.5 V, so a swapped sign of VX - VY reads it at -0.5 V
    assert result["deviation_balanced_pos_pct"] > 2.5 and abs(result["deviation_balanced_neg_pct"]) < 1e-9
    assert result["deviation_x_held_neg_pct"] > 1.5 and abs(result["deviation_x_held_pos_pct"]) < 1e-9
    assert result["deviation_pct"] == pytest.approx(max(map(abs, expected.values())), rel=1e-6)
    assert result["r_slope_kohm"] == pytest.approx(50, rel=1e-9)
    assert abs(result["r_set_error_pct"]) < 1e-9
    assert result["deviation_25k_pct"] < 1e-9 and result["deviation_100k_pct"] < 1e-9


@pytest.mark.parametrize("case", sorted(cases.LIMIT_PCT))
def test_just_past_and_just_under_two_percent(case):
    result = lin.figures(LIN_CASES / case)
    expected = expected_by_sign(cases.good_cases()[case])
    print(f"{case}: deviation_pct {result['deviation_pct']:.6f} %, y_held at +0.5 V from the closed form "
          f"{expected['deviation_y_held_pos_pct']:.6f} %")
    for name, value in expected.items():
        check_figure(result, name, value)
    assert result["deviation_pct"] == pytest.approx(expected["deviation_y_held_pos_pct"], rel=1e-6)
    assert (result["deviation_pct"] > 2) == (case == "just_past")
    assert abs(result["deviation_pct"] - 2) < 0.011


@pytest.mark.parametrize("values, expected", [
    ([1.5, -2.5, 0.2], -2.5), ([0.2, -2.5, 1.5], -2.5),
    ([-1.5, 2.5, 0.2], 2.5), ([0.2, 2.5, -1.5], 2.5),
])
def test_worst_keeps_sign_in_either_order(values, expected):
    print(f"{values}: {lin.worst(values)}")
    assert lin.worst(values) == expected


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_case_stops(case, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = lin.main([str(LIN_CASES / case)])
    output = capsys.readouterr()
    print(f"{case}: exit {code}, {output.err.strip()}")
    assert code == 1
    assert re.search(rf"^lin: {BAD_CASES[case]}", output.err)
    assert printed(output.out) == {}
    with pytest.raises(lin.LinError, match=BAD_CASES[case]):
        lin.figures(LIN_CASES / case)


def test_typical_run(tmp_path):
    # run the lin bench once on the schematic at tt, 5 V, 27 C, through signoff
    print("running the lin bench at tt", flush=True)
    completed = subprocess.run(["signoff", "sim", CONFIG, "lin", "--schematic", "--corner", "tt",
                                "--out", str(tmp_path), "-j", "1"],
                               cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(completed.stdout[-3000:], completed.stderr[-2000:])
    # accept exit 1 only for rows missed on the schematic, as the draft has
    assert completed.returncode in (0, 1), completed.stderr
    assert completed.returncode == 0 or re.search(r"^row \w+, missed on the schematic", completed.stdout, re.M)
    line = re.search(r"^lin tt: (.*)$", completed.stdout, re.M)
    assert line, "signoff printed no figures of lin at tt"
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([^,\s]+)", line.group(1))}

    # read the setting figures of the deck and the deviations of the post
    for target in (25, 50, 100):
        for name in ("vc", "r_kohm", "reached", "r_check_kohm"):
            assert f"setting_{target}k_{name}" in figures, f"setting_{target}k_{name}"
        assert figures[f"setting_{target}k_r_check_kohm"] == pytest.approx(figures[f"setting_{target}k_r_kohm"],
                                                                           rel=0.01)
    assert figures["setting_points_counted"] >= 1
    assert figures["setting_50k_reached"] == 1 and figures["setting_50k_r_kohm"] == pytest.approx(50)
    for name in ("deviation_pct", "deviation_25k_pct", "deviation_100k_pct"):
        assert 0 <= figures[name] < 100, name
    assert abs(figures["r_set_error_pct"]) < 2

    # count the rows of the sweeps that the setting search and the bench wrote
    run = tmp_path / "spec" / "lin" / "tt"
    for name in lin.setting.tune.sweep_names():
        assert len((run / name).read_text().splitlines()) == 502, name
    for target in (25, 50, 100):
        for drive in lin.DRIVES:
            assert len((run / f"lin_{target}k_{drive}.txt").read_text().splitlines()) == 102
    assert lin.setting.read(run, 50)["vc"] == pytest.approx(figures["setting_50k_vc"], abs=1e-4)


def test_cases_match_generator(tmp_path):
    # write every case afresh and compare its numbers within the stated tolerance
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    committed = sorted(path.relative_to(LIN_CASES) for path in LIN_CASES.rglob("*.txt"))
    assert written == committed
    compare_trees(LIN_CASES, tmp_path, written)
