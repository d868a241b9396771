# Sizing lever on the schematic

This page records the first attempt at closing the floating resistor's rows by sizing alone. The topology stays the committed 16-device circuit. M3 to M6 keep one size (N = 1), every length stays between 0.5 um and the 20.2 um that the kit's combined models bin, and the committed sizing, kept in `studies/closing/base/sizing.toml`, is left as it is. Every figure below comes from the signoff benches on the schematic, run on 2026-12-25 on branch attempt-sizing from 559473b.

## How a candidate is run

A candidate is a folder here holding a `sizing.toml` in the committed format. The base netlist `studies/closing/base/build/floating_resistor.spice` is written first with `studies/closing/base/netlist.sh`. `candidate.py NAME` writes `NAME/floating_resistor.spice` from it with only W and L replaced, and `NAME/floating_resistor.toml`, which is `signoff/floating_resistor.toml` with `schematic` pointing at that netlist. `run.py NAME` does both and then runs

    signoff sim studies/closing/sizing/NAME/floating_resistor.toml tune hand lin op offset ports --schematic --samples 0 -j 5

and, for the candidates worth sampling, `--benches offset,ports --samples 30 -j 8`, with one Monte Carlo command on the machine at a time. It keeps the figures in `build/closing/NAME_nominal.json` and `NAME_mc30.json`, and `table.py` prints the tables on this page from them. The second draw of samples quoted below is

    signoff sim studies/closing/sizing/NAME/floating_resistor.toml ports offset --schematic --samples 30 --seed 2 -j 8

Note that the hand and op post scripts characterise the kit with the committed `sizing.toml`, and so does the K ratio of the threshold-independence post. For a candidate with another W1 the hand bench's own `hand.r_error_pct` is therefore wrong (z4 prints +9.4 % at tt, because K is taken for W1 = 3.95 um). `run.py` recomputes the hand error and M15's current against the candidate's own sizes with the sizing code's functions, and the tables give those as "own sizes". The K ratio of M1 between fs and sf hardly depends on W, so the threshold-independence figures can be used as printed. The project's posts now read the sizes of the netlist that the run simulated (User guide, Floating resistor benches), but this study runs on the benches of its own age, which read the committed file.

The other tools are `hand.py` (the sizing code's inequalities at a candidate's sizes), `probe.py` (VDS - VDSAT of every device at the 50 kOhm setting), `mirror.py` (the copy error of one mirror chain against its current) and `mirror_grid.py` (the same over a grid of mirror sizes, 784 chains at the five corners). The folders `ideal_1v3` and `ideal_1v0` hold handwritten netlists with M7 to M14 replaced by exact current copies and the drains of M1 and M2 held 1.3 V and 1.0 V below VDD.

## Candidates

Four candidates span the levers, besides the committed sizing. x_a widens M1 and M2 by 10 %, narrows the NMOS mirrors to balance them and doubles the bias pairs. z4 also lengthens both mirrors to the longest binned channel and widens the bias pairs to 5 um, within the supply row. y2 narrows the PMOS mirrors to 25/20 for mirror accuracy, and x_wp_60_l9 widens them to 60/9 for drain headroom. Each table gives every row at the five corners. Offset and port mismatch at the nominal models are printed beside the sampled rows because they set the mean of each row.

#### base (the committed sizing)

