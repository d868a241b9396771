"""Distortion bench test cases"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE.parent))
from case_files import cut_lines, edit_field, fresh, load, remove, set_text  # noqa: E402

# Width of a field in the files the bench writes
WIDTH = 17
DRIVES = ("balanced", "y_held", "x_held")
PORTS = ("i_x", "i_y")

setting_cases = load("setting_cases_for_thd", HERE.parent / "setting" / "make_cases.py")

# Record of the bench, on a coarser grid to keep the cases small
FREQUENCY_HZ = 10e3
AMPLITUDE_V = 0.5
PERIODS = 4
POINTS_PER_PERIOD = 32
START_S = 2 / FREQUENCY_HZ
SWEEP = np.round(np.linspace(-AMPLITUDE_V, AMPLITUDE_V, 101), 10)
CONDUCTANCE_S = 1 / 50e3

# Second and third harmonic in % of each port current, by drive
PURE = {drive: {port: (0.0, 0.0) for port in PORTS} for drive in DRIVES}
THIRD = {drive: {port: (0.0, 1.0) for port in PORTS} for drive in DRIVES}
MIX = {drive: {port: (0.25, 0.15) for port in PORTS} for drive in DRIVES}
WORST_BALANCED = {"balanced": {"i_x": (0.2, 0.5), "i_y": (0.2, 0.4)},
                  "y_held": {"i_x": (0.3, 0.1), "i_y": (0.1, 0.2)},
                  "x_held": {"i_x": (0.1, 0.3), "i_y": (0.2, 0.1)}}
WORST_X_HELD = {"balanced": {"i_x": (0.1, 0.1), "i_y": (0.1, 0.1)},
                "y_held": {"i_x": (0.3, 0.2), "i_y": (0.2, 0.3)},
                "x_held": {"i_x": (0.1, 0.2), "i_y": (0.6, 0.3)}}
GOOD = {"pure_sine": PURE, "third_1pct": THIRD, "mix": MIX,
        "worst_balanced": WORST_BALANCED, "worst_x_held": WORST_X_HELD}

# Tone at 1.5 times the fundamental in I_Y of the x_held drive, in % of the fundamental
LEAKAGE_PCT = {"leakage_just_under": 0.0099, "leakage_just_past": 0.0101}
TONE_HARMONIC = 1.5
OFF_FREQUENCY_HZ = 10.3e3


def header(names):
    return "".join(f" {name:<{WIDTH}}" for name in names)


def table(names, columns):
    rows = np.column_stack(columns)
    return "\n".join([header(names)] + ["".join(f"{value: .10e} " for value in row) for row in rows]) + "\n"


def current(u, second, third):
    """G A (x + a2 T2(x) + a3 T3(x)) with x = u / A, so that u = A sin(theta) gives a2 and a3 exactly"""
    x = u / AMPLITUDE_V
    chebyshev2 = 2 * x ** 2 - 1
    chebyshev3 = 4 * x ** 3 - 3 * x
    return CONDUCTANCE_S * AMPLITUDE_V * (x + second / 100 * chebyshev2 + third / 100 * chebyshev3)


def transient(harmonics, frequency=FREQUENCY_HZ, periods=PERIODS, points=None, tone_pct=0.0):
    """The record of one drive: time, I_X and I_Y, with both ends as linearize writes them"""
    points = POINTS_PER_PERIOD * periods + 1 if points is None else points
    time = START_S + np.linspace(0, periods / FREQUENCY_HZ, points)
    u = AMPLITUDE_V * np.sin(2 * np.pi * frequency * time)
    columns = [time] + [current(u, *harmonics[port]) for port in PORTS]
    tone = tone_pct / 100 * CONDUCTANCE_S * AMPLITUDE_V * np.sin(2 * np.pi * TONE_HARMONIC * FREQUENCY_HZ * time)
    columns[2] = columns[2] + tone
    return table(["time", *PORTS], columns)


def sweep(harmonics, u=SWEEP):
    return table(["v-sweep", *PORTS], [u] + [current(u, *harmonics[port]) for port in PORTS])


def record(periods=PERIODS):
    # ngspice writes the plot's first vector twice, once as its scale
    names = ["frequency_hz", "frequency_hz", "amplitude_v", "periods"]
    return table(names, [[FREQUENCY_HZ], [FREQUENCY_HZ], [AMPLITUDE_V], [periods]])


def write(folder, harmonics, tone_pct=0.0):
    """The square-law setting run, the three records and sweeps, and the deck's record file"""
    setting_cases.write_run(folder)
    for drive in DRIVES:
        tone = tone_pct if drive == "x_held" else 0.0
        (folder / f"thd_{drive}.txt").write_text(transient(harmonics[drive], tone_pct=tone))
        (folder / f"thd_dc_{drive}.txt").write_text(sweep(harmonics[drive]))
    (folder / "thd_record.txt").write_text(record())


def hand_pct(harmonics):
    """THD of the worst drive and port, from the harmonics set"""
    return max(np.hypot(*harmonics[drive][port]) for drive in DRIVES for port in PORTS)


def shift_time(step_fraction):
    def change(field):
        step = 1 / (FREQUENCY_HZ * POINTS_PER_PERIOD)
        return f"{float(field) + step_fraction * step: .10e}"
    return change


def bad_cases():
    """Damaged copies of the mix case: folder name and the change to its files"""
    return {
        "bad_missing_file": remove("thd_x_held.txt"),
        "bad_missing_record": remove("thd_record.txt"),
        "bad_garbled_line": edit_field("thd_balanced.txt", 5, 1, lambda field: field.replace("e", "S"), WIDTH),
        "bad_missing_column": cut_lines("thd_y_held.txt", 2 * (WIDTH + 1)),
        "bad_nan": edit_field("thd_dc_y_held.txt", 10, 2, lambda field: "nan", WIDTH),
        "bad_too_few_points": set_text("thd_balanced.txt", transient(MIX["balanced"], points=16 * PERIODS + 1)),
        "bad_non_uniform": edit_field("thd_y_held.txt", 100, 0, shift_time(0.3), WIDTH),
        "bad_four_point_one_periods": set_text("thd_balanced.txt", transient(MIX["balanced"], periods=4.1,
                                                                             points=POINTS_PER_PERIOD * PERIODS + 1)),
        "bad_off_frequency": set_text("thd_x_held.txt", transient(MIX["x_held"], frequency=OFF_FREQUENCY_HZ)),
        "bad_fractional_periods": set_text("thd_record.txt", record(periods=4.5)),
        "bad_short_sweep": set_text("thd_dc_balanced.txt",
                                    sweep(MIX["balanced"], u=np.linspace(-0.4, 0.4, len(SWEEP)))),
    }


def write_cases(out):
    for case, harmonics in GOOD.items():
        write(fresh(out, case), harmonics)
    for case, tone in LEAKAGE_PCT.items():
        write(fresh(out, case), MIX, tone)
    for case, damage in bad_cases().items():
        folder = fresh(out, case)
        write(folder, MIX)
        damage(folder)


if __name__ == "__main__":
    write_cases(HERE)
