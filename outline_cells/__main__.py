"""outline_cells command line"""

import argparse
import sys
import time

from . import magic, recipe
from .layout import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m outline_cells")
    sub = parser.add_subparsers(dest="command", required=True)
    build = sub.add_parser("build", help="write, and run Magic on, each recipe")
    build.add_argument("recipes", nargs="+")
    build.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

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


if __name__ == "__main__":
    sys.exit(main())
