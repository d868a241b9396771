# outline-cells

outline-cells gives sensor front ends on SKY130 a voltage-controlled floating
resistor. The resistor is the threshold-independent circuit of "CMOS voltage
controlled floating resistor" (Elwan, Mahmoud and Soliman) in the form that goes
to layout: the port pair M1 and M2 with their followers, the followers biased
through PMOS copies of a replica of themselves, wide-swing and stacked cascoded
mirrors biased from a reference that does not follow VC, and a clamp that stops
the overdrive below the tuning range, 41 devices in all. Its value is
R = 1/(2K(VDD - VC + Vov15)), where Vov15 is the overdrive of the level shift
M15. It runs from 5 V on `sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5`, with channels of 0.5 um or longer.

The tile is drawn with `outline_cells`, a Python library that writes Magic Tcl
for matched layout primitives and builds them with Magic in batch. Today the
library draws the MOS finger, the closed guard ring, the common-centroid pair
with dummies (in a shared well or across isolated p-wells on deep n-well), the
interdigitated current mirror of any integer ratio and the MiM unit-capacitor
array in a ring of dummy units. Its own GDS check reads each built layout and
judges the centroids of devices and capacitor groups, closed guard rings and the
dummies at the row and column ends. The floating resistor is sized from the
kit's operating point by `floating_resistor.sizing`, drawn in xschem with its
symbol, and judged on the schematic at five corners by its tune, hand,
operating-point, linearity, offset, port-mismatch, admittance (`ac`) and
distortion (`thd`) benches, the offset and port-mismatch ones over 30 Monte
Carlo samples at each corner, and at tt by its temperature bench (`tempco`).
The Sallen-Key system bench (`filter`) builds a maximally flat lowpass from two
tiles and 68 and 34 on-chip MiM units and compares its cutoff at 25, 50 and
100 kOhm with the lcapy transfer function of the same R and C, at every corner.
Its layout is not built yet.
`signoff/pending` lists every part and row that is still open, and CI prints it.

## What you need

- Magic, netgen, ngspice and xschem on `PATH`, and the sky130A kit under `$PDK_ROOT`
- Python 3.11 or newer as `python3`, with its `venv` module (Debian's
  `python3-venv`), and `make`. `make` installs the packages pinned in `pyproject.toml` itself.
- `signoff`, the project's sign-off command. A design is signed off only when
  the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN`, `PARTIAL`,
  `FAIL` and `ERROR` are not a sign-off.

## Commands

On a fresh clone you set up the project and build every layout and netlist
into `build/` with

    make

The first `make` makes the project's Python environment in `.venv/` and
installs the pinned packages into it; later runs reuse it until
`pyproject.toml` changes. Every target runs Python from it.

You run the unit tests, the library's GDS check on every built primitive
(`make check`), the floating resistor's sizing report (`make sizing`) and
`signoff run` on every configuration with

    make test

`make netlists` writes only the xschem netlists of the floating resistor and
its testbenches, and `make pictures` redraws the schematic's picture in `doc/`.
`make doc/floating_resistor_tune.svg` redraws the plot of R against VC from the
last sign-off run beside the tune runs of the 16-device circuit and the rival
in `build/studies` (the results page says how those are made), and
`make doc/floating_resistor_admittance.svg` the plot of abs(Y) against
frequency from the last sign-off run. `make doc/sallen_key_filter.svg` redraws
the Sallen-Key filter's gain at tt against lcapy from the same run, and
`make filter-lag` prints each corner's cutoff error beside the tile's f3dB.
After each sign-off run `make test` prints every bench figure at every corner,
the mean, sigma and mean ± 3 sigma of every figure of the Monte Carlo benches,
and the seconds that each bench took, and stops when a stretch row that the run
misses does not stand in `signoff/pending` as `unmet:stretch:NAME`.
The Monte Carlo benches search their setting in a window about each corner's
nominal 50 kOhm setting, which `make window` fits from the lin bench of the
last sign-off run into `floating_resistor/tb/window.spice`.
`make bench` prints, for each primitive, the time to write its Tcl, build it with
Magic and sign it off alone, and how those times grow from a 1:1 to a 1:8 mirror.

`.ci/run` is the CI job. It installs `make` and `python3-venv` with apt when
they are missing, checks that the tools are on `PATH`, runs exactly the two
commands above and prints the open items and the time of each stage. `make clean` removes `build/` and keeps `.venv/`;
`make distclean` removes both. The user guide's section Setting up says what
`make` installs and where.

## Layout

| Folder | Contents |
|---|---|
| `outline_cells/` | the library: geometry, Tcl writer, Magic runner, primitives, GDS check |
| `floating_resistor/` | the floating resistor's xschem schematic and symbol, its sizing, and its testbenches with their post scripts in `tb/` |
| `sallen_key/` | the Sallen-Key system testbench and its post script |
| `primitives/` | a recipe and a hand-written schematic for each test instance, and their benches in `tb/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `studies/` | short simulation studies of the plan, the 16-device circuit and its rival, and the attempts to close their sizing |
| `tests/` | unit tests, with inputs written here in `cases/` and planted faults in `faults/` |
| `tools/` | bench timings, the figure table printed after sign-off, the tuning, admittance and filter plots, and the filter's lag table |
| `doc/` | the user guide, the floating resistor's results and the design review table |

The user guide is `doc/user_guide.rst`, `doc/floating_resistor_results.rst`
compares the sizing with the benches at every corner, and
`doc/design_review.rst` gives every finding of the design review with the test
or run that must catch it.
