"""Operating-point bench: M15's current and the drain margins"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from floating_resistor import sizing  # noqa: E402
import lin  # noqa: E402
from setting import SettingError, read_named  # noqa: E402


class BenchError(RuntimeError):
    """The bench's output is missing or unreadable"""


# Judged devices at each sign of VX - VY, by group
# The idle chain is left out, as it carries (a - 0.5)^2 / (a + 0.5)^2 of the current or less, none at ff
GROUPS = ("ports", "pmos", "nmos", "copies")
JUDGED = {
    "pos": {"ports": ("m1", "m2"), "pmos": ("m11", "m21", "m12", "m22"), "nmos": ("m23", "m13", "m24", "m14"),
            "copies": ("m27", "m3")},
    "neg": {"ports": ("m1", "m2"), "pmos": ("m7", "m17", "m8", "m18"), "nmos": ("m19", "m9", "m20", "m10"),
            "copies": ("m27", "m3")},
}
TITLES = {"ports": "the port pair", "pmos": "the PMOS mirrors", "nmos": "the NMOS sinks", "copies": "the bias copies"}


def device_margins(folder):
    """abs(VDS) - abs(VDSAT) in mV of every judged device at VX - VY = +-0.5 V in each drive, by group"""
    result = {group: {} for group in GROUPS}
    for drive in lin.DRIVES:
        for sense, step in (("pos", "0.5"), ("neg", "-0.5")):
            name = f"op_{drive}_{step}.txt"
            row = read_named(Path(folder, name))
            devices = [(group, device) for group in GROUPS for device in JUDGED[sense][group]]
            missing = [column for _, device in devices for column in (f"{device}_vds", f"{device}_vdsat")
                       if column not in row]
            if missing:
                raise BenchError(f"{name} has no column {', '.join(missing)}")
            for group, device in devices:
                margin = abs(row[f"{device}_vds"]) - abs(row[f"{device}_vdsat"])
                result[group][f"{device}_margin_{drive}_{sense}_mv"] = 1e3 * margin
    return result


def drain_margins(folder):
    """The least drain margin, the least of each group and M1's and M2's own, and the name of the least"""
    margins = device_margins(folder)
    every = {name: value for group in GROUPS for name, value in margins[group].items()}
    least = min(every, key=every.get)
    result = {"drain_margin_mv": every[least]}

    # print where each group has its least
    print(f"op: the least drain margin is {least}, {every[least]:.1f} mV", flush=True)
    for group in GROUPS:
        lowest = min(margins[group], key=margins[group].get)
        result[f"drain_margin_{group}_mv"] = margins[group][lowest]
        print(f"op: the least drain margin of {TITLES[group]} is {lowest}, {margins[group][lowest]:.1f} mV", flush=True)
    return {**result, **margins["ports"]}, least


def figures(folder, kit, w15):
    margins, _ = drain_margins(folder)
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
