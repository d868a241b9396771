# Admittance bench cases

Each folder here is a run of the admittance bench, written by `make_cases.py`:
the square-law run of `tests/cases/setting` (eight tune sweeps and three
settings), the sweeps `ac_<T>k.txt` of abs(I_X / V_X) and abs(I_Y / V_X) from
10 Hz to 100 MHz at 40 points a decade, `ac_cap.txt` with one MiM unit of
200 fF, and `ac_step_50k.txt`, a 10 mV step of VX with a 1 ns edge and both
port currents over 50 us, in the format of ngspice's `wrdata`. You rewrite them
from the top of the repository with

    python tests/cases/ac/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes in a word, a line or a number beyond 1e-7 of its magnitude
(`tests/case_compare.py`).

Each port current is a one-pole admittance G / (1 + j f / fp), with G = 1/R of
the setting that the square-law run gives (25 and 50 kOhm reached, 100 kOhm out
of reach at 83.3 kOhm). The step's currents follow the same poles as the
50 kOhm sweep of `hand`, on 88 nA that stands in each port.

| Folder | Poles of I_X and I_Y (kHz) at 25, 50 and 100 kOhm | What it shows |
|---|---|---|
| `hand` | 1200/1500, 400/500, 300/350 | f3dB 400 kHz at 50 kOhm on I_X, least ratio at 50 kOhm, flatness 8.603 dB, asymmetry -20.42% |
| `y_worse` | as `hand`, 500/400 at 50 kOhm | the same f3dB on I_Y, asymmetry +16.95% |
| `least_at_25k` | as `hand`, 500/600 at 25 kOhm | least ratio at 25 kOhm |
| `least_at_100k` | as `hand`, 100/120 at 100 kOhm | least ratio at 100 kOhm |
| `low_frequency_just_under` | as `hand`, I_X at 50 kOhm 4.99% above 1/R | passes |
| `x_never_falls` | I_X rises by 1% a decade at every setting, I_Y as `hand` | f3dB is I_Y's |
| `neither_falls` | I_X and I_Y at 50 kOhm both rise by 1% a decade | f3dB at 50 kOhm is the sweep's top, 100 MHz, with `f3db_50k_above_sweep` 1 |

## Refused cases

The post script must stop with exit 1 and a message on stderr.

| Folder | Change from `hand` |
|---|---|
| `low_frequency_just_past` | I_X at 50 kOhm 5.01% above 1/R |
| `step_unsettled` | both step currents with a time constant of a fifth of the record |
| `bad_missing_file` | `ac_100k.txt` removed |
| `bad_missing_cap` | `ac_cap.txt` removed |
| `bad_garbled_line` | `e` replaced by `S` in `y_x` on line 7 of `ac_50k.txt` |
| `bad_header` | the header of `ac_25k.txt` names two columns |
| `bad_step_nan` | `i_x` on line 40 of `ac_step_50k.txt` is `nan` |
