Design review findings
======================

The table below lists every finding of "Design review of the floating resistor
tile plan" and every case of the second review of the plan (issue 8, rows R2-1
to R2-4, "second review, case N"). For each one it gives the failing case, the
severity, the fix or the reason there is none, and the test or run that must
catch the case if it comes back. When you change the sizing, a bench or a layout
recipe, find the rows your change touches and make sure their tests still run.

Severity follows the review. A blocking finding means the block cannot meet its
specification as planned, a serious one means a row or a check fails at some
corner or case, and anything else is minor.

The review states that its reviewers of limits and of budgets worked from hand
calculation, so the figures in rows L1 and B1 to B4 are estimates of that kind
unless the row names a simulation. The second review gives its cases from the plan
and the specification, with nothing simulated. Each of them was then simulated
in a short study, described under `Second review cases`_, and the figures in
those sections come from one run of that study on 2026-12-24.

A test that belongs to a part not built yet is named in its row with that part.
The layout primitives (pair, mirror, MiM array and guard ring) are signed off,
and the library's GDS check judges their centroids, rings and dummies. The
floating resistor has its sizing code, its xschem schematic and the tune, hand
and operating-point benches, run by ``signoff run signoff/floating_resistor.toml``
on the schematic at the five corners. Its linearity, offset and port-mismatch
benches, its layout and its model are not built yet. A case of the second review
whose rule is not yet followed by a built part stays on the pending list as the
specification row it concerns.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - O1
     - With M3:M4 = 4:1 the overdrive picks up VTn - abs(VTp), and the hand
       equation misses the simulated R by 30% at the 50 kOhm setting at tt.
     - blocking
     - The bias pairs M3/M4 and M5/M6 are equal in size, and the headroom
       equation is written for 1:1.
     - The hand row (``hand.r_error_pct``, ±15% at tt) of
       ``signoff/floating_resistor.toml``, which compares R_hand of the sizing
       code with the schematic at the 50 kOhm setting: -1.71% at tt, and -0.99%
       to -3.44% at the other corners (stretch row ``hand_every_corner``), in
       the run of 2026-12-25. ``tests/test_sizing.py`` checks the sizing's K and
       threshold at tt against a hand figure and ``tests/test_schematic.py``
       checks that the schematic carries the sizing's sizes, with M3 to M6
       equal. R2-4 adds the check across corners.
   * - O2
     - M15 in the substrate has a threshold near 1.7 V at its source voltage,
       so R stops near 26 kOhm and span_high fails at every corner. Its bias
       overdrive also adds to a.
     - blocking
     - M15 sits in its own isolated p-well with its body at its source and the
       channel length of M1 and M2. It carries a small defined sink current,
       and Vov15 is part of the hand equation.
     - The project rows ``top_reach`` (``tune.r_vdd_kohm`` at least 100 at every
       corner, 131.6 kOhm at ff), ``m15_body`` (``op.m15_vbs_mv`` within ±1 mV)
       and ``m15_bias`` (``op.m15_id_error_pct``, the simulated current of M15
       against the sizing's design, within ±10%: -0.03% at worst) of
       ``signoff/floating_resistor.toml``, run on the schematic on 2026-12-25.
       ``tests/test_schematic.py`` asserts that the bodies of M1, M2 and M15 sit
       at their sources, and ``tests/test_op_post.py`` that a current 20%
       above the design reads +20%.
   * - O3
     - At ss, 4.5 V, 70 C, the 50 kOhm setting and +0.5 V, M2 has less drain
       voltage than overdrive, and the linearity deviation is 3.4% (2.2% at
       fs).
     - serious
     - The sizing code checks the drain headroom of M1 and M2 at every corner
       and sizes the mirror diodes M7 and M11 for a low source-gate voltage.
     - ``make sizing`` prints the drain margin of M2 at +0.5 V with Y held at
       every corner and names each corner where it is negative (-0.13 V at tt
       and -0.54 V at ss at 50 kOhm). Not built yet: the linearity bench at ss
       and fs, and an operating-point assertion that VDS exceeds VDSAT for M1
       and M2 at ±0.5 V at every corner. R2-2 extends both to one port held.
   * - O4
     - About 0.1 uA flows at VX = VY because the mirror drain voltages differ.
       This gives -4.7 mV to -6.1 mV of offset before mismatch and a nominal
       port mismatch of 2.1% to 2.2% at tt, which hides the mirror fault.
     - serious
     - The sizing code budgets systematic and random offset together, and the
       mirrors are sized (or cascoded in a rival variant) to balance their
       drain voltages.
     - Not built yet: the offset bench, which prints the nominal offset at
       every corner before the 30-sample run, and the offset and mirror
       faults, which are run only against a design that passes both rows.
   * - O5
     - A dummy at VSS inside the isolated p-well of M1 forward-biases the well
       junction and shunts the resistor. LVS still passes because netgen drops
       shorted dummies.
     - serious
     - A dummy in an isolated well ties its gate, source and drain to that
       well's net, and the dummy check defines a dummy as a gate whose three
       terminals are one net.
     - The library's dummy check (``make check``), with the cases
       ``tests/cases/check/dummy_own_well.toml`` (the isolated-well pair as
       built, its dummies on their well's net, passes) and
       ``tests/cases/check/dummy_at_vss.toml`` (one dummy of that pair wired to
       VSS, fails), run by ``tests/test_check.py``. Not built yet: the
       extracted operating point of the floating resistor layout (below
       150 uA, no current from X or Y to VSS at VX = VY).
   * - L1
     - Judging span points by the port currents at ±0.1 V turns the mirror
       gain error into a 14% disagreement at 25 kOhm and 70 C, so only points
       above 170 kOhm would be counted.
     - blocking
     - The span rows compare the small-signal resistances seen at X and at Y,
       each from its own port currents at +0.1 V and -0.1 V, within 2%. The
       limits are unchanged. R2-1 shows that this condition alone never
       rejects a nominal point.
     - The unit cases of the tune post script in
       ``tests/test_tune_post.py``. Synthetic currents with e = 2% and
       a = 1.25 V pass the slope condition and are then rejected by the port
       condition of R2-1 (2.9% at +0.5 V). With e = 1% they are counted, and
       slopes 3% apart are not. The tune bench of
       ``signoff/floating_resistor.toml`` applies the same conditions at every
       corner on the schematic.
   * - L2
     - A check phrased over "every device" or "every ring" passes when it
       finds nothing, so an empty cell, an unflattened pair or a cut ring
       passes.
     - serious
     - The checks flatten the layout first, take the expected numbers of
       devices, fingers, rows and rings from the recipe, fail on fewer or
       none, and require every gate to lie inside one closed loop of tap and
       first metal.
     - The library's check (``make check`` on every built primitive, and the
       ``ring_segment_removed`` and ``pair_off_centroid`` faults of
       ``signoff/primitives.toml``), with the cases ``empty_cell``,
       ``subcell_pair``, ``subcell_off_centroid``, ``ring_cut_tap``,
       ``ring_cut_metal``, ``one_finger_row`` and ``wrong_recipe`` in
       ``tests/cases/check/``, run by ``tests/test_check.py``. Each fails as it
       states, but ``subcell_pair``, which the check flattens and passes with
       the same figures as the flat cell.
   * - L minor
     - A signoff fault entry names one item, so a mirror fault entry that
       names the wrong port-mismatch row passes unnoticed. The supply-current
       peak lies at VC = 0, where M1 is in triode and the hand equations model
       nothing.
     - minor
     - The mirror fault names the port-mismatch row that a run shows it
       breaks (a device in the chain that copies the current of M1 shows at
       -0.5 V). The supply current is taken from the VC sweep, as in B2.
     - The tune bench takes the supply current over the whole VC sweep in all
       three drives (B2). Not built yet: the mirror fault of the floating
       resistor, named after a schematic run.
   * - B1
     - Linearity needs a of about 0.45 V or more at 50 kOhm when cold, and K
       falls by a factor of 1.5 from 0 C to 70 C. The 25 kOhm end then needs
       a near 1.3 V at 70 C, against about 0.7 V of saturated headroom at
       4.5 V.
     - blocking
     - None inside the plain square-law design, because no choice of K, bias
       ratio or length changes the temperature ratio of K. The sizing code
       reports span_low and linearity together, and the design issue makes
       three recorded attempts (sizing, a triode low end, a rival variant)
       before span_low may stand as out of reach with its best figure. No
       limit is eased.
     - The width sweep in "Floating resistor tile: architecture, The
       contradiction to design against" shows no width of M1 and M2 closing
       both rows. ``make sizing`` prints the span and linearity inequalities of
       every corner together, and the tune bench measures span_low on the
       schematic (20.3 kOhm at ff, 27.5 kOhm to 40.5 kOhm at the others, in the
       run of 2026-12-25). Not built yet: the linearity bench and the three
       recorded attempts.
   * - B2
     - Near VC = 0 the gates of M1 and M2 are pulled towards VDD. At ff, with
       the K that the span needs, the estimate is 178 uA against 150 uA.
     - serious
     - Supply current is a constraint of the sizing code, modelled at VC = 0,
       and the control range or the bias devices limit the gate drive there
       if needed.
     - The supply_current row of ``signoff/floating_resistor.toml``, with
       ``tune.idd_max_ua`` over the whole VC sweep and every drive: 132.7 uA at
       ff in the run of 2026-12-25, met on the schematic. The sizing code models
       the supply at VC = 0 in the balanced drive and with one port held, and
       gives 125 uA at ff.
   * - B3
     - Both mirror chains carry the same gain error, so the port mismatch
       never falls below it. At ff the output devices see 4.3 V against 1.2 V
       at their diodes (e near 2.6%), and mirrors lengthened to 28 um reach
       1.7% but take the area to about 24,000 um2.
     - serious
     - The drain voltages of each mirror are balanced (or cascodes are used
       in a rival variant) instead of lengthening it, and area is a
       constraint of the sizing code.
     - The sizing code widens the NMOS mirror diodes M9 and M13 (1.15/18) so
       that the channel-length errors of the two mirrors in each chain cancel
       at 50 kOhm and +0.5 V at tt, and prints an area estimate (18,200 um2)
       from the library's own primitives. The tune bench's port condition
       shows the result at every corner: span_high reaches 121 kOhm at tt but
       only 68.8 kOhm at ff (run of 2026-12-25). Not built yet: the
       port-mismatch benches at ff and ss, and the area row from LVS of the
       floating resistor layout.
   * - B4
     - 150 Monte Carlo runs, the fault repeats and about 40 nominal runs do
       not fit in 7,200 core-seconds when every operating point is its own
       ngspice process.
     - serious
     - Each bench is one deck that sweeps inside ngspice, each fault entry
       simulates only its own row, and CI prints the time of each stage. The
       study under `Second review cases`_ follows the same pattern.
     - ``.ci/run`` prints the time of each stage and ``make signoff`` the time
       of each configuration. The tune, hand and operating-point benches are
       each one deck that sweeps inside ngspice, one process for each corner.
       No Monte Carlo bench of the floating resistor is built yet, so its share
       is not measured.
   * - R2-1
     - The circuit is symmetric under swapping X and Y, so the resistances
       seen at X and at Y are equal and the 2% condition can never reject a
       point, even where the port currents differ by more than 2% at ±0.5 V.
     - serious
     - A counted point must also have I_X and I_Y within 2% of each other at
       +0.5 V and, separately, at -0.5 V.
     - Run ``python3 studies/review_cases/review_cases.py RUNDIR``, case 1
       (tt, 5.0 V, 27 C), and the unit case ``port_mismatch_6pct`` of
       ``tests/test_tune_post.py`` (equal slopes, 6% port mismatch, not
       counted), and the tune bench of ``signoff/floating_resistor.toml``, which
       applies the rule in all three drives.
   * - R2-2
     - Every row drives X and Y balanced about VDD/2. Holding one port at
       VDD/2 and moving the other by 0.5 V raises the source of the
       conducting device by 0.25 V and drives it into triode.
     - serious
     - Either port may be held at VDD/2 with the other up to 0.5 V away.
       Linearity and port mismatch are also run in that drive, at the same
       limits, and the headroom check of the sizing code uses it.
     - Run ``python3 studies/review_cases/review_cases.py RUNDIR``, case 2
       (ss, 4.5 V, 70 C). The sizing code checks the drain headroom with Y held
       at VDD/2 (``make sizing``). Not built yet: the linearity and
       port-mismatch benches.
   * - R2-3
     - At 100 kOhm and 0 C the bias devices M3 and M5 run below threshold, so
       the gates of M1 and M2 follow the ports only up to a few kHz. The
       filter row names no setting, capacitor or cutoff that would expose
       this.
     - serious
     - The filter bench runs at 25, 50 and 100 kOhm with stated capacitors
       and a stated highest cutoff, on the schematic before sizing closes.
     - Run ``python3 studies/review_cases/review_cases.py RUNDIR``, case 3
       (sf, 4.5 V, 0 C). ``signoff/floating_resistor.toml`` states the
       capacitors (0.9 nF and 0.45 nF, highest cutoff 10 kHz) and holds the
       project row ``bias_speed``, at least 100 kHz. Not built yet: the
       Sallen-Key system bench and the admittance bench.
   * - R2-4
     - A bias pair ratio N above 1 brings the thresholds back into R. Every
       corner row searches for its own setting and the hand and model rows
       run only at tt, so no row would show it.
     - serious
     - N stays 1 and is not a sizing lever. A check at sf and fs at one fixed
       VDD - VC requires R to follow 1/K.
     - Run ``python3 studies/review_cases/review_cases.py RUNDIR``, case 4
       (sf and fs, 4.5 V, 27 C), and the project row
       ``threshold_independence`` of ``signoff/floating_resistor.toml``
       (``tune.r_ratio_error_pct`` within ±2%, -0.37% on the schematic on
       2026-12-25). ``tests/test_ratio_post.py`` widens M3 and M5 four times and
       reads +47%.

Second review cases
-------------------

You run the study from the top of the repository with
``python3 studies/review_cases/review_cases.py RUNDIR``. It writes one folder of ngspice
decks for each simulation under RUNDIR, runs each deck in batch with one thread,
and prints every figure as ``name = value``. Every sweep and search runs inside
ngspice, and the whole study took 20 s in the run of 2026-12-24.

The circuit is the 15-device circuit of "Floating resistor tile: architecture,
The block", with M15 replaced by an ideal source on the gates of M3 and M5. That
source already carries the threshold shift, and its value is called the shifted
control below. M1 and M2 are 4/17, the bias pairs are equal at 2/20, and the
mirrors are 30/18 (PMOS) and 10/18 (NMOS), as in the width sweep of "Floating
resistor tile: architecture, The contradiction to design against". Junction
areas are left at zero. The ideal source is acceptable only because this is a
study. No signed-off block may keep an ideal element, and the schematic of the
floating resistor will carry M15 with its bias.

All four cases held for the plan. None of them can be fixed in a part that
exists today, so each rule below goes into the description of the part named and
the case stays on the pending list until that part is built.

Case 1, port agreement in the span rows
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The run sweeps the shifted control from 0 V to 5 V in 20 mV steps at tt, 5.0 V,
27 C, with the ports at ±0.1 V and ±0.5 V about 2.5 V. The lowest R lies at a
shifted control of 3.20 V.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Figure
     - Value
   * - R seen at X and at Y at the lowest-R point
     - 26.95 kOhm, 26.95 kOhm
   * - Largest disagreement of the two over the sweep
     - 0.07%
   * - Points rejected by the 2% condition
     - 0 of 251
   * - Port mismatch at +0.1 V at the lowest-R point
     - 10.2%
   * - Port mismatch at +0.5 V and -0.5 V at the lowest-R point
     - 2.03%, -2.07%
   * - Points with more than 2% port mismatch at +0.5 V or -0.5 V
     - 234 of 251
   * - Span counted when the ±0.5 V rule is added
     - 27.8 kOhm to 40.1 kOhm

The two resistances agree to solver precision, so the 2% condition cannot reject
a nominal point. The added rule removes the lowest point, and with the study's
mirrors it also removes every point above 40 kOhm, because the systematic port
current of O4 and B3 is a larger share of a smaller port current. The rule
therefore ties span_high to the mirror fix.

The tune bench of the floating resistor must count a control point only if the
small-signal resistances at X and at Y agree within 2% and I_X and I_Y agree
within 2% at +0.5 V and, separately, at -0.5 V. The unit cases of the span post
script must include a point with equal slopes and 6% port mismatch, which must
not be counted.

Case 2, one port held
^^^^^^^^^^^^^^^^^^^^^

The run sets the shifted control for 50 kOhm (3.124 V) from a sweep at ss,
4.5 V, 70 C, then sweeps VX - VY from -0.5 V to +0.5 V in three drives. The drain
margin is VDS - VDSAT of the conducting device at the end of the sweep (M2 at
+0.5 V, M1 at -0.5 V).

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Drive
     - Deviation (%)
     - Port mismatch at +0.5 V, -0.5 V (%)
     - Drain margin (V)
   * - Balanced about 2.25 V
     - 3.32
     - 1.66, -1.69
     - 0.003 (M2), 0.003 (M1)
   * - Y held at 2.25 V, X moved
     - 13.12
     - 1.83, -1.61
     - -0.213 (M2)
   * - X held at 2.25 V, Y moved
     - 12.59
     - 1.58, -1.87
     - -0.213 (M1)

With the study's mirrors the balanced sweep already fails (O3). Holding one port
takes another 0.21 V of drain margin from the conducting device and multiplies
the deviation by four, while the port mismatch stays inside 2%.

The linearity and port-mismatch benches and the sizing code of the floating
resistor must allow balanced drive about VDD/2 and either port held at VDD/2
with the other up to 0.5 V away. Linearity and port mismatch run in all three
drives at the same limits, and the sizing code checks the drain headroom
inequality of "Floating resistor tile: architecture, Headroom" with the held
port at VDD/2.

Case 3, starved gate bias at 100 kOhm
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The run sets the shifted control from a sweep at sf, 4.5 V, 0 C, prints the
operating point of M3 and runs an ac analysis from 10 Hz to 1 MHz with a 1 V
balanced drive between X and Y. The 50 kOhm column is given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - 100 kOhm
     - 50 kOhm
   * - Shifted control (V)
     - 3.513
     - 3.306
   * - VSG of M3 (V)
     - 0.987
     - 1.194
   * - Threshold of M3, magnitude (V)
     - 1.102
     - 1.102
   * - Drain current of M3 (nA)
     - 0.43
     - 20.9
   * - gm of M3 (nS)
     - 9.2
     - 304
   * - Gate capacitance of M2 (fF)
     - 146
     - 148
   * - R from abs(Y) at 10 Hz (kOhm)
     - 99.8
     - 50.0
   * - Frequency at which abs(Y) is 3 dB down (kHz)
     - 8.2
     - 247
   * - R from abs(Y) at 1 MHz (kOhm)
     - 1151
     - 209
   * - Largest deviation of abs(Y) up to 1 MHz (dB)
     - 21.2
     - 12.4

At 100 kOhm M3 is 0.12 V below threshold and the gate of M2 follows the port
only to about 8 kHz. The pole of gm of M3 into the gate capacitance of M2, 9.2
nS over 2 pi times 146 fF, lies at 10.0 kHz, close to the measured 8.2 kHz.
Above that R rises well past the 200 kOhm that the case expected from frozen
gates alone. At 50 kOhm the admittance row misses its 1 dB by 11 dB. Junction
and well capacitance are not in the run, so a schematic with drawn junctions
will show a lower 3 dB frequency still.

The Sallen-Key system bench must run at 25, 50 and 100 kOhm, its capacitors and
the highest cutoff the tile must serve are stated in its description, and it
runs on the schematic in step 3 of "Floating resistor tile: architecture, Order
of work", before sizing closes. The admittance bench also runs at 100 kOhm at
sf, 0 C, and the highest stated cutoff must lie below the 3 dB frequency it
measures there. If the bias pairs are widened to raise that
frequency, the supply current at ff is checked again (B2).

Case 4, bias pair ratio
^^^^^^^^^^^^^^^^^^^^^^^

The run holds VDD - VC at 0.35 V at sf and at fs, 4.5 V, 27 C. The ideal shift
equals the mean threshold of M1 and M2 at their operating point (0.754 V at sf,
0.842 V at fs), found by repeated operating points inside ngspice. K is taken
from the steepest slope of the square root of the drain current of a lone 4/17
NMOS.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - sf
     - fs
   * - K of M1 (uA/V2)
     - 20.29
     - 20.10
   * - R with equal pairs, N = 1 (kOhm)
     - 66.46
     - 66.77
   * - R with M3 and M5 four times wider, N = 4 (kOhm)
     - 58.95
     - 39.94

K at fs is 0.991 of K at sf. R at sf over R at fs is 0.995 with N = 1 and 1.476
with N = 4. Equal pairs follow 1/K within 0.4%, and at both corners R is 0.94 of
1 / (2 K (VDD - VC)). With N = 4 the thresholds alone move R by 48% between the
two corners, less than the 1.7 times the case estimated from the square law.
None of the present rows would show this difference.

In the sizing code of the floating resistor N stays 1 (M3 equal to M4 and M5
equal to M6) and is not offered as a lever. The tune bench runs at sf and fs at
one fixed VDD - VC and requires R at sf over R at fs to lie within 2% of K at fs
over K at sf, with K taken from the kit's operating point.
