# Tune bench cases

Each folder here holds the eight sweeps that the tune bench writes into its run
folder, in the format of ngspice's `wrdata` (header line
`v-sweep i_x i_y i_dd`, then one row for each VC point). The files carry no
comment of their own, because the post script must read the header exactly as
ngspice writes it. This page is their description. `tests/test_tune_post.py`
reads every folder.

## Synthetic cases

`make_cases.py` writes every folder except `typical_tt`. You rewrite them
from the top of the repository with

    python tests/cases/tune/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes in a word, a line or a number beyond 1e-7 of its magnitude
(`tests/case_compare.py`).

The sweeps follow the square law with a mirror gain error e. With
a = VDD - VC + Vov and u = VX - VY,

    I1 = K/2 (a - u)^2,  I2 = K/2 (a + u)^2   (zero below cut-off)
    I_X = I2 - (1 + e) I1,  I_Y = (1 + e) I2 - I1
    I_DD = 40 uA + 0.1 (I1 + I2)

so R = 1/(2 K a) when e is 0. Every file of a case uses the same u for its drive,
because the square law does not see the common mode.

| Setting | Value |
|---|---|
| VDD | 5 V |
| K | 8 uA/V2 |
| Vov | 0.75 V |
| VC grid | 0 V to 5 V in 0.5 V steps (11 points) |
| Probe point | VC = 4.5 V, where a = 1.25 V |

| Folder | Contents | Expected |
|---|---|---|
| `square_law` | e = 0, R rises with VC | every point counted, r_min at VC = 0, r_max at VC = 5 V, r_rise_pct = -8.696 at VC = 0 (R at 0 V against R at 0.5 V) |
| `square_law_falling` | e = 0, a = VC + Vov, so R falls with VC | r_min at VC = 5 V, r_max at VC = 0, r_rise_pct = 666.7 at VC = 0 (R at 0 V against R at 5 V) |
| `mirror_error_2pct` | e = 2% (design review, L1) | slopes agree, ports 2.9% and 2.8% apart at +0.5 V and -0.5 V at the probe point, no point counted |
| `mirror_error_1pct` | e = 1% | probe point counted, only VC = 4 V to 5 V counted |
| `port_mismatch_6pct` | e = 4.1%, equal slopes (second review, R2-1) | ports 6.0% and 5.7% apart at +0.5 V and -0.5 V, probe point not counted |
| `slopes_3pct_apart` | e = 0, r_x = 1.03 r_y at the probe point | probe point not counted |
| `slope_limits` | e = 0, r_x / r_y - 1 of +1.99%, +2.01%, -1.99% and -2.01% at VC = 1, 1.5, 2 and 2.5 V | counted at 1.99% only |
| `port_limits_DRIVE_STEP` | e = 0, (I_X - I_Y) / I_X of +1.99%, +2.01%, -1.99% and -2.01% at VC = 1, 1.5, 2 and 2.5 V, in the one sweep named | counted at 1.99% only |
| `idd_peak_balanced` | e = 0, I_DD of 123.4 uA in `tune_balanced_-0.5.txt` at VC = 2 V | idd_max_ua = 123.4 |
| `idd_peak_held` | e = 0, I_DD of 117.9 uA in `tune_x_held_0.5.txt` at VC = 3.5 V | idd_max_ua = 117.9 |
| `rise_just_past` | e = 0, R at VC = 2.5 V 1.05% above R at 3 V | r_rise_pct = 1.05 at VC = 2.5 V, over the monotonic row's 1% |
| `rise_just_under` | e = 0, R at VC = 2.5 V 0.95% above R at 3 V | r_rise_pct = 0.95 at VC = 2.5 V, within the row |
| `rises_larger_first` | e = 0, R 1.2% above the next point at VC = 1.5 V and 0.6% above it at 3.5 V | r_rise_pct = 1.2 at VC = 1.5 V |
| `rises_larger_second` | e = 0, R 0.6% above the next point at VC = 1.5 V and 1.2% above it at 3.5 V | r_rise_pct = 1.2 at VC = 3.5 V |

The slope limit cases divide I_X of both ±0.1 V sweeps by 1 + gap at their
point. The port limit cases set I_Y to (1 - mismatch) I_X at their point. The
six port folders cover every drive (`balanced`, `y_held`, `x_held`) at
+0.5 V and at -0.5 V.

The rise cases divide I_X and I_Y of both ±0.1 V sweeps at their point, so
that R there becomes 1 + rise times R one step above it. R still rises with VC
everywhere else, so that next point holds the least R above the planted one.

## Damaged cases

Each `bad_` folder is `square_law` with one change, and the post script must
stop with a message on stderr and a non-zero exit.

| Folder | Change |
|---|---|
| `bad_missing_file` | `tune_x_held_-0.5.txt` removed |
| `bad_garbled_line` | a non-numeric current on line 5 of `tune_y_held_0.5.txt` |
| `bad_short_line` | line 7 of `tune_balanced_0.5.txt` cut to three values |
| `bad_missing_column` | the `i_dd` column removed from `tune_balanced_-0.1.txt` |
| `bad_nan` | `nan` on line 4 of `tune_balanced_-0.5.txt` |
| `bad_grid_shifted` | VC of 2.1 V in place of 2 V in `tune_x_held_0.5.txt` |
| `bad_grid_short` | the last row of `tune_y_held_-0.5.txt` removed |
| `bad_empty_file` | `tune_balanced_0.1.txt` empty |
| `bad_header_only` | `tune_balanced_0.1.txt` holds its header and no rows |
| `bad_slope_zero` | the currents of both ±0.1 V sweeps at VC = 2 V set to their mean, so both slopes are zero and R is infinite |
| `bad_slope_negative` | the currents of the two ±0.1 V sweeps at VC = 3 V swapped, so both slopes and R are negative |

The two slope cases are read without fault and stop when the post script
judges the rise of R, because R at their point has no finite positive value.

## Typical run

`typical_tt` comes from one ngspice run of a draft circuit at the typical
corner (5 V, 27 C), swept in 0.01 V steps and thinned to every fifth VC point
(101 points) with

    python tests/cases/tune/make_cases.py --thin RUNDIR

which copies the header and the kept rows as ngspice wrote them. Because the
circuit is a draft, the tests assert only loose facts about this case: at least
one point is counted, r_min lies between 20 and 40 kOhm and idd_max between 50
and 150 uA.
