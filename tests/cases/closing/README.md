# Closing study cases

These files feed `tests/test_closing_studies.py`, which checks the scripts of
the sizing study in `studies/closing/sizing` against the 16-device circuit in
`studies/closing/base`, and the rival's `run.sh`.

## Candidate netlist

`netlist.spice` is a small netlist in the format of
`studies/closing/base/build/floating_resistor.spice`. Every device has a W and
L of its own, so a size written into the wrong device shows. Two devices are
not in the cell (XM17 and the poly resistor XR1), and `candidate.py` must leave
them as they are even though their lines hold `L=... W=...` too.

| File | Contents |
|---|---|
| `sizing.toml` | a candidate with a value of its own for every key |
| `sizing_bool.toml` | the same with `l16 = true`, which must be refused |

The missing key and the text value are the sizing's own cases,
`tests/cases/sizing/sizes_missing_key.toml` and `sizes_string_value.toml`.

## Signoff output

The lines are in the form that `signoff sim` prints. The op, offset and row
lines of `sim_output.txt` are cut from runs of the committed schematic at tt
and ss and from a run of two samples at tt. The lin, hand and fault lines are
written in the same form, and the faults follow signoff's own messages.

| File | Lines | `parse()` must |
|---|---|---|
| `sim_output.txt` | figures at two corners, a Monte Carlo summary, a `none` figure, a fault, rows | give the figures and rows |
| `sim_ignored.txt` | Monte Carlo summaries, changed conditions, no colon, no corner, faults without `=`, a row line without the comma after its name | give nothing |
| `sim_text.txt` | a `none` figure and a garbled number | keep the text as the value |
| `sim_faults.txt` | faults that hold `=` | give nothing (they do not yet) |

## Run records

The records are in the format that `run.py` writes into `build/closing`.
Every corner has a value of its own, and the sampled ends are stored low end
first at some corners and high end first at others.

| File | Contents |
|---|---|
| `small_nominal.json` | a nominal run with every figure that `table.py --sweep` reads |
| `small_mc30.json` | the sampled ends of a 30-sample run, without `port_mismatch_neg` at fs |
| `gap_nominal.json` | `small_nominal.json` with lin's ss figure printed as `none` and op's sf corner missing |

`make_gap.py` writes `gap_nominal.json` from `small_nominal.json`. You rewrite
it from the top of the repository with

    python tests/cases/closing/make_gap.py
