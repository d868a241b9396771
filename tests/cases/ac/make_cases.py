"""Admittance bench test cases"""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE.parent))
from case_files import edit_field, fresh, load, remove, replace_line, wrdata_table  # noqa: E402

setting_cases = load("setting_cases_for_ac", HERE.parent / "setting" / "make_cases.py")

WIDTH = 17
FREQUENCY = 10 ** (1 + np.arange(281) / 40)
C_UNIT = 200e-15
STEP = 0.01
STEP_START, STEP_RISE, STEP_END = 1e-9, 1e-9, 50e-6
# points of the step record after its edge, spaced evenly in log t as ngspice spaces a settling record
STEP_POINTS = 600

# One-pole admittance of each port by setting, poles in Hz: (I_X, I_Y)
HAND = {25: (1.2e6, 1.5e6), 50: (400e3, 500e3), 100: (300e3, 350e3)}
GOOD = {
    "hand": HAND,
    "y_worse": {**HAND, 50: (500e3, 400e3)},
    "least_at_25k": {**HAND, 25: (500e3, 600e3)},
    "least_at_100k": {**HAND, 100: (100e3, 120e3)},
}
# Share by which the low-frequency admittance of I_X at 50 kOhm misses 1/R
LOW_FREQUENCY = {"low_frequency_just_under": 0.0499, "low_frequency_just_past": 0.0501}
# Pole of both step currents in Hz: a time constant of a fifth of the record leaves the tail moving
UNSETTLED_POLE = 1 / (2 * math.pi * STEP_END / 5)


def magnitude(conductance, pole):
    """A one-pole admittance, or for a pole of None one that rises by 1% a decade and never falls"""
    if pole is None:
        return conductance * (1 + 0.01 * np.log10(FREQUENCY / FREQUENCY[0]))
    return conductance / np.sqrt(1 + (FREQUENCY / pole) ** 2)


def ramp_response(time, pole):
    """Response of a one-pole current of unit conductance to a unit-slope ramp starting at t = 0"""
    tau = 1 / (2 * math.pi * pole)
    t = np.clip(time, 0, None)
    return t - tau * (1 - np.exp(-t / tau))


def step_columns(conductance, poles):
    """v_x, i_x and i_y of the 10 mV step through one-pole currents, with 88 nA standing in each port"""
    edge_end = STEP_START + STEP_RISE
    time = np.concatenate([[0.0], STEP_START + np.linspace(0, STEP_RISE, 11),
                           edge_end + np.geomspace(1e-11, STEP_END - edge_end, STEP_POINTS)])
    slope = STEP / STEP_RISE
    v_x = slope * (np.clip(time - STEP_START, 0, STEP_RISE))
    currents = [88e-9 + conductance * slope * (ramp_response(time - STEP_START, pole)
                                               - ramp_response(time - STEP_START - STEP_RISE, pole))
                for pole in poles]
    return [time, v_x, *currents]


def write(folder, poles, low_frequency_error=0.0, step_poles=None):
    """The square-law run with its settings, the three admittance sweeps, the MiM unit and the step

    The step follows the hand case's poles at 50 kOhm unless step_poles are given.
    """
    setting_cases.write_run(folder)
    for target, (pole_x, pole_y) in poles.items():
        _, r_kohm, _ = setting_cases.square_law_setting(target)
        conductance = 1 / (r_kohm * 1e3)
        y_x = magnitude(conductance, pole_x)
        if target == 50:
            y_x = y_x * (1 + low_frequency_error)
        (folder / f"ac_{target}k.txt").write_text(
            wrdata_table(["frequency", "y_x", "y_y"], [FREQUENCY, y_x, magnitude(conductance, pole_y)]))
    (folder / "ac_cap.txt").write_text(wrdata_table(["frequency", "c_unit"], [FREQUENCY, np.full(FREQUENCY.size, C_UNIT)]))
    columns = step_columns(1 / 50e3, step_poles or HAND[50])
    (folder / "ac_step_50k.txt").write_text(wrdata_table(["time", "v_x", "i_x", "i_y"], columns))


def bad_cases():
    """Damaged copies of the hand case: folder name and the change to its files"""
    return {
        "bad_missing_file": remove("ac_100k.txt"),
        "bad_missing_cap": remove("ac_cap.txt"),
        "bad_garbled_line": edit_field("ac_50k.txt", 7, 1, lambda field: field.replace("e", "S"), WIDTH),
        "bad_header": replace_line("ac_25k.txt", 1, "".join(f" {name:<17}" for name in ["frequency", "y_x"])),
        "bad_step_nan": edit_field("ac_step_50k.txt", 40, 2, lambda field: "nan", WIDTH),
    }


def write_cases(out):
    for case, poles in GOOD.items():
        write(fresh(out, case), poles)
    for case, error in LOW_FREQUENCY.items():
        write(fresh(out, case), HAND, low_frequency_error=error)
    write(fresh(out, "step_unsettled"), HAND, step_poles=(UNSETTLED_POLE, UNSETTLED_POLE))
    write(fresh(out, "x_never_falls"), {target: (None, pole_y) for target, (_, pole_y) in HAND.items()})
    write(fresh(out, "neither_falls"), {**HAND, 50: (None, None)})
    for case, damage in bad_cases().items():
        folder = fresh(out, case)
        write(folder, HAND)
        damage(folder)


if __name__ == "__main__":
    write_cases(HERE)
