"""Port-mismatch bench post script"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lin  # noqa: E402
import setting  # noqa: E402

U = 0.5


class PortsError(RuntimeError):
    """The run has no point at +-0.5 V or no current there"""


def mismatch(u, i_x, i_y, at):
    """100 (I_X - I_Y) / I_X at VX - VY = at"""
    index = np.flatnonzero(np.abs(u - at) < lin.GRID_TOLERANCE)
    if index.size != 1:
        raise PortsError(f"the run has no single point at VX - VY = {at:g} V")
    k = index[0]
    if i_x[k] == 0:
        raise PortsError(f"I_X is zero at VX - VY = {at:g} V")
    return 100 * (i_x[k] - i_y[k]) / i_x[k]


def figures(folder):
    chosen = setting.read(folder, 50, window=True)
    result = {}
    for drive in lin.DRIVES:
        u, i_x, i_y = lin.read_sweep(Path(folder, f"ports_{drive}.txt"), least=2)
        result[f"mismatch_{drive}_pos_pct"] = mismatch(u, i_x, i_y, U)
        result[f"mismatch_{drive}_neg_pct"] = mismatch(u, i_x, i_y, -U)
    worst = {sense: lin.worst([value for name, value in result.items() if name.endswith(f"_{sense}_pct")])
             for sense in ("pos", "neg")}
    return {"mismatch_pos_pct": worst["pos"], "mismatch_neg_pct": worst["neg"], **result,
            "setting_shift_mv": chosen["shift_mv"]}


def main(argv=None):
    return setting.run_post("ports", figures, (PortsError, lin.LinError), argv)


if __name__ == "__main__":
    sys.exit(main())
