"""Hand figures of a sizing candidate"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "studies" / "closing" / "base"))
import sizing  # noqa: E402

HERE = Path(__file__).resolve().parent


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the sizing code's figures at a candidate's sizes")
    parser.add_argument("names", nargs="+", help="candidate folders here, each holding a sizing.toml")
    args = parser.parse_args(argv)
    bounds = sizing.limits()
    known = sizing.corners()
    for name in args.names:
        # characterise the kit at the candidate's sizes
        sizes = sizing.load_sizes(HERE / name / "sizing.toml")
        print(f"hand {name}: characterising {', '.join(known)}", flush=True)
        kits = sizing.characterise_all(list(known.values()), sizes)

        # report the sizing's inequalities
        sizing.report(sizes, kits, list(known), bounds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
