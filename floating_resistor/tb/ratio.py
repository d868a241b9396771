"""Threshold independence: R at sf over R at fs against the K ratio of M1"""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from floating_resistor import sizing  # noqa: E402

VDD = 4.5
TEMP = 27
DRIVE = 0.35
DECK = """* threshold independence at {process}
.lib {library} {process}
.temp {temp}
.param vdd={vdd} u=0
.include {cells}
vsup vdd 0 {{vdd}}
vx x 0 {{vdd/2 + u/2}}
vy y 0 {{vdd/2 - u/2}}
vvc vc 0 {vc}
xdut x y vc vdd 0 floating_resistor
.control
set num_threads=1
alterparam u = 0.1
reset
op
let current = -i(vx)
echo "plus = $&current"
alterparam u = -0.1
reset
op
let current = -i(vx)
echo "minus = $&current"
.endc
.end
"""


class BenchError(RuntimeError):
    """The ratio runs failed or printed nothing readable"""


def resistance(process, cells, folder):
    """Small-signal R at one process, from I_X at VX - VY = +-0.1 V"""
    deck = DECK.format(process=process, library=sizing.library(), temp=TEMP, vdd=VDD, cells=cells, vc=VDD - DRIVE)
    path = Path(folder, f"ratio_{process}.sp")
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = {name: re.findall(rf"^{name} = (\S+)", result.stdout, re.M) for name in ("plus", "minus")}
    if result.returncode or any(len(values) != 1 for values in found.values()):
        raise BenchError(f"the run at {process} failed (exit {result.returncode}): {result.stderr.strip()[-300:]}")
    plus, minus = float(found["plus"][0]), float(found["minus"][0])
    if plus <= minus:
        raise BenchError(f"I_X at {process} does not rise with VX - VY ({plus:g} A against {minus:g} A)")
    return 0.2 / (plus - minus)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("ratio: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    if os.environ.get("SIGNOFF_CORNER", "tt") != "tt":
        print("ratio: runs at tt only, with its own sf and fs models")
        return 0
    cells = Path(folder, "cells.spice").resolve()
    try:
        if not cells.is_file():
            raise BenchError(f"{cells} is missing")
        sizes = sizing.netlist_sizes(cells)
        print(f"ratio: R and K at sf and fs, {VDD:g} V, {TEMP} C, VDD - VC = {DRIVE:g} V", flush=True)
        with tempfile.TemporaryDirectory(dir=folder) as work, ThreadPoolExecutor(max_workers=2) as pool:
            runs = {process: pool.submit(resistance, process, cells, work) for process in ("sf", "fs")}
            kits = {process: pool.submit(sizing.characterise, sizing.Corner(f"{process}_{TEMP}", process, VDD, TEMP), sizes)
                    for process in ("sf", "fs")}
            r = {process: run.result() for process, run in runs.items()}
            k = {process: kit.result().k1 for process, kit in kits.items()}
    except (BenchError, sizing.SizingError, subprocess.TimeoutExpired) as error:
        print(f"ratio: {error}", file=sys.stderr)
        return 1
    r_ratio = r["sf"] / r["fs"]
    k_ratio = k["fs"] / k["sf"]
    print(f"r_sf_kohm = {r['sf'] / 1e3:.6g}")
    print(f"r_fs_kohm = {r['fs'] / 1e3:.6g}")
    print(f"r_ratio_sf_fs = {r_ratio:.6g}")
    print(f"k_ratio_fs_sf = {k_ratio:.6g}")
    print(f"r_ratio_error_pct = {100 * (r_ratio / k_ratio - 1):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
