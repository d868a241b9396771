"""Primitive build and sign-off times"""

import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from outline_cells import check, magic, recipe, tcl  # noqa: E402
from outline_cells.mirror import InterdigitatedMirror  # noqa: E402

CONFIG = ROOT / "signoff" / "primitives.toml"
OUT = ROOT / "build" / "bench"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
# Largest output of the growth series, 1:1 up to 1:GROWTH
GROWTH = 8


def quoted(value):
    return '"' + value + '"'


def toml_value(value):
    """A TOML literal of a configuration value"""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return quoted(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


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
            lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    for bench in config["bench"]:
        if bench["name"] in benches:
            lines += ["", "[[bench]]"] + [f"{key} = {toml_value(value)}" for key, value in bench.items()]
    for spec in specs:
        lines += ["", "[[spec]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in spec.items()]
    path = OUT / f"bench_{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def growth_cell(n):
    """Recipe, schematic and sign-off configuration of a 1:n nfet mirror, written for timing only"""
    name = f"growth_1to{n}"
    primitive = InterdigitatedMirror(name, NFET, 2.0, 1.0, f"1:{n}")
    rows = primitive.arrange()
    folder = OUT / "growth"
    folder.mkdir(parents=True, exist_ok=True)
    recipe_path = folder / f"{name}.toml"
    recipe_path.write_text("\n".join([
        f"# 1:{n} nfet mirror of the growth series, written by tools/bench.py", 'primitive = "mirror"',
        f"name = {quoted(name)}", f"device = {quoted(NFET)}", "w = 2.0", "l = 1.0", f"ratio = {quoted(f'1:{n}')}"]) + "\n")

    # the schematic follows the drawn rows: A diode-connected, B the output, dummies at VSS
    size = f"{NFET} w=2 l=1"
    lines = [f"* 1:{n} nfet mirror of the growth series, written by tools/bench.py", f".subckt {name} DA DB S VSS"]
    for letter, drain in (("A", "DA"), ("B", "DB")):
        for k in range(sum(row.count(letter) for row in rows)):
            lines.append(f"X{letter}{k + 1} {drain} DA S VSS {size}")
    for k in range(2 * len(rows)):
        lines.append(f"XD{k + 1} VSS VSS VSS VSS {size}")
    (folder / f"{name}.spice").write_text("\n".join(lines + [".ends"]) + "\n")

    # the shipped nfet mirror bench, with this cell's reference current and gain
    fingers = sum(row.count("A") for row in rows)
    deck = (ROOT / "primitives" / "tb" / "ratio_1to4_n.sp").read_text()
    deck = deck.replace("mirror_1to4_n", name).replace("1:4", f"1:{n}")
    deck = deck.replace("iref vdd da 20u", f"iref vdd da {10 * fingers}u")
    deck = deck.replace("(4 * 20e-6)", f"({n} * {10 * fingers}e-6)")
    (folder / f"ratio_{name}.sp").write_text(deck)

    config = folder / f"{name}.signoff.toml"
    config.write_text("\n".join([
        f"# Sign-off of {name} alone, written by tools/bench.py",
        f"include = {quoted('signoff/primitives.limits.toml')}", "", "[library]",
        f"cells = [{quoted(name)}]", f"layout = {quoted('build/bench/growth/{cell}.gds')}",
        f"schematic = {quoted('build/bench/growth/{cell}.spice')}", "", "[[cell]]",
        f"name = {quoted(name)}", 'parasitics = "rc"', "", "[[bench]]", 'name = "ratio"',
        f"deck = {quoted(f'build/bench/growth/ratio_{name}.sp')}", "", "[[spec]]", 'name = "ratio"',
        'figure = "ratio.ratio_error_pct"', f"cell = {quoted(name)}", "min = -0.1", "max = 0.1", 'unit = "%"']) + "\n")
    return primitive, recipe_path, config


def growth():
    """Time to write, build, check and sign off 1:1 to 1:GROWTH mirrors"""
    rows = []
    for n in range(1, GROWTH + 1):
        primitive, recipe_path, config = growth_cell(n)
        print(f"bench: growth 1:{n}", flush=True)
        start = time.monotonic()
        layout = primitive.layout()
        tcl.script(layout, primitive.name, f"{primitive.name}.gds")
        write = time.monotonic() - start

        start = time.monotonic()
        gds = magic.build(layout, recipe_path.parent)
        build = time.monotonic() - start

        start = time.monotonic()
        report = check.check(gds, recipe_path)
        own = time.monotonic() - start

        start = time.monotonic()
        run = subprocess.run(["signoff", "run", str(config.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
        signed = time.monotonic() - start
        verdict = (run.stdout.strip().splitlines() or ["no output"])[-1]
        gates = sum(len(row) for row in primitive.rows)
        print(f"  {gates} fingers in {len(primitive.rows)} rows: write {write:.3f} s, build {build:.2f} s, "
              f"check {own:.2f} s, sign-off {signed:.2f} s: {verdict}", flush=True)
        rows.append((f"1:{n}", gates, write, build, own, signed, verdict, report.passed))

    print(f"\n{'mirror':<8} {'fingers':>8} {'write (s)':>10} {'build (s)':>10} {'check (s)':>10} {'sign-off (s)':>13}  verdict")
    for ratio, gates, write, build, own, signed, verdict, _ in rows:
        print(f"{ratio:<8} {gates:>8} {write:>10.3f} {build:>10.2f} {own:>10.2f} {signed:>13.2f}  {verdict}")
    return all(row[6].startswith("SIGNOFF PASS") and row[7] for row in rows)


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
    grown = growth()
    return 0 if grown and all(row[4].startswith("SIGNOFF PASS") for row in rows) else 1


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 tools/bench.py RECIPE...")
    sys.exit(main(sys.argv[1:]))
