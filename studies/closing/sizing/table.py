"""Sizing candidate tables"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
RUNS = ROOT / "build" / "closing"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]

# row, bench, figure, limit, format
NOMINAL = [
    ("span_low (kOhm)", "tune", "r_min_kohm", "<= 25", "{:.1f}"),
    ("span_high (kOhm)", "tune", "r_max_kohm", ">= 100", "{:.1f}"),
    ("linearity (%)", "lin", "deviation_pct", "<= 2", "{:.2f}"),
    ("  balanced (%)", "lin", "deviation_balanced_pct", "", "{:.2f}"),
    ("  Y held (%)", "lin", "deviation_y_held_pct", "", "{:.2f}"),
    ("  X held (%)", "lin", "deviation_x_held_pct", "", "{:.2f}"),
    ("drain_headroom (mV)", "op", "drain_margin_mv", ">= 0", "{:.0f}"),
    ("offset, nominal (mV)", "offset", "vos_mv", "", "{:.2f}"),
    ("port_mismatch_pos, nominal (%)", "ports", "mismatch_pos_pct", "", "{:.2f}"),
    ("port_mismatch_neg, nominal (%)", "ports", "mismatch_neg_pct", "", "{:.2f}"),
    ("supply_current (uA)", "tune", "idd_max_ua", "<= 150", "{:.1f}"),
    ("top_reach (kOhm)", "tune", "r_vdd_kohm", ">= 100", "{:.1f}"),
    ("threshold_independence (%)", "tune", "r_ratio_error_pct", "+-2, tt", "{:.2f}"),
    ("m15_body (mV)", "op", "m15_vbs_mv", "+-1", "{:.3f}"),
    ("hand, own sizes (%)", "own", "hand_r_error_pct", "+-15, tt", "{:.1f}"),
    ("m15_bias, own sizes (%)", "own", "m15_id_error_pct", "+-10", "{:.2f}"),
    ("bias_speed, f3dB / cutoff", "ac", "f3db_ratio_min", ">= 30", "{:.2f}"),
    ("  f3dB at 25 kOhm (kHz)", "ac", "f3db_25k_khz", "", "{:.0f}"),
    ("  f3dB at 50 kOhm (kHz)", "ac", "f3db_50k_khz", "", "{:.0f}"),
    ("  f3dB at 100 kOhm (kHz)", "ac", "f3db_100k_khz", "", "{:.1f}"),
    ("  R used at 25 kOhm (kOhm)", "ac", "r_25k_kohm", "", "{:.1f}"),
    ("  R used at 100 kOhm (kOhm)", "ac", "r_100k_kohm", "", "{:.1f}"),
    ("admittance flatness to 1 MHz (dB)", "ac", "flatness_db", "<= 1", "{:.2f}"),
    ("port asymmetry at 1 MHz (%)", "ac", "port_asymmetry_pct", "", "{:.2f}"),
]
SAMPLED = [("offset (mV)", "offset", "vos_mv", "+-10"),
           ("port_mismatch_pos (%)", "ports", "mismatch_pos_pct", "+-2"),
           ("port_mismatch_neg (%)", "ports", "mismatch_neg_pct", "+-2")]


def load(name, kind):
    path = RUNS / f"{name}_{kind}.json"
    return json.loads(path.read_text()) if path.is_file() else None


def value(record, bench, figure, corner):
    source = record["own"] if bench == "own" else record["figures"].get(bench, {})
    return source.get(corner, {}).get(figure)


def table(name):
    nominal = load(name, "nominal")
    lines = [f"### {name}", ""]
    if nominal is None:
        return lines + ["No nominal run.", ""]
    sizes = nominal["sizes"]
    lines.append("Sizes (W/L in um): " + ", ".join(
        f"{label} {sizes[w]:g}/{sizes[l]:g}" for label, w, l in
        [("M1 M2", "w1", "l1"), ("M3-M6", "w3", "l3"), ("M7 M8 M11 M12", "wp", "lp"),
         ("M9 M10 M13 M14", "wn", "ln"), ("M15", "w15", "l1"), ("M16", "w16", "l16")])
                 + f". Area estimate {nominal['area_um2']:.0f} um2.")
    lines += ["", "| Row | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for label, bench, figure, limit, style in NOMINAL:
        cells = []
        for corner in CORNERS:
            found = value(nominal, bench, figure, corner)
            cells.append(style.format(found) if isinstance(found, float) else "")
        if any(cells):
            lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    mc = load(name, "mc30")
    if mc is not None:
        for label, bench, figure, limit in SAMPLED:
            ends = mc.get("sampled", {}).get(figure_row(figure), {})
            if not ends:
                continue
            cells = []
            for corner in CORNERS:
                low, high = sorted(ends.get(corner, [float("nan")] * 2))
                cells.append(f"{low:.2f} to {high:.2f}")
            lines.append(f"| {label}, mean - 3 sigma to mean + 3 sigma, 30 samples | {limit} | " + " | ".join(cells) + " |")
    return lines + [""]


def figure_row(figure):
    return {"vos_mv": "offset", "mismatch_pos_pct": "port_mismatch_pos", "mismatch_neg_pct": "port_mismatch_neg"}[figure]


def sweep(names):
    """One line per candidate: sizes, area and the figures that the levers move"""
    lines = ["| Candidate | M1 M2 | M3-M6 | PMOS mirrors | NMOS mirrors | Area (um2) | Linearity tt ss ff sf fs (%) "
             "| Drain margin ss sf fs (mV) | Offset tt ff (mV) | Port mismatch +0.5 V tt ss ff sf fs (%) "
             "| span_low ss fs (kOhm) | span_high ff (kOhm) | Supply ff (uA) |", "|---" * 13 + "|"]
    for name in names:
        record = load(name, "nominal")
        if record is None:
            continue
        sizes = record["sizes"]

        def row(bench, figure, corners, style):
            # print a dash where a corner did not run or printed no number
            found = [value(record, bench, figure, corner) for corner in corners]
            return " ".join(style.format(item) if isinstance(item, float) else "-" for item in found)
        lines.append(
            f"| {name} | {sizes['w1']:g}/{sizes['l1']:g} | {sizes['w3']:g}/{sizes['l3']:g} | {sizes['wp']:g}/{sizes['lp']:g} "
            f"| {sizes['wn']:g}/{sizes['ln']:g} | {record['area_um2']:.0f} "
            f"| {row('lin', 'deviation_pct', CORNERS, '{:.2f}')} "
            f"| {row('op', 'drain_margin_mv', ['ss', 'sf', 'fs'], '{:.0f}')} "
            f"| {row('offset', 'vos_mv', ['tt', 'ff'], '{:.2f}')} "
            f"| {row('ports', 'mismatch_pos_pct', CORNERS, '{:.2f}')} "
            f"| {row('tune', 'r_min_kohm', ['ss', 'fs'], '{:.1f}')} "
            f"| {row('tune', 'r_max_kohm', ['ff'], '{:.1f}')} | {row('tune', 'idd_max_ua', ['ff'], '{:.1f}')} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of sizing candidates as tables")
    parser.add_argument("names", nargs="+")
    parser.add_argument("--sweep", action="store_true", help="one line per candidate")
    args = parser.parse_args(argv)
    if args.sweep:
        print("\n".join(sweep(args.names)))
        return 0
    for name in args.names:
        print("\n".join(table(name)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
