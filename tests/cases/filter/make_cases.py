"""Sallen-Key bench test cases"""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE.parent))
from case_files import drop_line, edit_field, fresh, load, remove, replace_line, wrdata_table  # noqa: E402

setting_cases = load("setting_cases_for_filter", HERE.parent / "setting" / "make_cases.py")

WIDTH = 17
FREQUENCY = 10 ** (4 + np.arange(301) / 100)
C_UNIT = 206e-15
C1_UNITS, C2_UNITS = 68, 34
VDD = 5.0
R_HEADER = ["i-sweep", "v_in", "v_a", "v_b", "i_in"]
AC_HEADER = ["frequency", "h", "c1", "c2"]

# Share by which the simulated cutoff lies above the filter of the same R and C, by setting
HAND = {25: 0.01, 50: -0.02, 100: 0.03}
GOOD = {
    "hand": HAND,
    "negative_worst_last": {25: 0.03, 50: 0.0, 100: -0.04},
    "negative_worst_first": {25: -0.04, 50: 0.0, 100: 0.03},
    "positive_worst_last": {25: -0.03, 50: 0.0, 100: 0.04},
    "positive_worst_first": {25: 0.04, 50: 0.0, 100: -0.03},
    "just_past_plus": {25: 0.0, 50: 0.0505, 100: 0.0},
    "just_past_minus": {25: 0.0, 50: -0.0505, 100: 0.0},
    "just_under_plus": {25: 0.0, 50: 0.0495, 100: 0.0},
    "just_under_minus": {25: 0.0, 50: -0.0495, 100: 0.0},
}
# R1 and R2 as shares of the setting's R
UNEQUAL = (1.03, 0.97)
# a MiM unit 13.6% high, as the capacitors are at ss
CORNER_UNIT = 1.136 * C_UNIT
# one pole of each tile's admittance as a multiple of the filter's cutoff, by setting
LAGS = {
    "peaked": {50: 2.0},
    "peaked_most_at_25k": {25: 2.0, 100: 5.0},
    "peaked_most_at_100k": {25: 5.0, 100: 2.0},
}
# a cutoff 1000 times too high lies above the top of the sweep
NEVER_FALLS = 999.0
# R1 at 50 kOhm as a share off the setting's R
R_OFF = {"r_just_under": 0.049, "bad_r_just_past": 0.051}


def response(frequency, r1, r2, c1, c2, lag_hz=None):
    """abs(H) of the unity-gain Sallen-Key lowpass, 1 / (Z1 Z2 C1 C2 s^2 + (Z1 + Z2) C2 s + 1)

    Each Z is R, or R (1 + s / (2 pi lag_hz)) for a tile whose admittance has one pole.
    """
    s = 2j * math.pi * np.asarray(frequency)
    lag = 1 if lag_hz is None else 1 + s / (2 * math.pi * lag_hz)
    z1, z2 = r1 * lag, r2 * lag
    return np.abs(1 / (z1 * z2 * c1 * c2 * s ** 2 + (z1 + z2) * c2 * s + 1))


def half_power(r1, r2, c1, c2):
    """Half-power frequency of the filter in closed form, from its natural frequency and Q"""
    omega0 = 1 / math.sqrt(r1 * r2 * c1 * c2)
    q = math.sqrt(r1 * r2 * c1 * c2) / (c2 * (r1 + r2))
    b = 1 - 1 / (2 * q * q)
    return omega0 * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)


def setting_r(target):
    return setting_cases.square_law_setting(target)[1] * 1e3


def r_steps(r1, r2, target):
    """v_in, v_a, v_b and i_in at minus, zero and plus one step through R1 and R2, with 4 nA standing"""
    step = 0.01 / (target * 1e3)
    steps = np.array([-step, 0.0, step])
    standing = 4e-9
    i_in = steps + standing
    v_in = np.full(3, VDD / 2)
    v_a = v_in - r1 * i_in
    v_b = v_a - r2 * i_in
    return [steps, v_in, v_a, v_b, i_in]


def write(folder, errors, shares=(1.0, 1.0), unit=C_UNIT, lags=None, gain_error=0.0, c2_units=C2_UNITS):
    """The square-law run with its settings, and at each setting the step through R1 and R2 and the ac sweep

    The sweep's cutoff lies errors[target] above the filter of the same R and C,
    and its gain is 1 + gain_error. At a setting that lags names, each tile lags
    instead as one pole at that multiple of the cutoff.
    """
    lags = lags or {}
    setting_cases.write_run(folder)
    for target, error in errors.items():
        r1, r2 = (share * setting_r(target) for share in shares)
        c1, c2 = C1_UNITS * unit, c2_units * unit
        (folder / f"filter_r_{target}k.txt").write_text(wrdata_table(R_HEADER, r_steps(r1, r2, target)))
        if target in lags:
            gain = response(FREQUENCY, r1, r2, c1, c2, lags[target] * half_power(r1, r2, c1, c2))
        else:
            gain = response(FREQUENCY / (1 + error), r1, r2, c1, c2)
        columns = [FREQUENCY, (1 + gain_error) * gain, np.full(FREQUENCY.size, c1), np.full(FREQUENCY.size, c2)]
        (folder / f"filter_ac_{target}k.txt").write_text(wrdata_table(AC_HEADER, columns))


def bad_cases():
    """Damaged copies of the hand case: folder name and the change to its files"""
    return {
        "bad_missing_setting": remove("setting_100k.txt"),
        "bad_missing_ac": remove("filter_ac_25k.txt"),
        "bad_missing_steps": remove("filter_r_50k.txt"),
        "bad_garbled_line": edit_field("filter_ac_50k.txt", 7, 1, lambda field: field.replace("e", "S"), WIDTH),
        "bad_header": replace_line("filter_r_25k.txt", 1, "".join(f" {name:<17}" for name in R_HEADER[:4])),
        "bad_two_steps": drop_line("filter_r_100k.txt", 3),
        "bad_negative_gain": edit_field("filter_ac_100k.txt", 200, 1, lambda field: "-" + field.lstrip("-"), WIDTH),
    }


def write_cases(out):
    for case, errors in GOOD.items():
        write(fresh(out, case), errors)
    write(fresh(out, "unequal_r"), HAND, shares=UNEQUAL)
    write(fresh(out, "corner_capacitance"), HAND, unit=CORNER_UNIT)
    for case, lags in LAGS.items():
        write(fresh(out, case), HAND, lags=lags)
    for case, share in R_OFF.items():
        folder = fresh(out, case)
        write(folder, HAND)
        r = setting_r(50)
        (folder / "filter_r_50k.txt").write_text(wrdata_table(R_HEADER, r_steps((1 + share) * r, r, 50)))
    write(fresh(out, "bad_gain"), HAND, gain_error=0.011)
    write(fresh(out, "bad_ratio"), HAND, c2_units=2 * C2_UNITS)
    write(fresh(out, "bad_never_falls"), {**HAND, 50: NEVER_FALLS})
    for case, damage in bad_cases().items():
        folder = fresh(out, case)
        write(folder, HAND)
        damage(folder)


if __name__ == "__main__":
    write_cases(HERE)
