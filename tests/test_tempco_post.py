"""Post script of the floating resistor's temperature coefficient bench"""

import importlib.util
import os
import re
import subprocess
import sys

import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "tempco.py"
DECK = ROOT / "build" / "tb" / "tempco.spice"
TEMPCO_CASES = CASES / "tempco"
RUN = TEMPCO_CASES / "run_tt"
SIGNOFF = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "5", "SIGNOFF_TEMP": "27"}

# Recorded run at tt: the bench gave 5270 ppm/K and the hand equation 5331 ppm/K, 1.1% apart, so 10% holds
# the two together with room for the kit's probes and still catches a factor of 2 in either
HAND_TOLERANCE = 0.10

# Refused cases and the message each must give
BAD_CASES = {
    "bad_missing_file": r"tempco_r\.txt is missing",
    "bad_missing_setting": r"setting_50k\.txt is missing",
    "bad_garbled_line": r"tempco_r\.txt: line 3 is not numeric: '2\.7000000000e\+01  4\.5000000000e\+00  5\.0000000000S\+01'",
    "bad_nan": r"tempco_r\.txt: line 4 does not hold 3 finite numbers: '7\.0000000000e\+01  4\.5000000000e\+00 +nan'",
    "bad_missing_temp": r"tempco_r\.txt has no row at 70 C",
    "bad_repeated_temp": r"tempco_r\.txt: line 4 repeats 27 C",
    "bad_unknown_temp": r"tempco_r\.txt: line 4 is at 80 C, which the bench does not measure",
    "bad_r_zero": r"tempco_r\.txt: line 2: R at 0 C is 0 kOhm, not positive",
    "bad_vc_moved": r"tempco_r\.txt: the row at 27 C holds VC = 4\.49000 V, not the setting's 4\.50000 V",
    "just_past": r"tempco_r\.txt: R at 27 C is 50\.5050 kOhm, \+1\.010% from the 50 kOhm of setting_50k\.txt, more than 1%",
    "just_past_low": r"tempco_r\.txt: R at 27 C is 49\.4950 kOhm, -1\.010% from the 50 kOhm of setting_50k\.txt, more than 1%",
}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tempco = load("tempco_post", SCRIPT)
cases = load("tempco_cases", TEMPCO_CASES / "make_cases.py")


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


@pytest.mark.parametrize("case", ["rising", "falling", "shuffled", "just_under"])
def test_coefficient_of_known_r(case):
    r_kohm, _ = cases.CASES[case]
    result = tempco.figures(TEMPCO_CASES / case)
    expected = cases.expected_ppm_per_k(r_kohm)
    print(f"{case}: R {r_kohm} kOhm, post {result['tc_ppm_per_k']:.6f} ppm/K, hand {expected:.6f} ppm/K")
    assert result["tc_ppm_per_k"] == pytest.approx(expected, rel=1e-12)
    for temp, value in r_kohm.items():
        assert result[f"r_{temp}c_kohm"] == pytest.approx(value, rel=1e-12)
    assert result["vc_v"] == pytest.approx(cases.VC, abs=1e-12)


def test_sense_of_the_coefficient():
    # expect R rising with temperature to read positive, so a swapped 0 C and 70 C shows
    rising = tempco.figures(TEMPCO_CASES / "rising")["tc_ppm_per_k"]
    falling = tempco.figures(TEMPCO_CASES / "falling")["tc_ppm_per_k"]
    print(f"rising {rising:+.3f} ppm/K, falling {falling:+.3f} ppm/K")
    assert rising == pytest.approx(1e6 * 19 / (50 * 70), rel=1e-12)
    assert falling == pytest.approx(-1e6 * 13.5 / (50 * 70), rel=1e-12)


@pytest.mark.parametrize("case, past", [("just_under", False), ("just_past", True), ("just_past_low", True)])
def test_agreement_with_the_setting(case, past):
    r_27 = cases.CASES[case][0][27]
    print(f"{case}: R at 27 C {r_27} kOhm, {100 * (r_27 / cases.R_SET_KOHM - 1):+.3f}% from the setting")
    if past:
        with pytest.raises(tempco.TempcoError, match=BAD_CASES[case]):
            tempco.figures(TEMPCO_CASES / case)
    else:
        assert tempco.figures(TEMPCO_CASES / case)["r_27c_kohm"] == pytest.approx(r_27, rel=1e-12)


