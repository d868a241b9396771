"""Every figure that each bench printed, by corner"""

import re
import sys
from pathlib import Path

ORDER = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def collect(spec):
    """bench -> figure -> corner -> value, from each run's deck and post logs"""
    table = {}
    for run in sorted(Path(spec).glob("*/*")):
        if not run.is_dir() or "_sample_" in run.name:
            continue
        bench, corner = run.parent.name, run.name
        for log in ("run.log", "post.log"):
            path = run / log
            if path.is_file():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE.match(line.strip())
                    if match:
                        table.setdefault(bench, {}).setdefault(match.group(1), {})[corner] = match.group(2)
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = Path(argv[1], "spec")
    if not spec.is_dir():
        print(f"figures: {spec} is missing; run signoff first", file=sys.stderr)
        return 1
    table = collect(spec)
    if not table:
        print(f"figures: no bench under {spec} printed a figure", file=sys.stderr)
        return 1
    for bench, figures in table.items():
        corners = sorted({corner for values in figures.values() for corner in values},
                         key=lambda name: (ORDER.index(name) if name in ORDER else len(ORDER), name))
        print(f"   {'== ' + bench:<24}" + "  ".join(f"{corner:>12}" for corner in corners))
        for name, values in figures.items():
            print(f"   {name:<24}" + "  ".join(f"{values.get(corner, '-'):>12}" for corner in corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
