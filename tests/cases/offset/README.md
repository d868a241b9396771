# Offset bench cases

Each folder here is a run of the offset bench: the windowed square-law run
`window_square_law` of `tests/cases/setting` and the three sweeps `offset_<drive>.txt` of VX - VY
from -0.1 V to 0.1 V in 10 mV steps, in the format of ngspice's `wrdata`.
`make_cases.py` writes every folder. You rewrite them from the top of the
repository with

    python tests/cases/offset/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes in a word, a line or a number beyond 1e-7 of its magnitude
(`tests/case_compare.py`).

In each drive I_X = I_Y = (u - Vos) / 50 kOhm, so the zero lies exactly at the
planted offset.

The 50 kOhm setting lies 40 mV above the window's centre in every folder, so
`setting_shift_mv` is 40.

| Folder | Vos in mV (balanced, y_held, x_held) | Expected vos_mv |
|---|---|---|
| `hand` | 1.3, -2.7, 0.4 | -2.7 |
| `worst_negative_first` | -2.5, 1.5, 0.2 | -2.5 |
| `worst_negative_last` | 0.2, 1.5, -2.5 | -2.5 |
| `worst_positive_last` | -1.5, 0.2, 2.5 | 2.5 |
| `zero_on_grid` | 10, 0, -20, each on a point of the sweep | -20 |
| `bad_no_zero` | `hand` with 150 mV with Y held, beyond the sweep | stops, I_X keeps one sign |
| `bad_falling` | `hand` with I_X falling with X held | stops, I_X does not rise |
| `bad_no_window` | `hand` without `setting_window.txt` | stops |