def test_setting_checked_at_the_run_temperature():
    # a run at 70 C finds its setting there, so R at 70 C must be the setting's
    with pytest.raises(tempco.TempcoError, match=r"R at 70 C is 61\.0000 kOhm, \+22\.000% from the 50 kOhm"):
        tempco.figures(TEMPCO_CASES / "rising", run_temp=70.0)
    with pytest.raises(tempco.TempcoError, match=r"the setting was found at 50 C, where tempco_r\.txt has no row"):
        tempco.figures(TEMPCO_CASES / "rising", run_temp=50.0)


def test_setting_not_reached_stops(monkeypatch):
    # take the square-law run's 100 kOhm setting, which stops at the nearest point, 83.33 kOhm at VDD
    monkeypatch.setattr(tempco, "TARGET_KOHM", 100)
    with pytest.raises(tempco.TempcoError, match=r"setting_100k\.txt: 100 kOhm is not reached, the nearest is"
                                                 r" 83\.33 kOhm at VC = 5\.0000 V"):
        tempco.figures(TEMPCO_CASES / "rising")


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_case_stops(case, monkeypatch, capsys):
    # run main as signoff would, and stop before any characterisation of the kit
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(TEMPCO_CASES / case))

    def refuse(corner, sizes):
        raise AssertionError(f"the kit was characterised at {corner.name} for a refused case")

    monkeypatch.setattr(tempco.sizing, "characterise", refuse)
    code = tempco.main([])
    output = capsys.readouterr()
    print(f"{case}: exit {code}, {output.err.strip()}")
    assert code == 1
    assert re.search(rf"^tempco: {BAD_CASES[case]}", output.err)
    assert printed(output.out) == {}


def test_no_folder_stops(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tempco.main([]) == 2
    assert "give the run folder or set SIGNOFF_DIR" in capsys.readouterr().err


def test_typical_run():
    # read one ngspice run at tt, 5 V, 27 C, and characterise the kit at 0, 27 and 70 C
    print("running the post on the recorded tt run", flush=True)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, str(SCRIPT), str(RUN)], cwd=ROOT, env={**environment, **SIGNOFF},
                               capture_output=True, text=True, timeout=600)
    print(completed.stdout, completed.stderr)
    assert completed.returncode == 0, completed.stderr
    result = printed(completed.stdout)

    # read back the bench's own figures from its table
    assert result["tc_ppm_per_k"] == pytest.approx(5270.44, abs=0.05)
    assert result["r_27c_kohm"] == pytest.approx(50, rel=1e-4)
    assert result["r_0c_kohm"] < result["r_27c_kohm"] < result["r_70c_kohm"]
    assert 4.0 < result["vc_v"] < 5.0

    # hold the hand equation to the bench
    ratio = result["tc_hand_ppm_per_k"] / result["tc_ppm_per_k"]
    print(f"hand over bench {ratio:.4f}, tolerance {HAND_TOLERANCE:.0%}")
    assert abs(ratio - 1) <= HAND_TOLERANCE
    assert result["r_hand_0c_kohm"] < result["r_hand_27c_kohm"] < result["r_hand_70c_kohm"]
    for temp in (0, 27, 70):
        assert result[f"r_hand_{temp}c_kohm"] == pytest.approx(result[f"r_{temp}c_kohm"], rel=0.15), temp


def test_deck_measures_at_the_setting():
    if not DECK.exists():
        pytest.fail(f"{DECK.relative_to(ROOT)} is missing: run make netlists before the tests")
    lines = [line.strip() for line in DECK.read_text().splitlines()]
    print("\n".join(line for line in lines if "temp" in line))

    # find one 50 kOhm search, then the three temperatures, the restore and the table in that order
    assert lines.count("set settings = ( 50 )") == 1
    order = ["wrdata setting_{$target}k.txt vc r_kohm reached r_check_kohm", "set temps = ( 0 27 70 )",
             "option temp = $celsius", "option temp = $temp_run", "wrdata tempco_r.txt vc r_kohm"]
    found = [lines.index(line) for line in order]
    assert found == sorted(found)
    assert not any(line.startswith((".lib", ".include", ".inc ", ".temp")) for line in lines)


def test_cases_match_generator(tmp_path):
    # write every synthetic case afresh and compare its numbers within the stated tolerance
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    committed = sorted(path.relative_to(TEMPCO_CASES) for path in TEMPCO_CASES.rglob("*.txt")
                       if RUN not in path.parents)
    assert written == committed
    compare_trees(TEMPCO_CASES, tmp_path, written)
