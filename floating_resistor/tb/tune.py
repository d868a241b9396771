"""Tune bench post script"""

import math
import os
import re
import sys

import numpy as np

HEADER = ["v-sweep", "i_x", "i_y", "i_dd"]
DRIVES = ["balanced", "y_held", "x_held"]
SLOPE_STEPS = ["0.1", "-0.1"]
PORT_STEPS = ["0.5", "-0.5"]
LIMIT = 0.02
GRID_TOLERANCE = 1e-6
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
USAGE = "usage: tune.py RUNDIR (or set SIGNOFF_DIR)"


class TuneError(Exception):
    pass


def file_name(drive, step):
    return f"tune_{drive}_{step}.txt"


def sweep_names():
    names = [file_name("balanced", step) for step in SLOPE_STEPS]
    return names + [file_name(drive, step) for drive in DRIVES for step in PORT_STEPS]


def read_sweep(path):
    """One wrdata sweep as rows of VC, I_X, I_Y and I_DD"""
    name = os.path.basename(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TuneError(f"{name}: missing from {os.path.dirname(path) or '.'}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TuneError(f"{name}: cannot be read ({error})") from None

    # drop trailing blank lines, which are not part of the sweep
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise TuneError(f"{name}: empty file")
    if lines[0].split() != HEADER:
        raise TuneError(f"{name}: header names '{' '.join(lines[0].split())}', not '{' '.join(HEADER)}'")

    # check every field of each row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise TuneError(f"{name}: line {number} holds {len(fields)} values, not {len(HEADER)}")
        for column, field in zip(HEADER, fields):
            if field.lower().lstrip("+-") == "nan":
                raise TuneError(f"{name}: line {number}: {column} is NaN")
            if not NUMBER.fullmatch(field):
                raise TuneError(f"{name}: line {number}: {column} '{field}' is not a number")
        rows.append([float(field) for field in fields])
    if not rows:
        raise TuneError(f"{name}: header only, no VC points")
    return np.array(rows)


def read_run(folder):
    """The eight sweeps of one run, checked to share one VC grid"""
    if not os.path.isdir(folder):
        raise TuneError(f"run folder {folder} not found")
    missing = [name for name in sweep_names() if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise TuneError(f"missing from {folder}: {', '.join(missing)}")
    run = {name: read_sweep(os.path.join(folder, name)) for name in sweep_names()}

    # compare every grid with the first
    reference_name = sweep_names()[0]
    reference = run[reference_name][:, 0]
    for name, sweep in run.items():
        grid = sweep[:, 0]
        if len(grid) != len(reference):
            raise TuneError(f"{name}: VC grid has {len(grid)} points, {reference_name} has {len(reference)}")
        differing = np.flatnonzero(np.abs(grid - reference) > GRID_TOLERANCE)
        if differing.size:
            index = differing[0]
            raise TuneError(f"{name}: VC grid differs from {reference_name} at line {index + 2}"
                            f" ({grid[index]:g} V against {reference[index]:g} V)")
    return run


def slopes(run):
    """Small-signal resistances r_x and r_y in ohms, from the balanced +-0.1 V sweeps"""
    plus = run[file_name("balanced", "0.1")]
    minus = run[file_name("balanced", "-0.1")]
    with np.errstate(divide="ignore", invalid="ignore"):
        r_x = 0.2 / (plus[:, 1] - minus[:, 1])
        r_y = 0.2 / (plus[:, 2] - minus[:, 2])
    return r_x, r_y


def slope_agreement(r_x, r_y):
    with np.errstate(divide="ignore", invalid="ignore"):
        return (r_x > 0) & (r_y > 0) & (np.abs(r_x / r_y - 1) <= LIMIT)


def port_mismatch(sweep):
    """(I_X - I_Y) / I_X at each VC point of one sweep"""
    with np.errstate(divide="ignore", invalid="ignore"):
        return (sweep[:, 1] - sweep[:, 2]) / sweep[:, 1]


def port_agreement(run):
    # The circuit is symmetric under swapping X and Y, so r_x equals r_y on a
    # nominal schematic and only this condition can reject a point.
    agree = np.ones(len(run[sweep_names()[0]]), dtype=bool)
    for drive in DRIVES:
        for step in PORT_STEPS:
            agree &= np.abs(port_mismatch(run[file_name(drive, step)])) <= LIMIT
    return agree


def counted(run):
    """VC points whose slopes and port currents agree within 2%"""
    r_x, r_y = slopes(run)
    return slope_agreement(r_x, r_y) & port_agreement(run)


def rise(vc, resistance):
    """Largest rise of R as VC falls in percent, against the least R at any higher VC, and the VC where it lies"""
    # refuse a point whose R cannot be judged
    for point, value in zip(vc, resistance):
        if not (math.isfinite(value) and value > 0):
            raise TuneError(f"R at VC = {point:.4g} V is {value:.4g} ohm, not a finite positive resistance,"
                            " so the rise of R as VC falls cannot be judged")

    # take the least R above each point, from the top of the sweep down
    order = np.argsort(vc, kind="stable")
    vc, resistance = vc[order], resistance[order]
    least_above = np.minimum.accumulate(resistance[::-1])[::-1][1:]
    rises = 100 * (resistance[:-1] / least_above - 1)
    worst = int(np.argmax(rises))
    return rises[worst], vc[worst]


def figures(run):
    """Figures of the run by name, without r_min_kohm and r_max_kohm when no point is counted"""
    vc = run[sweep_names()[0]][:, 0]
    r_x, r_y = slopes(run)
    resistance = (r_x + r_y) / 2
    mask = counted(run)

    result = {"points_counted": int(np.count_nonzero(mask))}
    if mask.any():
        indices = np.flatnonzero(mask)
        lowest = indices[np.argmin(resistance[indices])]
        highest = indices[np.argmax(resistance[indices])]
        result["r_min_kohm"] = resistance[lowest] / 1e3
        result["vc_min_v"] = vc[lowest]
        result["r_max_kohm"] = resistance[highest] / 1e3
        result["vc_max_v"] = vc[highest]
    result["r_vdd_kohm"] = resistance[-1] / 1e3

    # judge the rise over every point, counted or not
    if len(vc) > 1:
        result["r_rise_pct"], result["vc_rise_v"] = rise(vc, resistance)
    result["idd_max_ua"] = max(sweep[:, 3].max() for sweep in run.values()) * 1e6
    return result


def format_value(value):
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print(USAGE, file=sys.stderr)
        return 2

    try:
        run = read_run(folder)
        result = figures(run)
    except TuneError as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1

    # report the read, then every figure
    points = len(run[sweep_names()[0]])
    print(f"tune: read {len(run)} sweeps of {points} VC points from {folder}")
    for name, value in result.items():
        print(f"{name} = {format_value(value)}")
    if not result["points_counted"]:
        print("tune: no VC point was counted, so r_min_kohm and r_max_kohm are left out")
    if "r_rise_pct" not in result:
        print("tune: the sweep holds one VC point, so r_rise_pct is left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
