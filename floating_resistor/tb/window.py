"""Window of the Monte Carlo setting search"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nodeset  # noqa: E402
import setting  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "floating_resistor" / "spec" / "lin"
LIMITS = ROOT / "signoff" / "floating_resistor.limits.toml"
OUTPUT = ROOT / "floating_resistor" / "tb" / "window.spice"
TARGET_KOHM = 50
NODE = "setting_centre"
RESIDUAL_LIMIT = 1e-3
DIGITS = 10


class WindowError(RuntimeError):
    """The centre cannot be fitted: a corner, a setting or a kit parameter is missing or wrong"""


def nominal_setting(folder, target_kohm=TARGET_KOHM):
    """VC of a corner's nominal run at the target, which must have been reached"""
    try:
        row = setting.read_named(Path(folder, f"setting_{target_kohm:g}k.txt"))
    except setting.SettingError as error:
        raise WindowError(f"{folder}: {error}") from None
    if "vc" not in row or "reached" not in row:
        raise WindowError(f"{folder}: setting_{target_kohm:g}k.txt has no vc or reached column")
    if row["reached"] != 1.0:
        raise WindowError(f"{folder}: the run did not reach {target_kohm:g} kOhm, so it gives no centre")
    return row["vc"]


def fit(rows, values, limit=RESIDUAL_LIMIT):
    """c0 + c1 vdd + c2 dvtn + c3 dvtp + c4 temp through every corner, by the nodeset's fit, and the largest residual"""
    try:
        return nodeset.fit(rows, values, limit, names=("vdd", "dvtn", "dvtp", "temp"), digits=DIGITS)
    except nodeset.NodesetError as error:
        raise WindowError(str(error)) from None


def expression(coefficients):
    c0, c1, c2, c3, c4 = coefficients
    dvtn, dvtp = nodeset.PARAMETERS["dvtn"], nodeset.PARAMETERS["dvtp"]
    return f"{c0:.{DIGITS}g}{c1:+.{DIGITS}g}*vdd{c2:+.{DIGITS}g}*{dvtn}{c3:+.{DIGITS}g}*{dvtp}{c4:+.{DIGITS}g}*temper"


def window_text(coefficients):
    return ("* Window of the Monte Carlo setting search, written by floating_resistor/tb/window.py. Do not edit it.\n"
            f"* The nominal {TARGET_KOHM} kOhm setting of each corner, where the search of each sample is centred\n"
            f"b{NODE} {NODE} 0 v={{{expression(coefficients)}}}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the centre of the Monte Carlo setting search")
    parser.add_argument("--run", default=RUN, help="the lin bench's folder of a sign-off run")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        rows, values = [], []
        for name, process, vdd, temp in nodeset.corners(args.limits):
            shifts = nodeset.kit_parameters(process)
            values.append(nominal_setting(Path(args.run, name)))
            rows.append((vdd, shifts["dvtn"], shifts["dvtp"], temp))
            print(f"window: {name} at {vdd:g} V and {temp:g} C, {TARGET_KOHM} kOhm at VC = {values[-1]:.5f} V",
                  flush=True)

        coefficients, residual = fit(rows, values)
        print(f"window: largest residual {residual * 1e6:.1f} uV")
        Path(args.out).write_text(window_text(coefficients))
        print(f"window: written to {args.out}, now run make netlists")
    except (WindowError, nodeset.NodesetError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
