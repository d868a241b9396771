"""Low end of the span with M3 in triode"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "floating_resistor" / "tb"))
import tune  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def low_end(folder):
    """Where R is least over the whole VC sweep and over the counted points, and why the points below are refused"""
    run = tune.read_run(str(folder))
    vc = run[tune.sweep_names()[0]][:, 0]
    r_x, r_y = tune.slopes(run)
    resistance = (r_x + r_y) / 2
    counted = tune.counted(run)
    if not counted.any():
        raise tune.TuneError(f"{folder}: no VC point is counted")
    positive = np.where(resistance > 0, resistance, np.inf)
    lowest = int(np.argmin(positive))
    first = int(np.flatnonzero(counted)[0])

    # name the worst port agreement one grid step below the counted range
    refused = "none, the sweep is counted from its first point"
    if first > 0:
        below = first - 1
        mismatches = {f"{drive} {step} V": 100 * tune.port_mismatch(run[tune.file_name(drive, step)])[below]
                      for drive in tune.DRIVES for step in tune.PORT_STEPS}
        worst = max(mismatches, key=lambda name: abs(mismatches[name]))
        refused = f"{worst} at VC = {vc[below]:.2f} V ({mismatches[worst]:+.2f} %)"
        if tune.port_agreement(run)[below]:
            refused = f"the slopes at VC = {vc[below]:.2f} V"
    return {"vc_counted_from": vc[first], "r_min_counted_kohm": resistance[counted].min() / 1e3,
            "r_min_kohm": positive[lowest] / 1e3, "vc_r_min": vc[lowest], "r_vc0_kohm": resistance[0] / 1e3,
            "refused_by": refused}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the low end of the span in a tune run of every corner")
    parser.add_argument("runs", help="the folder holding one tune run folder per corner, as signoff sim leaves it")
    args = parser.parse_args(argv)
    print("| Corner | Counted from VC (V) | Least counted R (kOhm) | Least R of the sweep (kOhm) | at VC (V) | R at VC = 0 (kOhm) | First refused point |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        folder = Path(args.runs, corner)
        print(f"low_end: reading {folder}", file=sys.stderr)
        try:
            found = low_end(folder)
        except tune.TuneError as error:
            print(f"low_end: {error}", file=sys.stderr)
            return 1
        print(f"| {corner} | {found['vc_counted_from']:.2f} | {found['r_min_counted_kohm']:.1f} | {found['r_min_kohm']:.1f} |"
              f" {found['vc_r_min']:.2f} | {found['r_vc0_kohm']:.1f} | {found['refused_by']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
