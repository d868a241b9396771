"""Tune bench test cases"""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE.parent))
from case_files import cut_lines, drop_line, remove, replace_line, set_text  # noqa: E402

HEADER = "".join(f" {name:<15}" for name in ["v-sweep", "i_x", "i_y", "i_dd"])
DRIVES = ["balanced", "y_held", "x_held"]
FILES = {
    "tune_balanced_0.1.txt": 0.1,
    "tune_balanced_-0.1.txt": -0.1,
    "tune_balanced_0.5.txt": 0.5,
    "tune_balanced_-0.5.txt": -0.5,
    "tune_y_held_0.5.txt": 0.5,
    "tune_y_held_-0.5.txt": -0.5,
    "tune_x_held_0.5.txt": 0.5,
    "tune_x_held_-0.5.txt": -0.5,
}

# Square-law circuit
VDD = 5.0
K = 8e-6
OVERDRIVE = 0.75
GRID = np.linspace(0.0, VDD, 11)
PROBE_VC = 4.5
THIN = 5

# Points of the limit cases, one perturbation each
SLOPE_POINTS = {1.0: 0.0199, 1.5: 0.0201, 2.0: -0.0199, 2.5: -0.0201}
PORT_POINTS = {1.0: 0.0199, 1.5: 0.0201, 2.0: -0.0199, 2.5: -0.0201}
IDD_PEAKS = {"idd_peak_balanced": ("tune_balanced_-0.5.txt", 2.0, 123.4e-6),
             "idd_peak_held": ("tune_x_held_0.5.txt", 3.5, 117.9e-6)}

# Rises of R as VC falls, each planted at one VC against R one step above it
RISES = {"rise_just_past": {2.5: 0.0105}, "rise_just_under": {2.5: 0.0095},
         "rises_larger_first": {1.5: 0.012, 3.5: 0.006}, "rises_larger_second": {1.5: 0.006, 3.5: 0.012}}

# Slopes of both ports at one VC, as a multiple of the square law's, that leave R without a value
SLOPE_FAULTS = {"bad_slope_zero": (2.0, 0.0), "bad_slope_negative": (3.0, -1.0)}


def index_of(vc):
    return int(np.argmin(np.abs(GRID - vc)))


def overdrive(falling=False):
    """a = VDD - VC + Vov, or VC + Vov for a resistance that falls with VC"""
    return GRID + OVERDRIVE if falling else VDD - GRID + OVERDRIVE


def square_law(a, u, error=0.0):
    """I_X, I_Y and I_DD of the square-law pair with a mirror gain error"""
    first = K / 2 * np.clip(a - u, 0, None) ** 2
    second = K / 2 * np.clip(a + u, 0, None) ** 2
    into_x = second - (1 + error) * first
    out_of_y = (1 + error) * second - first
    supply = 40e-6 + 0.1 * (first + second)
    return into_x, out_of_y, supply


def sweeps(error=0.0, falling=False):
    a = overdrive(falling)
    run = {}
    for name, u in FILES.items():
        into_x, out_of_y, supply = square_law(a, u, error)
        run[name] = np.column_stack([GRID, into_x, out_of_y, supply])
    return run


def widen_slope(run, vc, gap):
    # scale I_X at +-0.1 V so that r_x / r_y = 1 + gap at one point
    index = index_of(vc)
    for name in ["tune_balanced_0.1.txt", "tune_balanced_-0.1.txt"]:
        run[name][index, 1] /= 1 + gap


def split_ports(run, name, vc, mismatch):
    # set I_Y so that (I_X - I_Y) / I_X = mismatch at one point
    index = index_of(vc)
    run[name][index, 2] = (1 - mismatch) * run[name][index, 1]


def raise_resistance(run, vc, rise):
    # scale both slopes at one point so that its R is 1 + rise times R one step above
    index = index_of(vc)
    a = overdrive()
    scale = (1 + rise) * a[index] / a[index + 1]
    for name in ["tune_balanced_0.1.txt", "tune_balanced_-0.1.txt"]:
        run[name][index, 1:3] /= scale


def scale_slopes(run, vc, factor):
    # move the +-0.1 V currents about their mean so that both slopes are factor times their own
    index = index_of(vc)
    plus = run["tune_balanced_0.1.txt"][index]
    minus = run["tune_balanced_-0.1.txt"][index]
    middle = (plus[1:3] + minus[1:3]) / 2
    half = (plus[1:3] - minus[1:3]) / 2
    plus[1:3] = middle + factor * half
    minus[1:3] = middle - factor * half


