# Sizing cases

These small files have no generator. Each one breaks exactly one thing that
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
