# Sizing cases

The small `.toml` files have no generator. Each one breaks exactly one thing that
`floating_resistor/sizing.py` reads, and `tests/test_sizing.py` asserts that the
sizing stops with a `SizingError` that names it.

| File | Change | Read by |
|---|---|---|
| `limits_no_corners.toml` | spec rows without any `[[corner]]` entry | `corners` |
| `limits_garbled.toml` | a string left open on line 5 | `corners`, `limits` |
| `limits_no_span_low.toml` | one tt corner, no `span_low` row | `limits` |
| `limits_no_offset.toml` | one tt corner and every row the sizing reads but `offset` | `limits` |
| `limits_unnamed_row.toml` | a `[[spec]]` row without a name | `limits` |
| `sizes_missing_key.toml` | the committed sizes without `w15` | `load_sizes` |
| `sizes_string_value.toml` | the committed sizes with `w1 = "3.95"` | `load_sizes` |

The tests also pass names that are not here (`limits_missing.toml` and
`sizes_missing.toml`) to check the message for a missing file. Through the
command line, every limits case must give exit 2 and one line on stderr.

The threshold-mismatch cases are small stand-ins for the kit's model library,
written by `tests/test_sizing.py` into a temporary folder, one broken line each.

## Netlist cases

`make_netlists.py` writes the `netlist_*.spice` files from the cell netlist
of the recorded hand run (`tests/cases/hand_run/cells.spice`). You rewrite
them from the top of the repository with
`python3 tests/cases/sizing/make_netlists.py`. Each changes one thing that
`netlist_sizes` reads, and all but the first must stop it with a
`SizingError` that names it.

| File | Change |
|---|---|
| `netlist_continued.spice` | M1's W and L on a continuation line, W widened to 4.2 um; read, not refused |
| `netlist_no_m15.spice` | the line of XM15 removed |
| `netlist_garbled_w.spice` | XM7 with `w=36O`, a letter O for a zero |
| `netlist_no_l.spice` | XM9 without its `l=` |
| `netlist_zero_w.spice` | XM25 with `w=0` |
| `netlist_m15_short.spice` | XM15 at `l=8`, shorter than M1 |
| `netlist_no_subckt.spice` | the subcircuit renamed `nokit_cell` |

The tests also pass `netlist_missing.spice`, which is not here, for the
message of a missing file.
