"""Operating-point bench test cases"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
NAMES = ["vdd", "vc_v", "m15_id_ua", "m15_vbs_mv"]

# M15's current that the sizing designs at tt, 5 V, 27 C and VC = 4.5 V
VDD = 5.0
VC = 4.5
DESIGN_UA = 1.49811
VBS_MV = -0.0024
ABOVE = 0.20


def header(names):
    return "".join(f" {name:<15}" for name in names)


def row(values):
    return "".join(value if isinstance(value, str) else f"{value: .8e} " for value in values)


def cases():
    """Each case's op_m15.txt, by folder name"""
    good = [VDD, VC, DESIGN_UA, VBS_MV]
    return {
        "plus_20pct": [header(NAMES), row([VDD, VC, DESIGN_UA * (1 + ABOVE), VBS_MV])],
        "bad_length_mismatch": [header(NAMES), row(good[:3])],
        "bad_not_numeric": [header(NAMES), row(good[:2] + [" 1.4981100O+00 ", VBS_MV])],
        "bad_nan": [header(NAMES), row(good[:2] + [float("nan"), VBS_MV])],
        "bad_missing_column": [header(NAMES[:2] + NAMES[3:]), row(good[:2] + good[3:])],
        "bad_no_body_column": [header(NAMES[:3]), row(good[:3])],
        "bad_extra_row": [header(NAMES), row(good), row([VDD, VC + 0.1, DESIGN_UA, VBS_MV])],
    }


def write_cases(out):
    for case, lines in cases().items():
        print(f"writing {case}", flush=True)
        folder = out / case
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "op_m15.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_cases(HERE)
