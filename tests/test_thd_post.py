"""Post script of the floating resistor's distortion bench"""

import importlib.util
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from case_compare import compare_trees
from conftest import CASES, ROOT

SCRIPT = ROOT / "floating_resistor" / "tb" / "thd.py"
DECK = ROOT / "build" / "tb" / "thd.spice"
THD_CASES = CASES / "thd"
RUN = THD_CASES / "run_tt"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Damaged cases and the message each must give
BAD_CASES = {
    "bad_missing_file": r"thd_x_held\.txt is missing",
    "bad_missing_record": r"thd_record\.txt is missing",
    "bad_garbled_line": r"thd_balanced\.txt: line 5 is not numeric: '2\.0937500000e-04 +5\.5314234652S-06",
    "bad_missing_column": r"thd_y_held\.txt: header is not 'time i_x i_y'",
    "bad_nan": r"thd_dc_y_held\.txt: line 10 does not hold 3 finite numbers",
    "bad_too_few_points": r"thd_balanced\.txt: 65 points, fewer than 129",
    "bad_non_uniform": r"thd_y_held\.txt: the time step is not uniform",
    "bad_four_point_one_periods": r"thd_balanced\.txt: the record spans 4\.100000 periods of 10000 Hz, not the 4 of",
    "bad_off_frequency": r"thd_x_held\.txt: [\d.]+ % of the fundamental lies outside its harmonics",
    "bad_fractional_periods": r"thd_record\.txt: 4\.5 periods is not a whole number",
    "bad_short_sweep": r"thd_dc_balanced\.txt: the sweep covers -0\.4 V to 0\.4 V, not \+-0\.5 V",
    "leakage_just_past": r"thd_x_held\.txt: 0\.0101 % of the fundamental lies outside its harmonics",
}
FIGURES = ["thd_pct", "thd_balanced_pct", "thd_y_held_pct", "thd_x_held_pct", "hd2_pct", "hd3_pct",
           "leakage_pct", "thd_quasistatic_pct", "thd_quasistatic_balanced_pct", "thd_quasistatic_y_held_pct",
           "thd_quasistatic_x_held_pct", "quasistatic_gap_pct", "r_fundamental_kohm"]

# The two methods agree within 0.2% at tt and 4% at ff on the schematic, so 5%
# catches a factor of 2 in either
AGREEMENT = 0.05


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


thd = load("thd_post", SCRIPT)
cases = load("thd_cases", THD_CASES / "make_cases.py")


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def hand_by_drive(harmonics):
    return {drive: max(np.hypot(*harmonics[drive][port]) for port in cases.PORTS) for drive in cases.DRIVES}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    assert match, text
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def test_pure_sine_reads_zero():
    result = thd.figures(THD_CASES / "pure_sine")
    print(f"pure sine: FFT {result['thd_pct']:.3g} %, quasi-static {result['thd_quasistatic_pct']:.3g} %,"
          f" leakage {result['leakage_pct']:.3g} %")
    assert result["thd_pct"] < 1e-8
    assert result["thd_quasistatic_pct"] < 1e-8
    assert result["leakage_pct"] < 1e-8
    assert result["r_fundamental_kohm"] == pytest.approx(50, rel=1e-9)


@pytest.mark.parametrize("case, second, third", [("third_1pct", 0.0, 1.0), ("mix", 0.25, 0.15)])
def test_known_harmonics(case, second, third):
    result = thd.figures(THD_CASES / case)
    hand = np.hypot(second, third)
    print(f"{case}: FFT {result['thd_pct']:.6f} %, quasi-static {result['thd_quasistatic_pct']:.6f} %,"
          f" hand {hand:.6f} %")
    assert result["thd_pct"] == pytest.approx(hand, rel=1e-6)
    assert result["hd2_pct"] == pytest.approx(second, abs=1e-6)
    assert result["hd3_pct"] == pytest.approx(third, rel=1e-6)
    for drive in cases.DRIVES:
        assert result[f"thd_{drive}_pct"] == pytest.approx(hand, rel=1e-6)

    # the sweep's 10 mV steps leave the projection 1e-4 of the value low
    assert result["thd_quasistatic_pct"] == pytest.approx(hand, rel=1e-4)


@pytest.mark.parametrize("case", ["worst_balanced", "worst_x_held"])
def test_worst_drive_and_port_in_either_order(case):
    result = thd.figures(THD_CASES / case)
    harmonics = cases.GOOD[case]
    expected = hand_by_drive(harmonics)
    worst_drive = max(expected, key=expected.get)
    worst_port = max(cases.PORTS, key=lambda port: np.hypot(*harmonics[worst_drive][port]))
    second, third = harmonics[worst_drive][worst_port]
    print(f"{case}: by drive {expected}, post {result['thd_pct']:.6f} % with HD2 {result['hd2_pct']:.4f} %"
          f" and HD3 {result['hd3_pct']:.4f} %")
    assert worst_drive == case.removeprefix("worst_")
    for drive, value in expected.items():
        assert result[f"thd_{drive}_pct"] == pytest.approx(value, rel=1e-6), drive
        assert result[f"thd_quasistatic_{drive}_pct"] == pytest.approx(value, rel=1e-4), drive
    assert result["thd_pct"] == pytest.approx(cases.hand_pct(harmonics), rel=1e-6)
    assert result["hd2_pct"] == pytest.approx(second, rel=1e-6)
    assert result["hd3_pct"] == pytest.approx(third, rel=1e-6)


