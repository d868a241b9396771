"""Port-mismatch bench test cases"""

import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE.parent))
from case_files import load  # noqa: E402

HEADER = "".join(f" {name:<17}" for name in ["v-sweep", "i_x", "i_y"])
DRIVES = ("balanced", "y_held", "x_held")
POINTS = np.array([-0.5, 0.5])
CONDUCTANCE = 1 / 50e3


setting_cases = load("setting_cases_for_ports", HERE.parent / "setting" / "make_cases.py")

# (I_X - I_Y) / I_X in % at +0.5 V and -0.5 V, by drive
MISMATCHES = {
    "hand": {"balanced": (1.0, -0.3), "y_held": (-1.5, 0.2), "x_held": (0.5, 0.8)},
    "worst_first": {"balanced": (-2.5, 2.5), "y_held": (1.5, -1.5), "x_held": (0.2, 0.2)},
    "worst_last": {"balanced": (0.2, 0.2), "y_held": (-1.5, 1.5), "x_held": (2.5, -2.5)},
}


def text(u, i_x, i_y):
    rows = np.column_stack([u, i_x, i_y])
    return "\n".join([HEADER] + ["".join(f"{value: .10e} " for value in row) for row in rows]) + "\n"


def write(folder, mismatches, points=POINTS, dead=None):
    """The square-law run, then I_X and I_Y at -0.5 V and +0.5 V in each drive"""
    if folder.exists():
        shutil.rmtree(folder)
    setting_cases.write_run(folder, window=setting_cases.WINDOW)
    for drive in DRIVES:
        positive, negative = mismatches[drive]
        u = points[drive] if isinstance(points, dict) else points
        i_x = CONDUCTANCE * u
        if drive == dead:
            i_x[u > 0] = 0.0
        i_y = i_x * (1 - np.where(u > 0, positive, negative) / 100)
        (folder / f"ports_{drive}.txt").write_text(text(u, i_x, i_y))


def write_cases(out):
    for case, mismatches in MISMATCHES.items():
        print(f"writing {case}", flush=True)
        write(out / case, mismatches)

    # stop balanced at 0.45 V, and leave y_held without current at +0.5 V
    print("writing bad_no_point", flush=True)
    short = {drive: POINTS for drive in DRIVES} | {"balanced": np.array([-0.5, 0.45])}
    write(out / "bad_no_point", MISMATCHES["hand"], points=short)
    print("writing bad_zero_current", flush=True)
    write(out / "bad_zero_current", MISMATCHES["hand"], dead="y_held")

    # drop the file of the window that the deck searched
    print("writing bad_no_window", flush=True)
    write(out / "bad_no_window", MISMATCHES["hand"])
    (out / "bad_no_window" / "setting_window.txt").unlink()


if __name__ == "__main__":
    write_cases(HERE)
