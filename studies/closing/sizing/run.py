"""Sizing candidate runs"""

import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "studies" / "closing" / "base"))
import sizing  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import candidate  # noqa: E402

HERE = Path(__file__).resolve().parent
OUT = ROOT / "build" / "closing"
BENCHES = ["tune", "hand", "lin", "op", "offset", "ports", "ac"]
FIGURE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


def parse(text):
    """Each bench's figures by corner, and each row's summary line"""
    figures, rows = {}, {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found and "=" in found.group(3):
            bench, corner, pairs = found.groups()
            values = {}
            for pair in pairs.split(", "):
                key, _, value = pair.partition("=")
                try:
                    values[key] = float(value)
                except ValueError:
                    values[key] = value
            figures.setdefault(bench, {}).setdefault(corner, {}).update(values)
            continue
        found = ROW.match(line)
        if found:
            rows[found.group(1)] = f"{found.group(2)}: {found.group(3)}"
    return figures, rows


def own_figures(sizes, figures):
    """The hand error and M15's current against the candidate's own sizes, which the posts cannot know"""
    known = sizing.corners()
    names = sorted(set(figures.get("hand", {})) | set(figures.get("op", {})))
    if not names:
        return {}
    kits = sizing.characterise_all([known[name] for name in names], sizes)
    result = {}
    for name, kit in kits.items():
        entry = {}
        hand = figures.get("hand", {}).get(name, {})
        if "vc_50k_v" in hand:
            r_hand = sizing.r_hand(kit, hand["vc_50k_v"], sizes["w15"])
            entry["hand_r_error_pct"] = 100 * (r_hand / 50e3 - 1)
        op = figures.get("op", {}).get(name, {})
        if "m15_id_ua" in op:
            _, designed = kit.shift(kit.corner.vdd - 0.5, sizes["w15"])
            entry["m15_id_error_pct"] = 100 * (op["m15_id_ua"] / (designed * 1e6) - 1)
        result[name] = entry
    return result


def run(name, benches, samples, cores, corners=None):
    """Run the benches on one candidate and keep its figures in build/closing"""
    candidate.main([name])
    config = HERE / name / "floating_resistor.toml"
    tag = f"{name}_{'nominal' if samples == 0 else f'mc{samples}'}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--schematic",
               "--samples", str(samples), "-j", str(cores), "--out", f"build/signoff/closing_{tag}"]
    if corners:
        command += ["--corner", corners]
    print(f"run {name}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{tag}.log").write_text(result.stdout + result.stderr)
    figures, rows = parse(result.stdout)
    printed = dict(rows)
    commands = [" ".join(command)]
    values = ROOT / "build" / "signoff" / f"closing_{tag}" / "spec" / "values.csv"
    sampled = {}
    if values.is_file():
        # keep the two ends of mean +- 3 sigma of each sampled row at each corner
        for entry in csv.DictReader(values.open()):
            if "3sigma" in entry["where"]:
                corner = entry["where"].split(",")[0]
                sampled.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    sizes = sizing.load_sizes(HERE / name / "sizing.toml")
    path = OUT / f"{tag}.json"
    if path.is_file():
        # keep the benches of earlier runs that this one did not repeat
        old = json.loads(path.read_text())
        for bench, found in old.get("figures", {}).items():
            figures.setdefault(bench, found)
        for row, line in old.get("rows", {}).items():
            rows.setdefault(row, line)
        for row, found in old.get("sampled", {}).items():
            sampled.setdefault(row, found)
        commands = old.get("commands", [old["command"]] if "command" in old else []) + commands
    record = {"commands": commands, "sizes": sizes, "area_um2": sizing.area_estimate(sizes),
              "figures": figures, "rows": rows, "sampled": sampled,
              "own": own_figures(sizes, figures) if samples == 0 else {}}
    path.write_text(json.dumps(record, indent=1))
    for row, line in printed.items():
        print(f"  {row}: {line}")
    print(f"run {name}: figures in {path.relative_to(ROOT)}", flush=True)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the signoff benches on sizing candidates")
    parser.add_argument("names", nargs="+")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--corner")
    parser.add_argument("-j", type=int, default=5, dest="cores")
    args = parser.parse_args(argv)
    for name in args.names:
        run(name, args.benches.split(","), args.samples, args.cores, args.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
