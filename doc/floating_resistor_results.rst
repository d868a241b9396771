Floating resistor results
=========================

This page compares what the sizing predicts for the floating resistor with what
its benches measure on the schematic, at the five corners of the
specification. Its first section is the circuit that goes to layout and its
second the Sallen-Key filter built from it, and the sections after those are the
16-device circuit's. The figures of the sections Tuning and Checks on the
measurements come from one ``make check sizing signoff`` run on 2026-12-25 at
commit ba335c5: the sizing's report (``python3 -m floating_resistor.sizing``, then named ``outline_cells.sizing``) and
``signoff run signoff/floating_resistor.toml``, which ended in SIGNOFF OPEN.
Those of the linearity, offset and port-mismatch sections come from the
``.ci/run`` of a clean clone at commit ac0716f on the same day, whose design
is the same. The figure table that ``make signoff`` prints after the run holds
every bench figure quoted here, with the Monte Carlo statistics.

The sizes are M1 and M2 3.95/17, M3 to M6 2/20, the PMOS mirrors 30/18, the NMOS
mirrors 1.15/18, M15 39/17 and M16 0.42/20 (W/L in um).

The circuit that goes to layout
-------------------------------

The project's cell is now the circuit of "Floating resistor tile: architecture,
The circuit that goes to layout": the followers biased through PMOS copies of a
replica, wide-swing and stacked cascoded mirrors biased from a reference that
VC does not move, and a clamp of the overdrive (User guide, Floating resistor
schematic). The sections after this one describe the 16-device circuit and its
attempts, which are kept in ``studies/closing``. The figures of this section
come from one ``signoff run signoff/floating_resistor.toml`` on 2026-12-25 at
commit 2d653b8, which ended in SIGNOFF OPEN with both circuit faults caught, and
from ``make sizing`` at the same commit. The sizes are in the user guide,
Sizing the floating resistor.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 12 12

   * - Row (limit)
     - tt
     - ss
     - ff
     - sf
     - fs
     - status
   * - span_low, kOhm (at most 25)
     - 22.54
     - 32.01
     - 17.44
     - 21.38
     - 31.81
     - missed at ss, fs, and at 70 C at tt and ff
   * - span_high, kOhm (at least 100)
     - 185.2
     - 294.4
     - 127.8
     - 194.5
     - 272.5
     - met
   * - linearity, % (at most 2)
     - 1.48
     - 1.91
     - 1.15
     - 1.37
     - 1.84
     - met
   * - offset, mV, mean ± 3 sigma (within 10)
     - -5.30, +4.90
     - -5.63, +5.18
     - -5.11, +4.72
     - -4.85, +4.76
     - -5.81, +5.23
     - met
   * - port_mismatch_pos, %, mean ± 3 sigma (within 2)
     - -1.73, +1.66
     - -1.62, +1.51
     - -1.81, +1.77
     - -1.84, +1.73
     - -1.62, +1.53
     - met
   * - port_mismatch_neg, %, mean ± 3 sigma (within 2)
     - -1.25, +1.37
     - -1.13, +1.28
     - -1.35, +1.44
     - -1.30, +1.47
     - -1.14, +1.28
     - met
   * - supply_current, uA (at most 150)
     - 75.2
     - 49.4
     - 103.6
     - 70.2
     - 56.8
     - met
   * - drain_headroom, mV (at least 0)
     - 320
     - 132
     - 165
     - 281
     - 112
     - met
   * - monotonic, % (at most 1)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.274
     - met
   * - hand, % (within 15 at tt)
     - -0.93
     - -2.11
     - -0.02
     - -1.21
     - -2.16
     - met
   * - threshold_independence, % (within 2)
     - -0.60
     -
     -
     -
     -
     - met
   * - bias_speed (at least 30)
     - 0.81
     - 1.22
     - 0.58
     - 0.061
     - 1.33
     - missed
   * - thd, % (stretch, at most 0.3)
     - 0.76
     - 0.65
     - 0.83
     - 0.90
     - 0.64
     - missed
   * - admittance, dB (stretch, at most 1)
     - 7.6
     - 6.7
     - 8.4
     - 12.8
     - 6.2
     - missed

Every point of every tune sweep is counted at every corner. The clamp holds a
at 1.06 V to 1.27 V (``make sizing``), so R stops falling at 17.4 kOhm to
32.0 kOhm and stays flat down to VC = 0. The least counted R is the clamp's at
every corner. At ss and fs the clamp must sit below the overdrive at which M1
and M2 leave saturation at mid common mode (1.13 V and 1.23 V by the sizing's
square law, a little higher on the bench), because beyond it R rises again as
VC falls. The 25 kOhm end at 70 C needs a near 1.3 V, so span_low stays out of
reach there by the drain-side inequality of "Floating resistor tile:
architecture, Headroom". A trial whose clamp sat above that overdrive reached
30.5 kOhm at ss and 32.0 kOhm at fs at its lowest and then rose by 25% to 34%
as VC fell further (trial v2 of the sizing runs below).

Linearity is met with 0.09% to spare at ss. The cascoded mirrors leave the
systematic offset and port mismatch under 0.08 mV and 0.04%. The supply peaks
in the clamp region at ff, well under the row. The least drain margin is the X
sink's cascode M24 at fs with X held, 112 mV. Speed is the 16-device
circuit's: the replica carries the current that M5 did, so at 100 kOhm with a
slow PMOS the followers still starve (9.8 kHz at sf), and the larger PMOS
mirrors lower f3dB at 50 kOhm by a fifth to a quarter against the 16-device
circuit (523 kHz against 647 kHz at tt).

The thd bench's FFT reads 0.64% to 0.90% where the DC sweep of the same run
predicts 0.35% to 0.47%, so about half of the distortion at 10 kHz is not
static, against a fifth for the rival with 120/12 mirrors. Its cause was not
studied. The recorded run that the thd post's tests read is still one of the
16-device circuit.

Beside the 16-device circuit and the rival
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. image:: floating_resistor_tune.svg

The plot shows the small-signal R, the mean of the resistances seen at X and at
Y, against VC over the whole sweep at the five corners, from the balanced
sweeps of the tune bench. A line is thick where the tune bench counts the
point (slopes and port currents within 2%) and thin where it does not. It is
drawn with matplotlib by ``tools/plot_tune.py`` from three runs of
2026-12-25 (``make doc/floating_resistor_tune.svg``):

