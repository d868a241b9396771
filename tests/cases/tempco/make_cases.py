"""Temperature coefficient bench test cases"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE.parent))
from case_files import drop_line, edit_field, fresh, load, remove  # noqa: E402

# Width of a field in the files the bench writes
WIDTH = 17
NAMES = ["temp", "vc", "r_kohm"]
TABLE = "tempco_r.txt"

setting_cases = load("setting_cases_for_tempco", HERE.parent / "setting" / "make_cases.py")
VC, R_SET_KOHM, _ = setting_cases.square_law_setting(50)

# R in kOhm at 0, 27 and 70 C, by folder, and the order of the rows
RISING = {0: 42.0, 27: 50.0, 70: 61.0}
CASES = {
    "rising": (RISING, (0, 27, 70)),
    "falling": ({0: 58.0, 27: 50.0, 70: 44.5}, (0, 27, 70)),
    "shuffled": (RISING, (70, 0, 27)),
    "just_past": ({0: 42.0, 27: 50.505, 70: 61.0}, (0, 27, 70)),
    "just_under": ({0: 42.0, 27: 50.495, 70: 61.0}, (0, 27, 70)),
    "just_past_low": ({0: 42.0, 27: 49.495, 70: 61.0}, (0, 27, 70)),
}


def expected_ppm_per_k(r_kohm):
    return 1e6 * (r_kohm[70] - r_kohm[0]) / (r_kohm[27] * 70)


def table_text(r_kohm, order, vc=VC):
    header = "".join(f" {name:<{WIDTH}}" for name in NAMES)
    rows = ["".join(f"{value: .10e} " for value in (temp, vc, r_kohm[temp])) for temp in order]
    return "\n".join([header, *rows]) + "\n"


def write(folder, r_kohm, order):
    """The square-law run of the setting cases, then the table at its 50 kOhm setting"""
    setting_cases.write_run(folder)
    (folder / TABLE).write_text(table_text(r_kohm, order))


def bad_cases():
    """Damaged copies of the rising case: folder name and the change to its files"""
    return {
        "bad_missing_file": remove(TABLE),
        "bad_missing_setting": remove("setting_50k.txt"),
        "bad_garbled_line": edit_field(TABLE, 3, 2, lambda field: field.replace("e", "S"), WIDTH),
        "bad_nan": edit_field(TABLE, 4, 2, lambda field: "nan", WIDTH),
        "bad_missing_temp": drop_line(TABLE, 4),
        "bad_repeated_temp": edit_field(TABLE, 4, 0, lambda field: f"{27: .10e}", WIDTH),
        "bad_unknown_temp": edit_field(TABLE, 4, 0, lambda field: f"{80: .10e}", WIDTH),
        "bad_r_zero": edit_field(TABLE, 2, 2, lambda field: f"{0: .10e}", WIDTH),
        "bad_vc_moved": edit_field(TABLE, 3, 1, lambda field: f"{float(field) - 0.01: .10e}", WIDTH),
    }


def write_cases(out):
    for case, (r_kohm, order) in CASES.items():
        write(fresh(out, case), r_kohm, order)
    for case, damage in bad_cases().items():
        folder = fresh(out, case)
        write(folder, *CASES["rising"])
        damage(folder)


if __name__ == "__main__":
    write_cases(HERE)