def text(sweep):
    rows = ["".join(f"{value: .8e} " for value in row) for row in sweep]
    return "\n".join([HEADER] + rows) + "\n"


def write(folder, run):
    folder.mkdir(parents=True, exist_ok=True)
    for name, sweep in run.items():
        (folder / name).write_text(text(sweep))


def good_cases():
    """Every synthetic case that the post script must read, by folder name"""
    cases = {
        "square_law": sweeps(),
        "square_law_falling": sweeps(falling=True),
        "mirror_error_2pct": sweeps(error=0.02),
        "mirror_error_1pct": sweeps(error=0.01),
        "port_mismatch_6pct": sweeps(error=0.041),
    }

    # put slopes 3% apart at the probe point
    run = sweeps()
    widen_slope(run, PROBE_VC, 0.03)
    cases["slopes_3pct_apart"] = run

    # step past the slope limit at four points
    run = sweeps()
    for vc, gap in SLOPE_POINTS.items():
        widen_slope(run, vc, gap)
    cases["slope_limits"] = run

    # step past the port limit in one sweep of each case
    for drive in DRIVES:
        for step in ["0.5", "-0.5"]:
            run = sweeps()
            for vc, mismatch in PORT_POINTS.items():
                split_ports(run, f"tune_{drive}_{step}.txt", vc, mismatch)
            cases[f"port_limits_{drive}_{step}"] = run

    # plant one supply peak
    for case, (name, vc, peak) in IDD_PEAKS.items():
        run = sweeps()
        run[name][index_of(vc), 3] = peak
        cases[case] = run

    # plant rises of R as VC falls
    for case, rises in RISES.items():
        run = sweeps()
        for vc, rise in rises.items():
            raise_resistance(run, vc, rise)
        cases[case] = run
    return cases


def refused_cases():
    """Square-law cases with one point whose R has no value, which the post script must refuse"""
    cases = {}
    for case, (vc, factor) in SLOPE_FAULTS.items():
        run = sweeps()
        scale_slopes(run, vc, factor)
        cases[case] = run
    return cases


def bad_cases():
    """Damaged copies of the square-law case: folder name and the change to its files"""
    return {
        "bad_missing_file": remove("tune_x_held_-0.5.txt"),
        "bad_garbled_line": replace_line("tune_y_held_0.5.txt", 5,
                                         " 1.50000000e+00  1.0934e-0S  1.10373739e-05  5.44634300e-05 "),
        "bad_short_line": replace_line("tune_balanced_0.5.txt", 7,
                                       " 2.50000000e+00  1.23426446e-05  1.31916023e-05"),
        "bad_missing_column": cut_lines("tune_balanced_-0.1.txt", 48),
        "bad_nan": replace_line("tune_balanced_-0.5.txt", 4,
                                " 1.00000000e+00 -1.31916023e-05 nan  7.22372646e-05 "),
        "bad_grid_shifted": replace_line("tune_x_held_0.5.txt", 6,
                                         " 2.10000000e+00  1.03735333e-05  1.55830223e-05  8.86405128e-05 "),
        "bad_grid_short": drop_line("tune_y_held_-0.5.txt", 12),
        "bad_empty_file": set_text("tune_balanced_0.1.txt", ""),
        "bad_header_only": set_text("tune_balanced_0.1.txt", HEADER + "\n"),
    }


def write_cases(out):
    for case, run in {**good_cases(), **refused_cases()}.items():
        print(f"writing {case}", flush=True)
        write(out / case, run)
    for case, damage in bad_cases().items():
        print(f"writing {case}", flush=True)
        folder = out / case
        if folder.exists():
            shutil.rmtree(folder)
        write(folder, sweeps())
        damage(folder)


def thin(run_folder, out):
    # keep the header and every fifth VC point of each sweep, as written
    folder = out / "typical_tt"
    folder.mkdir(parents=True, exist_ok=True)
    for name in FILES:
        lines = (Path(run_folder) / name).read_text().splitlines()
        kept = [lines[0]] + lines[1::THIN]
        (folder / name).write_text("\n".join(kept) + "\n")
        print(f"thinned {name}: {len(lines) - 1} to {len(kept) - 1} points", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Write the tune bench test cases")
    parser.add_argument("--out", type=Path, default=HERE, help="folder to write the cases into")
    parser.add_argument("--thin", metavar="RUNDIR", help="thin the eight sweeps of an ngspice run into typical_tt")
    arguments = parser.parse_args()
    if arguments.thin:
        thin(arguments.thin, arguments.out)
    else:
        write_cases(arguments.out)


if __name__ == "__main__":
    main()