- the circuit that goes to layout, from ``signoff sim
  signoff/floating_resistor.toml tune hand op tempco --schematic`` on the
  schematic of commit 3c7f1b0, whose tune figures are those of the table
  above;
- the 16-device circuit, from ``signoff sim
  studies/closing/sizing/base/floating_resistor.toml tune --schematic`` on the
  benches of commit 7189e89 (the README of the base circuit says why that
  commit), copied to ``build/studies/base_tune``;
- the rival, from ``studies/closing/rival/run.sh tune`` on the same benches,
  copied to ``build/studies/rival_tune``.

Below the tuning range the 16-device circuit's R turns back up once M3 enters
triode, and the rival's rises to hundreds of kOhm because its cascode bias
starves the mirrors there. The clamp holds the new circuit flat down to
VC = 0, and every point of its sweep is counted.

The table puts each row's worst corner of the three circuits side by side.
The 16-device circuit's and the rival's figures are those of "Rival floating
resistor with cascoded mirrors" (Figures on the schematic, Speed and
distortion), except span_low and monotonic, which are the tune runs of the plot
above, and the area estimates, which are the sizing's ``area_estimate`` for
each circuit. Their drain margins judge M1 and M2 only, as the op bench of
their age did; the new circuit's judge the mirrors and copies as well.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row (limit), worst corner
     - circuit that goes to layout
     - 16-device circuit
     - rival
   * - span_low, kOhm (at most 25)
     - 32.01 at ss, missed at ss and fs
     - 40.45 at fs, missed at four corners
     - 39.43 at fs, missed at three corners
   * - span_high, kOhm (at least 100)
     - 127.8 at ff
     - 68.8 at ff, missed
     - 136.6 at ff
   * - linearity, % (at most 2)
     - 1.91 at ss
     - 14.44 at ss, missed at four corners
     - 5.69 at fs, missed at ss and fs
   * - offset, mV, mean ± 3 sigma (within 10)
     - -5.81 at fs
     - -11.3 at ff, missed
     - -7.58 at fs
   * - port_mismatch_pos, % (within 2)
     - -1.84 at sf
     - +2.32 at ff, missed
     - +1.68 at ff
   * - port_mismatch_neg, % (within 2)
     - +1.47 at sf
     - -2.29 at ff, missed
     - -1.52 at ff
   * - supply_current, uA (at most 150)
     - 103.6 at ff
     - 132.7 at ff
     - 134.3 at ff
   * - drain_headroom, mV (at least 0)
     - 112 at fs
     - -224 at ss, missed
     - 142 at ss
   * - monotonic, % (at most 1)
     - 0.274 at fs
     - 43.2 at ff, missed at every corner
     - 6,429 at fs, missed at every corner
   * - bias_speed (at least 30)
     - 0.061 at sf, missed
     - 0.056 at sf, missed
     - 0.060 at sf, missed
   * - thd, % (stretch, at most 0.3)
     - 0.90 at sf, missed
     - 3.84 at ss, missed
     - 1.56 at fs, missed
   * - area estimate, um2 (at most 20,000)
     - 60,900, missed
     - 18,200
     - 27,300, missed

Sizing runs
^^^^^^^^^^^

The sizes were chosen by trial runs of the benches on netlists of the same
circuit with ``signoff sim --schematic``, on 2026-12-25 before commit 7189e89,
and the figures below are those runs' worst corner.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Trial
     - Result
   * - v1, cascode bias diode M25 1.8/4
     - ``vbp`` 1.34 V below VDD at ss leaves the PMOS mirror diodes in triode
       (VSD 0.08 V), the ports disagree and the least counted R is 45.5 kOhm
       at ss
   * - v2, M25 0.5/4 and a clamp at 1.4 V
     - R rises by 25% to 34% below the tuning range at every corner, because
       the clamp sits beyond the overdrive where M1 and M2 leave saturation,
       and the supply reaches 162 uA at ff
   * - v4, M25 0.42/6, cascodes 16/1, clamp diode M34 2/4
     - every point counted, R never rising, supply 87 uA at ff, linearity
       2.49% at ss and 2.09% at fs with PMOS mirrors of 120/12
   * - PMOS mirrors 60/6 to 240/12
     - linearity falls with the mirror diodes' W/L (2.47% at 10, 1.99% at 30,
       1.93% at 40 at ss) and not with their area
   * - c1, PMOS mirrors 120/4
     - linearity 1.96% at ss, area estimate 28,300 um2, but one sigma of the
       port mismatch is about 1%, and 4 of 150 samples have no counted point
       and so no setting
   * - D4, PMOS mirrors 240/8, followers 4/20
     - linearity 1.91% at ss, area estimate 40,900 um2; the port mismatch at
       +0.5 V meets its row on the samples of one netlist order (-1.78% at sf)
       and misses it on the schematic's (-2.42% at sf), where the same seeds
       give the devices other values
   * - final, PMOS mirrors 360/12
     - the same W/L and linearity, and a quarter less port mismatch, area
       estimate 60,900 um2

A trial with the mirror gates driven through an NMOS follower of the input
node, which would lift the drains of M1 and M2 by a gate-source voltage, was
dropped: at small currents the follower's drop leaves the cascode no room, so
the ports disagree above 71 kOhm at tt and at fs no point is counted.

The area row therefore stays open. The port-mismatch rows need the mirror
devices' gate area, and linearity needs their W/L, and the three sizings
above run from 28,300 um2, which misses the port-mismatch rows, to 60,900 um2,
against 20,000 um2. The estimate adds the bounding boxes of separate
primitives, each in its own ring, so the layout, which shares wells and rings
between groups of one body net, decides the row.

Convergence and run time
^^^^^^^^^^^^^^^^^^^^^^^^

ngspice runs in HSPICE compatibility mode under sign-off. With this circuit the
first point of a DC sweep does not converge by Newton iteration from the
junction guess, ngspice falls back to gmin stepping, and once a point has needed
it most later points of the same sweep need it too. A Monte Carlo sample then
took about 70 s at sf instead of 8.5 s. The benches therefore carry a nodeset
of the cell's inner nets fitted over the five corners (User guide, Floating
resistor benches). The figures do not change: the sampled port mismatch agrees
to six digits with and without it. The whole sign-off run above took 78.6
minutes of processor time, 2,640 s of simulation in the spec check, 78% of it
in the 300 Monte Carlo samples, and the two fault entries simulate their rows
again.

