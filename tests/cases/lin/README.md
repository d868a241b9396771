# Linearity bench cases

Each folder here is a run of the linearity bench: the square-law run of
`tests/cases/setting` (eight tune sweeps and three settings) and the nine
sweeps `lin_<T>k_<drive>.txt` of VX - VY from -0.5 V to 0.5 V in 50 mV steps,
in the format of ngspice's `wrdata`. `make_cases.py` writes every folder. You
rewrite them from the top of the repository with

    python tests/cases/lin/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes in a word, a line or a number beyond 1e-7 of its magnitude
(`tests/case_compare.py`).

The sweeps follow the square law at each setting's overdrive a (2.5 V, 1.25 V
and 0.75 V at 25, 50 and 100 kOhm), with u = VX - VY,

    I1 = K/2 (a - u)^2  (zero when u > a)
    I2 = K/2 (a + u)^2, or K ((a + u) D - D^2/2) in triode when a + u > D
    I_X = I_Y = I2 - I1

so the sweep is straight until M2 runs out of drain headroom D. At 50 kOhm
each drive has its own D, and in the drive marked M1 the curve is mirrored
(I_X(u) = -I_X(-u) of the law above), so that M1 is the device in triode at
negative u. The other settings have no triode.

| Folder | D at 50 kOhm (balanced, y_held, x_held) | Expected at 50 kOhm |
|---|---|---|
| `hand` | 1.5 V, 1.6 V, 1.55 V (M1) | +2.5641% balanced at +0.5 V, +0.9082% y_held at +0.5 V, +1.6260% x_held at -0.5 V, 0 on the other sides |
| `just_past` | chosen for 1.5%, 2.01% and 1.8% (M1) | deviation_pct = 2.01 |
| `just_under` | chosen for 1.5%, 1.99% and 1.8% (M1) | deviation_pct = 1.99 |

## Damaged cases

Each `bad_` folder is `hand` with one change, and the post script must stop
with exit 1 and a message on stderr.

| Folder | Change |
|---|---|
| `bad_missing_file` | `lin_50k_x_held.txt` removed |
| `bad_garbled_line` | `e` replaced by `S` in `i_x` on line 5 of `lin_50k_balanced.txt` |
| `bad_no_zero` | the row at u = 0 of `lin_50k_y_held.txt` removed |
| `bad_short_range` | the row at u = 0.5 V of `lin_50k_balanced.txt` removed |
