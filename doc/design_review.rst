Design review findings
======================

The table below lists every finding of "Design review of the floating resistor
tile plan": its first round, the cases of the second review (rows R2-1 to
R2-4, "second review, case N"), the findings of the third review (rows R3-1
to R3-11) and those of the fourth review, which changed the circuit that goes
to layout (rows R4-1 to R4-7). For each one it gives the failing case, the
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
floating resistor has the circuit that goes to layout (41 devices), its sizing
code, its xschem schematic and the tune, hand, operating-point, linearity,
offset, port-mismatch, admittance, distortion and temperature benches, run by
``signoff run signoff/floating_resistor.toml`` on the schematic at the five
corners with the faults ``m1_widened`` and ``mirror_missized`` planted against
it. Its layout and its model are not built yet. A case of the second review
whose rule is not yet followed by a built part stays on the pending list as the
specification row it concerns.

Unless a row names another run, a figure of the floating resistor in the table
comes from one ``signoff run signoff/floating_resistor.toml`` on 2026-12-25 at
commit 2d653b8, which ended in SIGNOFF OPEN and caught both faults, or from the
sizing report (``make sizing``) of the same sizes. The 16-device circuit, which
the circuit that goes to layout replaced, is kept as a study in
``studies/closing/base``. A row that quotes one of its figures says so and names
the run that made it.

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
     - The replica M5 has the size of the followers M4 and M6 (4/20) and the
       same gate drive, with its gate at ``vcs``, and the PMOS copies M27 and
       M3 equal their diode M28, so each follower carries the current of a
       device matched to it. The headroom equation is written for 1:1.
     - The hand row (``hand.r_error_pct``, ±15% at tt) of
       ``signoff/floating_resistor.toml``, which compares R_hand of the sizing
       code with the schematic at the 50 kOhm setting: -0.93% at tt, and -0.02%
       to -2.16% at the other corners (stretch row ``hand_every_corner``).
       ``tests/test_sizing.py`` checks the sizing's K and threshold at tt
       against a hand figure and ``tests/test_schematic.py`` checks that the
       schematic carries the sizing's sizes, with M4, M5 and M6 equal and M3,
       M27 and M28 equal. R2-4 adds the check across corners.
   * - O2
     - M15 in the substrate has a threshold near 1.7 V at its source voltage,
       so R stops near 26 kOhm and span_high fails at every corner. Its bias
       overdrive also adds to a.
     - blocking
     - M15 sits in its own isolated p-well with its body at its source and the
       channel length of M1 and M2. It carries a small defined sink current,
       and Vov15 is part of the hand equation.
     - The project rows ``top_reach`` (``tune.r_vdd_kohm`` at least 100 at every
       corner, 127.8 kOhm at ff), ``m15_body`` (``op.m15_vbs_mv`` within ±1 mV,
       within 0.004 mV on the schematic) and ``m15_bias``
       (``op.m15_id_error_pct``, the simulated current of M15 against the
       sizing's design, within ±10%: -0.03% at worst) of
       ``signoff/floating_resistor.toml``. ``tests/test_schematic.py`` asserts
       that the bodies of M1, M2 and M15 sit at their sources, as do those of
       the clamp devices M33 and M34, and ``tests/test_op_post.py`` that a
       current 20% above the design reads +20%.
   * - O3
     - At ss, 4.5 V, 70 C, the 50 kOhm setting and +0.5 V, M2 has less drain
       voltage than overdrive, and the linearity deviation is 3.4% (2.2% at
       fs).
     - serious
     - The sizing code checks the drain headroom of M1, M2, the conducting
       mirror chain and the copies at every corner. The drains of M1 and M2
       sit one source-gate voltage of the wide PMOS mirror diodes M7 and M11
       (360/12) below VDD, under the wide-swing cascodes M17 and M21 (16/1)
       at ``vbp``.
     - The linearity row and the project row ``drain_headroom``
       (``op.drain_margin_mv``, the least VDS - VDSAT from the kit's model at
       ±0.5 V in all three drives of M1, M2, the PMOS mirror devices, cascodes
       and NMOS sink stack of the conducting chain and the copies M27 and M3,
       at least 0, as in R4-7) of ``signoff/floating_resistor.toml`` at every
       corner. Both rows are met on the schematic. The linearity is 1.91% at
       ss and 1.84% at fs, its worst corners, and the least drain margin
       +112 mV at fs (on M24 with X held) and +132 mV at ss. ``make sizing``
       prints the square-law drain margin of every drive and of each group of
       the chain at every corner and names each negative one.
       ``tests/test_lin_post.py`` checks the chord deviation against a
       square-law hand case with M2 in triode at one sign of VX - VY only, and
       ``tests/test_op_post.py`` the pick of the least margin in both orders,
       in the mirror chains and in the copies. On the 16-device circuit the
       linearity was 14.4% at ss and 11.0% at fs and the drain margin -224 mV
       at ss and -82 mV at fs, both in a held drive (``.ci/run`` of a clean
       clone at commit ac0716f on 2026-12-25), and its attempts to close both
       rows are in "Floating resistor results, Closing the sizing".
   * - O4
     - About 0.1 uA flows at VX = VY because the mirror drain voltages differ.
       This gives -4.7 mV to -6.1 mV of offset before mismatch and a nominal
       port mismatch of 2.1% to 2.2% at tt, which hides the mirror fault.
     - serious
     - The PMOS mirrors sit under wide-swing cascodes and the NMOS mirrors
       under stacked cascodes, so each diode and its copy see one drain
       voltage. The sizing code budgets systematic and random offset together
       and takes the systematic part as zero, because the cascodes hold the
       drains equal.
     - The offset bench prints the nominal offset at every corner (stretch row
       ``offset_nominal``, -0.03 mV to -0.08 mV) beside the 30-sample offset
       row (mean ± 3 sigma from -5.81 mV to +5.23 mV, both at fs), and the
       ports bench the nominal port mismatch (within 0.04%, stretch rows
       ``port_mismatch_pos_nominal`` and ``port_mismatch_neg_nominal``).
       ``make sizing`` budgets the random part from the kit's threshold
       mismatch of M1, M2, the followers and the copies, a sigma of 1.44 mV
       at tt against 1.70 mV over the samples, and ``tests/test_sizing.py``
       holds that sigma to 0.65 to 0.95 of the samples' at every corner. The
       offset row is met at every corner, so the faults ``m1_widened`` and
       ``mirror_missized`` (``tests/faults``) are entries of
       ``signoff/floating_resistor.toml`` that must fail
       ``spec:offset/schematic`` and ``spec:port_mismatch_neg/schematic``,
       and the run caught both. ``studies/fault_effects/run.sh`` plants each
       fault on the nominal schematic and prints the offset and port mismatch
       beside those of the clean design. The 16-device circuit had a nominal
       offset of -2.6 mV to -5.8 mV and a nominal port mismatch of 1.42% and
       -1.44% at ff, and missed the offset row at ff (-11.3 mV), in the
       ``.ci/run`` of a clean clone at commit ac0716f on 2026-12-25.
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
       three drives (B2). The fault entry ``mirror_missized`` of
       ``signoff/floating_resistor.toml`` makes M8, the copy of the PMOS mirror
       in M1's chain, 0.9% narrower than its diode M7 and names
       ``spec:port_mismatch_neg/schematic``, the row at -0.5 V, where M1
       carries the current. The run caught it.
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
       every corner together, and at ss and fs it names a 25 kOhm setting that
       needs more overdrive than the clamp allows (clamp R 30.2 kOhm and
       28.4 kOhm). The tune bench measures span_low on the schematic, met at
       the tt, ff and sf corners (22.5, 17.4 and 21.4 kOhm) and missed at ss
       (32.0 kOhm) and fs (31.8 kOhm) and at 70 C at every process, and the
       lin bench the linearity at 50 kOhm, met at every corner (1.91% at
       worst). The three recorded
       attempts on the 16-device circuit (sizing, the low end with M3 in
       triode, and a rival with cascoded mirrors) are in "Floating resistor
       results, Closing the sizing", and span_low stands in
       ``signoff/pending`` with its best figure.
   * - B2
     - Near VC = 0 the gates of M1 and M2 are pulled towards VDD. At ff, with
       the K that the span needs, the estimate is 178 uA against 150 uA.
     - serious
     - Supply current is a constraint of the sizing code, modelled at the
       clamp, where the whole sweep draws its most. The clamp M33 limits the
       overdrive, and with it the gate drive, below the tuning range (R4-2).
     - The supply_current row of ``signoff/floating_resistor.toml``, with
       ``tune.idd_max_ua`` over the whole VC sweep and every drive: 103.6 uA at
       ff and 49.4 uA to 75.2 uA at the other corners, met on the schematic.
       The sizing code models the supply at the clamp at ±0.5 V and gives
       107 uA at ff (51 uA to 78 uA at the others), and
       ``tests/test_sizing.py`` holds it between the bench and 10% above it at
       every corner.
   * - B3
     - Both mirror chains carry the same gain error, so the port mismatch
       never falls below it. At ff the output devices see 4.3 V against 1.2 V
       at their diodes (e near 2.6%), and mirrors lengthened to 28 um reach
       1.7% but take the area to about 24,000 um2.
     - serious
     - Each mirror is cascoded instead of lengthened, so each diode and its
       copy see one drain voltage. The PMOS mirrors M7/M8 and M11/M12
       (360/12) sit under the wide-swing cascodes M17, M18, M21 and M22 (16/1)
       at ``vbp``, and the NMOS mirrors M9/M10 and M13/M14 (5/20) under the
       stacked cascodes M19, M20, M23 and M24 (10/4). Area is a constraint of
       the sizing code.
     - The tune bench's port condition shows the result at every corner:
       span_high reaches 127.8 kOhm at ff and 185.2 kOhm to 294.4 kOhm at the
       others. The ports bench runs 30 samples at every corner in all three
       drives: mean ± 3 sigma from -1.84% to +1.77% at +0.5 V and from -1.35%
       to +1.47% at -0.5 V, with the nominal port mismatch within 0.04%.
       ``make sizing`` takes the systematic part as zero, budgets the random
       part from the thresholds of the mirror devices (a sigma of 0.40% at tt
       against 0.56% over the samples, within a factor of 1.5 at every corner
       in ``tests/test_sizing.py``) and prints an area estimate of
       60,920 um2 from the library's own primitives (R4-3). On the 16-device
       circuit, whose NMOS mirror diodes were widened so that the
       channel-length errors cancel at tt, span_high reached only 68.8 kOhm at
       ff (run of 2026-12-25 at ba335c5) and the samples gave +2.32% and
       -2.29% at ff (``.ci/run`` at ac0716f on the same day). Not built yet:
       the area row from LVS of the floating resistor layout.
   * - B4
     - 150 Monte Carlo runs, the fault repeats and about 40 nominal runs do
       not fit in 7,200 core-seconds when every operating point is its own
       ngspice process.
     - serious
     - Each bench is one deck that sweeps inside ngspice, each fault entry
       simulates only its own row, and CI prints the time of each stage. The
       study under `Second review cases`_ follows the same pattern.
     - ``.ci/run`` prints the time of each stage and ``make signoff`` the time
       of each configuration. Every bench is one deck that sweeps inside
       ngspice, one process for each corner or sample, and each sample finds its
       own setting in the same process. The fault entries ``m1_widened`` and
       ``mirror_missized`` each simulate only the row they must break. After
       each configuration ``make signoff`` prints the seconds of every bench
       with the Monte Carlo samples apart (``tools/bench_times.py``). In the
       ``.ci/run`` of a clean clone at commit a7ff2dc on 2026-12-25, on the
       16-device circuit, the runs of the floating resistor took 803 s of
       simulation, of which the 300 samples of the offset and ports benches
       took 668 s (83%), about 2.2 s a sample, and its whole ``signoff run``
       took 105 s on 8 cores. On the circuit that goes to layout each sample
       repeated the search over the whole supply, and the samples took
       1,868.9 s of 2,469.5 s (``.ci/run`` at commit 4f78fec). Each sample now
       searches 0.2 V either side of its corner's nominal setting and stops
       when that window holds no counted crossing, so in the ``.ci/run`` of a
       clean clone at commit 014089d on 2 cores the samples took 395.8 s of
       917.2 s, with the same settings and figures, and the whole job
       1,157 s (Floating resistor results, Setting search of the samples).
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
       (ss, 4.5 V, 70 C). The lin, offset, ports and op benches run in all three
       drives, and each figure is the worst of them. The sizing code checks the
       drain headroom in all three drives (``make sizing``).
   * - R2-3
     - At 100 kOhm and 0 C the bias devices M3 and M5 run below threshold, so
       the gates of M1 and M2 follow the ports only up to a few kHz. The
       filter row names no setting, capacitor or cutoff that would expose
       this.
     - serious
     - The filter bench runs at 25, 50 and 100 kOhm with stated capacitors
       and a stated highest cutoff, on the schematic before sizing closes.
     - Run ``python3 studies/review_cases/review_cases.py RUNDIR``, case 3
       (sf, 4.5 V, 0 C), and the ac bench of ``signoff/floating_resistor.toml``
       at 25, 50 and 100 kOhm at every corner, which reads 9.81 kHz at
       100 kOhm at sf on the schematic. The project row ``bias_speed`` now
       asks for 30 times the cutoff of the on-chip filter (rows R3-3 and
       R3-6). The Sallen-Key bench ``filter`` runs the same three settings
       at every corner and reads a cutoff error of -51.6% at 100 kOhm at sf
       (run of 2026-12-25 at 3037fb0).
   * - R2-4
     - A bias pair ratio N above 1 brings the thresholds back into R. Every
       corner row searches for its own setting and the hand and model rows
       run only at tt, so no row would show it.
     - serious
     - N stays 1, with the replica M5 equal to the followers M4 and M6, and
       is not a sizing lever. A check at sf and fs at one fixed VDD - VC
       requires R to follow 1/K.
     - Run ``python3 studies/review_cases/review_cases.py RUNDIR``, case 4
       (sf and fs, 4.5 V, 27 C), and the project row
       ``threshold_independence`` of ``signoff/floating_resistor.toml``
       (``tune.r_ratio_error_pct`` within ±2%, -0.60% on the schematic).
       ``tests/test_ratio_post.py`` widens M3 and M5 four times and requires
       the error to exceed 10%. On the 16-device circuit, where M3 and M5
       belonged to the bias pairs, the row read -0.37% and the same widening
       +47% (run of 2026-12-25 at ba335c5).
   * - R3-1
     - A clean clone and ``make`` stop at a missing Python package, because
       only ``.ci/run`` installs the pinned packages.
     - serious
     - ``make`` makes the project's environment in ``.venv/`` from
       ``pyproject.toml`` when it is missing or older than ``pyproject.toml``,
       writes its stamp only after pip succeeds, and runs xschem with a home
       of its own under ``build/``. ``.ci/run`` installs the apt packages,
       checks the tools and runs the README's two commands.
     - ``.ci/run`` on a clean clone with an empty HOME and no ``.venv/``: it
       fails if ``make test`` installs the environment again.
       ``tests/test_make.py`` runs the Makefile with a stand-in ``python3``:
       a second ``make`` installs nothing, a newer ``pyproject.toml``
       reinstalls, a failed pip stops ``make`` with pip's message and leaves
       no stamp, a missing ``python3`` stops it, and ``make clean`` keeps the
       environment that ``make distclean`` removes.
   * - R3-2
     - signoff prints stretch rows and gates nothing, so the THD, admittance,
       temperature-coefficient and linearity-end rows never appear as open
       while their benches are missing.
     - serious
     - The locked pending list holds an ``unbuilt:stretch`` row for each, copied
       until its bench exists.
     - ``signoff lock`` and ``signoff/pending``, which held the rows of the
       THD, admittance and temperature-coefficient benches until each bench
       was built. The three benches now run in
       ``signoff/floating_resistor.toml``, and signoff prints their rows: thd
       (0.636% to 0.899%) and admittance (6.2 dB to 12.8 dB) are missed as
       stretch rows at every corner, and tempco reads +5,270 ppm/K at tt. The
       linearity ends are printed by the lin bench (``lin.deviation_25k_pct``
       and ``lin.deviation_100k_pct``), so their row is dropped. Every stretch
       row that a run misses stands in ``signoff/pending`` as
       ``unmet:stretch:NAME`` with its figure and reason: thd, admittance,
       linearity_25k (1.07% to 38.7%) and linearity_100k (5.0% to 17.6%) in
       the ``.ci/run`` at commit 014089d. After both configurations
       ``make signoff`` runs ``tools/stretch_pending.py``, which stops when a
       missed stretch row has no such row, a listed one is no longer missed,
       or a stretch row's note in ``report.json`` cannot be read; its cases
       are in ``tests/test_stretch_pending.py``.
   * - R3-3
     - The filter bench was planned with off-chip capacitors of 0.9 nF and
       0.45 nF, which hid the tile's speed. On-chip capacitors put the cutoffs
       at 160, 320 and 640 kHz, above the sized tile's 3 dB frequency at
       100 kOhm.
     - serious
     - C1 = 68 and C2 = 34 MiM units, and bias_speed judged at every setting
       and corner.
     - The ac bench at 25, 50 and 100 kOhm at every corner, whose post script
       measures one MiM unit of 10 x 10 um in the same deck (180 fF at ff,
       206 fF at tt, 234 fF at ss in the run of 2026-12-25 at ad1007a) and
       prints ``ac.f3db_ratio_min``, the least f3dB over the cutoff of 68 and
       34 such units. On the schematic it reads 0.061 (sf) to 1.334 (fs), and
       ``bias_speed`` stays open. The attempts on the 16-device circuit, which
       read 0.056 to 2.64 in the run at ad1007a, are in "Floating resistor
       results, Closing bias_speed". The filter row binds at every corner on
       C1 and C2 measured in the Sallen-Key bench's own deck and reads +27.9%
       to +31.9% at four corners and -51.6% at sf (run of 2026-12-25 at
       3037fb0), so it stands open in ``signoff/pending``.
   * - R3-4
     - Magic's extraction of the signed-off A|BB|A pair gives the drain of A
       32.5 fF against 12.2 fF for B.
     - serious for the tile
     - The tile routes X, Y and the drains of M1 and M2 for equal capacitance
       and prints the high-frequency port asymmetry.
     - ``ac.port_asymmetry_pct``, printed at every corner (-0.37% to -1.05% on
       the schematic, which has no wiring). Not built yet: the same figure on
       the extracted tile.
   * - R3-5
     - The check takes the expected arrangement of mirrors and MiM arrays from
       the generator's own functions, so a fault shared by both would not show
       in the counts.
     - minor
     - The check works out the rows, fingers, units and dummies from the
       recipe's keys alone (the ratio, ``fingers``, the pattern and the rows)
       and loads none of the drawing modules. The review repeats its random
       draw of layout mutations with a new seed.
     - ``tests/test_check.py``: the check imports no drawing module; its
       rules agree with the generator's arrangement for every mirror ratio up
       to 6:6 and 3:3:3 at one to three fingers a step and every MiM ratio up
       to 8:8 in one to three rows; the case ``mirror_1to3_for_1to4``, a clean
       1:3 mirror checked against the 1:4 recipe, fails on the output's 6
       fingers against 8. The review's draw (seed 61742: 139 of 139 mutations
       that must fail caught, 17 of 17 moves of 4 nm or less passed) is not
       repeated here.
   * - R3-6
     - A lagging admittance raises the filter's Q, and ten times the cutoff
       moves it by 15%, so bias_speed at ten times does not keep the filter
       row.
     - serious
     - bias_speed is at least 30 times the cutoff at every setting and corner.
     - The project row ``bias_speed`` (``ac.f3db_ratio_min`` at least 30 at every
       corner), and ``tests/test_ac_post.py``, whose one-pole cases put the least
       ratio at each of the three settings in turn. The sizing names the row
       where its estimate falls short (``make sizing``). ``make filter-lag``
       sets the filter bench's cutoff error beside the ac bench's f3dB at the
       same setting and corner, and beside lcapy with each tile lagging as
       one pole at that f3dB ("Floating resistor results, The Sallen-Key
       filter", run of 2026-12-25 at 3037fb0): the tile falls 3 dB at 0.06 to
       2.3 times the cutoff and the filter row reads +3.5% to +31.9% and
       -51.6%. ``test_lag_model_against_the_speed_section`` in
       ``tests/test_filter_post.py`` repeats the plan's shifts for a lag at
       2 to 30 times the cutoff within 0.15 points, and the stretch row
       ``filter_peak`` prints the peak of a row met by accident (14.3 dB at
       tt and 100 kOhm, where the error is +3.5%).
   * - R3-7
     - The MiM unit moves by +13.6% and -12.7% at the capacitor corners, so a
       reference built from nominal capacitance is off by 12% to 14.5%.
     - serious
     - The lcapy function uses the capacitances of the same corner, measured
       in the same deck.
     - The case ``corner_capacitance`` of ``tests/test_filter_post.py``, a
       MiM unit 13.6% high whose reference follows the measured capacitance
       where a nominal one would be 12% off, and
       ``test_recorded_run_against_the_library_capacitance``, which holds the
       deck's C1 and C2 at tt within 0.5% of the library's 68 and 34 units.
       The Sallen-Key bench measures C1 = 15.92 pF at ss and 12.24 pF at ff
       against 14.01 pF at tt (run of 2026-12-25 at 3037fb0).
   * - R3-8
     - The 25 and 100 kOhm settings do not exist at every corner, and a 20 mV
       grid moves R by about 9% at 100 kOhm.
     - serious
     - One rule for every bench: the VC interpolated in conductance between
       counted tune points that gives the target within 1%, or else the
       nearest counted R, printed.
     - ``floating_resistor/tb/setting.spice``, which every bench that needs a
       setting copies in, and its Python twin ``setting.py``, which each post
       script uses to repeat the search on the deck's own sweeps.
       ``tests/test_setting.py`` checks a reached target, targets out of reach
       at both ends, a crossing beside an uncounted point, two crossings, the
       nearest R by ratio in both orders and a sweep with no counted point, in
       Python and in ngspice on stub cells. The 25 kOhm setting is reached at
       tt, ff and sf. At ss and fs, where the least counted R is 32.0 kOhm and
       31.8 kOhm, the benches take that nearest counted R and print it. The
       100 kOhm setting exists at every corner, because the highest counted R
       is at least 127.8 kOhm. The ac, thd
       and tempco benches take their settings from the same search, and the ac
       bench prints the R it used beside each f3dB and cutoff
       (``ac.r_25k_kohm``, ``ac.r_100k_kohm``). The offset and ports benches,
       whose samples need only 50 kOhm, run the same rule in a window of
       ±0.2 V about the corner's nominal setting and take no nearest R there:
       a window without a counted crossing stops the run. 50 kOhm is reached
       at every corner, and the windowed search gave every one of the 310 runs
       the setting that the whole supply gave (stub cases in
       ``tests/test_setting.py``, ``tests/test_window.py``).
   * - R3-9
     - abs(Y) named no current and no drive, and three readings differ by up
       to 47% in the 3 dB frequency.
     - serious
     - abs(Y) is the worse of abs(I_X / V_X) and abs(I_Y / V_X) with X driven
       and Y held at VDD/2.
     - The ac bench drives X with 1 V of ac and holds Y at VDD/2, and its post
       script takes each figure on both currents and keeps the worse one (the
       lower f3dB, the larger flatness). ``tests/test_ac_post.py`` gives I_X
       and I_Y different poles in both orders and finds the same f3dB and
       flatness, with the asymmetry's sign turned. The project row
       ``ac_step_agreement`` reads f3dB at 50 kOhm again from the transform of
       a 10 mV step in the same run, within ±10% at every corner (-0.08% to
       +0.54% on the schematic).
   * - R3-10
     - Faster bias pairs raise the supply at ff, VC = 0 and the held drive to
       155.8 uA (8/20) and 163.2 uA (2/4), above the 150 uA row.
     - serious
     - Every bias candidate is checked against the supply over the whole VC
       sweep in all three drives, which the sizing models at the clamp in
       place of VC = 0 (R4-2), and a bias that adds current only at small a
       is preferred.
     - ``make sizing`` models the supply at the clamp (107 uA at ff), and the
       supply row judges each candidate over the whole sweep (103.6 uA at ff
       on the schematic). On the 16-device circuit the sized schematic drew
       132.7 uA at ff and the rival with cascoded mirrors 134.3 uA, and of the
       speed attempts in "Floating resistor results, Closing bias_speed" the
       bias pairs at 2/4 drew 163.3 uA at ff and were not kept, while 1/4 drew
       140.1 uA (runs of 2026-12-25 that the results page names).
   * - R3-11
     - The THD drive was not named, and a held drive keeps the even harmonics
       that the balanced one cancels.
     - minor
     - THD is the worst of the three drives.
     - The thd bench in all three drives, on both port currents, prints its
       coherent FFT beside the THD that the DC sweep of the same run predicts
       (stretch row ``thd_quasistatic``). On the schematic the FFT reads
       0.636% to 0.899% and lies above the prediction, 0.353% to 0.474%, at
       every corner. ``tests/test_thd_post.py`` picks the worst drive and port
       in both orders. On the 16-device circuit (run of 2026-12-25 at ad1007a)
       the two agreed within 4% at every corner, a held drive was the worst at
       every corner (0.51% at ff to 3.84% at ss, against 0.34% to 0.98%
       balanced), and the second harmonic lay above the review's estimate of
       0.4% at sf (2.66%).
   * - R4-1
     - The cascode bias followed VC, so below the tuning range the mirrors
       starved and R rose again (890 kOhm from VC = 1.5 V down to 0 at tt),
       and a target R appeared twice in the sweep.
     - serious
     - The cascodes are biased from ``vbp``, which M25 over the NMOS diode
       M26 sets from VDD alone, and the clamp M33 (gate one M34 gate-source
       voltage below VDD) holds ``vcs`` once VC falls below it, so a stops
       growing. The project row ``monotonic`` holds R to never rising as VC
       falls over the whole sweep. The setting search keeps the highest
       counted crossing, and where R is flat it takes the highest VC among
       equal nearest points.
     - The tune bench's ``tune.r_rise_pct`` (``monotonic``, at most 1%) at
       every corner: under 0.3% everywhere on the schematic, with every point
       of the sweep counted. ``tests/test_tune_post.py`` has rises just past
       and just inside 1%, and two unequal rises in both orders;
       ``tests/test_setting.py`` has the flat run with ties in both orders
       and a deck on a clamped stub. ``make sizing`` prints the clamp's
       overdrive against the one where M1 and M2 leave saturation, and
       ``tests/test_sizing.py`` fails a clamp just past it.
   * - R4-2
     - The replica's current grows with a, and the supply had no designed
       limit (181 uA at ff at the sweep's worst in the review's check run).
     - serious
     - The clamp bounds a, and with it the port and replica currents, below
       the tuning range. The sizing models the supply at the clamp, where the
       whole sweep draws its most, in place of VC = 0 alone.
     - The supply row over the full sweep in all three drives at every
       corner: at most 103.6 uA at ff on the schematic. ``make sizing``
       prints the supply at the clamp (107 uA at ff), and
       ``tests/test_sizing.py`` compares it with the bench at every corner and
       with a hand sum of its branches.
   * - R4-3
     - The area row is missed by the plan's own estimate.
     - serious
     - The sizing takes area as a constraint and prints its estimate, and the
       row stays on the pending list until a sizing or the layout meets it.
       The estimate rose with the gate area that the port-mismatch rows need
       (Floating resistor results, The circuit that goes to layout, three
       sizings from 28,000 um2 to 60,900 um2), so no sizing of this circuit
       meets it on the estimate.
     - The sizing's area estimate (60,900 um2 against 20,000 um2), then the
       area row from LVS once the layout is drawn.
   * - R4-4
     - The mirror fault could miss its row, and its patch named a device that
       had changed; both circuit faults were to be entered on a circuit that
       missed the rows they must break.
     - serious
     - Both patches are written against the circuit that goes to layout, and
       both are entered once their rows are met. The mirror fault makes M8,
       the copy of the PMOS mirror in M1's chain, 0.9% narrower than its diode
       M7, which is enough to move the port mismatch at -0.5 V past 2% as
       mean ± 3 sigma and small enough that every sample keeps a setting.
     - The fault entries ``m1_widened`` (``spec:offset/schematic``) and
       ``mirror_missized`` (``spec:port_mismatch_neg/schematic``) of
       ``signoff/floating_resistor.toml``, planted by ``signoff run``.
   * - R4-5
     - The replica's NMOS hop copied with unequal drain voltages, moving a by a
       term with the thresholds in it.
     - minor
     - The hop is a stacked cascode: M31 sits on the diode M29 and sets the
       gate of M32 over the copy M30, so M30's drain sits at M29's. The drain
       of the replica M5 sits two NMOS gate-source voltages above VSS, near
       that of the followers, whose drains are at VSS one port voltage below.
     - The threshold_independence row at tt: -0.6% on the schematic (limit
       ±2%).
   * - R4-6
     - The copies load the gate nodes with their drain junctions, which the
       review runs could not see.
     - minor
     - None before layout: the schematic netlist carries no junction areas.
       The copies are 20/20, half of the review's 40/16 in width.
     - The ac, op, hand and thd rows on the extracted tile (step 7 of the
       order of work).
   * - R4-7
     - The NMOS sink stacks are near their limit at ss and fs, and the
       drain_headroom row covered only M1 and M2.
     - minor
     - The row now takes the least VDS - VDSAT of M1, M2, the PMOS mirror
       devices and cascodes and the NMOS sink stack of the chain that carries
       the conducting current, and the copies M27 and M3, at ±0.5 V in every
       drive. The chain of the device that does not conduct carries under 2%
       of the current and is not judged.
     - The op bench's ``drain_margin_mv`` and its group figures at every
       corner: the least is +112 mV at fs, on the X sink's cascode M24 with X
       held. ``tests/test_op_post.py`` picks the least in both orders, leaves
       a negative idle chain out and fails a copy at -1 mV.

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

All four cases held for the plan. When the study was run, none of them could be
fixed in a part that existed, so each rule below went into the description of
the part named. Every part named is built now, and the table above gives the
test that follows each rule (rows R2-1 to R2-4).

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

In the sizing code of the floating resistor N stays 1 and is not offered as a
lever: in the 16-device circuit M3 equalled M4 and M5 equalled M6, and in the
circuit that goes to layout the replica M5 equals the followers M4 and M6. The tune bench runs at sf and fs at
one fixed VDD - VC and requires R at sf over R at fs to lie within 2% of K at fs
over K at sf, with K taken from the kit's operating point.
