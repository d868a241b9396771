"""Hand bench test cases"""

import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE.parent))
from case_files import drop_line, edit_field, remove  # noqa: E402

# Width of a field in the files the bench writes
WIDTH = 15
DC_HEADER = "".join(f" {name:<15}" for name in ["v-sweep", "i_x", "i_y"])
AC_HEADER = "".join(f" {name:<15}" for name in ["frequency", "r_ac"])
DROPS = ("1", "0.5", "0.25")

# Square-law resistor, G = 2 K (VDD - VC + Vov)
VDD = 5.0
K = 20e-6
TARGET = 50e3
GRID = np.linspace(VDD - 2, VDD, 41)
CROSSING = 4.6123
LOWER_R = 80e3
LOWER_TOP = 3.3

# Gaps of the ac resistance against the dc slope, in DROPS order
GAPS = {"ac_gap_negative_first": (-2.5, 1.5, 0.2),
        "ac_gap_negative_last": (0.2, 1.5, -2.5),
        "ac_gap_positive_last": (-1.5, 0.2, 2.5)}


def overdrive_for(vc_cross, k=K):
    """Vov that puts R = TARGET at this VC"""
    return vc_cross - VDD + 1 / (2 * k * TARGET)


def conductance(vc, vov, k=K):
    return 2 * k * np.clip(VDD - vc + vov, 0, None)


def top_case(r_top):
    # set R at VC = VDD to r_top, which makes Vov the overdrive at VDD
    vov = 1 / (2 * K * r_top)
    return conductance(GRID, vov)


def dc_text(vc, g, u):
    # give both ports the same slope on unequal standing currents
    rows = np.column_stack([vc, 1.0e-6 + u * g, 0.9e-6 + u * g])
    return "\n".join([DC_HEADER] + ["".join(f"{value: .8e} " for value in row) for row in rows]) + "\n"


def ac_text(r_ac):
    return f"{AC_HEADER}\n{1.0: .8e} {r_ac: .8e} \n"


def write(folder, vc, g, gaps=(0.0, 0.0, 0.0)):
    folder.mkdir(parents=True, exist_ok=True)
    for u in ("0.1", "-0.1"):
        (folder / f"hand_{u}.txt").write_text(dc_text(vc, g, float(u)))
    for drop, gap in zip(DROPS, gaps):
        r_dc = 1 / np.interp(vc[-1] - float(drop), vc, g)
        (folder / f"hand_ac_{drop}.txt").write_text(ac_text(r_dc * (1 + gap / 100)))


def good_cases():
    """Synthetic runs by folder name: VC grid, conductance and ac gaps in %"""
    base = conductance(GRID, overdrive_for(CROSSING))
    cases = {"square_law": (GRID, base, (0.0, 0.0, 0.0))}

    # hold R at 80 kOhm up to 3.3 V, so R also falls through 50 kOhm low in the sweep
    cases["two_crossings"] = (GRID, np.where(GRID <= LOWER_TOP + 1e-9, 1 / LOWER_R, base), (0.0, 0.0, 0.0))

    cases["top_just_above"] = (GRID, top_case(TARGET * 1.001), (0.0, 0.0, 0.0))
    cases["top_just_below"] = (GRID, top_case(TARGET * 0.999), (0.0, 0.0, 0.0))

    # keep K a fifth of the design's, so R stays above 50 kOhm everywhere
    cases["never_crosses"] = (GRID, conductance(GRID, overdrive_for(CROSSING), k=K / 5), (0.0, 0.0, 0.0))

    for case, gaps in GAPS.items():
        cases[case] = (GRID, base, gaps)

    # end the sweep 0.1 V short of VDD
    cases["bad_not_vdd"] = (GRID[:-2], base[:-2], (0.0, 0.0, 0.0))
    return cases


def bad_cases():
    """Damaged copies of square_law: folder name and the change to its files"""
    return {
        "bad_missing_file": remove("hand_ac_0.5.txt"),
        "bad_garbled_line": edit_field("hand_0.1.txt", 5, 1, lambda field: field.replace("e", "S"), WIDTH),
        "bad_nan": edit_field("hand_-0.1.txt", 7, 1, lambda field: "nan", WIDTH),
        "bad_sweeps_shifted": edit_field("hand_-0.1.txt", 11, 0, lambda field: f"{float(field) + 0.01:.8e}", WIDTH),
        "bad_sweeps_short": drop_line("hand_-0.1.txt", len(GRID) + 1),
    }


def write_cases(out):
    for case, (vc, g, gaps) in good_cases().items():
        print(f"writing {case}", flush=True)
        write(out / case, vc, g, gaps)
    base_vc, base_g, _ = good_cases()["square_law"]
    for case, damage in bad_cases().items():
        print(f"writing {case}", flush=True)
        folder = out / case
        if folder.exists():
            shutil.rmtree(folder)
        write(folder, base_vc, base_g)
        damage(folder)


if __name__ == "__main__":
    write_cases(HERE)
