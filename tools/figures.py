"""Every figure that each bench printed, by corner"""

import math
import re
import sys
from pathlib import Path

ORDER = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


SAMPLE = re.compile(r"^(.+)_sample_\d+$")


def figures_of(run):
    """Every name = value line of one run's deck and post logs"""
    found = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    found[match.group(1)] = match.group(2)
    return found


def collect(spec):
    """bench -> figure -> corner -> value, from the runs without mismatch"""
    table = {}
    for run in sorted(Path(spec).glob("*/*")):
        if not run.is_dir() or SAMPLE.match(run.name):
            continue
        for name, value in figures_of(run).items():
            table.setdefault(run.parent.name, {}).setdefault(name, {})[run.name] = value
    return table


def collect_samples(spec):
    """bench -> figure -> corner -> list of values, from the Monte Carlo samples"""
    table = {}
    for run in sorted(Path(spec).glob("*/*")):
        match = SAMPLE.match(run.name)
        if not run.is_dir() or not match:
            continue
        for name, value in figures_of(run).items():
            try:
                number = float(value)
            except ValueError:
                continue
            table.setdefault(run.parent.name, {}).setdefault(name, {}).setdefault(match.group(1), []).append(number)
    return table


def statistics(values):
    """Count, mean, sigma and mean -+ 3 sigma of the samples"""
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return len(values), mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def order(corners):
    return sorted(corners, key=lambda name: (ORDER.index(name) if name in ORDER else len(ORDER), name))


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = Path(argv[1], "spec")
    if not spec.is_dir():
        print(f"figures: {spec} is missing; run signoff first", file=sys.stderr)
        return 1
    table, samples = collect(spec), collect_samples(spec)
    if not table and not samples:
        print(f"figures: no bench under {spec} printed a figure", file=sys.stderr)
        return 1
    for bench, figures in table.items():
        corners = order({corner for values in figures.values() for corner in values})
        print(f"   {'== ' + bench:<24}" + "  ".join(f"{corner:>12}" for corner in corners))
        for name, values in figures.items():
            print(f"   {name:<24}" + "  ".join(f"{values.get(corner, '-'):>12}" for corner in corners))

    # print the Monte Carlo statistics of each figure at each corner
    for bench, figures in samples.items():
        print(f"   == {bench}, Monte Carlo: samples, mean, sigma, mean - 3 sigma, mean + 3 sigma")
        for name, by_corner in figures.items():
            for corner in order(by_corner):
                count, mean, sigma, low, high = statistics(by_corner[corner])
                print(f"   {name:<28} {corner:>4} {count:>4} {mean:>12.5g} {sigma:>12.5g} {low:>12.5g} {high:>12.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
