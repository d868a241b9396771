"""Linearity bench test cases"""

import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE.parent))
from case_files import drop_line, edit_field, load, remove  # noqa: E402

# Width of a field in the files the bench writes
WIDTH = 17
HEADER = "".join(f" {name:<17}" for name in ["v-sweep", "i_x", "i_y"])
DRIVES = ("balanced", "y_held", "x_held")
GRID = np.round(np.linspace(-0.5, 0.5, 21), 10)
U_END = 0.5


setting_cases = load("setting_cases_for_lin", HERE.parent / "setting" / "make_cases.py")
K = setting_cases.K

# Drain headroom D in V of the triode device at 50 kOhm, by drive, and whether M1 is that device
HAND = {"balanced": (1.5, False), "y_held": (1.6, False), "x_held": (1.55, True)}
LIMIT_PCT = {"just_past": 2.01, "just_under": 1.99}


def overdrive(target_kohm):
    """a = VDD - VC + Vov at the square-law run's setting"""
    vc, _, _ = setting_cases.square_law_setting(target_kohm)
    return setting_cases.VDD + setting_cases.OVERDRIVE - vc


def current(u, a, headroom=None, m1_triode=False):
    """I_X of the square-law pair, with M2 in triode once a + u passes the headroom"""
    if m1_triode:
        return -current(-u, a, headroom)
    first = K / 2 * np.clip(a - u, 0, None) ** 2
    gate = a + u
    second = K / 2 * gate ** 2
    if headroom is not None:
        second = np.where(gate <= headroom, second, K * (gate * headroom - headroom ** 2 / 2))
    return second - first


def headroom_for(deviation_pct, a=None, u=U_END):
    # solve s D - D^2/2 = I_X/K + I1/K for D below s = a + u
    a = overdrive(50) if a is None else a
    needed = 2 * a * u / (1 + deviation_pct / 100) + (a - u) ** 2 / 2
    gate = a + u
    return gate - np.sqrt(gate ** 2 - 2 * needed)


def text(u, i_x):
    rows = np.column_stack([u, i_x, i_x])
    return "\n".join([HEADER] + ["".join(f"{value: .10e} " for value in row) for row in rows]) + "\n"


def write(folder, triode):
    """The square-law run, then the nine sweeps of VX - VY with the 50 kOhm ones in triode"""
    setting_cases.write_run(folder)
    for target in setting_cases.TARGETS_KOHM:
        for drive in DRIVES:
            headroom, m1_triode = triode[drive] if target == 50 else (None, False)
            i_x = current(GRID, overdrive(target), headroom, m1_triode)
            (folder / f"lin_{target}k_{drive}.txt").write_text(text(GRID, i_x))


def good_cases():
    """Headroom and triode device of each drive at 50 kOhm, by folder name"""
    cases = {"hand": HAND}
    for case, deviation in LIMIT_PCT.items():
        cases[case] = {"balanced": (headroom_for(1.5), False), "y_held": (headroom_for(deviation), False),
                       "x_held": (headroom_for(1.8), True)}
    return cases


def bad_cases():
    """Damaged copies of the hand case: folder name and the change to its files"""
    middle = len(GRID) // 2 + 2
    return {
        "bad_missing_file": remove("lin_50k_x_held.txt"),
        "bad_garbled_line": edit_field("lin_50k_balanced.txt", 5, 1, lambda field: field.replace("e", "S"), WIDTH),
        "bad_no_zero": drop_line("lin_50k_y_held.txt", middle),
        "bad_short_range": drop_line("lin_50k_balanced.txt", len(GRID) + 1),
    }


def write_cases(out):
    for case, triode in good_cases().items():
        print(f"writing {case}", flush=True)
        folder = out / case
        if folder.exists():
            shutil.rmtree(folder)
        write(folder, triode)
    for case, damage in bad_cases().items():
        print(f"writing {case}", flush=True)
        folder = out / case
        if folder.exists():
            shutil.rmtree(folder)
        write(folder, HAND)
        damage(folder)


if __name__ == "__main__":
    write_cases(HERE)