def test_just_under_the_leakage_floor():
    result = thd.figures(THD_CASES / "leakage_just_under")
    print(f"leakage {result['leakage_pct']:.6f} % against the floor of {thd.LEAKAGE_FLOOR_PCT} %")
    assert result["leakage_pct"] == pytest.approx(cases.LEAKAGE_PCT["leakage_just_under"], rel=1e-4)
    assert result["leakage_pct"] < thd.LEAKAGE_FLOOR_PCT
    assert result["thd_pct"] == pytest.approx(cases.hand_pct(cases.MIX), rel=1e-6)


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_case_stops(case, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = thd.main([str(THD_CASES / case)])
    output = capsys.readouterr()
    print(f"{case}: exit {code}, {output.err.strip()}")
    assert code == 1
    assert re.search(rf"^thd: {BAD_CASES[case]}", output.err)
    assert printed(output.out) == {}
    with pytest.raises(thd.ThdError, match=BAD_CASES[case]):
        thd.figures(THD_CASES / case)


def test_recorded_run():
    # read the recorded schematic run at tt, 5 V, 27 C as signoff would
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, str(SCRIPT), str(RUN)], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=120)
    print(completed.stdout, completed.stderr)
    assert completed.returncode == 0, completed.stderr
    result = printed(completed.stdout)
    assert sorted(result) == sorted(FIGURES)

    # compare the FFT with the DC sweep's prediction, drive by drive
    for drive in ("", *(f"{drive}_" for drive in cases.DRIVES)):
        fft, static = result[f"thd_{drive}pct"], result[f"thd_quasistatic_{drive}pct"]
        print(f"thd_{drive}pct: FFT {fft:.4f} %, quasi-static {static:.4f} %, {100 * (fft / static - 1):+.2f} %")
        assert fft == pytest.approx(static, rel=AGREEMENT), drive
    assert result["thd_pct"] == max(result[f"thd_{drive}_pct"] for drive in cases.DRIVES)
    assert result["leakage_pct"] < thd.LEAKAGE_FLOOR_PCT / 100
    assert result["hd2_pct"] ** 2 + result["hd3_pct"] ** 2 <= result["thd_pct"] ** 2 * (1 + 1e-9)
    assert result["r_fundamental_kohm"] == pytest.approx(50, rel=0.03)

    # expect the held drives to mirror each other and to keep more distortion than the balanced one
    assert result["thd_y_held_pct"] == pytest.approx(result["thd_x_held_pct"], rel=0.01)
    assert result["thd_y_held_pct"] > result["thd_balanced_pct"]


def test_deck_records_whole_periods():
    # read the source and the transient from the netlist that make netlists writes
    if not DECK.exists():
        pytest.fail(f"{DECK.relative_to(ROOT)} is missing: run make netlists before the tests")
    lines = [line.strip() for line in DECK.read_text().lower().splitlines()]
    source = next(line for line in lines if line.startswith("vu "))
    offset, amplitude, frequency = map(spice_number, re.search(r"sin\((\S+) (\S+) (\S+)\)", source).groups())
    step, stop, start, largest = map(spice_number, next(line for line in lines if line.startswith("tran ")).split()[1:])
    periods = int(next(line for line in lines if line.startswith("let periods = ")).split()[-1])
    sweep = [spice_number(word) for word in next(line for line in lines if line.startswith("dc vu ")).split()[2:]]
    print(f"SIN offset {offset} V amplitude {amplitude} V at {frequency} Hz, tran {step} {stop} {start} {largest},"
          f" {periods} periods recorded, DC sweep {sweep}")

    assert offset == 0 and amplitude == 0.5 and frequency == 10e3
    assert largest == step
    assert (stop - start) * frequency == pytest.approx(periods, rel=1e-12)
    settling = start * frequency
    assert settling >= 1 and settling == pytest.approx(round(settling), rel=1e-12)
    points = 1 / (step * frequency)
    assert points >= thd.LEAST_POINTS_PER_PERIOD and points == pytest.approx(round(points), rel=1e-12)
    assert sweep[0] <= -amplitude and sweep[1] >= amplitude and sweep[2] <= 1e-3
    assert "set settings = ( 50 )" in lines
    for name in ("thd_{$drive}.txt", "thd_dc_{$drive}.txt", "thd_record.txt"):
        assert any(line.startswith(f"wrdata {name}") for line in lines), name


def test_cases_match_generator(tmp_path):
    # write every synthetic case afresh and compare its numbers within the stated tolerance; run_tt is recorded
    cases.write_cases(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    committed = sorted(path.relative_to(THD_CASES) for path in THD_CASES.rglob("*.txt")
                       if RUN not in path.parents)
    assert written == committed
    compare_trees(THD_CASES, tmp_path, written)
