# Operating-point bench cases

Each folder here holds the `op_m15.txt` that the operating-point bench writes
into its run folder, in the format of ngspice's `wrdata` (header line
`vdd vc_v m15_id_ua`, then one row). `tests/test_op_post.py` reads every
folder.

## Synthetic cases

`make_cases.py` writes every folder here. You rewrite them from the top of the
repository with

    python tests/cases/op/make_cases.py

and `test_cases_match_generator` fails if the committed files differ from what
the script writes.

The cases sit at VC = 4.5 V and VDD = 5 V, where the sizing designs M15 for
1.49811 uA at tt with the committed sizes. If the sizes or the kit change, you
update `DESIGN_UA` in the script and rewrite the cases.

| Folder | Contents | Expected |
|---|---|---|
| `plus_20pct` | M15 at 1.2 times the design current | m15_id_error_pct = +20% within 0.5% |
| `bad_length_mismatch` | three names over two values | stops |
| `bad_not_numeric` | `1.4981100O+00` for the current | stops |
| `bad_nan` | `nan` for the current | stops |
| `bad_missing_column` | no `m15_id_ua` column | stops |
| `bad_no_body_column` | no `m15_vbs_mv` column | stops |
| `bad_extra_row` | a second row at VC = 4.6 V | stops |

A run folder without `op_m15.txt` is the test's own empty folder, so it has no
folder here. Every case that stops must give exit 1 and a message on stderr.

## Typical run

`tests/cases/op_run` holds the file of one ngspice run of the operating-point
bench at the typical corner (5 V, 27 C, VC = 4.5 V), as ngspice wrote it. The
test runs the post script on it with the tt kit and asserts that
m15_id_error_pct lies within -2% to 2%.
