"""Operating-point bench test cases"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
NAMES = ["vdd", "vc_v", "m15_id_ua"]

# M15's current that the sizing designs at tt, 5 V, 27 C and VC = 4.5 V
VDD = 5.0
VC = 4.5
DESIGN_UA = 1.49811
ABOVE = 0.20


def header(names):
    return "".join(f" {name:<15}" for name in names)


def row(values):
    return "".join(value if isinstance(value, str) else f"{value: .8e} " for value in values)


def cases():
    """Each case's op_m15.txt, by folder name"""
    good = [VDD, VC, DESIGN_UA]
    return {
        "plus_20pct": [header(NAMES), row([VDD, VC, DESIGN_UA * (1 + ABOVE)])],
        "bad_length_mismatch": [header(NAMES), row(good[:2])],
        "bad_not_numeric": [header(NAMES), row(good[:2] + [" 1.4981100O+00 "])],
        "bad_nan": [header(NAMES), row(good[:2] + [float("nan")])],
        "bad_missing_column": [header(NAMES[:2]), row(good[:2])],
        "bad_extra_row": [header(NAMES), row(good), row([VDD, VC + 0.1, DESIGN_UA])],
    }


def write_cases(out):
    for case, lines in cases().items():
        print(f"writing {case}", flush=True)
        folder = out / case
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "op_m15.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_cases(HERE)
