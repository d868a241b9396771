"""Offset bench test cases"""

import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE.parent))
from case_files import load  # noqa: E402

HEADER = "".join(f" {name:<17}" for name in ["v-sweep", "i_x", "i_y"])
DRIVES = ("balanced", "y_held", "x_held")
GRID = np.round(np.linspace(-0.1, 0.1, 21), 10)
CONDUCTANCE = 1 / 50e3


setting_cases = load("setting_cases_for_offset", HERE.parent / "setting" / "make_cases.py")

# Offset in mV of each drive, in DRIVES order
OFFSETS = {"hand": (1.3, -2.7, 0.4),
           "worst_negative_first": (-2.5, 1.5, 0.2),
           "worst_negative_last": (0.2, 1.5, -2.5),
           "worst_positive_last": (-1.5, 0.2, 2.5),
           "zero_on_grid": (10.0, 0.0, -20.0)}
BEYOND_MV = 150.0


def text(u, i_x):
    rows = np.column_stack([u, i_x, i_x])
    return "\n".join([HEADER] + ["".join(f"{value: .10e} " for value in row) for row in rows]) + "\n"


def write(folder, offsets, falling=()):
    """The square-law run, then a straight I_X through zero at each drive's offset"""
    if folder.exists():
        shutil.rmtree(folder)
    setting_cases.write_run(folder, window=setting_cases.WINDOW)
    for drive, offset in zip(DRIVES, offsets):
        sense = -1 if drive in falling else 1
        i_x = sense * CONDUCTANCE * (GRID - offset / 1e3)
        (folder / f"offset_{drive}.txt").write_text(text(GRID, i_x))


def write_cases(out):
    for case, offsets in OFFSETS.items():
        print(f"writing {case}", flush=True)
        write(out / case, offsets)

    # move y_held's zero beyond the sweep, and turn x_held's current over
    print("writing bad_no_zero", flush=True)
    write(out / "bad_no_zero", (1.3, BEYOND_MV, 0.4))
    print("writing bad_falling", flush=True)
    write(out / "bad_falling", OFFSETS["hand"], falling=("x_held",))

    # drop the file of the window that the deck searched
    print("writing bad_no_window", flush=True)
    write(out / "bad_no_window", OFFSETS["hand"])
    (out / "bad_no_window" / "setting_window.txt").unlink()


if __name__ == "__main__":
    write_cases(HERE)
