"""Time of each bench in a sign-off run"""

import sys
from pathlib import Path

SAMPLE = "_sample_"


def run_seconds(run):
    """Seconds from the run's netlist to its last log, as the files' times give them"""
    start = run / "cells.spice"
    logs = [run / name for name in ("post.log", "run.log") if (run / name).is_file()]
    if not start.is_file() or not logs:
        return None
    return max(log.stat().st_mtime for log in logs) - start.stat().st_mtime


def collect(spec):
    """bench -> (nominal runs, their seconds, sampled runs, their seconds)"""
    table = {}
    for run in sorted(Path(spec).glob("*/*")):
        if not run.is_dir():
            continue
        seconds = run_seconds(run)
        if seconds is None:
            raise ValueError(f"{run}: no cells.spice or no log, so its time is unknown")
        counts = table.setdefault(run.parent.name, [0, 0.0, 0, 0.0])
        offset = 2 if SAMPLE in run.name else 0
        counts[offset] += 1
        counts[offset + 1] += seconds
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = Path(argv[1], "spec")
    if not spec.is_dir():
        print(f"bench_times: {spec} is missing; run signoff first", file=sys.stderr)
        return 1
    try:
        table = collect(spec)
    except ValueError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    if not table:
        print(f"bench_times: {spec} holds no run", file=sys.stderr)
        return 1

    # print the seconds of every bench, the Monte Carlo runs apart
    total = sum(counts[1] + counts[3] for counts in table.values())
    sampled = sum(counts[3] for counts in table.values())
    print(f"   {'bench':<16} {'runs':>5} {'seconds':>9} {'samples':>8} {'seconds':>9}")
    for bench, (runs, seconds, samples, sample_seconds) in table.items():
        print(f"   {bench:<16} {runs:>5} {seconds:>9.1f} {samples:>8} {sample_seconds:>9.1f}")
    print(f"   all runs {total:.1f} s of simulation, of which the Monte Carlo samples {sampled:.1f} s"
          f" ({100 * sampled / total if total else 0:.0f}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
