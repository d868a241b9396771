# Operating-point bench cases

Each folder here holds files that the operating-point bench writes into its
run folder, in the format of ngspice's `wrdata`: `op_m15.txt` (header line
`vdd vc_v m15_id_ua m15_vbs_mv`, then one row) and the six files
`op_<drive>_<step>.txt` at VX - VY = +0.5 V and -0.5 V (header line
`m1_vds m1_vdsat m1_id_ua m2_vds m2_vdsat m2_id_ua` followed by `m11_vds
m11_vdsat` and the same pair for M21, M12, M22, M23, M13, M24, M14, M7, M17,
M8, M18, M19, M9, M20, M10, M27 and M3 in that order, then one row). The synthetic cases give the pfets
negative VDS and VDSAT, and ngspice wrote them positive in `op_run`. The post
script takes magnitudes, so it reads either sign alike.
`tests/test_op_post.py` reads every folder.

## Synthetic cases

`make_cases.py` writes every folder here. You rewrite them from the top of the
repository with

    python tests/cases/op/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes in a word, a line or a number beyond 1e-7 of its magnitude
(`tests/case_compare.py`).

The cases sit at VC = 4.5 V and VDD = 5 V, where the sizing designs M15 for
0.48730 uA at tt with the committed sizes. If the sizes or the kit change, you
update `DESIGN_UA` in the script and rewrite the cases.

Unless a case says otherwise, the drain margins VDS - VDSAT of M1 and M2 are
300 mV and 320 mV in `op_balanced_0.5.txt`, and 40 mV more in each following
file (balanced, y_held, x_held, each at +0.5 V then -0.5 V), so the least is
M1's 300 mV in the balanced drive at +0.5 V. The mirror chain that conducts
(M2's at +0.5 V, M1's at -0.5 V) has 600 mV in the first file and 10 mV more
at each following device, the copies M27 and M3 have 900 mV and 910 mV, and
each file adds 40 mV to the chain and the copies as it does to M1 and M2. The
idle chain has 1500 mV.

| Folder | Contents | Expected |
|---|---|---|
| `plus_20pct` | M15 at 1.2 times the design current | m15_id_error_pct = +20% within 0.5%, drain_margin_mv = 300 |
| `margins_least_first` | M1 at 50 mV in the balanced drive at +0.5 V, M2 at 50.5 mV with X held at -0.5 V | least is m1_margin_balanced_pos_mv, 50 mV |
| `margins_least_last` | the same two margins swapped | least is m2_margin_x_held_neg_mv, 50 mV |
| `margins_least_pmos` | M22 at 50 mV in the balanced drive at +0.5 V, M19 at 50.5 mV with X held at -0.5 V | least is m22_margin_balanced_pos_mv, 50 mV |
| `margins_least_nmos` | the same two margins swapped | least is m19_margin_x_held_neg_mv, 50 mV |
| `margins_idle_chain` | M8 at -900 mV with Y held at +0.5 V, M23 at -900 mV in the balanced drive at -0.5 V, both idle there | least is m1_margin_balanced_pos_mv, 300 mV |
| `copy_past_limit` | M27 at -1 mV with X held at -0.5 V | least is m27_margin_x_held_neg_mv, -1 mV, and the drain_headroom row fails |
| `copy_inside_limit` | M3 at +1 mV with Y held at +0.5 V | least is m3_margin_y_held_pos_mv, +1 mV, and the drain_headroom row is met |
| `bad_length_mismatch` | three names over two values | stops |
| `bad_not_numeric` | `1.4981100O+00` for the current | stops |
| `bad_nan` | `nan` for the current | stops |
| `bad_missing_column` | no `m15_id_ua` column | stops |
| `bad_no_body_column` | no `m15_vbs_mv` column | stops |
| `bad_extra_row` | a second row at VC = 4.6 V | stops |
| `bad_missing_file` | no `op_m15.txt` | stops |
| `bad_margin_missing_column` | no `m2_vdsat` column in `op_y_held_-0.5.txt` | stops |
| `bad_device_missing_column` | no `m22_vdsat` column in `op_balanced_0.5.txt` | stops |
| `bad_margin_missing_file` | no `op_x_held_0.5.txt` | stops |

Every case that stops must give exit 1 and a message on stderr.

## Typical run

`tests/cases/op_run` holds the seven files of one ngspice run of the
operating-point bench on the schematic at the typical corner (5 V, 27 C), made
by `signoff sim signoff/floating_resistor.toml tune hand op tempco
--schematic` on the circuit that goes to layout, and `cells.spice`, the
netlist of the cell that signoff wrote for that run, from which the post reads
the sizes it characterises the kit with. The files are as ngspice wrote them: M15 at VC = 4.5 V, and M1, M2, both mirror chains and the
copies at the 50 kOhm setting. The test runs the post script on it with the tt
kit and asserts that m15_id_error_pct lies within -2% to 2%, that
drain_margin_mv is the least of the four group figures and that the port
pair's figure is the least of the twelve margins of M1 and M2.
