"""Mirror chain error of a sizing candidate"""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "studies" / "closing" / "base"))
import sizing  # noqa: E402

HERE = Path(__file__).resolve().parent
NFET, PFET = sizing.KIT_MODELS["nfet_g5v0d10v5"], sizing.KIT_MODELS["pfet_g5v0d10v5"]
CURRENTS = (2e-6, 3e-6, 6e-6, 10e-6, 14e-6)
PORTS = (-0.5, 0.0, 0.5)


def sweep(corner, sizes):
    """Sink current and diode voltages of the chain M11-M14 against its input, with the sink at VDD/2 + each port step"""
    lines = [f"* mirror chain at {corner.name}", f".lib {sizing.library()} {corner.process}", f".temp {corner.temp:g}",
             f"vdd vdd 0 {corner.vdd:g}"]
    for k, step in enumerate(PORTS):
        lines += [f"xm11_{k} d2_{k} d2_{k} vdd vdd {PFET} w={sizes['wp']:g} l={sizes['lp']:g}",
                  f"xm12_{k} n2_{k} d2_{k} vdd vdd {PFET} w={sizes['wp']:g} l={sizes['lp']:g}",
                  f"xm13_{k} n2_{k} n2_{k} 0 0 {NFET} w={sizes['wn']:g} l={sizes['ln']:g}",
                  f"xm14_{k} x_{k} n2_{k} 0 0 {NFET} w={sizes['wn']:g} l={sizes['ln']:g}",
                  f"vx_{k} x_{k} 0 {corner.vdd / 2 + step:g}", f"iin_{k} d2_{k} 0 1u"]

    # sweep each chain's input in turn; the sink current leaves through vx, so i(vx) is its negative
    control = ["set num_threads=1", "set wr_singlescale"]
    for k in range(len(PORTS)):
        control += [f"dc iin_{k} 0.5u 16u 0.1u", f"wrdata chain_{k}.txt i(vx_{k}) v(d2_{k}) v(n2_{k})"]
    deck = "\n".join([*lines, ".control", *control, ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "chain.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
        data = {}
        for k, step in enumerate(PORTS):
            path = Path(folder, f"chain_{k}.txt")
            if not path.is_file():
                raise SystemExit(f"mirror: ngspice wrote no sweep at {corner.name}\n{result.stdout[-1500:]}")
            rows = np.loadtxt(path)
            rows[:, 1] = -rows[:, 1]
            data[step] = rows
    return data


def errors(corner, sizes):
    """Copy error in % at each port step and current, and the diode's source-gate voltage"""
    data = sweep(corner, sizes)
    table = {}
    for step, rows in data.items():
        current, sink, diode = rows[:, 0], rows[:, 1], rows[:, 2]
        table[step] = [(100 * (np.interp(i, current, sink) / i - 1), corner.vdd - np.interp(i, current, diode))
                       for i in CURRENTS]
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the copy error of the mirror chain of candidates")
    parser.add_argument("names", nargs="+")
    args = parser.parse_args(argv)
    known = sizing.corners()
    print(f"mirror: copy error (%) of M11-M14 at {', '.join(f'{i * 1e6:g}' for i in CURRENTS)} uA, "
          "sink at VDD/2 - 0.5, VDD/2 and VDD/2 + 0.5 V; VSG of M11 at the largest two currents", flush=True)
    for name in args.names:
        sizes = sizing.load_sizes(HERE / name / "sizing.toml")
        with ThreadPoolExecutor(max_workers=5) as pool:
            tables = dict(zip(known, pool.map(lambda corner: errors(corner, sizes), known.values())))
        print(f"{name} (PMOS {sizes['wp']:g}/{sizes['lp']:g}, NMOS {sizes['wn']:g}/{sizes['ln']:g})")
        for corner, table in tables.items():
            cells = ["  ".join(" ".join(f"{error:5.2f}" for error, _ in table[step]) for step in PORTS)]
            vsg = " ".join(f"{v:.2f}" for _, v in table[0.0][-2:])
            print(f"  {corner}: {cells[0]}   VSG {vsg}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
