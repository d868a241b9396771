Floating resistor results
=========================

This page compares what the sizing predicts for the floating resistor with what
its benches measure on the schematic, at the five corners of the
specification. The figures of the sections Tuning and Checks on the
measurements come from one ``make check sizing signoff`` run on 2026-12-25 at
commit ba335c5: the sizing's report (``python3 -m outline_cells.sizing``) and
``signoff run signoff/floating_resistor.toml``, which ended in SIGNOFF OPEN.
Those of the linearity, offset and port-mismatch sections come from the
``.ci/run`` of a clean clone at commit ac0716f on the same day, whose design
is the same. The figure table that ``make signoff`` prints after the run holds
every bench figure quoted here, with the Monte Carlo statistics.

The sizes are M1 and M2 3.95/17, M3 to M6 2/20, the PMOS mirrors 30/18, the NMOS
mirrors 1.15/18, M15 39/17 and M16 0.42/20 (W/L in um).

Tuning
------

.. image:: floating_resistor_tune.svg

The plot shows the small-signal R, the mean of the resistances seen at X and at
Y, against VC at tt, ss and ff, from the balanced sweeps of the tune bench in the
same run. It is drawn by ``tools/plot_tune.py`` from the run's files
(``make doc/floating_resistor_tune.svg``). R rises with VC from the point where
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
