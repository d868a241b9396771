"""Hand bench: simulated R at the 50 kOhm setting against the sizing's hand equation"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from floating_resistor import sizing  # noqa: E402

TARGET = 50e3
DROPS = ("1", "0.5", "0.25")


class BenchError(RuntimeError):
    """The bench's output is missing or unreadable"""


def read(path, columns):
    """One wrdata file: a header, then rows of numbers"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no data")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != columns or not np.all(np.isfinite(values)):
            raise BenchError(f"{path.name} line {number} has not {columns} finite numbers: {line.strip()!r}")
        rows.append(values)
    return np.array(rows)


def slope_r(folder):
    """VC and the small-signal R, the mean of the resistances seen at X and at Y"""
    plus, minus = read(Path(folder, "hand_0.1.txt"), 3), read(Path(folder, "hand_-0.1.txt"), 3)
    if plus.shape != minus.shape or not np.array_equal(plus[:, 0], minus[:, 0]):
        raise BenchError("hand_0.1.txt and hand_-0.1.txt do not share one VC sweep")
    with np.errstate(divide="ignore"):
        r_x = 0.2 / (plus[:, 1] - minus[:, 1])
        r_y = 0.2 / (plus[:, 2] - minus[:, 2])
    return plus[:, 0], (r_x + r_y) / 2


def crossing(vc, r, target=TARGET):
    """The highest VC at which R falls through the target, interpolated in conductance"""
    for k in range(len(vc) - 1, 0, -1):
        if 0 < r[k - 1] <= target < r[k] or (r[k] > 0 and r[k - 1] > 0 and r[k] <= target < r[k - 1]):
            g0, g1 = 1 / r[k - 1], 1 / r[k]
            return vc[k - 1] + (1 / target - g0) / (g1 - g0) * (vc[k] - vc[k - 1])
    raise BenchError(f"R never crosses {target / 1e3:g} kOhm over VC {vc[0]:.2f} V to {vc[-1]:.2f} V")


def ac_gap(folder, vc, r):
    """Largest gap in % between the ac resistance and the dc slope at the same VC"""
    top = vc[-1]
    gaps = []
    for drop in DROPS:
        if not vc[0] <= top - float(drop) <= top:
            raise BenchError(f"the sweep from {vc[0]:g} V does not reach VDD - {drop} V, where the ac run was made")
        data = read(Path(folder, f"hand_ac_{drop}.txt"), 2)
        r_ac = data[0, 1]
        r_dc = 1 / np.interp(top - float(drop), vc, 1 / r)
        gaps.append(100 * (r_ac / r_dc - 1))
    return max(gaps, key=abs), gaps


def figures(folder, kit, w15):
    vc, r = slope_r(folder)
    if kit is not None and abs(vc[-1] - kit.corner.vdd) > 1e-6:
        raise BenchError(f"the sweep ends at {vc[-1]:g} V, not at VDD = {kit.corner.vdd:g} V")
    vc_50k = crossing(vc, r)
    worst, gaps = ac_gap(folder, vc, r)
    out = {"vc_50k_v": vc_50k, "r_ac_gap_pct": worst}
    for drop, gap in zip(DROPS, gaps):
        out[f"r_ac_gap_{drop.replace('.', 'p')}v_pct"] = gap
    if kit is not None:
        r_hand = sizing.r_hand(kit, vc_50k, w15)
        out.update(r_hand_kohm=r_hand / 1e3, k_ua=kit.k1 * 1e6, vov15_v=kit.vov15(vc_50k, w15),
                   r_error_pct=100 * (r_hand / TARGET - 1))
    return out


def main():
    return sizing.run_post("hand", figures, (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