Setting search of the samples
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each offset and ports run searches its 50 kOhm setting from 0.2 V below to
0.2 V above the corner's nominal setting, and no longer over the whole supply
(User guide, Floating resistor benches). Two runs of ``.ci/run`` on clean clones
with an empty HOME on 2026-12-25 compare the two searches on the same
schematic and the same seeds: at commit 4f78fec, which searched 0 V to VDD on
8 cores, and at commit 014089d, which searched the window on 2 cores. In all
310 runs of the two benches (five nominal runs and 150 samples each) the window
gave the same VC as the whole supply to every printed digit, and every figure
in ``spec/values.csv`` of the two runs, nominal and mean ± 3 sigma, is equal.
The samples' settings lie from 28.4 mV below to 25.8 mV above the centre. The
fault ``m1_widened``, whose wider M1 raises the mean K of M1 and M2, moves them
21.8 mV to 97.5 mV above it, most at ss and fs, where a is largest.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (``tools/bench_times.py`` and the run's log)
     - whole supply, 4f78fec
     - ±0.1 V, trial
     - ±0.2 V, 014089d
   * - Monte Carlo samples, s of simulation
     - 1,868.9
     - 313.0
     - 395.8
   * - all runs of the spec check, s of simulation
     - 2,469.5
     - 856.1
     - 917.2
   * - fault entries, s of wall time
     - 236 on 8 cores
     - 56 on 8 cores
     - 264 on 2 cores
   * - ``.ci/run``, s
     - 880 on 8 cores
     -
     - 1,157 on 2 cores

The trial with a window of 0.1 V, a ``signoff run`` of the same schematic on
the working tree before commit 014089d, found the same settings, but the
samples of ``m1_widened`` came within 2.5 mV of the window's upper end at fs,
so a slightly larger error would have lost their setting and left the row
unmeasured. The window was therefore made 0.2 V. Each ngspice run takes about
one core, so the seconds of simulation compare across the 8 and 2 cores of the
runs, and the wall times do not.

The Sallen-Key filter
---------------------

The system bench puts two tiles of the circuit that goes to layout into the
reference's maximally flat Sallen-Key lowpass on 68 and 34 MiM units of
10 x 10 um, with the bench's own ideal buffer (User guide, Sallen-Key system
bench). The figures of this section come from one ``signoff run
signoff/floating_resistor.toml`` on 2026-12-25 at commit 3037fb0, which ended
in SIGNOFF OPEN with both circuit faults caught, and the lag column from
``make filter-lag`` on the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - C1, pF (68 units)
     - 14.011
     - 15.916
     - 12.238
     - 14.011
     - 14.011
   * - C2, pF (34 units)
     - 7.006
     - 7.958
     - 6.119
     - 7.006
     - 7.006
   * - R used for 25 kOhm, kOhm
     - 25.0
     - 32.0
     - 25.0
     - 25.0
     - 31.8
   * - cutoff error at 25 kOhm, %
     - +31.9
     - +31.7
     - +28.9
     - +30.3
     - +27.6
   * - cutoff error at 50 kOhm, %
     - +27.9
     - +31.6
     - +21.8
     - +8.6
     - +29.3
   * - cutoff error at 100 kOhm, %
     - +3.5
     - +19.6
     - -10.0
     - -51.6
     - +19.1
   * - filter row, ``filter.fc_error_pct`` (within 5)
     - +31.9
     - +31.7
     - +28.9
     - -51.6
     - +29.3
   * - largest peak, dB
     - 14.3
     - 7.4
     - 23.4
     - 11.5
     - 4.6

The row is missed at every corner. The reference takes the capacitors that the
same deck measured, which move by +13.6% at ss and -12.7% at ff (design review,
R3-7). At tt the deck reads 14.011 pF for C1, 0.26% below the 14.047 pF that the
library's ``capacitance()`` gives for 68 units, the gap between the two forms of
the kit's model that the user guide names under MiM unit-capacitor array. R1 and
R2, measured in the filter by the current step, lie within 0.42% of the R that
the setting used.

The miss comes from the tile's own bandwidth. The table below sets each
setting's error beside the f3dB of abs(Y) that the ac bench measured in the same
run at the same setting and corner, and beside the error of the lcapy filter in
which each tile's admittance falls as one pole at that f3dB.

======  =======  ============  ========  =============  =============  =========
Corner  Setting  f3dB of       f3dB /    Error,         Error, one-    Peak (dB)
                 abs(Y) (kHz)  cutoff    simulated (%)  pole lag (%)
======  =======  ============  ========  =============  =============  =========
tt      25k      1296.3        2.017     +31.9          +35.7          2.76
tt      50k      523.2         1.628     +27.9          +30.8          4.24
tt      100k     130.0         0.807     +3.5           +5.3           14.33
ss      25k      1036.1        2.344     +31.7          +37.7          1.88
ss      50k      579.1         2.047     +31.6          +36.0          2.69
ss      100k     172.1         1.214     +19.6          +21.2          7.41
ff      25k      1235.0        1.679     +28.9          +31.6          3.97
ff      50k      482.7         1.312     +21.8          +24.0          6.14
ff      100k     106.8         0.580     -10.0          -7.9           23.43
sf      25k      1140.7        1.775     +30.3          +33.0          3.65
sf      50k      292.1         0.909     +8.6           +10.1          11.48
sf      100k     9.8           0.061     -51.6          -68.3          5.68
fs      25k      1124.3        2.219     +27.6          +37.1          1.65
fs      50k      607.9         1.891     +29.3          +34.5          2.89
fs      100k     214.3         1.332     +19.1          +24.5          4.63
======  =======  ============  ========  =============  =============  =========

The tile falls 3 dB at 0.06 to 2.3 times the cutoff, where the Speed section of
the plan expects a shift of about 30% or more, and the one-pole model follows
the simulated error within 1.5 to 9.5 points at every setting but one. The
exception is 100 kOhm at sf, where the tile lies a decade and more below the
cutoff and its admittance is no longer one pole. The filter row therefore waits
for bias_speed, which asks for 30 times the cutoff and reads 0.061 at sf
(Closing bias_speed), and it stands open with its figure in ``signoff/pending``.

A tile slower than the cutoff can also meet the row by accident. At tt and
100 kOhm the error is +3.5%, inside the row, while the gain peaks 14.3 dB near
120 kHz: each tile lags as an inductor would, and the filter's half-power point
happens to fall near lcapy's. The stretch row ``filter_peak`` prints the
largest peak at each corner, 4.6 dB to 23.4 dB in this run, so that such a pass
is seen.

