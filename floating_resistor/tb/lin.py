"""Linearity bench post script"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import setting  # noqa: E402

DRIVES = ("balanced", "y_held", "x_held")
SETTINGS = {50: "deviation_pct", 25: "deviation_25k_pct", 100: "deviation_100k_pct"}
HEADER = ["v-sweep", "i_x", "i_y"]
U_FROM = 0.05
U_TO = 0.5
GRID_TOLERANCE = 1e-6


class LinError(RuntimeError):
    """The bench's sweeps are missing, unreadable or do not cover the chord range"""


def read_sweep(path, least=3):
    """One sweep of VX - VY as the arrays u, I_X and I_Y"""
    path = Path(path)
    if not path.is_file():
        raise LinError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise LinError(f"{path.name}: header is not '{' '.join(HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LinError(f"{path.name}: line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != len(HEADER) or not np.all(np.isfinite(values)):
            raise LinError(f"{path.name}: line {number} does not hold {len(HEADER)} finite numbers")
        rows.append(values)
    if len(rows) < least:
        raise LinError(f"{path.name}: {len(rows)} points, fewer than {least}")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def deviations(u, current):
    """Chord resistance against the slope at u = 0, in %, at every u with 0.05 V <= abs(u) <= 0.5 V"""
    if np.any(np.diff(u) <= 0):
        raise LinError("the sweep of VX - VY does not rise")
    zero = np.flatnonzero(np.abs(u) < GRID_TOLERANCE)
    if zero.size != 1 or zero[0] in (0, len(u) - 1):
        raise LinError("the sweep has no inner point at VX - VY = 0")
    k = zero[0]
    if u[0] > -U_TO + GRID_TOLERANCE or u[-1] < U_TO - GRID_TOLERANCE:
        raise LinError(f"the sweep covers {u[0]:g} V to {u[-1]:g} V, not +-{U_TO:g} V")
    slope = (current[k + 1] - current[k - 1]) / (u[k + 1] - u[k - 1])
    if slope <= 0:
        raise LinError(f"I_X falls with VX - VY at 0 V (slope {slope:g} S)")
    chord = (np.abs(u) >= U_FROM - GRID_TOLERANCE) & (np.abs(u) <= U_TO + GRID_TOLERANCE)
    with np.errstate(divide="ignore", invalid="ignore"):
        r_chord = u[chord] / (current[chord] - current[k])
    return u[chord], 100 * (r_chord * slope - 1), 1 / slope


def worst(values):
    """The value of largest magnitude, with its sign"""
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        return np.inf
    return float(values[np.argmax(np.abs(values))])


def figures(folder):
    """Every figure of one run"""
    result = {}
    for target, name in SETTINGS.items():
        chosen = setting.read(folder, target)
        by_drive = {}
        for drive in DRIVES:
            u, current, _ = read_sweep(Path(folder, f"lin_{target}k_{drive}.txt"))
            chord_u, deviation, r_slope = deviations(u, current)
            by_drive[drive] = (chord_u, deviation, r_slope)
        every = np.concatenate([deviation for _, deviation, _ in by_drive.values()])
        result[name] = abs(worst(every))
        if target == 50:
            # print each drive and each sign, so that a triode device shows where it sits
            for drive, (chord_u, deviation, r_slope) in by_drive.items():
                result[f"deviation_{drive}_pct"] = worst(deviation)
                result[f"deviation_{drive}_pos_pct"] = worst(deviation[chord_u > 0])
                result[f"deviation_{drive}_neg_pct"] = worst(deviation[chord_u < 0])
            result["r_slope_kohm"] = by_drive["balanced"][2] / 1e3
            result["r_set_error_pct"] = 100 * (by_drive["balanced"][2] / (chosen["r_kohm"] * 1e3) - 1)
    return result


def main(argv=None):
    return setting.run_post("lin", figures, (LinError,), argv)


if __name__ == "__main__":
    sys.exit(main())
