# Sallen-Key bench cases

Each folder here is a run of the Sallen-Key bench, written by `make_cases.py`:
the square-law run of `tests/cases/setting` (eight tune sweeps and three
settings), and at each setting `filter_r_<T>k.txt`, the current step through R1
and R2 at minus, zero and plus one step with 4 nA standing, and
`filter_ac_<T>k.txt`, the filter's gain with C1 and C2 from 10 kHz to 10 MHz at
100 points a decade, in the format of ngspice's `wrdata`. You rewrite them from
the top of the repository with

    python tests/cases/filter/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes in a word, a line or a number beyond 1e-7 of its magnitude
(`tests/case_compare.py`).

R1 and R2 are the setting's R (25 and 50 kOhm reached, 100 kOhm out of reach
at 83.3 kOhm), C1 and C2 are 68 and 34 units of 206 fF, and the gain is the
unity-gain Sallen-Key lowpass of those values with its frequency axis scaled,
so that its cutoff lies a chosen share above the filter of the same R and C.

| Folder | Cutoff error at 25, 50 and 100 kOhm (%) | What it shows |
|---|---|---|
| `hand` | +1, -2, +3 | fc_error_pct +3 |
| `negative_worst_last` | +3, 0, -4 | -4, the larger magnitude after a smaller positive one |
| `negative_worst_first` | -4, 0, +3 | -4, ahead of it |
| `positive_worst_last` | -3, 0, +4 | +4 |
| `positive_worst_first` | +4, 0, -3 | +4 |
| `just_past_plus`, `just_past_minus` | 0, +-5.05, 0 | outside the row's 5% |
| `just_under_plus`, `just_under_minus` | 0, +-4.95, 0 | inside it |
| `unequal_r` | as `hand`, R1 3% high and R2 3% low | lcapy follows the closed form of that Q |
| `corner_capacitance` | as `hand`, MiM unit 13.6% high | the reference takes the measured C |
| `r_just_under` | as `hand`, R1 at 50 kOhm 4.9% high | passes |
| `peaked` | each tile a one-pole lag at twice the cutoff at 50 kOhm | about +35.6%, with a peak of 4.6 dB |
| `peaked_most_at_25k`, `peaked_most_at_100k` | lags at 2 and 5 times the cutoff at 25 and 100 kOhm, in both orders | the greatest peak |

## Refused cases

The post script must stop with exit 1 and a message on stderr.

| Folder | Change from `hand` |
|---|---|
| `bad_r_just_past` | R1 at 50 kOhm 5.1% high |
| `bad_gain` | gain 1.1% above 1 at every frequency |
| `bad_ratio` | C2 of 68 units, as many as C1 |
| `bad_never_falls` | the cutoff at 50 kOhm 1000 times too high, above the sweep |
| `bad_missing_setting` | `setting_100k.txt` removed |
| `bad_missing_ac` | `filter_ac_25k.txt` removed |
| `bad_missing_steps` | `filter_r_50k.txt` removed |
| `bad_garbled_line` | `e` replaced by `S` in `h` on line 7 of `filter_ac_50k.txt` |
| `bad_header` | the header of `filter_r_25k.txt` names four columns |
| `bad_two_steps` | the third line of `filter_r_100k.txt` removed |
| `bad_negative_gain` | the gain on line 200 of `filter_ac_100k.txt` made negative |

`tests/cases/filter_run` is a run of the bench on the schematic at tt, kept for
the comparison of the measured MiM capacitors with the library's.