.. image:: sallen_key_filter.svg
   :alt: Sallen-Key gain against frequency at tt at the three settings, simulated,
         from lcapy of the same R and C, and from lcapy with each tile lagging
         as one pole

The plot is drawn by ``tools/plot_filter.py`` (``make doc/sallen_key_filter.svg``)
from the same run.

Tuning
------

The middle panel of the plot in "Beside the 16-device circuit and the rival"
shows this circuit's R against VC at the five corners. R rises with VC from the point where
M3 and M5 leave triode up to VC = VDD, where M15's overdrive alone sets a. Below
that point M3 is in triode, the gates of M1 and M2 no longer follow VC and R
turns back up. The lowest R lies at that turn.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - K of M1, sizing (uA/V2)
     - 19.93
     - 15.60
     - 23.73
     - 23.47
     - 15.75
   * - VC for 50 kOhm, sizing (V)
     - 4.614
     - 3.930
     - 5.230
     - 4.161
     - 3.948
   * - VC for 50 kOhm, hand bench (V)
     - 4.605
     - 3.905
     - 5.226
     - 4.151
     - 3.926
   * - R_hand at that VC against 50 kOhm (%)
     - -1.71
     - -3.44
     - -0.99
     - -2.23
     - -3.09
   * - R at VC = VDD, sizing (kOhm)
     - 178
     - 282
     - 125
     - 193
     - 255
   * - R at VC = VDD, tune bench (kOhm)
     - 192.2
     - 307.7
     - 131.6
     - 213.6
     - 274.3
   * - M3 margin at 25 kOhm, sizing (V)
     - -0.59
     - -1.34
     - -0.05
     - -0.40
     - -1.48
   * - Lowest counted R, tune bench (kOhm)
     - 27.5
     - 40.1
     - 20.3
     - 30.6
     - 40.5
   * - Highest counted R, tune bench (kOhm)
     - 121.1
     - 285.5
     - 68.8
     - 213.6
     - 223.8
   * - Supply at VC = 0, sizing (uA)
     - 85
     - 54
     - 125
     - 68
     - 56
   * - Largest supply, tune bench (uA)
     - 90.2
     - 57.1
     - 132.7
     - 74.9
     - 58.7

The hand equation R = 1/(2 K (VDD - VC + Vov15)) lies 1% to 3.4% below the
simulated R at the 50 kOhm setting, well inside the ±15% of the hand row (held
at tt, printed at every corner). R at VC = VDD, where a is M15's overdrive
alone (0.07 V to 0.17 V), is 5% to 11% above the sizing. The sizing takes K and
the threshold from the tangent of the square root of the drain current at its
steepest point, and the cause of these gaps was not studied further.

The sizing names the failures of the span at its low end. With X at
VDD/2 + 0.5 V, M3 needs 2 a <= VDD - VX - 2 VTn + abs(VTp), and at 25 kOhm it is
0.05 V (ff) to 1.48 V (fs) short of it. The tune bench agrees: only ff, where K
is largest and a at 25 kOhm smallest, reaches 25 kOhm, and the hot corners stop
near 40 kOhm. This is the contradiction of B1 of the design review, which the
sizing's closing must address.

At the top of the span the port condition decides. The NMOS mirror diodes are
sized so that the channel-length errors of the two mirrors in each chain cancel
at tt, and there the highest counted R is 121 kOhm. At ff the output devices
run from 5.5 V, so the cancellation set at tt no longer holds, and the
systematic port current is a larger share of a small port current at high R.
Points above
68.8 kOhm have I_X and I_Y more than 2% apart at ±0.5 V. Both span rows stay on
the pending list with these figures.

The supply current peaks at VC = 0 with one port held and the other 0.5 V below
it, which lowers the sources of the port devices under gates that follow the
held port. The sizing models that drive and the balanced one at VC = 0 and lies
5% to 9% below the bench. The bench stays within the 150 uA at every corner,
with 17 uA to spare at ff.

Linearity and drain headroom
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Linearity at 50 kOhm, worst drive (%)
     - 3.20
     - 14.44
     - 1.73
     - 10.79
     - 10.95
   * - The same, balanced drive only (%)
     - 1.94
     - 4.06
     - 1.37
     - 2.39
     - 2.80
   * - Least VDS - VDSAT of M1 and M2 (mV)
     - 127
     - -224
     - 465
     - -147
     - -82
   * - The same, balanced drive only (mV)
     - 371
     - -13
     - 712
     - 77
     - 123
   * - Linearity at 25 kOhm, or the nearest counted R (%)
     - 35.9
     - 41.7
     - 7.32
     - 44.3
     - 33.3
   * - Linearity at 100 kOhm, or the nearest counted R (%)
     - 11.4
     - 4.92
     - 5.72
     - 16.8
     - 5.12

The linearity row is met at ff only. The worst drive is always a held one: Y
held with X 0.5 V above it, or its mirror image, where the port device that
conducts has its source at VDD/2 and its drain one PMOS diode below VDD. At
4.5 V and with the diodes at 30/18 that leaves M2 224 mV short of saturation at
ss, and the chord resistance at +0.5 V is then 14% above the slope at zero.
Balanced, M2 is at the edge of saturation at ss and the deviation is 4.1%. The
drain_headroom row of the project (at least 0) fails at ss, sf and fs for the
same reason. The sizing's square-law margin (``make sizing``) names the same
drive and sign at every corner, but lies 0.24 V to 0.32 V below the bench,
because the kit's VDSAT at 1 V of overdrive is 0.76 V, not 1 V.

At 25 kOhm the setting is the nearest counted R at every corner but ff (27.5 to
40.5 kOhm), where M3 has left saturation and the port device is in triode, so
the deviation is 33% to 44%. The stretch rows at the two ends are far from
their 2%.

Offset and port mismatch
------------------------

