# Setting search cases

`make_cases.py` writes every file here. You rewrite them from the top of the
repository with

    python tests/cases/setting/make_cases.py

and `test_cases_match_generator` in `tests/test_setting.py` fails if the
committed files differ from what the script writes in a word, a line or
a number beyond 1e-7 of its magnitude (`tests/case_compare.py`). The cases of the lin,
offset and ports benches take their run from the same script.

## Square-law run

`square_law` holds the eight tune sweeps of the tune cases' `square_law`
folder and the three settings that the rule gives on them, so
R = 1/(2 K (VDD - VC + Vov)) with K = 8 uA/V2, Vov = 0.75 V and VC from 0 V to
5 V in 0.5 V steps. The conductance is linear in VC, so the interpolated
crossing is exact.

| Target | VC | R | Reached |
|---|---|---|---|
| 25 kOhm | 3.25 V | 25 kOhm | yes |
| 50 kOhm | 4.5 V | 50 kOhm | yes |
| 100 kOhm | 5 V | 83.33 kOhm | no, the top point is the nearest |

`bad_moved` is the same run with the 50 kOhm setting moved 0.1 V down to
4.4 V, which the reader must refuse.

## Windowed runs

The Monte Carlo benches search a window of VC and write `setting_window.txt`
(`window_centre`, `window_from`, `window_to`) and the 50 kOhm setting alone.
These runs keep the square-law sweeps' points inside the window.

| Folder | Window (centre; from, to) | Expected of `setting.read(..., window=True)` |
|---|---|---|
| `window_square_law` | 4.46 V; 4.0 V to 5.0 V | 50 kOhm reached at 4.5 V, 40 mV above the centre |
| `bad_window_no_crossing` | 2.5 V; 2.0 V to 3.0 V | stops: the nearest R, 22.7 kOhm at 3.0 V, is no crossing |
| `bad_window_missing` | `window_square_law` without `setting_window.txt` | stops |
| `bad_window_grid` | 4.46 V; 4.0 V to 5.0 V, with sweeps from 0 V to 5 V | stops: the sweeps do not cover the window exactly |

The offset and ports cases take `window_square_law`'s run.

## Stub cells

Each `stub_*.spice` file is a test-only `floating_resistor` subcircuit of
behavioural sources, with I_X = G(VC) (VX - VY) into X. The test puts it in
place of the cell in `build/tb/lin.spice`, or in `build/tb/offset.spice` with
the window's centre set to a number, and runs the deck in ngspice without
models.

| File | G and I_Y | Expected |
|---|---|---|
| `stub_linear.spice` | G = 50 uS - 8.4 uS/V VC, I_Y = I_X up to 4.765 V and 0.95 I_X above | 477 points counted, 25 and 50 kOhm reached at 1.1905 V and 3.5714 V, 100 kOhm at the last counted point, 4.76 V, because R from the slopes crosses it between 4.76 V and the uncounted 4.77 V |
| `stub_vee.spice` | G = 9 uS + 5.2 uS/V abs(VC - 2.4 V), I_Y = I_X | every point counted, 50 and 100 kOhm at the upper of two crossings (4.5154 V and 2.5923 V), 25 kOhm at VC = 5 V, the nearer end |
| `stub_no_point.spice` | the linear G, I_Y = 1.05 I_X | no point counted, so the deck stops and writes no setting |
| `stub_clamp.spice` | the linear G, but never above (1 - 1e-9 VC/V) / 30 kOhm, I_Y = I_X | every point counted, R flat at 30 kOhm from 0 V up to the knee at 1.9841 V and rising by 1e-9 per volt, so 25 kOhm at 1.98 V, the top of the tie, though the least R alone lies at 0 V, and 50 and 100 kOhm reached at 3.5714 V and 4.7619 V |
| `stub_bands.spice` | the linear G, with I_Y off in four bands of VC | see below |

The clamp stub holds R flat to far less than the resolution of the written
files, so the deck and the post script find the same setting for 25 kOhm only
by taking the highest VC of the tie.

The banded stub breaks one condition of the count in each band, and no other.

| Band of VC | Broken condition |
|---|---|
| 0.495 V to 0.995 V | the slopes, 2.9% apart, with the ports equal at +-0.5 V |
| 1.995 V to 2.495 V | the ports in the balanced drive |
| 2.995 V to 3.495 V | the ports with Y held |
| 4.465 V to 4.975 V | the ports with X held |

It leaves 300 points counted. 100 kOhm falls inside the last band, and the
counted points beside it are 79.8 kOhm at 4.46 V and 122.4 kOhm at 4.98 V.
The rule takes 4.98 V, which is nearer by ratio, though 4.46 V is nearer in
ohms.
