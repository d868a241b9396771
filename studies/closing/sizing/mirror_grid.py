"""Mirror chain error over a grid of sizes"""

import argparse
import itertools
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

NFET, PFET = sizing.KIT_MODELS["nfet_g5v0d10v5"], sizing.KIT_MODELS["pfet_g5v0d10v5"]
STEPS = (-0.5, 0.0, 0.5)
CHUNK = 40


def run_corner(corner, grid):
    """Every chain of the grid at one corner, all fed from one swept current; returns sink/input and VSG arrays"""
    # the sink current leaves through vx, so i(vx) is its negative
    lines = [f"* mirror grid at {corner.name}", f".lib {sizing.library()} {corner.process}", f".temp {corner.temp:g}",
             f"vdd vdd 0 {corner.vdd:g}", "iin 0 m 1u", "vm m 0 0"]
    outputs = []
    for g, (wp, lp, wn, ln) in enumerate(grid):
        for s, step in enumerate(STEPS):
            tag = f"{g}_{s}"
            lines += [f"f{tag} d{tag} 0 vm 1",
                      f"xa{tag} d{tag} d{tag} vdd vdd {PFET} w={wp:g} l={lp:g}",
                      f"xb{tag} n{tag} d{tag} vdd vdd {PFET} w={wp:g} l={lp:g}",
                      f"xc{tag} n{tag} n{tag} 0 0 {NFET} w={wn:g} l={ln:g}",
                      f"xd{tag} x{tag} n{tag} 0 0 {NFET} w={wn:g} l={ln:g}",
                      f"vx{tag} x{tag} 0 {corner.vdd / 2 + step:g}"]
            outputs.append(f"i(vx{tag})")
        outputs.append(f"v(d{g}_1)")
    # keep only the vectors written, since a deck of many chains otherwise stores every node
    lines.append(".save " + " ".join(outputs))
    control = ["set num_threads=1", "set wr_singlescale", "dc iin 0.5u 16u 0.25u",
               f"wrdata grid.txt {' '.join(outputs)}"]
    deck = "\n".join([*lines, ".control", *control, ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "grid.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "grid.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=1800)
        path = Path(folder, "grid.txt")
        if not path.is_file():
            raise SystemExit(f"mirror_grid: no output at {corner.name}\n{result.stdout[-1500:]}")
        data = np.loadtxt(path)
    current = data[:, 0]
    per = len(STEPS) + 1
    errors = np.zeros((len(grid), len(STEPS), len(current)))
    vsg = np.zeros((len(grid), len(current)))
    for g in range(len(grid)):
        for s in range(len(STEPS)):
            errors[g, s] = 100 * (-data[:, 1 + g * per + s] / current - 1)
        vsg[g] = corner.vdd - data[:, 1 + g * per + len(STEPS)]
    return current, errors, vsg


def summary(path, vsg_max, count):
    """The chains whose diode drops at most vsg_max at 10 uA and ss, by the spread of their copy error at 10 uA"""
    data = np.load(path)
    grid, current, corners = data["grid"], data["current"], list(data["corners"])
    errors, vsg = data["errors"], data["vsg"]
    ss, ff = corners.index("ss"), corners.index("ff")
    rows = []
    for g, (wp, lp, wn, ln) in enumerate(grid):
        diode = np.interp(10e-6, current, vsg[ss, g])
        if diode > vsg_max:
            continue
        # port steps 0 and +0.5 V, where the sinks sit in the port mismatch benches
        at_10 = [np.interp(10e-6, current, errors[c, g, s]) for c in range(len(corners)) for s in (1, 2)]
        at_6_ff = max(np.interp(6e-6, current, errors[ff, g, s]) for s in (1, 2))
        at_2_ff = np.interp(2e-6, current, errors[ff, g, 1])
        rows.append((max(at_10) - min(at_10), wp, lp, wn, ln, max(at_10), min(at_10), at_6_ff, at_2_ff, diode))
    rows.sort()
    print(f"mirror_grid: {len(rows)} chains with VSG at 10 uA, ss at most {vsg_max:g} V")
    print("  spread   PMOS     NMOS    | error at 10 uA max min | 6 uA ff | 2 uA ff | VSG 10 uA ss")
    for spread, wp, lp, wn, ln, high, low, at_6, at_2, diode in rows[:count]:
        print(f"  {spread:5.2f}  {wp:4g}/{lp:<3g} {wn:5g}/{ln:<3g} | {high:5.2f} {low:5.2f} | {at_6:5.2f} | {at_2:5.2f} | {diode:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy error of the mirror chain over a grid of W/L")
    parser.add_argument("--wp", default="20,25,30,36,45")
    parser.add_argument("--lp", default="12,15,18,20")
    parser.add_argument("--wn", default="0.8,1,1.15,1.4,2")
    parser.add_argument("--ln", default="12,15,18,20")
    parser.add_argument("--out", default="build/closing/mirror_grid.npz")
    parser.add_argument("--summary", type=float, metavar="VSG_MAX",
                        help="print the best chains of an earlier grid whose VSG at 10 uA, ss is at most this")
    parser.add_argument("--count", type=int, default=15)
    args = parser.parse_args(argv)
    if args.summary is not None:
        summary(ROOT / args.out, args.summary, args.count)
        return 0
    axes = [[float(v) for v in text.split(",")] for text in (args.wp, args.lp, args.wn, args.ln)]
    grid = list(itertools.product(*axes))
    known = sizing.corners()
    print(f"mirror_grid: {len(grid)} chains at {', '.join(known)}", flush=True)
    # run the grid in chunks of a few dozen chains, four decks at a time
    chunks = [grid[start:start + CHUNK] for start in range(0, len(grid), CHUNK)]
    jobs = [(corner, chunk) for corner in known.values() for chunk in chunks]
    with ThreadPoolExecutor(max_workers=4) as pool:
        parts = list(pool.map(lambda job: run_corner(*job), jobs))
    results = {}
    for (corner, _), (current, errors, vsg) in zip(jobs, parts):
        previous = results.get(corner.name)
        results[corner.name] = (current, errors, vsg) if previous is None else (
            current, np.concatenate([previous[1], errors]), np.concatenate([previous[2], vsg]))
        print(f"mirror_grid: {corner.name} {len(results[corner.name][1])} of {len(grid)}", flush=True)
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    np.savez(out, grid=np.array(grid), current=current, corners=np.array(list(known)),
             errors=np.array([results[c][1] for c in known]), vsg=np.array([results[c][2] for c in known]))
    print(f"mirror_grid: written to {out.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