Each offset and ports run finds its own 50 kOhm setting. The nominal figures
come from the one run without mismatch, the statistics from the 30 samples at
each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Offset, nominal (mV)
     - -4.41
     - -2.56
     - -5.83
     - -3.30
     - -2.92
   * - Offset, mean (sigma) of 30 samples (mV)
     - -3.84 (2.03)
     - -1.99 (2.07)
     - -5.26 (2.01)
     - -2.75 (1.99)
     - -2.34 (2.10)
   * - Offset, mean - 3 sigma (mV)
     - -9.93
     - -8.20
     - -11.28
     - -8.72
     - -8.64
   * - Port mismatch at +0.5 V, nominal (%)
     - 0.68
     - -0.54
     - 1.42
     - 0.33
     - -0.36
   * - The same, mean ± 3 sigma (%)
     - -0.25, 1.57
     - -1.90, 1.10
     - 0.49, 2.32
     - -1.10, 1.55
     - -1.67, 1.22
   * - Port mismatch at -0.5 V, nominal (%)
     - -0.68
     - 0.53
     - -1.44
     - -0.33
     - 0.36
   * - The same, mean ± 3 sigma (%)
     - -1.55, 0.05
     - -1.23, 1.82
     - -2.29, -0.73
     - -1.54, 0.84
     - -1.46, 1.56

The offset row fails at ff and is 0.07 mV inside its limit at tt. Its
systematic part, -2.6 mV to -5.8 mV, is the current that the mirror chains
copy wrongly at VX = VY because their output devices see other drain voltages
than their diodes (design review, row O4). The sizing's offset budget
(``make sizing``) gives -2.58 mV to -5.85 mV for it, within 0.1 mV of the bench
at every corner, and a sigma of 2.20 mV against 2.0 mV to 2.1 mV from the
samples. Both port-mismatch rows fail at ff, where the output devices of the
mirrors run from 5.5 V and the systematic error reaches 1.4%. The budget
gives 1.36% there.

Closing the sizing
------------------

Six rows are missed by the sized schematic: span_low, span_high, linearity,
drain_headroom, offset and both port-mismatch rows. Three attempts with
different levers were made on the schematic, each with every bench at the five
corners and the offset and ports benches over the project's 30 samples. None of
them changes the design that is signed off, which keeps the sizes given at the
top of this page, for the reasons at the end of this section. No limit was
changed.

Attempt 1, sizing
^^^^^^^^^^^^^^^^^

``studies/closing/sizing/`` runs candidate sizings of the same 16 devices (N
stays 1). ``candidate.py NAME`` writes a candidate's netlist from the cell's with
only W and L changed and a configuration that points the benches at it, and
``run.py NAME`` runs every bench on it with ``signoff sim`` and keeps the
figures. Its ``results.md`` gives every row of every candidate at every corner
(runs of 2026-12-25 from commit 559473b). The levers were the width of M1 and
M2 (the overdrive a at 50 kOhm), the PMOS mirror size (the source-gate voltage
of the diodes that sets the drain of M1 and M2), the NMOS mirror width (the
balance of channel-length errors), the bias-pair size and the mirror lengths, 44
candidates in all. The worst corner of each missed row for four of them:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (worst corner)
     - base
     - x_a
     - z4
     - x_wp_60_l9
   * - W/L of M1 M2, M3-M6, PMOS, NMOS mirrors (um)
     - 3.95/17, 2/20, 30/18, 1.15/18
     - 4.35/17, 4/20, 30/18, 1.05/18
     - 4.35/17, 5/20, 30/20, 1.1/20
     - 3.95/17, 2/20, 60/9, 1.15/18
   * - span_low (kOhm)
     - 40.5
     - 40.1
     - 41.5
     - 39.8
   * - span_high (kOhm)
     - 68.8
     - 76.7
     - 87.2
     - 29.4
   * - linearity (%)
     - 14.44
     - 12.05
     - 14.18
     - 6.83
   * - drain_headroom (mV)
     - -224
     - -183
     - -214
     - 87 (met)
   * - offset, 30 samples (mV)
     - -11.28
     - -9.89 (met)
     - -9.22 (met)
     - not run
   * - port mismatch, 30 samples (%)
     - 2.32, -2.29
     - 2.16, -2.19
     - 1.91, -1.96 (met)
     - not run
   * - supply at ff (uA, at most 150)
     - 132.7
     - 146.4
     - 145.7
     - 151.8 (missed)
   * - area estimate (um2)
     - 18,196
     - 18,556
     - 19,544
     - 17,611

A wider M1 and M2 lowers a at 50 kOhm and gains drain headroom and linearity at
every corner but ff, where from 4.55 um one port device cuts off near 0.5 V and
the linearity row is missed instead. Wider bias pairs reduce the random offset,
most of which comes from them, but raise the supply at ff, where VC = 0 lets
M4 alone set their current. Short, wide PMOS diodes (60/9) close
drain_headroom and bring the worst linearity down to 6.8% at fs, but their
channel-length error moves the nominal offset to -8.8 mV and the port mismatch
to 2% at ff, so span_high falls to 29 kOhm there, and the supply misses its
row. The NMOS mirror width moves the
systematic port mismatch up or down at every corner together, so it cannot
centre ff and ss at once.

On the project's samples x_a misses no row by more than the base does and meets
the offset row. z4 also meets both port-mismatch rows there, but makes
span_low worse at ss. Both margins lie inside the uncertainty of a 3-sigma
figure from 30 samples (about 13%): a second draw of 30 samples (``--seed 2``)
misses the offset row with both (-11.3 mV and -10.5 mV, the base -13.1 mV) and
the port-mismatch rows at ss. The sizing lever therefore closes no row with a
margin, and the linearity in the held drive and span_low stay far from their
limits with every candidate. Netlists with ideal mirrors (``ideal_1v0`` and
``ideal_1v3``) still give 5.4% to 6.6% of linearity at fs, where M3 leaves
saturation in the held drive by the inequality of "Floating resistor tile:
architecture, Headroom", which no mirror enters.

Attempt 2, the low end with M3 in triode
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Below the VC at which M3 and M5 leave saturation, the gates of M1 and M2 no
longer follow VC, and B1 of the design review asked whether that triode low end
reaches further down. ``studies/closing/low_end.py`` reads a tune run of every
corner (here a ``signoff sim signoff/floating_resistor.toml tune --schematic``
run on 2026-12-25 of the schematic of commit 559473b) and prints where R is
least over the whole sweep, where it is least over the counted points, and what
refuses the first point below the counted range.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 12 13 20

   * - Corner
     - Counted from VC (V)
     - Least counted R (kOhm)
     - Least R of the sweep (kOhm)
     - at VC (V)
     - R at VC = 0 (kOhm)
     - First refused point
   * - tt
     - 3.98
     - 27.5
     - 27.5
     - 4.05
     - 38.7
     - X held, +0.5 V, -2.01%
   * - ss
     - 3.63
     - 40.1
     - 40.1
     - 3.63
     - 55.0
     - X held, +0.5 V, -2.03%
   * - ff
     - 4.33
     - 20.3
     - 20.3
     - 4.44
     - 29.1
     - X held, +0.5 V, -2.05%
   * - sf
     - 3.56
     - 30.6
     - 30.6
     - 3.73
     - 42.5
     - X held, +0.5 V, -2.04%
   * - fs
     - 3.61
     - 40.5
     - 40.5
     - 3.68
     - 50.4
     - X held, +0.5 V, -2.01%

