"""Settings of the floating resistor's benches"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tune  # noqa: E402

COLUMNS = ("vc", "r_kohm", "reached", "r_check_kohm")
WINDOW_COLUMNS = ("window_centre", "window_from", "window_to")
WINDOW_FILE = "setting_window.txt"
VC_TOLERANCE = 0.005
CHECK_LIMIT = 0.01
TIE_TOLERANCE = 1e-4


class SettingError(RuntimeError):
    """A setting is missing, unreadable or breaks the rule"""


def find(vc, resistance, counted, target):
    """VC, R and whether R is the target, by the rule of the specification

    The highest crossing of the target between two counted points, interpolated
    in conductance. Else, of the counted points whose abs(ln(R / target)) lies
    within 1e-4 of the least, the one at the highest VC, so that a flat R that
    ties to rounding gives the same point in the deck and here.
    """
    counted = np.asarray(counted, dtype=bool)
    if not counted.any():
        raise SettingError("no VC point is counted, so no setting exists")
    goal = 1 / target
    for k in range(len(vc) - 1, 0, -1):
        if not (counted[k] and counted[k - 1]):
            continue
        g0, g1 = 1 / resistance[k - 1], 1 / resistance[k]
        if (g0 - goal) * (g1 - goal) <= 0 and g0 != g1:
            return vc[k - 1] + (goal - g0) / (g1 - g0) * (vc[k] - vc[k - 1]), target, True

    # take the highest VC among the points that tie for the nearest
    indices = np.flatnonzero(counted)
    distance = np.abs(np.log(resistance[indices] / target))
    ties = indices[distance <= distance.min() + TIE_TOLERANCE]
    nearest = ties[np.argmax(vc[ties])]
    return vc[nearest], resistance[nearest], False


def read_run(folder):
    """A run's tune sweeps, raising SettingError on a bad file"""
    try:
        return tune.read_run(str(folder))
    except tune.TuneError as error:
        raise SettingError(str(error)) from None


def grid_of(run):
    return run[tune.sweep_names()[0]][:, 0]


def on_sweeps(run, target):
    """The setting that the rule gives on tune sweeps already read"""
    r_x, r_y = tune.slopes(run)
    return find(grid_of(run), (r_x + r_y) / 2, tune.counted(run), target)


def from_sweeps(folder, target):
    """The setting that the rule gives on a run's tune sweeps"""
    return on_sweeps(read_run(folder), target)


def read_table(path, header, least, error=SettingError):
    """A wrdata file as an array of rows under its header's names, raising `error` on a bad file"""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != header:
        raise error(f"{path.name}: header is not '{' '.join(header)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise error(f"{path.name}: line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise error(f"{path.name}: line {number} does not hold {len(header)} finite numbers")
        rows.append(values)
    if len(rows) < least:
        raise error(f"{path.name}: {len(rows)} points, fewer than {least}")
    return np.array(rows)


def read_rising_table(path, header, least, error=SettingError):
    """A wrdata file as by read_table, whose first column must also rise"""
    data = read_table(path, header, least, error)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{Path(path).name}: the {header[0]} column does not rise")
    return data


def at_frequency(frequency, values, where, name, error=SettingError):
    """A curve's value at one frequency, interpolated in log f, raising `error` outside the sweep"""
    if not frequency[0] <= where <= frequency[-1]:
        raise error(f"{name}: the sweep covers {frequency[0]:g} Hz to {frequency[-1]:g} Hz, not {where:g} Hz")
    return float(np.interp(math.log(where), np.log(frequency), values))


def read_named(path):
    """A wrdata file of one operating point as a dict, by its header's names"""
    path = Path(path)
    if not path.is_file():
        raise SettingError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise SettingError(f"{path.name} must hold a header and one row, not {len(lines)} lines")
    names, fields = lines[0].split(), lines[1].split()
    if len(names) != len(fields):
        raise SettingError(f"{path.name}: {len(names)} names against {len(fields)} values")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise SettingError(f"{path.name}: a value is not numeric: {lines[1].strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise SettingError(f"{path.name}: a value is not finite")
    return dict(zip(names, values))


def read_window(folder, grid):
    """The window of VC that a Monte Carlo bench searched, checked against its sweeps' grid"""
    row = read_named(Path(folder, WINDOW_FILE))
    missing = [column for column in WINDOW_COLUMNS if column not in row]
    if missing:
        raise SettingError(f"{WINDOW_FILE} has no column {', '.join(missing)}")
    centre, low, high = (row[column] for column in WINDOW_COLUMNS)
    if not low < high:
        raise SettingError(f"{WINDOW_FILE}: the window runs from {low:.4f} V to {high:.4f} V")

    # the sweeps, which share one grid, must cover the window and no more
    if abs(grid[0] - low) > tune.GRID_TOLERANCE or abs(grid[-1] - high) > tune.GRID_TOLERANCE:
        raise SettingError(f"the sweeps run from {grid[0]:.4f} V to {grid[-1]:.4f} V,"
                           f" not over the window {low:.4f} V to {high:.4f} V")
    return {"centre": centre, "from": low, "to": high}


def read(folder, target_kohm, window=False):
    """The setting that the deck found for one target, checked against the rule on its own sweeps

    With window, the deck searched a window of VC about the corner's nominal
    setting, which must hold a counted crossing of the target.
    """
    name = f"setting_{target_kohm:g}k.txt"
    row = read_named(Path(folder, name))
    missing = [column for column in COLUMNS if column not in row]
    if missing:
        raise SettingError(f"{name} has no column {', '.join(missing)}")
    if row["reached"] not in (0.0, 1.0):
        raise SettingError(f"{name}: reached is {row['reached']:g}, not 0 or 1")
    if abs(row["r_check_kohm"] / row["r_kohm"] - 1) > CHECK_LIMIT:
        raise SettingError(f"{name}: R at VC = {row['vc']:.4f} V is {row['r_check_kohm']:.3f} kOhm,"
                           f" more than 1% from {row['r_kohm']:.3f} kOhm")

    # repeat the search on the sweeps the deck wrote
    run = read_run(folder)
    vc, r, reached = on_sweeps(run, target_kohm * 1e3)
    if reached != bool(row["reached"]) or abs(vc - row["vc"]) > VC_TOLERANCE:
        raise SettingError(f"{name}: the deck set VC = {row['vc']:.4f} V ({'reached' if row['reached'] else 'nearest'}),"
                           f" the rule on its sweeps gives {vc:.4f} V ({'reached' if reached else 'nearest'})")
    chosen = {"vc": row["vc"], "r_kohm": row["r_kohm"], "reached": bool(row["reached"])}
    if not window:
        return chosen

    # a windowed search has no nearest R to fall back on
    bounds = read_window(folder, grid_of(run))
    if not chosen["reached"]:
        raise SettingError(f"{name}: the window {bounds['from']:.4f} V to {bounds['to']:.4f} V holds no counted"
                           f" crossing of {target_kohm:g} kOhm")
    return {**chosen, "centre": bounds["centre"], "shift_mv": 1e3 * (chosen["vc"] - bounds["centre"])}



def run_post(name, figures, errors, argv=None):
    """A bench's post script: read the run folder, print each figure, exit 1 on any refused input"""
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print(f"{name}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    print(f"{name}: reading the sweeps of {folder}", flush=True)
    try:
        result = figures(folder)
    except (SettingError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {tune.format_value(value)}")
    return 0