Sizes (W/L in um): M1 M2 3.95/17, M3-M6 2/20, M7 M8 M11 M12 30/18, M9 M10 M13 M14 1.15/18, M15 39/17, M16 0.42/20. Area estimate 18196 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 27.5 | 40.1 | 20.4 | 30.6 | 40.5 |
| span_high (kOhm) | >= 100 | 121.1 | 285.5 | 68.8 | 213.6 | 223.8 |
| linearity (%) | <= 2 | 3.20 | 14.44 | 1.73 | 10.79 | 10.95 |
|   balanced (%) |  | 1.94 | 4.06 | 1.37 | 2.39 | 2.80 |
|   Y held (%) |  | 3.20 | 14.44 | 1.73 | 10.79 | 10.95 |
|   X held (%) |  | 2.01 | 13.16 | 1.08 | 9.52 | 9.67 |
| drain_headroom (mV) | >= 0 | 127 | -224 | 465 | -147 | -82 |
| offset, nominal (mV) |  | -4.41 | -2.56 | -5.83 | -3.30 | -2.92 |
| port_mismatch_pos, nominal (%) |  | 0.68 | -0.54 | 1.42 | 0.33 | -0.36 |
| port_mismatch_neg, nominal (%) |  | -0.68 | 0.53 | -1.44 | -0.33 | 0.36 |
| supply_current (uA) | <= 150 | 90.2 | 57.1 | 132.7 | 74.9 | 58.7 |
| top_reach (kOhm) | >= 100 | 192.2 | 307.7 | 131.6 | 213.6 | 274.3 |
| threshold_independence (%) | +-2, tt | -0.37 |  |  |  |  |
| m15_body (mV) | +-1 | -0.002 | -0.001 | -0.004 | -0.002 | -0.002 |
| hand, own sizes (%) | +-15, tt | -1.7 | -3.4 | -1.0 | -2.2 | -3.1 |
| m15_bias, own sizes (%) | +-10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 |
| offset (mV), mean - 3 sigma to mean + 3 sigma, 30 samples | +-10 | -9.93 to 2.25 | -8.20 to 4.22 | -11.28 to 0.77 | -8.72 to 3.23 | -8.64 to 3.97 |
| port_mismatch_pos (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -0.25 to 1.57 | -1.90 to 1.10 | 0.49 to 2.32 | -1.10 to 1.55 | -1.67 to 1.22 |
| port_mismatch_neg (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -1.55 to 0.05 | -1.23 to 1.82 | -2.29 to -0.73 | -1.54 to 0.84 | -1.46 to 1.56 |

#### x_a (mirrors balanced, no row worse)

Sizes (W/L in um): M1 M2 4.35/17, M3-M6 4/20, M7 M8 M11 M12 30/18, M9 M10 M13 M14 1.05/18, M15 39/17, M16 0.42/20. Area estimate 18556 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 26.4 | 40.1 | 19.2 | 28.5 | 38.6 |
| span_high (kOhm) | >= 100 | 152.0 | 276.6 | 76.7 | 192.3 | 247.1 |
| linearity (%) | <= 2 | 2.73 | 12.05 | 1.81 | 8.77 | 7.31 |
|   balanced (%) |  | 1.87 | 3.90 | -1.43 | 1.99 | 2.90 |
|   Y held (%) |  | 2.73 | 12.05 | -1.81 | 8.77 | 7.31 |
|   X held (%) |  | 1.52 | 10.57 | 1.15 | 7.44 | 5.86 |
| drain_headroom (mV) | >= 0 | 159 | -183 | 488 | -125 | -58 |
| offset, nominal (mV) |  | -4.17 | -2.46 | -5.51 | -3.13 | -2.79 |
| port_mismatch_pos, nominal (%) |  | 0.49 | -0.83 | 1.27 | -0.24 | -0.64 |
| port_mismatch_neg, nominal (%) |  | -0.50 | 0.83 | -1.29 | 0.24 | 0.64 |
| supply_current (uA) | <= 150 | 99.5 | 63.1 | 146.4 | 81.7 | 65.6 |
| top_reach (kOhm) | >= 100 | 173.5 | 276.6 | 119.1 | 192.3 | 247.1 |
| threshold_independence (%) | +-2, tt | -0.15 |  |  |  |  |
| m15_body (mV) | +-1 | -0.002 | -0.001 | -0.004 | -0.002 | -0.002 |
| hand, own sizes (%) | +-15, tt | -1.5 | -2.8 | -0.9 | -2.4 | -2.6 |
| m15_bias, own sizes (%) | +-10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 |
| offset (mV), mean - 3 sigma to mean + 3 sigma, 30 samples | +-10 | -8.60 to 1.11 | -6.97 to 2.93 | -9.89 to -0.27 | -7.49 to 2.08 | -7.38 to 2.67 |
| port_mismatch_pos (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -0.54 to 1.47 | -1.61 to -0.06 | 0.36 to 2.16 | -1.49 to 1.34 | -1.74 to 0.57 |
| port_mismatch_neg (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -1.46 to 0.36 | -0.39 to 1.83 | -2.19 to -0.53 | -1.40 to 1.32 | -0.50 to 1.57 |

#### z4 (best: offset and port mismatch met on the project draw)

Sizes (W/L in um): M1 M2 4.35/17, M3-M6 5/20, M7 M8 M11 M12 30/20, M9 M10 M13 M14 1.1/20, M15 39/17, M16 0.42/20. Area estimate 19544 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 27.2 | 41.5 | 19.8 | 29.4 | 40.3 |
| span_high (kOhm) | >= 100 | 173.9 | 277.3 | 87.2 | 192.5 | 247.8 |
| linearity (%) | <= 2 | 2.99 | 14.18 | 1.82 | 10.77 | 8.45 |
|   balanced (%) |  | 1.90 | 4.48 | -1.44 | 2.14 | 3.12 |
|   Y held (%) |  | 2.99 | 14.18 | -1.82 | 10.77 | 8.45 |
|   X held (%) |  | 1.72 | 12.71 | 1.14 | 9.43 | 7.01 |
| drain_headroom (mV) | >= 0 | 125 | -214 | 454 | -152 | -92 |
| offset, nominal (mV) |  | -3.87 | -2.20 | -5.17 | -2.90 | -2.53 |
| port_mismatch_pos, nominal (%) |  | 0.38 | -0.97 | 1.11 | -0.33 | -0.78 |
| port_mismatch_neg, nominal (%) |  | -0.38 | 0.96 | -1.12 | 0.33 | 0.77 |
| supply_current (uA) | <= 150 | 99.1 | 63.0 | 145.7 | 80.4 | 66.2 |
| top_reach (kOhm) | >= 100 | 173.9 | 277.3 | 119.5 | 192.5 | 247.8 |
| threshold_independence (%) | +-2, tt | -0.10 |  |  |  |  |
| m15_body (mV) | +-1 | -0.002 | -0.001 | -0.004 | -0.002 | -0.002 |
| hand, own sizes (%) | +-15, tt | -1.6 | -2.9 | -1.0 | -2.6 | -2.7 |
| m15_bias, own sizes (%) | +-10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 |
| offset (mV), mean - 3 sigma to mean + 3 sigma, 30 samples | +-10 | -7.97 to 1.02 | -6.38 to 2.77 | -9.22 to -0.32 | -6.94 to 1.92 | -6.76 to 2.52 |
| port_mismatch_pos (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -0.61 to 1.29 | -1.67 to -0.27 | 0.29 to 1.91 | -1.53 to 1.08 | -1.49 to -0.07 |
| port_mismatch_neg (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -1.26 to 0.41 | -0.04 to 1.80 | -1.96 to -0.42 | -1.23 to 1.39 | -0.32 to 1.67 |

#### y2 (mirror first)

Sizes (W/L in um): M1 M2 4.35/17, M3-M6 4/20, M7 M8 M11 M12 25/20, M9 M10 M13 M14 1.1/20, M15 39/17, M16 0.42/20. Area estimate 18566 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 27.6 | 41.8 | 20.1 | 31.1 | 40.4 |
| span_high (kOhm) | >= 100 | 174.3 | 277.9 | 106.7 | 193.2 | 248.2 |
| linearity (%) | <= 2 | 3.65 | 18.81 | 1.81 | 15.14 | 11.15 |
|   balanced (%) |  | 1.95 | 5.96 | -1.41 | 2.66 | 3.68 |
|   Y held (%) |  | 3.65 | 18.81 | -1.81 | 15.14 | 11.15 |
|   X held (%) |  | 2.44 | 17.41 | 1.12 | 13.82 | 9.78 |
| drain_headroom (mV) | >= 0 | 61 | -268 | 392 | -199 | -151 |
| offset, nominal (mV) |  | -3.54 | -1.96 | -4.74 | -2.64 | -2.26 |
| port_mismatch_pos, nominal (%) |  | 0.31 | -1.00 | 0.98 | -0.38 | -0.82 |
| port_mismatch_neg, nominal (%) |  | -0.31 | 0.99 | -0.99 | 0.38 | 0.81 |
| supply_current (uA) | <= 150 | 92.2 | 58.7 | 135.4 | 74.1 | 62.1 |
| top_reach (kOhm) | >= 100 | 174.3 | 277.9 | 119.8 | 193.2 | 248.2 |
| threshold_independence (%) | +-2, tt | -0.09 |  |  |  |  |
| m15_body (mV) | +-1 | -0.002 | -0.001 | -0.004 | -0.002 | -0.002 |
| hand, own sizes (%) | +-15, tt | -1.7 | -3.1 | -1.2 | -2.6 | -2.8 |
| m15_bias, own sizes (%) | +-10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 |
| offset (mV), mean - 3 sigma to mean + 3 sigma, 30 samples | +-10 | -7.86 to 1.65 | -6.36 to 3.31 | -9.02 to 0.40 | -6.90 to 2.47 | -6.73 to 3.09 |
| port_mismatch_pos (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -0.72 to 1.24 | -1.70 to -0.30 | 0.16 to 1.78 | -1.61 to 1.07 | -1.53 to -0.11 |
| port_mismatch_neg (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -1.23 to 0.53 | -0.04 to 1.86 | -1.83 to -0.29 | -1.26 to 1.49 | -0.14 to 1.62 |

#### x_wp_60_l9 (headroom first)

Sizes (W/L in um): M1 M2 3.95/17, M3-M6 2/20, M7 M8 M11 M12 60/9, M9 M10 M13 M14 1.15/18, M15 39/17, M16 0.42/20. Area estimate 17611 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 26.0 | 37.8 | 19.4 | 25.4 | 39.8 |
| span_high (kOhm) | >= 100 | 55.0 | 98.9 | 29.4 | 81.1 | 87.3 |
| linearity (%) | <= 2 | 2.60 | 4.53 | 1.94 | 2.79 | 6.83 |
|   balanced (%) |  | 2.15 | 2.32 | 1.50 | 1.90 | 2.35 |
|   Y held (%) |  | 2.60 | 4.53 | 1.94 | 2.79 | 6.83 |
|   X held (%) |  | 1.84 | 2.57 | 1.24 | 1.48 | 4.85 |
| drain_headroom (mV) | >= 0 | 440 | 87 | 436 | 131 | 236 |
| offset, nominal (mV) |  | -8.40 | -5.46 | -8.75 | -6.31 | -6.09 |
| port_mismatch_pos, nominal (%) |  | 1.69 | 0.42 | 1.95 | 0.88 | 0.76 |
| port_mismatch_neg, nominal (%) |  | -1.72 | -0.43 | -1.99 | -0.89 | -0.77 |
| supply_current (uA) | <= 150 | 103.3 | 65.0 | 151.8 | 93.1 | 64.0 |
| top_reach (kOhm) | >= 100 | 186.5 | 299.8 | 127.3 | 207.9 | 267.1 |
| threshold_independence (%) | +-2, tt | -0.40 |  |  |  |  |
| m15_body (mV) | +-1 | -0.002 | -0.001 | -0.004 | -0.002 | -0.002 |
| hand, own sizes (%) | +-15, tt | -0.9 | -2.7 | 0.3 | -1.4 | -2.5 |
| m15_bias, own sizes (%) | +-10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 |


On the project's draw of samples, and on a second draw (`--seed 2`), the sampled rows are as follows (worst corner in parentheses).

| Candidate | offset, draw 1 (mV) | port_mismatch_pos, draw 1 (%) | port_mismatch_neg, draw 1 (%) | offset, draw 2 (mV) | port_mismatch_pos, draw 2 (%) | port_mismatch_neg, draw 2 (%) |
|---|---|---|---|---|---|---|
| base | -11.28 (ff) | 2.32 (ff) | -2.29 (ff) | -13.09 (ff) | 2.41 (ff) | -2.39 (ff) |
| x_a | -9.89 (ff) | 2.16 (ff) | -2.19 (ff) | -11.26 (ff) | -2.49 (ss) | -2.30 (ff) |
| z4 | -9.22 (ff) | 1.91 (ff) | -1.96 (ff) | -10.46 (ff) | -2.47 (ss) | -2.06 (ff) |
| y2 | -9.02 (ff) | 1.78 (ff) | 1.86 (ss) | -10.43 (ff) | -2.55 (ss) | -1.93 (ff) |
| x_w3_4 | -10.33 (ff) | | | | | |
| x_b | -9.76 (ff) | | | | | |
| x_e | | 2.05 (ff) | -2.10 (ff) | | | |
| x_f | | 2.09 (ff) | -2.13 (ff) | | | |
| z1 | -9.45 (ff) | 1.91 (ff) | -1.96 (ff) | | | |

The second draw is harsher than the project's for every candidate, base included (offset -13.1 mV against -11.3 mV). With 30 samples the 3 sigma figure itself is uncertain by about 13 %, which is 0.6 mV of offset and 0.1 % of port mismatch here, so the margins of z4 on the project's draw are inside that uncertainty.

## Sweep

Every candidate that was run, one line each. The g_ lines are a grid of W1, NMOS mirror width and PMOS mirror size; x_ lines move one lever from the committed sizing, or from x_a; y and z lines are the mirror studies around x_a. The linearity figures are the largest deviation of the three drives. At ff, from W1 = 4.35 um on, that deviation is negative, because one port device cuts off near 0.5 V.

| Candidate | M1 M2 | M3-M6 | PMOS mirrors | NMOS mirrors | Area (um2) | Linearity tt ss ff sf fs (%) | Drain margin ss sf fs (mV) | Offset tt ff (mV) | Port mismatch +0.5 V tt ss ff sf fs (%) | span_low ss fs (kOhm) | span_high ff (kOhm) | Supply ff (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 3.95/17 | 2/20 | 30/18 | 1.15/18 | 18196 | 3.20 14.44 1.73 10.79 10.95 | -224 -147 -82 | -4.41 -5.83 | 0.68 -0.54 1.42 0.33 -0.36 | 40.1 40.5 | 68.8 | 132.7 |
| x_w1_435 | 4.35/17 | 2/20 | 30/18 | 1.15/18 | 18245 | 2.69 12.00 1.79 8.68 7.40 | -183 -124 -56 | -4.31 -5.62 | 0.63 -0.57 1.39 0.29 -0.40 | 37.6 36.8 | 71.0 | 140.9 |
| x_w1_455 | 4.55/17 | 2/20 | 30/18 | 1.15/18 | 18270 | 2.42 11.25 2.45 7.59 6.62 | -164 -115 -40 | -4.25 -5.52 | 0.62 -0.59 1.37 0.27 -0.42 | 37.0 35.7 | 73.0 | 144.7 |
| x_w1_475 | 4.75/17 | 2/20 | 30/18 | 1.15/18 | 18294 | 2.26 10.60 3.19 6.48 6.11 | -147 -107 -24 | -4.20 -5.42 | 0.60 -0.61 1.35 0.25 -0.44 | 36.6 35.2 | 75.8 | 148.2 |
| x_wp_20 | 3.95/17 | 2/20 | 20/18 | 1.15/18 | 16721 | 5.18 25.85 1.76 21.11 17.73 | -343 -250 -212 | -3.59 -4.82 | 0.50 -0.64 1.10 0.30 -0.49 | 43.5 41.6 | 92.5 | 119.2 |
| x_wp_60 | 3.95/17 | 2/20 | 60/18 | 1.15/18 | 22619 | 2.56 6.48 1.91 4.11 7.45 | -47 11 103 | -6.13 -7.79 | 1.10 -0.32 1.94 0.52 0.42 | 38.2 39.9 | 46.2 | 146.2 |
| x_wp_60_l9 | 3.95/17 | 2/20 | 60/9 | 1.15/18 | 17611 | 2.60 4.53 1.94 2.79 6.83 | 87 131 236 | -8.40 -8.75 | 1.69 0.42 1.95 0.88 0.76 | 37.8 39.8 | 29.4 | 151.8 |
| x_wn_09 | 3.95/17 | 2/20 | 30/18 | 0.9/18 | 18159 | 3.31 14.61 1.81 10.95 11.15 | -225 -148 -83 | -4.05 -5.53 | 0.37 -1.21 1.12 -0.39 -1.00 | 45.4 43.7 | 81.7 | 127.9 |
| x_wn_15 | 3.95/17 | 2/20 | 30/18 | 1.5/18 | 18247 | 3.08 14.22 1.64 10.61 10.73 | -223 -147 -81 | -4.79 -6.13 | 1.02 0.53 1.73 0.66 0.60 | 40.0 40.4 | 56.6 | 134.0 |
| x_wn_30 | 3.95/17 | 2/20 | 30/18 | 3/18 | 18467 | 2.86 13.85 2.05 10.27 10.34 | -220 -145 -79 | -5.54 -6.37 | 1.67 1.28 1.95 1.29 1.34 | 39.8 40.2 | 36.7 | 134.4 |
| x_w3_4 | 3.95/17 | 4/20 | 30/18 | 1.15/18 | 18522 | 3.19 14.25 1.72 10.79 10.54 | -226 -147 -85 | -4.41 -5.83 | 0.68 -0.54 1.42 0.33 -0.36 | 39.9 40.2 | 68.8 | 140.4 |
| g_415_095_30_18 | 4.15/17 | 2/20 | 30/18 | 0.95/18 | 18191 | 3.09 13.11 1.78 9.89 8.92 | -204 -136 -71 | -4.08 -5.49 | 0.39 -1.05 1.15 -0.36 -0.88 | 43.0 41.9 | 80.6 | 132.5 |
| g_415_095_33_20 | 4.15/17 | 2/20 | 33/20 | 0.95/18 | 19325 | 3.11 13.31 1.78 10.07 9.02 | -207 -138 -75 | -4.05 -5.46 | 0.38 -1.05 1.14 -0.36 -0.88 | 43.0 41.9 | 80.6 | 132.2 |
| g_415_095_36_18 | 4.15/17 | 2/20 | 36/18 | 0.95/18 | 19076 | 2.81 10.14 1.80 7.25 7.47 | -153 -91 -17 | -4.46 -5.97 | 0.47 -1.01 1.30 -0.31 -0.83 | 42.9 41.4 | 72.0 | 137.0 |
| g_415_105_30_18 | 4.15/17 | 2/20 | 30/18 | 1.05/18 | 18206 | 3.05 13.06 1.74 9.82 8.84 | -204 -135 -71 | -4.22 -5.61 | 0.51 -0.82 1.29 -0.22 -0.62 | 40.7 39.4 | 74.7 | 135.0 |
| g_415_105_33_20 | 4.15/17 | 2/20 | 33/20 | 1.05/18 | 19340 | 3.07 13.26 1.74 10.01 8.95 | -207 -138 -74 | -4.19 -5.58 | 0.51 -0.82 1.28 -0.23 -0.63 | 40.7 39.4 | 74.7 | 134.7 |
| g_415_105_36_18 | 4.15/17 | 2/20 | 36/18 | 1.05/18 | 19090 | 2.76 10.09 1.76 7.18 7.40 | -153 -90 -16 | -4.61 -6.10 | 0.60 -0.78 1.44 0.20 -0.57 | 40.4 39.0 | 65.2 | 139.7 |
| g_415_115_30_18 | 4.15/17 | 2/20 | 30/18 | 1.15/18 | 18220 | 2.99 12.97 1.71 9.75 8.75 | -203 -135 -70 | -4.36 -5.72 | 0.65 -0.55 1.41 0.31 -0.38 | 38.6 38.4 | 69.6 | 137.0 |
| g_415_115_33_20 | 4.15/17 | 2/20 | 33/20 | 1.15/18 | 19355 | 3.01 13.17 1.71 9.93 8.86 | -206 -138 -74 | -4.33 -5.69 | 0.64 -0.55 1.39 0.31 -0.39 | 38.7 38.5 | 69.6 | 136.6 |
| g_415_115_36_18 | 4.15/17 | 2/20 | 36/18 | 1.15/18 | 19105 | 2.71 10.01 1.72 7.11 7.31 | -152 -90 -16 | -4.76 -6.22 | 0.75 -0.50 1.57 0.34 -0.32 | 38.0 38.2 | 61.4 | 142.0 |
| g_435_095_30_18 | 4.35/17 | 2/20 | 30/18 | 0.95/18 | 18216 | 2.80 12.14 1.85 8.82 7.55 | -183 -125 -57 | -4.04 -5.40 | 0.37 -1.05 1.13 -0.37 -0.89 | 42.7 41.1 | 83.2 | 136.1 |
| g_435_095_33_20 | 4.35/17 | 2/20 | 33/20 | 0.95/18 | 19350 | 2.82 12.33 1.85 9.00 7.65 | -186 -128 -60 | -4.02 -5.36 | 0.37 -1.05 1.12 -0.38 -0.89 | 42.7 41.1 | 83.2 | 135.8 |
| g_435_095_36_18 | 4.35/17 | 2/20 | 36/18 | 0.95/18 | 19100 | 2.57 9.35 1.85 6.28 6.22 | -132 -79 -2 | -4.42 -5.86 | 0.45 -1.02 1.28 -0.33 -0.85 | 42.6 41.1 | 73.6 | 141.0 |
| g_435_105_30_18 | 4.35/17 | 2/20 | 30/18 | 1.05/18 | 18230 | 2.75 12.09 1.82 8.76 7.48 | -183 -125 -56 | -4.17 -5.52 | 0.49 -0.83 1.27 -0.24 -0.64 | 40.1 38.7 | 76.6 | 138.7 |
| g_435_105_33_20 | 4.35/17 | 2/20 | 33/20 | 1.05/18 | 19365 | 2.77 12.28 1.82 8.94 7.58 | -186 -127 -60 | -4.15 -5.48 | 0.49 -0.84 1.26 -0.24 -0.64 | 40.1 38.7 | 76.6 | 138.4 |
| g_435_105_36_18 | 4.35/17 | 2/20 | 36/18 | 1.05/18 | 19115 | 2.52 9.30 1.82 6.21 6.15 | -132 -79 -1 | -4.56 -5.99 | 0.58 -0.80 1.42 -0.18 -0.59 | 39.9 38.2 | 66.2 | 143.8 |
| g_435_115_30_18 | 4.35/17 | 2/20 | 30/18 | 1.15/18 | 18245 | 2.69 12.00 1.79 8.68 7.40 | -183 -124 -56 | -4.31 -5.62 | 0.63 -0.57 1.39 0.29 -0.40 | 37.6 36.8 | 71.0 | 140.9 |
| g_435_115_33_20 | 4.35/17 | 2/20 | 33/20 | 1.15/18 | 19379 | 2.71 12.20 1.79 8.86 7.50 | -186 -127 -59 | -4.28 -5.58 | 0.62 -0.57 1.38 0.29 -0.41 | 37.7 36.8 | 71.0 | 140.6 |
| g_435_115_36_18 | 4.35/17 | 2/20 | 36/18 | 1.15/18 | 19130 | 2.47 9.22 1.79 6.13 6.08 | -131 -79 -1 | -4.70 -6.10 | 0.73 -0.52 1.55 0.32 -0.35 | 37.1 36.6 | 62.0 | 146.3 |
| x_a | 4.35/17 | 4/20 | 30/18 | 1.05/18 | 18556 | 2.73 12.05 1.81 8.77 7.31 | -183 -125 -58 | -4.17 -5.51 | 0.49 -0.83 1.27 -0.24 -0.64 | 40.1 38.6 | 76.7 | 146.4 |
| x_b | 4.85/19 | 4/20 | 30/18 | 1.05/18 | 19785 | 2.69 12.08 1.83 8.76 7.25 | -186 -128 -61 | -4.17 -5.51 | 0.49 -0.84 1.27 -0.24 -0.64 | 40.2 38.4 | 76.3 | 146.5 |
| x_d | 4.35/17 | 4/20 | 30/18 | 1.17/20 | 18747 | 2.72 12.02 1.81 8.75 7.29 | -183 -125 -58 | -4.18 -5.50 | 0.52 -0.75 1.28 -0.19 -0.57 | 39.3 38.3 | 76.7 | 146.7 |
| x_e | 4.35/17 | 4/20 | 30/18 | 1.1/20 | 18736 | 2.76 12.08 1.83 8.80 7.34 | -184 -125 -58 | -4.09 -5.43 | 0.42 -0.95 1.19 -0.30 -0.75 | 41.3 39.8 | 79.8 | 145.1 |
| x_f | 4.35/17 | 4/20 | 30/18 | 1.13/20 | 18741 | 2.74 12.05 1.82 8.78 7.32 | -184 -125 -58 | -4.13 -5.46 | 0.46 -0.86 1.23 -0.26 -0.67 | 40.5 39.0 | 79.8 | 145.8 |
| y1 | 4.35/17 | 4/20 | 25/20 | 1/18 | 18379 | 3.66 18.83 1.81 15.15 11.17 | -268 -199 -151 | -3.55 -4.77 | 0.30 -1.05 0.99 -0.40 -0.85 | 42.2 40.4 | 101.1 | 135.4 |
| y2 | 4.35/17 | 4/20 | 25/20 | 1.1/20 | 18566 | 3.65 18.81 1.81 15.14 11.15 | -268 -199 -151 | -3.54 -4.74 | 0.31 -1.00 0.98 -0.38 -0.82 | 41.8 40.4 | 106.7 | 135.4 |
| y3 | 4.45/17 | 4/20 | 25/20 | 1/18 | 18391 | 3.44 18.32 2.13 14.55 10.65 | -258 -194 -143 | -3.53 -4.73 | 0.29 -1.05 0.98 -0.41 -0.86 | 42.1 40.3 | 104.2 | 136.9 |
| y4 | 4.35/17 | 4/20 | 27/20 | 1.05/18 | 18712 | 3.30 16.66 1.80 13.09 9.85 | -245 -179 -126 | -3.76 -5.00 | 0.40 -0.87 1.10 -0.30 -0.69 | 40.5 38.8 | 91.4 | 139.3 |
| z1 | 4.35/17 | 4/20 | 30/20 | 1.1/20 | 19381 | 2.99 14.18 1.82 10.76 8.46 | -214 -152 -92 | -3.87 -5.17 | 0.38 -0.97 1.11 -0.33 -0.78 | 41.5 40.3 | 87.2 | 141.8 |
| z2 | 4.35/17 | 4/20 | 30/20 | 1.05/20 | 19373 | 3.02 14.23 1.84 10.81 8.50 | -215 -152 -92 | -3.81 -5.11 | 0.30 -1.15 1.05 -0.42 -0.93 | 43.3 41.6 | 91.3 | 140.7 |
| z3 | 4.35/17 | 4/20 | 28/20 | 1.1/20 | 19055 | 3.19 15.78 1.82 12.26 9.35 | -235 -169 -114 | -3.74 -5.00 | 0.35 -0.98 1.06 -0.35 -0.79 | 41.6 40.3 | 96.0 | 139.5 |
| z4 | 4.35/17 | 5/20 | 30/20 | 1.1/20 | 19544 | 2.99 14.18 1.82 10.77 8.45 | -214 -152 -92 | -3.87 -5.17 | 0.38 -0.97 1.11 -0.33 -0.78 | 41.5 40.3 | 87.2 | 145.7 |
| z5 | 4.4/17 | 5/20 | 30/20 | 1.1/20 | 19550 | 2.89 13.96 1.98 10.49 8.21 | -209 -149 -88 | -3.87 -5.14 | 0.37 -0.97 1.11 -0.34 -0.78 | 41.4 40.2 | 90.3 | 146.5 |

x_c (both mirrors at L = 20 with the W/L of x_a) was only run through `mirror.py`. Its copy error matches x_d within 0.1 %, and its area estimate is 19,930 um2.

## What each lever moves

**W/L of M1 and M2.** K grows with W1 and the 50 kOhm overdrive a = 1 / (2 K 50 kOhm) falls with it: 0.50, 0.64, 0.42, 0.43 and 0.64 V at tt, ss, ff, sf and fs with 3.95/17, and 10 % less with 4.35/17. A smaller a helps three things at once. The conducting device's overdrive a + u falls, which gives drain margin (+41 mV at ss for -10 % in a, less than the 64 mV of the square law because VDSAT in the kit's model grows more slowly than the overdrive). M3 keeps out of triode, since with equal pairs its headroom is VDD - VX - 2 a - 2 VTn + abs(VTp) whatever its size, so only a moves it (probe.py: M3 at fs in the Y-held drive goes from -105 mV in base to +9 mV in z4). And span_low falls as 1/K. The limit is the cold corners. Below about a = 0.4 V one port device cuts off inside 0.5 V and the square law gives a negative chord error of (a + u)^2 / (4 a u) - 1, 1.9 % at a = 0.38 V. The ff linearity figure goes from +1.73 % to -1.8 % at 4.35 um and -2.45 % at 4.55 um, so 4.35 um is the widest that keeps ff within 2 %. Each 10 % of W1 costs about 8 uA of supply at ff (VC = 0) and lowers top_reach at ff from 131.6 to 119 kOhm. K falls by a factor of 1.5 from ff and sf to ss and fs, so a = 0.38 V when cold means a = 0.57 V when hot, and M3 then only just stays saturated at fs. That is the contradiction of the plan again, here for linearity alone: the ideal-mirror netlists, with no mirror error and a fixed drain, still give 6.6 % (1.3 V drain drop) and 5.4 % (1.0 V) at fs at W1 = 3.95 um, against 1.4 % and 1.3 % at tt, and the ideal mirrors leave M3 as it is.

**W/L of the PMOS mirrors.** VSG of M7 and M11 sets the drain of M1 and M2 (VDS2 = VDD - VSG11 - VY). At 10 uA and ss it is 1.64 V with 30/18, 1.30 V with 60/9 and 1.75 V with 25/20 (`mirror.py`). x_wp_60_l9 turns every drain margin positive (ss +87 mV, sf +131 mV, fs +236 mV) and takes linearity at ss from 14.4 % to 4.5 %, but fs stays at 6.8 % because of M3. The price is channel-length modulation at low overdrive. The kit's lambda of the PMOS diode at 2 uA is 1.9 %/V with 30/18 and 3.5 %/V with 60/9 or 120/18, and the chain's copy error is about lambda_p (VDD - VSG11 - VGS13) + lambda_n (VX - VGS13). At ff and 2 uA that is 2.05 %/V x 2.61 V + 0.33 %/V x 1.13 V = 5.7 %, and the offset is -e a / 4 = -6.0 mV (simulated -5.83 mV). The same error falls with current, so it also bends the port current: the ideal-mirror netlist takes tt from 3.20 % to 1.43 %. Wider PMOS mirrors therefore make offset (ff -8.8 mV nominal), port mismatch (ff 1.95 %) and span_high (29 kOhm at ff) worse, and draw 19 uA more at ff, VC = 0 (151.8 uA, over the row). Narrower or longer ones do the opposite: y2 (25/20) reaches span_high at ff (106.7 kOhm) and the best offset, but linearity at ss rises to 18.8 % and drain margin at ss falls to -268 mV. Longer devices at the same W/L change the nominal error by less than 0.1 % and only lower the mismatch.

**W/L of the NMOS mirrors.** VGS13 is the drain of M12, so a narrower NMOS mirror shortens the PMOS drain step and pulls the copy error down. It pulls ss down twice as fast as ff, because at ss M14 runs near triode with VX at 2.25 V and 10 uA (its VGS is 3.1 V with 1.15/18), so the spread of the error between ff and ss widens from 1.96 % to 2.3 % as the centre moves. At higher currents the same sink sets span_low at ss, where the ports stop agreeing within 2 % (base 40.1 kOhm, 43.0 kOhm with 0.95/18 in g_415_095_30_18). The grid shows the narrowest spread under the drain-headroom constraint of the committed sizing is about 1.7 %, with wide NMOS mirrors, but then the error is +0.1 % to +1.9 % at 10 uA and cannot be centred, because every mirror is 1:1. Centring it with narrower NMOS widens the spread to 2.1 % to 2.3 %, against a budget of 4 % less 6 sigma (sigma 0.25 % to 0.3 % from the NMOS and PMOS mirror mismatch). Longer NMOS mirrors at the same W/L (x_d, 1.17/20) move the error by under 0.1 %.

**Bias pairs M3 to M6.** Their VT mismatch (12 mV um for the 5 V PMOS, which the kit's model file marks as estimated) is most of the offset sigma: 2.03 mV with 2/20 and 1.67 mV with 4/20, so the pairs give 1.63 mV and everything else 1.21 mV. Each micrometre of W3 adds about 3.9 uA at ff, VC = 0, and nothing else in the nominal figures moves. At 5/20 z4 draws 145.7 uA, which leaves 4.3 uA of the supply row.

**Length of M1, M2 and M15.** x_b (4.85/19, M15 43.6/19) lowers the offset sigma by 0.04 mV for 1,230 um2 of area, so it was not kept.

**M15 and M16.** Not moved. M16 is already 0.42/20, the narrowest width and the longest binned length, so M15's current cannot fall, and a narrower M15 raises its overdrive, which lowers top_reach (119 kOhm at ff once W1 is 4.35 um).

## Best candidate

z4 (M1 M2 4.35/17, M3 to M6 5/20, M7 M8 M11 M12 30/20, M9 M10 M13 M14 1.1/20, M15 39/17, M16 0.42/20, area estimate 19,544 um2) meets offset (-9.22 mV) and both port-mismatch rows (1.91 % and -1.96 %) on the project's draw, and keeps supply (145.7 uA), hand, threshold_independence, top_reach, m15_body and m15_bias met. It improves linearity at tt, ss, sf and fs (worst 14.18 % against 14.44 %) and span_high at ff (87.2 kOhm against 68.8 kOhm), but closes neither. Two figures of the missed rows get worse. span_low at ss goes from 40.1 to 41.5 kOhm, so the row's worst corner moves from 40.45 kOhm (fs) to 41.5 kOhm (ss). Linearity at ff goes from 1.73 % to 1.82 %, which still meets its limit there. Of the met rows, supply at ff rises from 132.7 to 145.7 uA and top_reach at ff falls from 131.6 to 119.5 kOhm. On a second draw of samples z4 misses offset by 0.46 mV and port mismatch by 0.47 %, so its closing is not robust. x_a keeps every met row met (supply 146.4 uA) and moves the worst figure of no missed row the wrong way, but it meets only offset, and only on the project's draw.

Linearity (ss, sf, fs), span_low and span_high stay open after this attempt. Linearity at fs needs M3 saturated with margin, so a well below the 0.58 V at which M3 just saturates there, while ff needs a above about 0.38 V, and K falls by 1.5 between them. Drain headroom at ss and sf needs a PMOS diode whose low-current lambda then breaks offset, port mismatch and span_high. span_low is the plan's contradiction B1. Robust offset and port mismatch need lower mirror sigma or copy error than 1:1 simple mirrors at L <= 20.2 um give, which points to the cascoded rival variant.

## Speed levers

The second set of candidates tries to meet the project row bias_speed (f3dB of abs(Y) at least 30 times the filter's cutoff at 25, 50 and 100 kOhm, at every corner) by sizing alone. Each moves one lever from the committed sizing, and s_all moves three together. They were run on 2026-12-25 on the benches of commit fb8dd8a, which add the ac bench, with

    python3 studies/closing/sizing/run.py NAME --benches tune,hand,lin,op,offset,ports,ac -j 4
    python3 studies/closing/sizing/run.py NAME --benches offset,ports --samples 30 -j 7

and `table.py NAME` prints the tables below. The ac rows of the base come from the same command. In s_all and s_mirror_l6, 12 and 7 of the 150 sampled runs of each Monte Carlo bench found no counted VC point (the ports disagree by more than 2% over the whole sweep), so those runs have no setting and signoff gives the sampled rows no figure. The failing samples are ff 5, 8, 9, 10, 15 and 18, fs 18, sf 17 and 18, ss 17 and 18 and tt 18 for s_all, and ff 9 and 18, fs 18, sf 17 and 18, ss 17 and tt 18 for s_mirror_l6.

#### base

Sizes (W/L in um): M1 M2 3.95/17, M3-M6 2/20, M7 M8 M11 M12 30/18, M9 M10 M13 M14 1.15/18, M15 39/17, M16 0.42/20. Area estimate 18196 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 27.5 | 40.1 | 20.4 | 30.6 | 40.5 |
| span_high (kOhm) | >= 100 | 121.1 | 285.5 | 68.8 | 213.6 | 223.8 |
| linearity (%) | <= 2 | 3.20 | 14.44 | 1.73 | 10.79 | 10.95 |
|   balanced (%) |  | 1.94 | 4.06 | 1.37 | 2.39 | 2.80 |
|   Y held (%) |  | 3.20 | 14.44 | 1.73 | 10.79 | 10.95 |
|   X held (%) |  | 2.01 | 13.16 | 1.08 | 9.52 | 9.67 |
| drain_headroom (mV) | >= 0 | 127 | -224 | 465 | -147 | -82 |
| offset, nominal (mV) |  | -4.41 | -2.56 | -5.83 | -3.30 | -2.92 |
| port_mismatch_pos, nominal (%) |  | 0.68 | -0.54 | 1.42 | 0.33 | -0.36 |
| port_mismatch_neg, nominal (%) |  | -0.68 | 0.53 | -1.44 | -0.33 | 0.36 |
| supply_current (uA) | <= 150 | 90.2 | 57.1 | 132.7 | 74.9 | 58.7 |
| top_reach (kOhm) | >= 100 | 192.2 | 307.7 | 131.6 | 213.6 | 274.3 |
| threshold_independence (%) | +-2, tt | -0.37 |  |  |  |  |
| m15_body (mV) | +-1 | -0.002 | -0.001 | -0.004 | -0.002 | -0.002 |
| hand, own sizes (%) | +-15, tt | -1.7 | -3.4 | -1.0 | -2.2 | -3.1 |
| m15_bias, own sizes (%) | +-10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 |
| bias_speed, f3dB / cutoff | >= 30 | 0.90 | 1.59 | 1.19 | 0.06 | 2.64 |
|   f3dB at 25 kOhm (kHz) |  | 1236 | 908 | 1305 | 869 | 1098 |
|   f3dB at 50 kOhm (kHz) |  | 647 | 718 | 592 | 274 | 849 |
|   f3dB at 100 kOhm (kHz) |  | 145.2 | 224.5 | 317.8 | 9.0 | 434.4 |
|   R used at 25 kOhm (kOhm) |  | 27.5 | 40.1 | 25.0 | 30.6 | 40.5 |
|   R used at 100 kOhm (kOhm) |  | 100.0 | 100.0 | 68.8 | 100.0 | 100.0 |
| admittance flatness to 1 MHz (dB) | <= 1 | 5.73 | 5.00 | 6.38 | 11.34 | 3.92 |
| port asymmetry at 1 MHz (%) |  | -0.58 | -1.00 | -0.59 | -1.43 | -0.50 |

#### s_bias_1_4

Sizes (W/L in um): M1 M2 3.95/17, M3-M6 1/4, M7 M8 M11 M12 30/18, M9 M10 M13 M14 1.15/18, M15 39/17, M16 0.42/20. Area estimate 16342 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 28.1 | 41.0 | 22.2 | 30.7 | 42.0 |
| span_high (kOhm) | >= 100 | 124.7 | 276.6 | 67.4 | 203.6 | 234.8 |
| linearity (%) | <= 2 | 3.25 | 15.51 | 2.65 | 10.73 | 13.21 |
|   balanced (%) |  | 1.95 | 4.11 | 1.33 | 2.39 | 3.01 |
|   Y held (%) |  | 3.25 | 15.51 | 2.65 | 10.73 | 13.21 |
|   X held (%) |  | 2.05 | 14.22 | 1.67 | 9.45 | 11.93 |
| drain_headroom (mV) | >= 0 | 127 | -215 | 472 | -148 | -65 |
| offset, nominal (mV) |  | -4.41 | -2.56 | -5.88 | -3.30 | -2.91 |
| port_mismatch_pos, nominal (%) |  | 0.68 | -0.54 | 1.45 | 0.33 | -0.37 |
| port_mismatch_neg, nominal (%) |  | -0.68 | 0.54 | -1.47 | -0.33 | 0.37 |
| supply_current (uA) | <= 150 | 97.5 | 61.8 | 140.1 | 80.0 | 64.5 |
| top_reach (kOhm) | >= 100 | 186.4 | 297.7 | 138.2 | 203.6 | 268.9 |
| threshold_independence (%) | +-2, tt | -1.08 |  |  |  |  |
| m15_body (mV) | +-1 | -0.002 | -0.001 | -0.004 | -0.002 | -0.002 |
| hand, own sizes (%) | +-15, tt | -1.6 | -4.0 | -9.6 | -1.6 | -4.2 |
| m15_bias, own sizes (%) | +-10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 |
| bias_speed, f3dB / cutoff | >= 30 | 3.13 | 4.27 | 3.29 | 0.36 | 4.37 |
|   f3dB at 25 kOhm (kHz) |  | 2148 | 1588 | 2419 | 1737 | 1706 |
|   f3dB at 50 kOhm (kHz) |  | 1246 | 1304 | 1295 | 880 | 1405 |
|   f3dB at 100 kOhm (kHz) |  | 502.2 | 603.9 | 928.0 | 57.6 | 736.7 |
|   R used at 25 kOhm (kOhm) |  | 28.1 | 41.0 | 25.0 | 30.7 | 42.0 |
|   R used at 100 kOhm (kOhm) |  | 100.0 | 100.0 | 67.4 | 100.0 | 100.0 |
| admittance flatness to 1 MHz (dB) | <= 1 | 2.06 | 1.90 | 1.94 | 3.71 | 1.68 |
| port asymmetry at 1 MHz (%) |  | -0.14 | -0.24 | 0.12 | -0.65 | -0.01 |
| offset (mV), mean - 3 sigma to mean + 3 sigma, 30 samples | +-10 | -18.34 to 12.53 | -16.62 to 14.55 | -18.82 to 10.10 | -16.96 to 13.29 | -17.18 to 14.45 |
| port_mismatch_pos (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -0.24 to 1.57 | -1.94 to 1.20 | 0.52 to 2.34 | -1.10 to 1.54 | -1.73 to 1.38 |
| port_mismatch_neg (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -1.54 to 0.04 | -1.26 to 1.85 | -2.29 to -0.76 | -1.52 to 0.84 | -1.54 to 1.62 |

#### s_bias_2_4

Sizes (W/L in um): M1 M2 3.95/17, M3-M6 2/4, M7 M8 M11 M12 30/18, M9 M10 M13 M14 1.15/18, M15 39/17, M16 0.42/20. Area estimate 16380 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 28.0 | 40.7 | 20.8 | 30.7 | 41.5 |
| span_high (kOhm) | >= 100 | 125.1 | 277.7 | 68.4 | 203.9 | 235.1 |
| linearity (%) | <= 2 | 3.41 | 15.00 | 1.84 | 10.77 | 12.26 |
|   balanced (%) |  | 1.97 | 4.11 | 1.39 | 2.40 | 2.92 |
|   Y held (%) |  | 3.41 | 15.00 | 1.84 | 10.77 | 12.26 |
|   X held (%) |  | 2.21 | 13.72 | 1.05 | 9.49 | 10.98 |
| drain_headroom (mV) | >= 0 | 128 | -220 | 466 | -148 | -72 |
| offset, nominal (mV) |  | -4.41 | -2.56 | -5.83 | -3.30 | -2.91 |
| port_mismatch_pos, nominal (%) |  | 0.68 | -0.54 | 1.43 | 0.33 | -0.37 |
| port_mismatch_neg, nominal (%) |  | -0.68 | 0.54 | -1.45 | -0.33 | 0.37 |
| supply_current (uA) | <= 150 | 111.3 | 71.1 | 163.3 | 89.7 | 75.4 |
| top_reach (kOhm) | >= 100 | 187.3 | 298.9 | 128.9 | 203.9 | 269.4 |
| threshold_independence (%) | +-2, tt | -1.03 |  |  |  |  |
| m15_body (mV) | +-1 | -0.002 | -0.001 | -0.004 | -0.002 | -0.002 |
| hand, own sizes (%) | +-15, tt | -1.7 | -3.9 | -0.8 | -1.6 | -4.1 |
| m15_bias, own sizes (%) | +-10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 |
| bias_speed, f3dB / cutoff | >= 30 | 3.41 | 4.75 | 3.37 | 0.29 | 4.69 |
|   f3dB at 25 kOhm (kHz) |  | 2404 | 1800 | 2478 | 2112 | 1815 |
|   f3dB at 50 kOhm (kHz) |  | 1391 | 1451 | 1347 | 1025 | 1508 |
|   f3dB at 100 kOhm (kHz) |  | 547.4 | 671.4 | 934.8 | 47.3 | 783.1 |
|   R used at 25 kOhm (kOhm) |  | 28.0 | 40.7 | 25.0 | 30.7 | 41.5 |
|   R used at 100 kOhm (kOhm) |  | 100.0 | 100.0 | 68.4 | 100.0 | 100.0 |
| admittance flatness to 1 MHz (dB) | <= 1 | 1.73 | 1.61 | 1.83 | 2.87 | 1.51 |
| port asymmetry at 1 MHz (%) |  | -0.06 | -0.07 | -0.09 | -0.53 | 0.06 |

#### s_mirror_l6

Sizes (W/L in um): M1 M2 3.95/17, M3-M6 2/20, M7 M8 M11 M12 10/6, M9 M10 M13 M14 0.42/6.55, M15 39/17, M16 0.42/20. Area estimate 12240 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 27.6 | 43.6 | 20.3 | 30.4 | 40.6 |
| span_high (kOhm) | >= 100 | 110.7 | 266.4 | 59.6 | 214.0 | 210.7 |
| linearity (%) | <= 2 | 3.13 | 14.24 | 1.60 | 10.19 | 10.76 |
|   balanced (%) |  | 1.97 | 4.31 | 1.26 | 2.35 | 2.95 |
|   Y held (%) |  | 3.13 | 14.24 | 1.60 | 10.19 | 10.76 |
|   X held (%) |  | 2.04 | 12.69 | 0.97 | 9.03 | 9.36 |
| drain_headroom (mV) | >= 0 | 137 | -218 | 478 | -139 | -73 |
| offset, nominal (mV) |  | -4.34 | -2.47 | -5.69 | -3.30 | -2.97 |
| port_mismatch_pos, nominal (%) |  | 0.76 | -1.14 | 1.64 | 0.42 | -0.60 |
| port_mismatch_neg, nominal (%) |  | -0.77 | 1.12 | -1.67 | -0.42 | 0.60 |
| supply_current (uA) | <= 150 | 90.2 | 56.3 | 133.8 | 75.3 | 58.6 |
| top_reach (kOhm) | >= 100 | 192.7 | 308.6 | 131.8 | 214.0 | 275.1 |
| threshold_independence (%) | +-2, tt | -0.42 |  |  |  |  |
| m15_body (mV) | +-1 | -0.002 | -0.001 | -0.004 | -0.002 | -0.002 |
| hand, own sizes (%) | +-15, tt | -1.6 | -3.4 | -0.9 | -2.1 | -3.0 |
| m15_bias, own sizes (%) | +-10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 |
| bias_speed, f3dB / cutoff | >= 30 | 0.94 | 1.71 | 1.60 | 0.06 | 3.56 |
|   f3dB at 25 kOhm (kHz) |  | 1587 | 1038 | 1698 | 1066 | 1462 |
|   f3dB at 50 kOhm (kHz) |  | 780 | 897 | 697 | 283 | 1143 |
|   f3dB at 100 kOhm (kHz) |  | 150.7 | 242.2 | 492.4 | 9.0 | 574.9 |
|   R used at 25 kOhm (kOhm) |  | 27.6 | 43.6 | 25.0 | 30.4 | 40.6 |
|   R used at 100 kOhm (kOhm) |  | 100.0 | 100.0 | 59.6 | 100.0 | 100.0 |
| admittance flatness to 1 MHz (dB) | <= 1 | 4.15 | 3.48 | 4.74 | 9.60 | 2.47 |
| port asymmetry at 1 MHz (%) |  | -0.08 | -0.09 | -0.11 | -0.22 | -0.03 |

#### s_pair_l8

Sizes (W/L in um): M1 M2 1.85/8, M3-M6 2/20, M7 M8 M11 M12 30/18, M9 M10 M13 M14 1.15/18, M15 18.35/8, M16 0.42/20. Area estimate 13601 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 29.2 | 42.9 | 21.4 | 31.9 | 43.4 |
| span_high (kOhm) | >= 100 | 118.5 | 256.4 | 66.1 | 222.8 | 205.9 |
| linearity (%) | <= 2 | 3.76 | 17.53 | 2.12 | 11.63 | 15.01 |
|   balanced (%) |  | 2.19 | 4.27 | 1.56 | 3.09 | 3.20 |
|   Y held (%) |  | 3.76 | 17.53 | 2.12 | 11.63 | 15.01 |
|   X held (%) |  | 2.57 | 16.35 | 1.13 | 10.34 | 13.79 |
| drain_headroom (mV) | >= 0 | 138 | -210 | 483 | -136 | -50 |
| offset, nominal (mV) |  | -4.46 | -2.45 | -5.94 | -3.34 | -2.85 |
| port_mismatch_pos, nominal (%) |  | 0.72 | -0.53 | 1.45 | 0.35 | -0.34 |
| port_mismatch_neg, nominal (%) |  | -0.73 | 0.52 | -1.47 | -0.35 | 0.34 |
| supply_current (uA) | <= 150 | 87.0 | 54.7 | 128.9 | 72.7 | 56.2 |
| top_reach (kOhm) | >= 100 | 206.7 | 341.2 | 137.9 | 222.8 | 304.6 |
| threshold_independence (%) | +-2, tt | -1.98 |  |  |  |  |
| m15_body (mV) | +-1 | -0.005 | -0.003 | -0.009 | -0.003 | -0.003 |
| hand, own sizes (%) | +-15, tt | -2.3 | -5.0 | -1.3 | -3.0 | -4.3 |
| m15_bias, own sizes (%) | +-10 | -0.03 | -0.03 | -0.02 | -0.03 | -0.03 |
| bias_speed, f3dB / cutoff | >= 30 | 2.78 | 4.18 | 2.94 | 0.24 | 4.49 |
|   f3dB at 25 kOhm (kHz) |  | 2215 | 1661 | 2300 | 1916 | 1709 |
|   f3dB at 50 kOhm (kHz) |  | 1260 | 1355 | 1185 | 857 | 1441 |
|   f3dB at 100 kOhm (kHz) |  | 446.4 | 591.5 | 818.0 | 39.3 | 756.1 |
|   R used at 25 kOhm (kOhm) |  | 29.2 | 42.9 | 25.0 | 31.9 | 43.4 |
|   R used at 100 kOhm (kOhm) |  | 100.0 | 100.0 | 66.1 | 100.0 | 100.0 |
| admittance flatness to 1 MHz (dB) | <= 1 | 2.05 | 1.80 | 2.27 | 3.71 | 1.62 |
| port asymmetry at 1 MHz (%) |  | -0.22 | -0.22 | -0.26 | -0.54 | -0.11 |
| offset (mV), mean - 3 sigma to mean + 3 sigma, 30 samples | +-10 | -11.63 to 4.12 | -9.77 to 6.30 | -13.01 to 2.58 | -10.38 to 5.09 | -10.23 to 5.98 |
| port_mismatch_pos (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -0.21 to 1.63 | -2.03 to 1.35 | 0.52 to 2.34 | -1.09 to 1.58 | -1.75 to 1.66 |
| port_mismatch_neg (%), mean - 3 sigma to mean + 3 sigma, 30 samples | +-2 | -1.60 to 0.01 | -1.48 to 1.95 | -2.30 to -0.76 | -1.57 to 0.83 | -1.77 to 1.56 |

#### s_m15_bias

Sizes (W/L in um): M1 M2 3.95/17, M3-M6 2/20, M7 M8 M11 M12 30/18, M9 M10 M13 M14 1.15/18, M15 39/17, M16 0.84/20. Area estimate 18209 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 27.5 | 40.1 | 20.4 | 30.6 | 40.4 |
| span_high (kOhm) | >= 100 | 123.9 | 210.2 | 67.5 | 152.0 | 191.5 |
| linearity (%) | <= 2 | 3.20 | 14.44 | 1.73 | 10.79 | 10.95 |
|   balanced (%) |  | 1.94 | 4.06 | 1.37 | 2.39 | 2.80 |
|   Y held (%) |  | 3.20 | 14.44 | 1.73 | 10.79 | 10.95 |
|   X held (%) |  | 2.01 | 13.16 | 1.08 | 9.52 | 9.67 |
| drain_headroom (mV) | >= 0 | 127 | -224 | 465 | -147 | -82 |
| offset, nominal (mV) |  | -4.41 | -2.56 | -5.83 | -3.30 | -2.92 |
| port_mismatch_pos, nominal (%) |  | 0.68 | -0.54 | 1.42 | 0.33 | -0.36 |
| port_mismatch_neg, nominal (%) |  | -0.68 | 0.53 | -1.44 | -0.33 | 0.36 |
| supply_current (uA) | <= 150 | 90.2 | 57.1 | 132.7 | 74.8 | 58.7 |
| top_reach (kOhm) | >= 100 | 137.0 | 210.2 | 97.0 | 152.0 | 191.5 |
| threshold_independence (%) | +-2, tt | 0.02 |  |  |  |  |
| m15_body (mV) | +-1 | -0.004 | -0.002 | -0.007 | -0.003 | -0.003 |
| hand, own sizes (%) | +-15, tt | -1.7 | -3.4 | -1.0 | -2.2 | -3.1 |
| m15_bias, own sizes (%) | +-10 | -0.02 | -0.02 | -0.01 | -0.03 | -0.02 |
| bias_speed, f3dB / cutoff | >= 30 | 0.90 | 1.59 | 1.22 | 0.06 | 2.64 |
|   f3dB at 25 kOhm (kHz) |  | 1239 | 903 | 1305 | 865 | 1107 |
|   f3dB at 50 kOhm (kHz) |  | 647 | 718 | 592 | 274 | 849 |
|   f3dB at 100 kOhm (kHz) |  | 145.2 | 224.5 | 333.4 | 9.0 | 434.4 |
|   R used at 25 kOhm (kOhm) |  | 27.5 | 40.1 | 25.0 | 30.6 | 40.4 |
|   R used at 100 kOhm (kOhm) |  | 100.0 | 100.0 | 67.5 | 100.0 | 100.0 |
| admittance flatness to 1 MHz (dB) | <= 1 | 5.73 | 5.00 | 6.38 | 11.34 | 3.92 |
| port asymmetry at 1 MHz (%) |  | -0.57 | -1.00 | -0.59 | -1.43 | -0.50 |

#### s_all

Sizes (W/L in um): M1 M2 1.85/8, M3-M6 1/4, M7 M8 M11 M12 10/6, M9 M10 M13 M14 0.42/6.55, M15 18.35/8, M16 0.42/20. Area estimate 5791 um2.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| span_low (kOhm) | <= 25 | 29.9 | 45.1 | 23.3 | 31.8 | 45.1 |
| span_high (kOhm) | >= 100 | 107.5 | 249.8 | 58.5 | 212.8 | 192.9 |
| linearity (%) | <= 2 | 3.76 | 19.24 | 3.00 | 11.01 | 17.64 |
|   balanced (%) |  | 2.23 | 4.68 | 1.41 | 3.04 | 3.98 |
|   Y held (%) |  | 3.76 | 19.24 | 3.00 | 11.01 | 17.64 |
|   X held (%) |  | 2.67 | 17.79 | 2.25 | 9.82 | 16.30 |
| drain_headroom (mV) | >= 0 | 149 | -189 | 503 | -128 | -22 |
| offset, nominal (mV) |  | -4.42 | -2.33 | -5.86 | -3.35 | -2.91 |
| port_mismatch_pos, nominal (%) |  | 0.81 | -1.18 | 1.69 | 0.45 | -0.62 |
| port_mismatch_neg, nominal (%) |  | -0.81 | 1.17 | -1.72 | -0.45 | 0.62 |
| supply_current (uA) | <= 150 | 94.2 | 58.6 | 136.4 | 78.2 | 61.8 |
| top_reach (kOhm) | >= 100 | 201.0 | 331.0 | 145.0 | 212.8 | 299.3 |
| threshold_independence (%) | +-2, tt | -2.74 |  |  |  |  |
| m15_body (mV) | +-1 | -0.005 | -0.003 | -0.009 | -0.003 | -0.003 |
| hand, own sizes (%) | +-15, tt | -2.2 | -5.8 | -10.0 | -2.3 | -5.7 |
| m15_bias, own sizes (%) | +-10 | -0.03 | -0.03 | -0.02 | -0.03 | -0.03 |
| bias_speed, f3dB / cutoff | >= 30 | 18.12 | 26.32 | 22.31 | 1.72 | 28.88 |
|   f3dB at 25 kOhm (kHz) |  | 13434 | 9173 | 16974 | 10300 | 11108 |
|   f3dB at 50 kOhm (kHz) |  | 7772 | 8289 | 8431 | 5031 | 9278 |
|   f3dB at 100 kOhm (kHz) |  | 2910.5 | 3722.5 | 7011.9 | 275.6 | 4915.3 |
|   R used at 25 kOhm (kOhm) |  | 29.9 | 45.1 | 25.0 | 31.8 | 45.1 |
|   R used at 100 kOhm (kOhm) |  | 100.0 | 100.0 | 58.5 | 100.0 | 100.0 |
| admittance flatness to 1 MHz (dB) | <= 1 | 0.06 | 0.05 | 0.05 | 0.15 | 0.04 |
| port asymmetry at 1 MHz (%) |  | 0.03 | 0.11 | -0.00 | 0.01 | 0.09 |

What the levers show is summed up in "Floating resistor results", section Closing bias_speed. The bias pairs speed up the follower, but at 1/4 their mismatch takes the offset over the samples to -18.8 mV at ff, and at 2/4 their current at VC = 0 breaks the supply row. The mirrors' length moves the PMOS mirror pole and leaves the starved follower as it is. Shorter M1 and M2 lower the gate capacitance that the follower drives but move threshold_independence to its limit. M16's width changes nothing in the speed, as M3's source-gate voltage at a given R does not depend on M15's current. At 100 kOhm and sf the bias pairs run below threshold with every size.
