"""Sallen-Key cutoff error beside the tile's bandwidth"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "floating_resistor" / "tb"))
sys.path.insert(0, str(ROOT / "sallen_key"))
import ac  # noqa: E402
import filter as sallen_key  # noqa: E402
import setting  # noqa: E402

RUNS = "build/signoff/floating_resistor/spec"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
# the two benches run the same setting search on the same tile, so their R must agree this closely
SETTING_TOLERANCE = 1e-4
COLUMNS = ("corner", "setting", "R used (kOhm)", "f3dB of abs(Y) (kHz)", "cutoff (kHz)", "f3dB / cutoff",
           "error, simulated (%)", "error, one-pole lag (%)", "peak (dB)")


class LagError(RuntimeError):
    """A run is missing, or the two benches disagree on a setting"""


def rows(runs, corner):
    """Each setting's cutoff error from the filter bench beside the error that a one-pole tile gives

    The lag model is the lcapy filter of the same R and C with each tile's
    admittance falling as one pole at the f3dB that the ac bench measured at the
    same setting and corner. Each row also holds both lcapy transfer functions,
    for the plot.
    """
    for bench in ("ac", "filter"):
        if not Path(runs, bench, corner).is_dir():
            raise LagError(f"{corner}: no run of the {bench} bench in {Path(runs, bench, corner)}")
    ac_figures = ac.figures(Path(runs, "ac", corner))
    filter_figures = sallen_key.figures(Path(runs, "filter", corner))
    c1, c2 = filter_figures["c1_pf"] * 1e-12, filter_figures["c2_pf"] * 1e-12
    result = []
    for target in sallen_key.SETTINGS:
        r_ac, r_filter = ac_figures[f"r_{target}k_kohm"], filter_figures[f"r_{target}k_kohm"]
        if abs(r_ac / r_filter - 1) > SETTING_TOLERANCE:
            raise LagError(f"{corner}: the ac bench used {r_ac:.5g} kOhm for {target} kOhm, the filter bench {r_filter:.5g} kOhm")

        # put the ac bench's f3dB into both tiles of the lcapy filter
        r1, r2 = filter_figures[f"r1_{target}k_kohm"] * 1e3, filter_figures[f"r2_{target}k_kohm"] * 1e3
        f3db = ac_figures[f"f3db_{target}k_khz"] * 1e3
        fc = filter_figures[f"fc_lcapy_{target}k_khz"] * 1e3
        transfer = sallen_key.lcapy_transfer(r1, r2, c1, c2)
        lagged_transfer = sallen_key.lcapy_transfer(r1, r2, c1, c2, lag_hz=f3db)
        lagged = sallen_key.lcapy_cutoff(lagged_transfer, fc)
        result.append({
            "corner": corner, "setting": target, "r_kohm": r_filter, "f3db_khz": f3db / 1e3, "fc_khz": fc / 1e3,
            "ratio": f3db / fc, "error_pct": filter_figures[f"fc_error_{target}k_pct"],
            "lag_error_pct": 100 * (lagged / fc - 1), "peak_db": filter_figures[f"peak_{target}k_db"],
            "transfer": transfer, "lagged_transfer": lagged_transfer,
        })
    return result


def line(row):
    fields = (row["corner"], f"{row['setting']}k", f"{row['r_kohm']:.2f}", f"{row['f3db_khz']:.1f}", f"{row['fc_khz']:.1f}",
              f"{row['ratio']:.3f}", f"{row['error_pct']:+.1f}", f"{row['lag_error_pct']:+.1f}", f"{row['peak_db']:.2f}")
    return "| " + " | ".join(fields) + " |"


def main(argv=None):
    parser = argparse.ArgumentParser(description="set the filter's cutoff error beside the ac bench's f3dB")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    print("| " + " | ".join(COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    for corner in args.corners.split(","):
        print(f"filter_lag: reading {corner} from {args.runs}", file=sys.stderr, flush=True)
        try:
            for row in rows(args.runs, corner):
                print(line(row))
        except (LagError, ac.AcError, sallen_key.FilterError, setting.SettingError) as error:
            print(f"filter_lag: {corner}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
