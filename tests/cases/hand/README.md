# Hand bench cases

Each folder here holds the five files that the hand bench writes into its run
folder, in the format of ngspice's `wrdata`. `hand_0.1.txt` and
`hand_-0.1.txt` hold VC against the port currents `i_x` and `i_y` with
VX - VY at +0.1 V and -0.1 V, and `hand_ac_1.txt`, `hand_ac_0.5.txt` and
`hand_ac_0.25.txt` hold the ac resistance with VC that many volts below VDD.
`tests/test_hand_post.py` reads every folder.

## Synthetic cases

`make_cases.py` writes every folder here. You rewrite them from the top of the
repository with

    python tests/cases/hand/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes in a word, a line or a number beyond 1e-7 of its magnitude
(`tests/case_compare.py`).

The resistor follows the hand equation, so its conductance is linear in VC:

    G = 2 K (VDD - VC + Vov),  I_X = 1 uA + u G,  I_Y = 0.9 uA + u G

Both ports therefore show R = 1/G. Every ac file holds the dc R at its VC,
scaled by 1 + gap/100.

| Setting | Value |
|---|---|
| VDD | 5 V |
| K | 20 uA/V2 |
| VC grid | 3 V to 5 V in 50 mV steps (41 points) |
| Crossing of 50 kOhm | VC = 4.6123 V, between grid points |

Because G is linear in VC, a crossing interpolated in conductance lands exactly
on 4.6123 V. Interpolating R instead misses it by about 1 mV.

| Folder | Contents | Expected |
|---|---|---|
| `square_law` | the hand equation, no ac gap | vc_50k_v = 4.6123 V, every gap 0 |
| `two_crossings` | R held at 80 kOhm up to VC = 3.3 V, so it also falls through 50 kOhm low in the sweep | vc_50k_v = 4.6123 V, the upper crossing |
| `top_just_above` | R at VDD is 50.05 kOhm | crossing between 4.95 V and 5 V |
| `top_just_below` | R at VDD is 49.95 kOhm | stops, R never crosses 50 kOhm |
| `never_crosses` | K of 4 uA/V2, so R stays above 50 kOhm | stops, R never crosses 50 kOhm |
| `ac_gap_negative_first` | gaps of -2.5%, +1.5% and +0.2% at drops of 1, 0.5 and 0.25 V | r_ac_gap_pct = -2.5 |
| `ac_gap_negative_last` | gaps of +0.2%, +1.5% and -2.5% | r_ac_gap_pct = -2.5 |
| `ac_gap_positive_last` | gaps of -1.5%, +0.2% and +2.5% | r_ac_gap_pct = +2.5 |
| `bad_not_vdd` | `square_law` with the sweep ending at 4.9 V | stops, the sweep does not end at VDD |

## Damaged cases

Each remaining `bad_` folder is `square_law` with one change, and the post
script must stop with exit 1 and a message on stderr.

| Folder | Change |
|---|---|
| `bad_missing_file` | `hand_ac_0.5.txt` removed |
| `bad_garbled_line` | `e` replaced by `S` in `i_x` on line 5 of `hand_0.1.txt` |
| `bad_nan` | `nan` for `i_x` on line 7 of `hand_-0.1.txt` |
| `bad_sweeps_shifted` | VC on line 11 of `hand_-0.1.txt` raised by 10 mV |
| `bad_sweeps_short` | the last row of `hand_-0.1.txt` removed |

## Typical run

`tests/cases/hand_run` holds the files of one ngspice run of the hand bench at
the typical corner (5 V, 27 C), as ngspice wrote them, with VC swept over the
upper 2 V of the supply in 2 mV steps, and `cells.spice`, the netlist of the
cell that signoff wrote for that run, from which the post reads the sizes it
characterises the kit with. The run was made by `signoff sim
signoff/floating_resistor.toml tune hand op tempco --schematic` on the circuit
that goes to layout. The test runs the post script on it with
the tt kit and asserts that r_error_pct lies within -15% to 15% and
r_ac_gap_pct within -1% to 1%.
