"""outline_cells command line"""

import argparse
import sys
import time

from . import check, magic, recipe
from .layout import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m outline_cells")
    sub = parser.add_subparsers(dest="command", required=True)
    build = sub.add_parser("build", help="write, and run Magic on, each recipe")
    build.add_argument("recipes", nargs="+")
    build.add_argument("--out", default="build/gds")
    checker = sub.add_parser("check", help="check a GDS against its recipe: centroids, rings, dummies")
    checker.add_argument("gds")
    checker.add_argument("recipe")
    args = parser.parse_args(argv)
    if args.command == "check":
        return run_check(args.gds, args.recipe)

    failed = 0
    for path in args.recipes:
        start = time.monotonic()
        try:
            layout = recipe.load(path).layout()
            gds = magic.build(layout, args.out)
        except (LayoutError, magic.MagicError) as error:
            print(f"outline_cells: {path}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"outline_cells: {path} -> {gds} ({len(layout.rects)} shapes, {time.monotonic() - start:.1f} s)")
    return 1 if failed else 0


def run_check(gds, recipe_path):
    print(f"check: {gds} against {recipe_path}", flush=True)
    try:
        report = check.check(gds, recipe_path)
    except check.CheckError as error:
        print(f"FAIL input: {error}")
        print(f"CHECK FAIL {recipe_path}")
        return 2
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
