"""Operating-point bench: M15's current against the sizing's design"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from floating_resistor import sizing  # noqa: E402
import lin  # noqa: E402
from setting import SettingError, read_named  # noqa: E402


class BenchError(RuntimeError):
    """The bench's output is missing or unreadable"""


def drain_margins(folder):
    """VDS - VDSAT in mV of M1 and M2 at VX - VY = +-0.5 V in each drive, and the least of them"""
    result = {}
    for drive in lin.DRIVES:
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
    return sizing.run_post("op", figures, (BenchError, SettingError))


if __name__ == "__main__":
    sys.exit(main())
