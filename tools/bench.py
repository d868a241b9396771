"""Primitive build and sign-off times"""

import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from outline_cells import magic, recipe, tcl  # noqa: E402

CONFIG = ROOT / "signoff" / "primitives.toml"
OUT = ROOT / "build" / "bench"


def quoted(value):
    return '"' + value + '"'


def one_cell_config(name, config):
    # keep the cell's own rows of the library configuration
    specs = [spec for spec in config["spec"] if spec.get("cell") == name]
    benches = {spec["figure"].split(".")[0] for spec in specs}
    lines = [f"# Sign-off of {name} alone, written by tools/bench.py",
             f"include = {quoted(config['include'])}", "", "[library]",
             f"cells = [{quoted(name)}]", f"layout = {quoted('build/bench/gds/{cell}.gds')}",
             f"schematic = {quoted(config['library']['schematic'])}"]
    for cell in config["cell"]:
        if cell["name"] == name:
            lines += ["", "[[cell]]"] + [f"{key} = {quoted(value)}" for key, value in cell.items()]
    for bench in config["bench"]:
        if bench["name"] in benches:
            lines += ["", "[[bench]]"] + [f"{key} = {quoted(value)}" for key, value in bench.items()]
    for spec in specs:
        lines += ["", "[[spec]]"]
        lines += [f"{key} = {quoted(value) if isinstance(value, str) else value}" for key, value in spec.items()]
    path = OUT / f"bench_{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(paths):
    config = tomllib.loads(CONFIG.read_text())
    OUT.mkdir(parents=True, exist_ok=True)
    rows = []
    for path in paths:
        name = Path(path).stem
        print(f"bench: {name}", flush=True)

        # write the Tcl
        start = time.monotonic()
        layout = recipe.load(path).layout()
        tcl.script(layout, name, f"{name}.gds")
        write = time.monotonic() - start

        # build with Magic
        start = time.monotonic()
        magic.build(layout, OUT / "gds")
        build = time.monotonic() - start

        # sign off the cell alone
        start = time.monotonic()
        run = subprocess.run(["signoff", "run", str(one_cell_config(name, config).relative_to(ROOT))],
                             cwd=ROOT, capture_output=True, text=True)
        check = time.monotonic() - start
        verdict = (run.stdout.strip().splitlines() or ["no output"])[-1]
        print(f"  write {write:.3f} s, build {build:.2f} s, sign-off {check:.2f} s: {verdict}", flush=True)
        rows.append((name, write, build, check, verdict))

    print(f"\n{'primitive':<20} {'write (s)':>10} {'build (s)':>10} {'sign-off (s)':>13}  verdict")
    for name, write, build, check, verdict in rows:
        print(f"{name:<20} {write:>10.3f} {build:>10.2f} {check:>13.2f}  {verdict}")
    return 0 if all(row[4].startswith("SIGNOFF PASS") for row in rows) else 1


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 tools/bench.py RECIPE...")
    sys.exit(main(sys.argv[1:]))
