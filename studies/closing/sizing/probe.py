"""Device margins of a sizing candidate"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "studies" / "closing" / "base"))
import sizing  # noqa: E402

HERE = Path(__file__).resolve().parent
DEVICES = ["m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "m9", "m10", "m11", "m12", "m13", "m14", "m15"]
MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
KIND = {name: ("p" if name in ("m3", "m4", "m5", "m6", "m7", "m8", "m11", "m12") else "n") for name in DEVICES}
DRIVES = {"balanced": 0, "y_held": 1, "x_held": -1}


def deck(netlist, corner, vc, drive, u):
    """One operating point, with VDS - VDSAT and the current of every device"""
    saves, lets, names = [], [], []
    for name in DEVICES:
        device = f"@m.xdut.x{name}.m{MODELS[KIND[name]]}"
        for field in ("vds", "vdsat", "id"):
            lets.append(f"let {name}_{field} = {device}[{field}]")
            names.append(f"{name}_{field}")
    return "\n".join([
        f"* device margins at {corner.name}",
        f".lib {sizing.library()} {corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        f"xdut x y vc vdd 0 floating_resistor",
        f"vsup vdd 0 {corner.vdd:g}",
        f"vvc vc 0 {vc:g}",
        f"vx x 0 {corner.vdd / 2 + u * (1 + drive) / 2:g}",
        f"vy y 0 {corner.vdd / 2 + u * (drive - 1) / 2:g}",
        ".control", "set num_threads=1", "op", *lets,
        *[f'echo "{name} = $&{name}"' for name in names],
        "let ix = -i(vx)", "let iy = i(vy)", 'echo "ix = $&ix"', 'echo "iy = $&iy"',
        ".endc", ".end", ""])


def probe(name, corner, vc, drive, u):
    netlist = (HERE / name / "floating_resistor.spice").resolve()
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "probe.sp").write_text(deck(netlist, corner, vc, DRIVES[drive], u))
        result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    values = dict((key, float(value)) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if not values:
        raise SystemExit(f"probe: ngspice printed nothing\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="print VDS - VDSAT of every device at the 50 kOhm setting")
    parser.add_argument("name")
    parser.add_argument("--corner", default="tt,ss,ff,sf,fs")
    parser.add_argument("--drive", default="y_held")
    parser.add_argument("-u", type=float, default=0.5)
    args = parser.parse_args(argv)
    record = json.loads((ROOT / "build" / "closing" / f"{args.name}_nominal.json").read_text())
    known = sizing.corners()
    print(f"probe {args.name}: VDS - VDSAT in mV (PMOS as VSD - abs VDSAT) at the 50 kOhm setting, "
          f"{args.drive}, VX - VY = {args.u:+g} V", flush=True)
    print("corner " + " ".join(f"{name:>6}" for name in DEVICES) + "  mismatch %")
    for corner_name in args.corner.split(","):
        vc = record["figures"]["lin"][corner_name]["setting_50k_vc"]
        values = probe(args.name, known[corner_name], vc, args.drive, args.u)
        margins = []
        for name in DEVICES:
            vds, vdsat = values[f"{name}_vds"], values[f"{name}_vdsat"]
            margins.append(1e3 * (abs(vds) - abs(vdsat)))
        ix, iy = values["ix"], values["iy"]
        print(f"{corner_name:6} " + " ".join(f"{margin:6.0f}" for margin in margins) + f"  {100 * (ix - iy) / ix:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