The least R of the whole sweep is the least counted R at every corner. Below it
R rises again, to 29 kOhm to 55 kOhm at VC = 0, so the triode low end holds no
lower R, whatever the counting. The points just below the counted range are
refused by the port agreement in the X-held drive at +0.5 V, not by the slope
condition. This lever therefore
gives nothing towards span_low, and the best figures stay those of the table in
Tuning.

Attempt 3, a rival with cascoded mirrors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The rival in ``studies/closing/rival/`` keeps M1 to M6, M15 and M16 and replaces
the four simple mirrors with cascoded ones, 26 devices in all. Each PMOS mirror
is a wide-swing cascode with short, wide devices (120/12) and cascodes at 8/1
on one gate bias, so that each diode and its copy see one drain voltage and
the drain of M1 and M2 sits 1.24 V below VDD at ss instead of 1.60 V. Each NMOS
mirror is a stacked cascode (5/20 under 10/4), so M14 sits at the drain voltage
of M13 instead of at X. The cascode bias is a PMOS diode fed by an NMOS whose
gate is the shifted control, so it carries current only at small a and limits
the mirrors below the tuning range. ``studies/closing/rival/results.md``
describes it with its hand calculation of the headroom, and
``studies/closing/rival/run.sh`` netlists it and runs every bench on it with
``signoff sim``. The figures below are from those runs on 2026-12-25, 30
samples at each corner for the offset and port-mismatch rows.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - tt
     - ss
     - ff
     - sf
     - fs
   * - span_low (kOhm, at most 25)
     - 25.65
     - 37.11
     - 19.17
     - 24.24
     - 39.43
   * - span_high (kOhm, at least 100)
     - 199.7
     - 319.2
     - 136.6
     - 221.1
     - 284.5
   * - linearity (%, at most 2)
     - 1.43
     - 3.08
     - 1.05
     - 1.49
     - 5.69
   * - drain_headroom (mV, at least 0)
     - 487
     - 142
     - 806
     - 177
     - 289
   * - offset, mean ± 3 sigma (mV)
     - -7.28, 5.94
     - -7.49, 6.10
     - -7.19, 5.82
     - -7.10, 5.85
     - -7.58, 6.16
   * - port_mismatch_pos, mean ± 3 sigma (%)
     - -1.24, 1.58
     - -1.17, 1.44
     - -1.30, 1.68
     - -1.32, 1.63
     - -1.19, 1.49
   * - port_mismatch_neg, mean ± 3 sigma (%)
     - -1.43, 1.16
     - -1.33, 1.12
     - -1.52, 1.20
     - -1.47, 1.22
     - -1.37, 1.14
   * - supply_current (uA, at most 150)
     - 88.2
     - 53.1
     - 134.3
     - 77.3
     - 53.2

The rival meets span_high, offset, both port-mismatch rows and drain_headroom at
every corner, and linearity at tt, ff and sf. Its nominal offset is under
0.1 mV and its nominal port mismatch under 0.04%, so the channel-length errors
of O4 and B3 are gone, and what is left of the offset is mostly the random
mismatch of the bias pairs. It keeps the supply, hand, threshold-independence,
top-reach and M15 rows. It leaves linearity at ss (3.08%) and fs (5.69%), where
in the held drive at +0.5 V M3 leaves saturation by the inequality of
"Floating resistor tile: architecture, Headroom", which the mirrors do not
enter (balanced, 1.12% and 1.18%). It meets span_low at sf only, for the reason
of attempt 2. It breaks the area row: the sizing's estimate from the library's
primitives is 27,300 um2 against 20,000 um2, almost all of it in the four PMOS
mirror devices, which are that large for their random mismatch. Below the
tuning range its resistance rises instead of falling (about 780 kOhm at VC = 0
at tt), because the cascode bias starves the mirrors there. The counted range
is as wide as the base's, so no row sees it, but a user who drives VC below the
range gets a high resistance.

Where the rows stand
^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 20 22 58

   * - Row
     - Best figure of the attempts (design)
     - Limit of the lever
   * - span_low
     - 36.6 kOhm at ss with M1 and M2 4.75 um wide (attempt 1, which then
       misses linearity at ff); 39.4 kOhm at fs (rival)
     - M3 leaves saturation at 2 a = VDD - VX - 2 VTn + abs(VTp), and R rises
       below that point (attempt 2). The plan's B1.
   * - span_high
     - met (rival); 87.2 kOhm at ff (z4)
     - the channel-length error of the simple mirrors at ff
   * - linearity
     - 3.08% at ss, 5.69% at fs (rival); 6.83% (x_wp_60_l9)
     - M3 or M5 leaves saturation in the held drive at fs and ss
   * - drain_headroom
     - met (rival, x_wp_60_l9)
     - the source-gate voltage of the PMOS diodes against their copy error
   * - offset
     - met (rival, ±7.6 mV); -9.22 mV on the project's samples only (z4)
     - the mirrors' systematic error and the bias pairs' mismatch
   * - port_mismatch_pos, port_mismatch_neg
     - met (rival, 1.68% and -1.52%)
     - the mirrors' systematic error at ff

The rival meets four of the six rows with margin, so cascoded mirrors are the
way to the mirror rows. It is not taken into the design because its estimated
area, 27,300 um2, is above the area row's 20,000 um2, so the layout must first
show whether the mirrors fit, and because below the tuning range its
resistance rises instead of falling, which a user of the tile would not expect
without a clamp on VC. x_a of attempt 1 is not taken either, because it meets
the offset row only inside the sampling uncertainty and spends 14 uA of the
supply margin at ff that the bias for speed (design review, R3-10) needs. The
rows stay in ``signoff/pending`` with these figures.

Speed, distortion and temperature
---------------------------------

