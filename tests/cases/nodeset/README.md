# Nodeset generator cases

`tests/test_nodeset.py` reads these files, which are written for the tests and
not generated.

| File | Contents |
|---|---|
| `models.lib.spice` | five sections in the form of the kit's `sky130.lib.spice`, each setting `corner_factor` and including one parameters file |
| `parameters_fet_good.spice` | both threshold shifts in the kit's form `{BASE+corner_factor*STEP}`, with the nfet's at -0.045 V and the pfet's at 0.01 V + 0.08 V, among other parameters |
| `parameters_fet_missing.spice` | the nfet's shift without the pfet's, which the generator must refuse |
| `parameters_fet_garbled.spice` | the nfet's shift with its step left out, which the generator must refuse |
| `cell.spice` | a `floating_resistor` cell of three devices with inner nets `d1`, `g1` and `mid` (written `Mid` once and on a continuation line), and a second cell whose net must not be read |

The sections of `models.lib.spice` are these.

| Section | corner_factor | Parameters file | Expected |
|---|---|---|---|
| `good` | 1 | `parameters_fet_good.spice` | dvtn -0.045 V, dvtp 0.09 V |
| `half` | 0.5 | `parameters_fet_good.spice` | dvtn -0.0225 V, dvtp 0.05 V |
| `missing` | 1 | `parameters_fet_missing.spice` | refused, the pfet's shift is missing |
| `garbled` | 1 | `parameters_fet_garbled.spice` | refused, the nfet's line is garbled |
| `no_factor` | not set | `parameters_fet_good.spice` | refused, the section sets no corner_factor |
