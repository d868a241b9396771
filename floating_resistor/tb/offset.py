"""Offset bench post script"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lin  # noqa: E402
import setting  # noqa: E402
import tune  # noqa: E402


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
    setting.read(folder, 50)
    result = {}
    for drive in lin.DRIVES:
        u, current, _ = lin.read_sweep(Path(folder, f"offset_{drive}.txt"))
        result[f"vos_{drive}_mv"] = 1e3 * zero_crossing(u, current)
    return {"vos_mv": lin.worst(list(result.values())), **result}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print("offset: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    print(f"offset: reading the sweeps of {folder}", flush=True)
    try:
        result = figures(folder)
    except (OffsetError, lin.LinError, setting.SettingError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {tune.format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
