"""Comparison of committed cases with their generator"""

import pytest

import case_compare
from case_compare import CaseMismatch, compare_files, compare_text, compare_trees

TABLE = " v-sweep           i_x\n  1.0000000000e-01  2.5000000000e-06 \n"


def shifted(value, relative):
    return f"{value * (1 + relative):.10e}"


def test_equal_text_passes():
    compare_text(TABLE, TABLE)


@pytest.mark.parametrize("order", ["committed first", "written first"])
@pytest.mark.parametrize("relative, passes", [(0.9e-7, True), (1.1e-7, False)], ids=["just_inside", "just_past"])
def test_relative_tolerance(order, relative, passes):
    # move one number by about 1e-7 of the larger magnitude, in either order
    moved = TABLE.replace("2.5000000000e-06", shifted(2.5e-6, relative))
    first, second = (TABLE, moved) if order == "committed first" else (moved, TABLE)
    if passes:
        compare_text(first, second)
    else:
        with pytest.raises(CaseMismatch, match=r"line 2: .* beyond 1e-07 relative"):
            compare_text(first, second)


def test_numbers_near_zero_use_the_absolute_tolerance():
    compare_text("i = 5e-19\n", "i = -4e-19\n")
    with pytest.raises(CaseMismatch, match="line 1"):
        compare_text("i = 1.5e-18\n", "i = -1e-18\n")


def test_a_factor_of_two_fails():
    with pytest.raises(CaseMismatch):
        compare_text("r = 25000\n", "r = 50000\n")


def test_changed_word_fails():
    with pytest.raises(CaseMismatch, match=r"line 1 differs in its words"):
        compare_text(TABLE, TABLE.replace("i_x", "i_y"))


def test_number_inside_a_name_is_a_word():
    # x2 and x3 are names, which must be equal, not numbers within a tolerance
    with pytest.raises(CaseMismatch, match=r"line 1 differs in its words"):
        compare_text("x2 = 1.0\n", "x3 = 1.0\n")


def test_extra_number_fails():
    with pytest.raises(CaseMismatch, match=r"line 2 differs"):
        compare_text(TABLE, TABLE.replace("e-06 ", "e-06  1.0 "))


def test_missing_line_fails():
    with pytest.raises(CaseMismatch, match=r"2 lines committed, 1 written"):
        compare_text(TABLE, TABLE.splitlines()[0])


def test_nan_is_a_word():
    compare_text("r = nan\n", "r = nan\n")
    with pytest.raises(CaseMismatch):
        compare_text("r = nan\n", "r = 1.0\n")


def test_missing_file_fails(tmp_path):
    (tmp_path / "a.txt").write_text(TABLE)
    with pytest.raises(CaseMismatch, match="is missing"):
        compare_files(tmp_path / "a.txt", tmp_path / "b.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "a.txt").write_text(TABLE)
    (tmp_path / "b.txt").write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(CaseMismatch, match="cannot be read"):
        compare_files(tmp_path / "a.txt", tmp_path / "b.txt")


def test_empty_tree_fails(tmp_path):
    with pytest.raises(CaseMismatch, match="wrote no file"):
        compare_trees(tmp_path, tmp_path, [])
