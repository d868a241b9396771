"""Offset bench post script"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lin  # noqa: E402
import setting  # noqa: E402


class OffsetError(RuntimeError):
    """The sweep has no single zero of I_X"""


def zero_crossing(u, current):
    """VX - VY at which I_X is zero, interpolated between the two points around it"""
    if np.any(np.diff(u) <= 0):
        raise OffsetError("the sweep of VX - VY does not rise")
    sign = np.sign(current)
    changes = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    if changes.size == 0:
        raise OffsetError(f"I_X keeps one sign from {u[0]:g} V to {u[-1]:g} V")
    if np.any(np.diff(current) <= 0):
        raise OffsetError("I_X does not rise with VX - VY over the sweep")
    k = changes[0]
    if current[k] == current[k + 1]:
        return float(u[k])
    return float(u[k] - current[k] * (u[k + 1] - u[k]) / (current[k + 1] - current[k]))


def figures(folder):
    chosen = setting.read(folder, 50, window=True)
    result = {}
    for drive in lin.DRIVES:
        u, current, _ = lin.read_sweep(Path(folder, f"offset_{drive}.txt"))
        result[f"vos_{drive}_mv"] = 1e3 * zero_crossing(u, current)
    return {"vos_mv": lin.worst(list(result.values())), **result,
            "setting_shift_mv": chosen["shift_mv"]}


def main(argv=None):
    return setting.run_post("offset", figures, (OffsetError, lin.LinError), argv)


if __name__ == "__main__":
    sys.exit(main())