The figures of this section come from ``signoff run signoff/floating_resistor.toml``
on 2026-12-25 at commit ad1007a (SIGNOFF OPEN), whose design is the one above,
and ``make sizing`` at the same commit. The attempts at the end name their own
runs.

Admittance
^^^^^^^^^^

The ac bench holds Y at VDD/2 and drives X with 1 V of ac at each of the three
settings, and takes every figure on both port currents, keeping the worse. The
cutoff fc beside each f3dB is that of the Sallen-Key filter of the filter row,
1 / (2 pi R sqrt(C1 C2)), with the R that the setting used and 68 and 34 MiM
units whose capacitance the same deck measured at that corner.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - MiM unit of 10 x 10 um (fF)
     - 206.0
     - 234.1
     - 180.0
     - 206.0
     - 206.0
   * - R used for 25 kOhm (kOhm)
     - 27.5
     - 40.1
     - 25.0
     - 30.6
     - 40.5
   * - f3dB at 25 kOhm (kHz)
     - 1236
     - 908
     - 1305
     - 869
     - 1098
   * - f3dB at 50 kOhm (kHz)
     - 647
     - 718
     - 592
     - 274
     - 849
   * - f3dB at 100 kOhm (kHz)
     - 145.2
     - 224.5
     - 317.8 (68.8 kOhm)
     - 9.0
     - 434.4
   * - f3dB / fc, least of the settings (bias_speed, at least 30)
     - 0.90 (100k)
     - 1.59 (100k)
     - 1.19 (100k)
     - 0.056 (100k)
     - 2.64 (50k)
   * - Largest deviation of abs(Y) to 1 MHz at 50 kOhm (admittance, at most 1 dB)
     - 5.73
     - 5.00
     - 6.38
     - 11.34
     - 3.92
   * - Port asymmetry at 1 MHz, 50 kOhm (%)
     - -0.58
     - -1.00
     - -0.59
     - -1.43
     - -0.50
   * - f3dB at 50 kOhm from the 10 mV step against the sweep (%)
     - -0.12
     - -0.11
     - -0.17
     - -0.41
     - -0.05

.. image:: floating_resistor_admittance.svg

The plot shows both port currents at tt, ss and sf against their value at
10 Hz, drawn by ``tools/plot_admittance.py`` from the same run
(``make doc/floating_resistor_admittance.svg``). Above a few MHz abs(Y) rises
again, because the gate capacitances then couple each port to the other
directly.

The bias_speed row is missed at every corner, and by far the most at
100 kOhm with a slow PMOS. Two poles set the speed. The gate of M2 follows X
through M4 into M2's own gate capacitance (145 fF at tt), and M4 runs on M3's
current, Kp (a + VTn - abs(VTp))^2, which falls below threshold at small a:
0.14 uA at 50 kOhm and 10 nA at 100 kOhm at tt, and 0.4 nA at 100 kOhm at sf,
where abs(VTp) exceeds VTn by 0.32 V. The copied half of each port current also
passes the PMOS mirror, whose diode carries the port current into the gates of
two 30/18 devices, about 1.4 MHz at 50 kOhm and 0.6 MHz at 100 kOhm. The ac
bench on the schematic has no junction capacitance, so the extracted tile will
be slower.

``make sizing`` now prints its estimate of both poles and of the NMOS mirror's
at each setting and corner, with f3dB from I_X = (1 + Pf Pp Pn) / 2 and
I_Y = (Pf + Pp Pn) / 2 of the low-frequency value, and names bias_speed where
the estimate falls short of 30 times the cutoff. The estimate lies 2% to 43%
above the bench at 50 and 100 kOhm, most at sf, where the follower alone sets
f3dB (``tests/test_sizing.py``):

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - f3dB, estimate and bench (kHz)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 50 kOhm
     - 750, 647
     - 822, 718
     - 692, 592
     - 372, 274
     - 912, 849
   * - 100 kOhm
     - 186, 145
     - 269, 224
     - 145, at 68.8 kOhm on the bench
     - 12.9, 9.0
     - 442, 434

The step agrees with the ac sweep within 0.41% at every corner. The bench reads
it from the transform of the two currents' response to a 10 mV step of X at
50 kOhm, each signal taken as piecewise linear, so a wrong frequency scale or a
swapped port would show as a factor, and the project row ``ac_step_agreement``
holds the two within ±10%.

Distortion
^^^^^^^^^^

The thd bench drives VX - VY = 0.5 sin(2 pi 10 kHz t) at the 50 kOhm setting
in each drive and takes a coherent FFT of four whole periods of I_X and I_Y.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure (%)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - THD, worst drive (thd, at most 0.3)
     - 0.86
     - 3.84
     - 0.51
     - 3.02
     - 2.99
   * - Balanced
     - 0.46
     - 0.98
     - 0.34
     - 0.49
     - 0.66
   * - Second and third harmonic of the worst
     - 0.73, 0.45
     - 3.29, 1.88
     - 0.45, 0.07
     - 2.66, 1.29
     - 2.48, 1.54
   * - THD predicted from the DC sweep of the same run
     - 0.86
     - 3.84
     - 0.53
     - 3.03
     - 2.99
   * - Energy outside the harmonics, of the fundamental
     - 4.3e-6
     - 1.0e-5
     - 3.5e-6
     - 6.4e-6
     - 1.9e-6

Both held drives give the same THD at every corner and are the worst, because
the port device that conducts sees its drain headroom shrink at +0.5 V, as in
the linearity row (14.4% at ss), and the distortion is mostly second harmonic.
Balanced, the even harmonics largely cancel, and what is left of them follows
the 0.3% to 1.4% by which the two port currents differ. The FFT agrees with the
harmonics that the DC sweep predicts within 4% at ff and 0.3% elsewhere, so at
10 kHz the distortion is static. The stretch row is missed at every corner.
The third review estimated about 0.4% of second harmonic in a held drive at sf
by hand; the bench gives 2.66%.

Temperature coefficient
^^^^^^^^^^^^^^^^^^^^^^^

At the VC that gives 50 kOhm at 27 C on the typical models (4.605 V), R is
43.18 kOhm at 0 C and 61.55 kOhm at 70 C, so ``tempco.tc_ppm_per_k`` is
+5,249 ppm/K. The sizing's K and Vov15 at the three temperatures give 42.38,
49.15 and 60.64 kOhm and +5,306 ppm/K, 1.1% from the bench. The coefficient is
that of K, which falls by a third from 0 C to 70 C, because the circuit cancels
the thresholds but not the mobility. At a fixed VC the tile is therefore a
resistor of about +0.5%/K, and holding R over temperature needs VC to follow
it.

