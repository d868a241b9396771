# Distortion bench cases

Each folder here is a run of the distortion bench. `make_cases.py` writes
every folder but `run_tt`. You rewrite them from the top of the repository with

    python tests/cases/thd/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes in a word, a line or a number beyond 1e-7 of its magnitude
(`tests/case_compare.py`).

A written case holds the square-law run of `tests/cases/setting` (eight tune
sweeps and three settings), and for each drive the record `thd_<drive>.txt`
and the DC sweep `thd_dc_<drive>.txt`, in the format of ngspice's `wrdata`,
with `thd_record.txt` giving 10 kHz, 0.5 V and 4 periods. The record holds
exactly 4 periods at 32 points a period, with both ends as `linearize` writes
them (129 rows from 200 us to 600 us), which is coarser than the bench's 512
points a period to keep the files small. The sweep runs from -0.5 V to 0.5 V
in 10 mV steps.

Both port currents follow the same static law in the record and in the sweep,

    I(u) = G A (x + a2 T2(x) + a3 T3(x)),  x = u / A

with G = 1/(50 kOhm), A = 0.5 V and the Chebyshev polynomials T2 and T3, so
u = A sin(theta) gives a second harmonic of exactly a2 and a third of exactly
a3 of the fundamental, and THD = sqrt(a2^2 + a3^2).

| Folder | a2, a3 in % | Expected |
|---|---|---|
| `pure_sine` | 0, 0 in every drive and port | THD 0 by both methods |
| `third_1pct` | 0, 1 in every drive and port | THD 1.00% |
| `mix` | 0.25, 0.15 in every drive and port | THD 0.2915% |
| `worst_balanced` | balanced 0.2, 0.5 (I_X) and 0.2, 0.4 (I_Y), the held drives lower | 0.5385%, I_X of the balanced drive |
| `worst_x_held` | x_held 0.1, 0.2 (I_X) and 0.6, 0.3 (I_Y), the others lower | 0.6708%, I_Y of the x_held drive |
| `leakage_just_under` | `mix`, with a tone at 15 kHz of 0.0099% in I_Y of x_held | accepted, leakage 0.0099% |
| `leakage_just_past` | `mix`, with the tone at 0.0101% | refused, above the 0.01% floor |

## Damaged cases

Each `bad_` folder is `mix` with one change, and the post script must stop
with exit 1 and a message on stderr that names the file.

| Folder | Change |
|---|---|
| `bad_missing_file` | `thd_x_held.txt` removed |
| `bad_missing_record` | `thd_record.txt` removed |
| `bad_garbled_line` | `e` replaced by `S` in `i_x` on line 5 of `thd_balanced.txt` |
| `bad_missing_column` | the `i_y` column cut from every line of `thd_y_held.txt` |
| `bad_nan` | `i_y` on line 10 of `thd_dc_y_held.txt` replaced by `nan` |
| `bad_too_few_points` | `thd_balanced.txt` recorded at 16 points a period |
| `bad_non_uniform` | the time on line 100 of `thd_y_held.txt` moved by 0.3 of a step |
| `bad_four_point_one_periods` | `thd_balanced.txt` spans 4.1 periods |
| `bad_off_frequency` | the sine of `thd_x_held.txt` at 10.3 kHz on the 10 kHz record |
| `bad_fractional_periods` | `thd_record.txt` gives 4.5 periods |
| `bad_short_sweep` | `thd_dc_balanced.txt` covers only -0.4 V to 0.4 V |

## Recorded run

`run_tt` is not written by `make_cases.py`. It holds the `.txt` files of one
run of the bench on the schematic at tt, 5 V and 27 C, copied from the folder
of `signoff sim signoff/floating_resistor.toml thd --schematic --corner tt`.
On it the FFT gives 0.8585% (I_X of y_held and I_Y of x_held) and the DC sweep
predicts 0.8599%. You copy a new run in when the cell or the deck changes.
