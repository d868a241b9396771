# Port-mismatch bench cases

Each folder here is a run of the port-mismatch bench: the windowed square-law run
`window_square_law` of `tests/cases/setting` and the three files `ports_<drive>.txt` with I_X and I_Y
at VX - VY = -0.5 V and +0.5 V, in the format of ngspice's `wrdata`.
`make_cases.py` writes every folder. You rewrite them from the top of the
repository with

    python tests/cases/ports/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes in a word, a line or a number beyond 1e-7 of its magnitude
(`tests/case_compare.py`).

I_X is u / 50 kOhm and I_Y = (1 - m/100) I_X, with m the planted mismatch in %.

The 50 kOhm setting lies 40 mV above the window's centre in every folder, so
`setting_shift_mv` is 40.

| Folder | m at +0.5 V and -0.5 V (balanced; y_held; x_held) | Expected pos, neg |
|---|---|---|
| `hand` | 1.0, -0.3; -1.5, 0.2; 0.5, 0.8 | -1.5, 0.8 |
| `worst_first` | -2.5, 2.5; 1.5, -1.5; 0.2, 0.2 | -2.5, 2.5 |
| `worst_last` | 0.2, 0.2; -1.5, 1.5; 2.5, -2.5 | 2.5, -2.5 |
| `bad_no_point` | `hand` with the balanced point at 0.45 V in place of 0.5 V | stops |
| `bad_zero_current` | `hand` with no current at +0.5 V with Y held | stops |
| `bad_no_window` | `hand` without `setting_window.txt` | stops |
