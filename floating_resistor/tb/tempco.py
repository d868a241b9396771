"""Temperature coefficient bench post script"""

import dataclasses
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1]))
import setting  # noqa: E402
from floating_resistor import sizing  # noqa: E402

TABLE = "tempco_r.txt"
HEADER = ["temp", "vc", "r_kohm"]
TEMPS = (0.0, 27.0, 70.0)
TARGET_KOHM = 50
AGREEMENT = 0.01
TEMP_TOLERANCE = 1e-6
VC_TOLERANCE = 1e-4


class TempcoError(RuntimeError):
    """The bench's table is missing, unreadable or disagrees with its setting"""


def known_temp(temp):
    """The bench's temperature that this one is, or None"""
    for known in TEMPS:
        if abs(temp - known) <= TEMP_TOLERANCE:
            return known
    return None


def read_table(path):
    """R in kOhm by temperature, and the VC of each row"""
    path = Path(path)
    if not path.is_file():
        raise TempcoError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise TempcoError(f"{path.name}: header is not '{' '.join(HEADER)}'")
    r_kohm, vc = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise TempcoError(f"{path.name}: line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != len(HEADER) or not all(math.isfinite(value) for value in values):
            raise TempcoError(f"{path.name}: line {number} does not hold {len(HEADER)} finite numbers: {line.strip()!r}")
        temp = known_temp(values[0])
        if temp is None:
            raise TempcoError(f"{path.name}: line {number} is at {values[0]:g} C, which the bench does not measure")
        if temp in r_kohm:
            raise TempcoError(f"{path.name}: line {number} repeats {temp:g} C")
        if values[2] <= 0:
            raise TempcoError(f"{path.name}: line {number}: R at {temp:g} C is {values[2]:g} kOhm, not positive")
        vc[temp], r_kohm[temp] = values[1], values[2]
    missing = [f"{temp:g} C" for temp in TEMPS if temp not in r_kohm]
    if missing:
        raise TempcoError(f"{path.name} has no row at {', '.join(missing)}")
    return r_kohm, vc


def coefficient(r):
    """(R(70 C) - R(0 C)) / (R(27 C) 70 K) in ppm/K"""
    low, middle, high = TEMPS
    return 1e6 * (r[high] - r[low]) / (r[middle] * (high - low))


def figures(folder, run_temp=27.0):
    """The bench's coefficient, its R at each temperature and the VC it held"""
    chosen = setting.read(folder, TARGET_KOHM)
    if not chosen["reached"]:
        raise TempcoError(f"setting_{TARGET_KOHM}k.txt: {TARGET_KOHM} kOhm is not reached, the nearest is"
                          f" {chosen['r_kohm']:.2f} kOhm at VC = {chosen['vc']:.4f} V")
    r_kohm, vc = read_table(Path(folder, TABLE))

    # hold every row to the setting's VC
    for temp, value in vc.items():
        if abs(value - chosen["vc"]) > VC_TOLERANCE:
            raise TempcoError(f"{TABLE}: the row at {temp:g} C holds VC = {value:.5f} V,"
                              f" not the setting's {chosen['vc']:.5f} V")

    # compare R at the temperature of the setting search with the setting
    reference = known_temp(run_temp)
    if reference is None:
        raise TempcoError(f"the setting was found at {run_temp:g} C, where {TABLE} has no row")
    error = r_kohm[reference] / chosen["r_kohm"] - 1
    if abs(error) > AGREEMENT:
        raise TempcoError(f"{TABLE}: R at {reference:g} C is {r_kohm[reference]:.4f} kOhm, {100 * error:+.3f}%"
                          f" from the {chosen['r_kohm']:g} kOhm of setting_{TARGET_KOHM}k.txt, more than 1%")

    out = {"tc_ppm_per_k": coefficient(r_kohm)}
    out.update({f"r_{temp:g}c_kohm": r_kohm[temp] for temp in TEMPS})
    out["vc_v"] = chosen["vc"]
    return out


def hand_figures(kits, vc, w15):
    """The hand equation's coefficient and R at each temperature, from the kit there"""
    r_kohm = {temp: sizing.r_hand(kit, vc, w15) / 1e3 for temp, kit in kits.items()}
    for temp, value in r_kohm.items():
        if not math.isfinite(value):
            raise TempcoError(f"the hand equation gives no R at VC = {vc:.4f} V and {temp:g} C, a is not positive")
    out = {"tc_hand_ppm_per_k": coefficient(r_kohm)}
    out.update({f"r_hand_{temp:g}c_kohm": r_kohm[temp] for temp in TEMPS})
    return out


def all_figures(folder):
    """The bench's figures, then the hand equation's from the kit at the run's process and supply"""
    corner = sizing.corner_from_env()
    result = figures(folder, corner.temp)

    # characterise the kit at each temperature, once the bench's files are accepted
    sizes = sizing.netlist_sizes(Path(folder, "cells.spice"))
    kits = {}
    for temp in TEMPS:
        print(f"tempco: characterising the kit at {corner.process}, {corner.vdd:g} V, {temp:g} C", flush=True)
        kits[temp] = sizing.characterise(dataclasses.replace(corner, name=f"{corner.name} at {temp:g} C",
                                                             temp=temp), sizes)
    result.update(hand_figures(kits, result["vc_v"], sizes["w15"]))
    return result


def main(argv=None):
    return setting.run_post("tempco", all_figures, (sizing.SizingError, TempcoError), argv)


if __name__ == "__main__":
    sys.exit(main())