Closing bias_speed
^^^^^^^^^^^^^^^^^^

Four levers of the sizing and a rival variant were tried on the schematic, each
with every bench at the five corners. The sizing candidates are folders of
``studies/closing/sizing/`` run by its ``run.py`` with the ac bench added, and
their full tables, every row at every corner, are in that folder's
``results.md``, section Speed levers (runs of 2026-12-25 on the benches of commit
fb8dd8a, 30 Monte Carlo samples at each corner for the offset and
port-mismatch rows where named). The rival is ``studies/closing/bootstrap/``.
No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 13 13 11

   * - bias_speed, f3dB / fc (at least 30)
     - tt
     - ss
     - ff
     - sf
     - fs
     - Area (um2)
   * - base, as committed
     - 0.90
     - 1.59
     - 1.19
     - 0.056
     - 2.64
     - 18,196
   * - s_bias_1_4: bias pairs 1/4
     - 3.13
     - 4.27
     - 3.29
     - 0.36
     - 4.37
     - 16,342
   * - s_bias_2_4: bias pairs 2/4
     - 3.41
     - 4.75
     - 3.37
     - 0.29
     - 4.69
     - 16,380
   * - s_mirror_l6: mirrors 10/6 and 0.42/6.55
     - 0.94
     - 1.71
     - 1.60
     - 0.06
     - 3.56
     - 12,240
   * - s_pair_l8: M1, M2 and M15 at L = 8 um
     - 2.78
     - 4.18
     - 2.94
     - 0.24
     - 4.49
     - 13,601
   * - s_m15_bias: M16 twice as wide
     - 0.90
     - 1.59
     - 1.22
     - 0.06
     - 2.64
     - 18,209
   * - s_all: bias pairs, mirrors and pair together
     - 18.1
     - 26.3
     - 22.3
     - 1.72
     - 28.9
     - 5,791
   * - b25: rival, 25 MiM units from each port to the gate that follows it
     - 4.06
     - 4.88
     - 3.12
     - 4.04
     - 4.32
     - 18,196 and the capacitors

What each one costs, at its worst corner where it differs from the base:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Candidate
     - Effect on the other rows
   * - s_bias_1_4
     - The offset over 30 samples reaches -18.8 mV at ff (base -11.3 mV),
       because the bias pairs carry most of its random part and their area
       falls from 40 to 4 um2. Linearity at ff goes from 1.73% to 2.65% and
       supply at ff from 132.7 to 140.1 uA. Not kept.
   * - s_bias_2_4
     - Supply at ff 163.3 uA, over the 150 uA row (design review, R3-10). Not
       kept.
   * - s_mirror_l6
     - 7 of 150 Monte Carlo samples have no counted VC point, because the short
       mirrors' mismatch puts the ports more than 2% apart over the whole sweep,
       so those samples have no setting. span_high at ff falls to 59.6 kOhm.
       At sf and 100 kOhm the follower still starves, so its f3dB stays 9.0 kHz.
       Not kept.
   * - s_pair_l8
     - threshold_independence -1.98% (limit ±2%, base -0.37%), linearity at ss
       17.5%, offset -13.0 mV at ff. Not kept.
   * - s_m15_bias
     - No change of speed, as expected: M3's source-gate voltage is VDD - VC +
       VGS15 = a + VTn whatever M15 carries, so its current at a given R does
       not depend on M15's bias. top_reach at ff falls to 97.0 kOhm (at least
       100). Not kept.
   * - s_all
     - threshold_independence -2.74%, hand at ff -10.0%, 12 of 150 samples
       without a counted point, linearity at ss 19.2%. It meets the admittance
       row (0.04 dB to 0.15 dB) but still misses bias_speed at sf, where the
       follower starves at 100 kOhm. Not kept.
   * - b25
     - No DC figure changes, because the capacitors carry no DC current. The
       follower no longer starves (670 kHz at 100 kOhm and sf), so the PMOS
       mirror then sets f3dB. Between the two corner frequencies of the
       capacitor and M4, abs(Y) sits 1.6% below its DC value, which a filter
       sees as a higher R. The capacitors need about 10,600 um2 as a MiM array
       beside the devices, against 1,800 um2 left under the area row. With the
       short mirrors of s_mirror_l6 as well (b25_mirror_l6) the least ratio is
       20.9 at ff and 29.06 at sf and the admittance row is met, on mirrors
       that lose samples as s_mirror_l6 does. Not kept.

The design therefore keeps its sizes, and bias_speed stays in
``signoff/pending`` with its figure (0.056 at sf). Three limits stand against
it. At 100 kOhm with a slow PMOS the bias pairs run below threshold whatever
their size, because their current follows (a + VTn - abs(VTp))^2 and no sizing
moves the thresholds. Only a path that does not depend on that current lifts
it, such as the rival's capacitors. The mirrors that copy half of each port
current then set the speed, and a mirror fast enough (its pole above about
5 MHz at 100 kOhm) is too small to keep the port currents within 2% over the
samples. The cascoded rival of attempt 3 above keeps its mirrors large and is
as slow as the base (0.060 at sf, 0.63 at ff, ``studies/closing/rival/run.sh ac``
on 2026-12-25). Every lever that shortens a device also moves the thresholds'
cancellation or the mismatch rows, which pass or nearly pass today.

Checks on the measurements
--------------------------

The small-signal R of the tune and hand benches comes from the port currents at
VX - VY = ±0.1 V. The hand bench compares it with an ac analysis that drives X
and Y in antiphase at 1 Hz, at VC = VDD - 1 V, VDD - 0.5 V and VDD - 0.25 V. The
largest gap at any corner was -0.47% (tt, VC = VDD - 1 V, where the ±0.1 V
chord feels the curvature of the 25 kOhm end).

M15's body sits at its source within 4 uV, and its drain current at
VC = VDD - 0.5 V lies within 0.03% of the current the sizing designs from M16's
sweep at every corner, 0.85 uA at ss to 2.48 uA at ff.

R at sf over R at fs at 4.5 V, 27 C and VDD - VC = 0.35 V is 0.987, against a K
ratio of 0.991 (-0.37%, the limit is ±2%). With M3 and M5 four times wider, the
same run reads +47% (``tests/test_ratio_post.py``).
