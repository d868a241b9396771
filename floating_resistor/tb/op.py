"""Operating-point bench: M15's current against the sizing's design"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from outline_cells import sizing  # noqa: E402


DRIVES = ("balanced", "y_held", "x_held")


class BenchError(RuntimeError):
    """The bench's output is missing or unreadable"""


def read_named(path):
    """A one-row wrdata file as a dict, by its header's names"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise BenchError(f"{path.name} must hold a header and one row, not {len(lines)} lines")
    names, fields = lines[0].split(), lines[1].split()
    if len(names) != len(fields):
        raise BenchError(f"{path.name}: {len(names)} names against {len(fields)} values")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"{path.name}: a value is not numeric: {lines[1].strip()!r}") from None
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path.name}: a value is not finite")
    return dict(zip(names, values))


def drain_margins(folder):
    """VDS - VDSAT in mV of M1 and M2 at VX - VY = +-0.5 V in each drive, and the least of them"""
    result = {}
    for drive in DRIVES:
        for sense, step in (("pos", "0.5"), ("neg", "-0.5")):
            row = read_named(Path(folder, f"op_{drive}_{step}.txt"))
            for device in ("m1", "m2"):
                missing = [name for name in (f"{device}_vds", f"{device}_vdsat") if name not in row]
                if missing:
                    raise BenchError(f"op_{drive}_{step}.txt has no column {', '.join(missing)}")
                result[f"{device}_margin_{drive}_{sense}_mv"] = 1e3 * (row[f"{device}_vds"] - row[f"{device}_vdsat"])
    least = min(result, key=result.get)
    return {"drain_margin_mv": result[least], **result}, least


def figures(folder, kit, w15):
    margins, least = drain_margins(folder)
    print(f"op: the least drain margin is {least}")
    row = read_named(Path(folder, "op_m15.txt"))
    for name in ("vc_v", "m15_id_ua", "m15_vbs_mv"):
        if name not in row:
            raise BenchError(f"op_m15.txt has no column {name}")
    _, designed = kit.shift(row["vc_v"], w15)
    designed_ua = designed * 1e6
    if designed_ua <= 0:
        raise BenchError(f"the sizing gives M15 no current at VC = {row['vc_v']:g} V")
    return {"m15_vbs_mv": row["m15_vbs_mv"], "m15_id_ua": row["m15_id_ua"], "m15_id_design_ua": designed_ua,
            "m15_id_error_pct": 100 * (row["m15_id_ua"] / designed_ua - 1), **margins}


def main():
    return sizing.run_post("op", figures, BenchError)


if __name__ == "__main__":
    sys.exit(main())
