# Temperature coefficient bench cases

Each folder here is a run of the temperature coefficient bench. It holds the
square-law run of `tests/cases/setting` (eight tune sweeps and the 50 kOhm
setting at VC = 4.5 V) and the bench's table `tempco_r.txt`, whose columns
are `temp`, `vc` and `r_kohm`, in the format of ngspice's `wrdata`.
`tests/test_tempco_post.py` reads every folder.

## Synthetic cases

`make_cases.py` writes every folder here except `run_tt`. You rewrite them
from the top of the repository with

    python tests/cases/tempco/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes in a word, a line or a number beyond 1e-7 of its magnitude
(`tests/case_compare.py`).

Every row of a table is at VC = 4.5 V, and the post script computes
tc = 1e6 (R(70 C) - R(0 C)) / (R(27 C) 70 K). It must agree R at 27 C with the
setting's 50 kOhm within 1%.

| Folder | R at 0, 27 and 70 C (kOhm) | Expected |
|---|---|---|
| `rising` | 42, 50, 61 | tc = +5428.571 ppm/K |
| `falling` | 58, 50, 44.5 | tc = -3857.143 ppm/K |
| `shuffled` | as `rising`, with the rows in the order 70, 0, 27 C | tc = +5428.571 ppm/K |
| `just_under` | 42, 50.495, 61 | R at 27 C 0.99% above the setting, accepted with tc = +5375.355 ppm/K |
| `just_past` | 42, 50.505, 61 | R at 27 C 1.01% above the setting, refused |
| `just_past_low` | 42, 49.495, 61 | R at 27 C 1.01% below the setting, refused |

## Damaged cases

Each `bad_` folder is `rising` with one change, and the post script must stop
with exit 1 and a message on stderr that names the file.

| Folder | Change |
|---|---|
| `bad_missing_file` | `tempco_r.txt` removed |
| `bad_missing_setting` | `setting_50k.txt` removed |
| `bad_garbled_line` | `e` replaced by `S` in `r_kohm` on line 3 |
| `bad_nan` | `nan` for `r_kohm` on line 4 |
| `bad_missing_temp` | the row at 70 C removed |
| `bad_repeated_temp` | the row at 70 C relabelled 27 C |
| `bad_unknown_temp` | the row at 70 C relabelled 80 C |
| `bad_r_zero` | R at 0 C set to 0 |
| `bad_vc_moved` | VC of the row at 27 C moved 10 mV down to 4.49 V |

## Typical run

`run_tt` holds the `.txt` files of one run of the bench through
`signoff sim signoff/floating_resistor.toml tune hand op tempco --schematic`
on the circuit that goes to layout at tt (5 V, 27 C), as ngspice wrote them,
and `cells.spice`, the netlist of the cell that signoff wrote for that run,
from which the post reads the sizes it characterises the kit with. The
setting is VC = 4.6068 V, and R is 43.16, 50.00 and 61.61 kOhm at 0, 27 and
70 C, so tc is 5270 ppm/K. The test runs the post script on it with the tt
kit characterised at the three temperatures. The hand equation gives
5331 ppm/K there, and the test asserts that the two coefficients agree within
10%, which a factor of 2 in either breaks.
