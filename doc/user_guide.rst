Layout primitives user guide
============================

``outline_cells`` draws matched layout primitives for the two 5 V devices of
SKY130, ``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``,
and arrays of its MiM capacitor ``sky130_fd_pr__cap_mim_m3_1``. You describe a primitive in a short TOML recipe. The library turns it into
rectangles on Magic layer names, in integer nanometres on the 5 nm grid, writes
a Magic Tcl script that paints them and labels the ports, and runs Magic in batch
with the kit's magicrc to write the ``.mag`` and ``.gds``. Every rule value the
drawing uses is kept once, beside its rule name, in ``outline_cells/rules.py``.

Setting up
----------

You need Magic, netgen, ngspice and xschem on ``PATH``, the sky130A kit under
``$PDK_ROOT``, Python 3.11 or newer as ``python3``, and ``signoff``. Everything
else comes with the first ``make`` on a fresh clone:

* ``make`` makes the project's virtual environment in ``.venv/`` with
  ``python3 -m venv``, and installs the project into it in editable mode with
  its test extra, which brings the packages pinned in ``pyproject.toml``
  (gdstk, numpy and pytest). When pip succeeds it writes
  ``.venv/installed.stamp``.
* A later ``make`` or ``make test`` finds the stamp and installs nothing. It
  makes the environment again only when ``pyproject.toml`` is newer than the
  stamp, or when the stamp is missing.
* A failed install stops ``make`` with pip's own message and writes no stamp,
  so the next ``make`` tries again.
* Every target runs Python from ``.venv/bin/python``, and ``make`` puts
  ``.venv/bin`` first on ``PATH`` for the tools it calls, so ``signoff run``
  under ``make test`` finds it too. The benches' post scripts in
  ``signoff/floating_resistor.toml`` call ``.venv/bin/python`` by name, so
  ``signoff sim`` run by itself uses the same environment.
* ``make clean`` removes ``build/`` and leaves ``.venv/`` alone;
  ``make distclean`` removes ``.venv/`` as well.

xschem writes no netlist without a ``.xschem`` folder in its home, so ``make``
runs it with ``HOME`` set to ``build/xschem_home``, which it makes. Your own
``~/.xschem`` is neither needed nor read. The commands below call ``python3``
with the environment active (``. .venv/bin/activate``); you can also call
``.venv/bin/python`` in its place.

Building a primitive
--------------------

You build one or more recipes with::

    python3 -m outline_cells build primitives/pair_abba_n.toml --out build/gds

For each recipe the folder receives ``NAME.tcl``, ``NAME.mag``, ``NAME.gds`` and
``NAME.magic.log``. Magic runs in a scratch folder, and the files are moved into
place only when Magic exits cleanly and has written both views, so a failed
build leaves nothing behind. ``make`` builds every recipe in ``primitives/``.

The library stops with an error that names the value in each of these cases:

* a coordinate off the 5 nm grid, or a layer Magic's sky130A technology does
  not know
* a channel length below 0.5 um
* a device other than the two g5v0d10v5 devices
* a kit other than ``sky130``
* a recipe that cannot be read, names another primitive, or has an unknown or
  missing key
* Magic missing from ``PATH``, ``PDK_ROOT`` unset, or a Magic run that fails,
  writes nothing or runs past its time limit (300 s)

Common-centroid pair
--------------------

The pair splits two equal devices A and B into unit fingers of the recipe's W
and L. Each row of fingers has a dummy finger at both ends, and the whole pair
sits inside a closed guard ring.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Key
     - Meaning
   * - ``primitive``
     - ``"pair"``
   * - ``name``
     - cell name, also the name of the files written
   * - ``device``
     - ``sky130_fd_pr__nfet_g5v0d10v5`` or ``sky130_fd_pr__pfet_g5v0d10v5``
   * - ``w``, ``l``
     - width and length of one finger in um, with L of 0.5 um or more
   * - ``pattern``
     - rows of A and B separated by ``/`` (default ``ABBA``), or well
       sections of one row separated by ``|``
   * - ``kit``
     - ``sky130`` (default)

A pattern is accepted only when its rows are of equal length, A and B have the
same number of fingers and the same centroid in both directions, and each drain
is shared by two fingers of one device. Source and drain alternate along a row,
so ``ABBA``, ``ABBA/BAAB`` and ``ABBAABBA`` can be drawn, and ``AABB`` cannot.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Connection
   * - ``DA``, ``DB``
     - drains of A and B
   * - ``GA``, ``GB``
     - gates of A and B
   * - ``S``
     - common source
   * - ``VSS`` or ``VDD``
     - the guard ring, which is also the body

The source and drain straps of every finger reach down to buses in second metal
below each row, and the gates reach up to buses above it. Every strap runs to the
farthest bus, so A and B see wiring of equal length. Third-metal risers join the
buses of the rows. An nfet pair sits in a ring of substrate tap labelled
``VSS``. A pfet pair sits in one n-well with a ring of n-well tap labelled
``VDD``. Dummies tie gate, source and drain to the ring's net, which is the
substrate for an nfet pair and the n-well for a pfet pair.

Pair in isolated p-wells
~~~~~~~~~~~~~~~~~~~~~~~~

When the two sources of an nfet pair are different nets and each body must
follow its own source, you split the row into wells with ``|``. Each section
between bars sits in an isolated p-well of its own on one deep n-well and holds
fingers of one device only. ``A|BB|A`` puts one A finger in each outer well and
both B fingers in the middle well, and ``AA|BBBB|AA`` does the same with twice
the fingers. Split wells are drawn for ``sky130_fd_pr__nfet_g5v0d10v5`` only,
and a split pattern is accepted only when A and B have the same number of
fingers and the sections read the same backwards, so that both centroids lie on
the centre of the row. ``A|B``, ``AB|BA`` and ``A|BB`` are refused, as are a
pfet and a pattern that also contains ``/``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Connection
   * - ``DA``, ``DB``
     - drains of A and B
   * - ``GA``, ``GB``
     - gates of A and B
   * - ``SA``, ``SB``
     - sources of A and B, each also the body of its own device's wells
   * - ``VDD``
     - n-well and deep n-well around the p-wells
   * - ``VSS``
     - substrate

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Region
     - Net
     - Contents
   * - p-well of an A section
     - ``SA``
     - the section's A fingers, its two dummies and its p-tap ring
   * - p-well of a B section
     - ``SB``
     - the section's B fingers, its two dummies and its p-tap ring
   * - n-well on the deep n-well
     - ``VDD``
     - the strips between the p-wells and the n-tap ring around them
   * - substrate
     - ``VSS``
     - the outer p-tap ring around everything

Every section reads dummy, fingers, dummy, and sits inside a closed p-tap ring
that is the body tap of its p-well. The ring carries the section's source net,
and the dummies tie gate, source and drain to it. A dummy at ``VSS`` inside an
isolated p-well would forward-bias the well junction as soon as the source
rises, so the dummies in these wells never connect to ``VSS``.

Drain and source alternate in each section as in a shared row, starting with a
drain, and the sections right of the centre are mirrored, so the layout is
symmetric in its nets as well as its shapes. A one-finger section has a source
column of its own, while an even section that starts with a drain shares each
source column between two fingers. Where a row mixes the two, mirrored pairs of
even sections start with a source instead, so that A and B have as many
fingers on a source column of their own. ``A|BB|A`` is therefore drawn as
``DA SA | SB DB SB | SA DA``. Drawn drain-first, its extracted A fingers saw
about 10 ohm more source resistance than the B fingers, and the bench below
read -0.19%.

The buses in second metal are the same as in a shared row, with separate
source buses ``SA`` and ``SB`` below the row and the gate buses above it. They
run over every section at the same height. Each source bus is tied by a via
to its own sections' rings where it crosses their vertical sides.

The wells are drawn with these margins, which meet both Magic's full rules and
the kit's KLayout deck:

* each p-well hole extends 0.13 um beyond its section ring (MV p-tap to n-well)
* the n-well strips between holes are 1.0 um wide. Magic rebuilds p-well
  around every tap when it reads the GDS and closes gaps up to 0.84 um, so a
  strip of the bare n-well width would join the two p-wells in the extracted
  netlist.
* the deep n-well extends 1.03 um beyond the holes, and the n-well 0.4 um
  beyond the deep n-well
* the n-tap ring lies 0.63 um outside the holes, inside the deep n-well, which
  keeps it 0.76 um from every p-tap
* the outer p-tap ring lies 0.25 um outside the n-well

After ``layout()`` the pair's ``sections`` list holds, for each well, its row,
the outline of its ring, its p-well hole and the dummies' metal1 straps.

Interdigitated mirror
---------------------

The mirror copies the current of a reference A into one or more outputs B, C
and so on, in the ratio that you give. A is diode-connected inside the cell, so
its drain ``DA`` is also the gate of every finger. A 1:4 nfet mirror reads::

    primitive = "mirror"
    name = "mirror_1to4_n"
    device = "sky130_fd_pr__nfet_g5v0d10v5"
    w = 2.0
    l = 1.0
    ratio = "1:4"

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``ratio``
     - whole numbers of unit fingers separated by ``:``, the reference first,
       such as ``"1:4"`` or ``"1:2:2"``. Each number must be 1 or more.
   * - ``fingers``
     - optional, 1 by default. Multiplies every number of the ratio, so
       ``ratio = "1:4"`` with ``fingers = 2`` draws 2 and 8 fingers.
   * - ``pattern``
     - optional. Your own arrangement in rows of group letters separated by
       ``/``, used in place of the library's. It may not be given with
       ``fingers``.
   * - ``w``, ``l``, ``device``
     - as for the pair

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Net
   * - ``DA``
     - drain of the reference, and the gate of every finger
   * - ``DB``, ``DC`` ...
     - drain of each output, in the order of the ratio
   * - ``S``
     - the common source
   * - ``VSS`` or ``VDD``
     - the guard ring: the substrate under an nfet mirror, the n-well of a pfet
       mirror. The dummies tie to it.

All fingers of a row share one diffusion, and drain and source alternate along
it. Two neighbouring fingers that share a drain must belong to one group, so a
row is made of single fingers at its ends and pairs of fingers between them. The
library first looks for one row that reads the same backwards, because such a
row puts every group's centroid on its centre and cancels a linear gradient
finger by finger. Every group then needs an even number of fingers. Among the
rows that qualify it keeps the one in which the groups spread most alike about
the centre. ``1:1`` with two fingers a step gives ``ABBA``, and ``1:4`` with two
fingers a step gives ``BBBBAABBBB``, whose row starts with a source.

Where no such row exists, the library draws the ratio twice, in two rows, the
second the mirror image of the first. Every group then has its centroid on the
centre in both directions, whatever the first row holds, and each group has
twice the fingers of the ratio. A group with an odd count needs a single finger
at a row end, so at most two groups may have odd counts. ``1:1:1`` stops with a
message that asks for ``fingers = 2``. The shipped instances draw these rows:

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 45

   * - Instance
     - Ratio
     - Fingers
     - Rows, bottom first
   * - ``mirror_1to1_n``
     - 1:1
     - 2
     - ``ABBA``
   * - ``mirror_1to4_n``
     - 1:4
     - 1
     - ``ABBBB`` / ``BBBBA``
   * - ``mirror_2to3_n``
     - 2:3
     - 1
     - ``BAABB`` / ``BBAAB``
   * - ``mirror_1to2_p``
     - 1:2
     - 1
     - ``ABB`` / ``BBA``

A given pattern is accepted only when its rows are of equal length, its group
counts are in the recipe's ratio, no drain is shared by two groups in either
starting order, and every group's mean finger position is the same in both
directions. A ratio of zero, a negative or fractional number, a pattern that
cannot be centred and a channel shorter than 0.5 um stop the build with a
message that names the fault. After ``arrange()`` or ``layout()`` the mirror's
``rows`` and ``orders`` hold the rows drawn and whether each starts with a drain
or a source.

The buses are those of the pair: every drain bus and ``S`` below each row, and
one gate bus above it. A third-metal riser joins the gate bus to ``DA``, and in
two rows further risers join each net's buses.

MiM unit-capacitor array
------------------------

The MiM array builds two capacitors A and B in a whole-number ratio from equal
units of ``sky130_fd_pr__cap_mim_m3_1``. Each group takes whole columns of units,
the column pattern reads the same backwards, and every column holds the same
number of active rows, so the centroids of A and B both lie on the centre of the
array. One ring of dummy units surrounds the active units, so every row and every
column starts and ends with a dummy, and a p-tap guard ring surrounds the whole.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Key
     - Meaning
   * - ``primitive``
     - ``"mim"``
   * - ``name``
     - cell name, also the name of the files written
   * - ``ratio``
     - columns of A and of B, as a string of two positive whole numbers (``"2:1"``)
   * - ``w``, ``l``
     - width (along x) and length (along y) of one unit in um, each 1 um or more,
       the longer at most 20 times the shorter
   * - ``rows``
     - number of active rows (default 1)
   * - ``pattern``
     - the columns as letters, such as ``"ABA"`` (default: built from the ratio)
   * - ``kit``
     - ``sky130`` (default)

The numbers of the ratio are column counts, so ``"4:2"`` draws twice the columns
of ``"2:1"``. Unless you give a pattern, the library builds one. A group with an
odd number of columns takes the centre column, and the other columns are spread
evenly over the left half and mirrored into the right. ``"2:1"`` gives ``ABA``,
``"2:2"`` gives ``ABBA``, ``"3:2"`` gives ``ABABA`` and ``"4:2"`` gives
``ABAABA``. When both counts are odd, as in ``"1:1"`` or ``"3:1"``, no pattern
reads the same backwards, and the library stops and asks you to double the ratio
(``"2:2"``) or give a pattern. A pattern you give must hold A and B columns in
the ratio and read the same backwards. The library also stops on a ratio with a
zero, negative or fractional number, one with one group or more than two, a unit
under 1 um (capm.1) or longer than 20 times its width (capm.6), and a number of
rows that is not a positive whole number.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Connection
   * - ``TA``
     - top plates of the A units, on the fourth-metal bus above the array
   * - ``TB``
     - top plates of the B units, on the fourth-metal bus below the array
   * - ``BOT``
     - the shared bottom plate, one third-metal plate under every unit
   * - ``VSS``
     - the p-tap guard ring

Units are spaced 0.95 um apart in x and 0.84 um (capm.2a) in y. Each active unit
has a contact over all of its area but a 0.08 um border, and a fourth-metal plate
over the contact. A stub 1 um high joins that plate to a 0.3 um track in the
channel on the unit's left, 0.4 um clear of the plates either side, which is the
spacing next to fourth metal wider than 3 um. The tracks of A rise past the top
row of dummies to the ``TA`` bus, and the tracks of B fall past the bottom row to
the ``TB`` bus, so no track crosses another and every track runs the same length
over the bottom plate. Both buses are 0.5 um wide and as long as the plate.

A dummy has both plates on ``BOT``, so it adds nothing to any port. Its top
plate is tied through one contact at its outer edge, a fourth-metal strap and a
via3 on the bottom plate 0.08 um beyond the cap. The corner dummies are tied
sideways. The bottom plate extends 0.43 um beyond the outer caps to hold these
vias. After ``layout()`` the array's ``units`` list holds every unit with its
column, row, group (``D`` for a dummy) and box, and ``ties`` holds each dummy's
contact, via and strap. ``columns()`` returns the pattern drawn.

``capacitance()`` returns the capacitance of each group in fF at the typical
corner, computed as the kit's model of the device does. Each unit contributes
``Ca*wc*lc + Cp*2*(wc + lc)``, where ``wc`` and ``lc`` are the unit's width and
length plus ``m3_dw`` (-0.025 um, from ``sky130_fd_pr__model__r+c.model.spice``),
and ``Ca`` (``camimc``, 2.00 fF/um2) and ``Cp`` (``cpmimc``, 0.19 fF/um) come
from ``r+c/res_typical__cap_typical__lin.spice``. Both files are read under
``PDK_ROOT``, and a missing file or a value that cannot be read stops with an
error. For ``mim_2to1`` this gives 826.33 fF for A and 413.16 fF for B.

Note that the combined model library that sign-off simulates with describes the
device as 2.00 fF/um2 over ``(w + 0.15) x (l + 0.15)`` with no edge term. On the
schematic it reads 824.18 fF and 412.09 fF, 0.26% below the library's figures.

Checking the array
~~~~~~~~~~~~~~~~~~

``python3 -m outline_cells check`` and ``make check`` judge a MiM array as well.
The check reads the MiM cap layer (89/44) and takes every piece of it as one unit.
A via3 whose centre lies on a cap joins the cap (the top plate) to fourth metal,
and any other via3 joins third metal to fourth metal. A unit's top net is its
cap's net, and its bottom net is the third metal under it. A dummy is a unit whose
top net equals its bottom net, and an active unit belongs to A or B by the port on
its top plate. Rows and columns of units are runs of overlapping vertical and
horizontal extents, so a unit moved by a few nanometres stays in its row and column.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Passes when
   * - ``units``, ``rows``, ``columns``
     - the rows and columns of units, dummies included, number as in the recipe
   * - ``units.A``, ``units.B``
     - each group has the recipe's number of units, every unit has the recipe's
       size and its bottom plate on ``BOT``, and no top plate is on another net
   * - ``dummies``, ``dummies.row_ends``, ``dummies.column_ends``
     - both ends of every row and every column are dummies, and the number of
       dummies is the recipe's
   * - ``rings.closed``, ``rings.open``, ``rings.units_outside``, ``rings.around_all``
     - one closed ring of tap and first metal holds every unit
   * - ``centroid.A_nm``, ``centroid.B_nm``, ``centroid.A_B_nm``, ``centroid.worst_nm``
     - the centroid of each group (the area-weighted mean of its caps) lies within
       5 nm of the array's centre (the centre of the box around all caps) and of
       the other group's centroid

The cases named ``mim_*`` in ``tests/cases/check/`` move one or both B units,
one A unit up, or an A and a B unit by unequal amounts in both orders, untie a
dummy, cut the ring, drop the ``TA`` label, empty the cell, truncate the GDS and
check the array against a one-row recipe and against a ratio with no pattern.
One of the two B units moved 10 nm moves B by 5 nm and passes, and moved 11 nm
fails. ``signoff/primitives.toml`` also plants ``mim_off_centroid``, which draws
every B unit 10 nm to the right.

Ratio of the test instance
~~~~~~~~~~~~~~~~~~~~~~~~~~

``mim_2to1`` has a ratio of ``"2:1"``, two active rows and units of 10 um by
10 um. Its columns read ``D A B A D`` over four rows, so A holds four units, B
two, and fourteen dummies surround them. The cell measures 56.8 um by 47.2 um
(2678.8 um2). Its schematic leaves the dummies out, because LVS drops a device
whose two terminals are one net.

The bench ``primitives/tb/ratio_mim_2to1.sp`` drives ``TA`` with 1 V AC at
1 MHz while ``TB`` and ``BOT`` are held at AC ground, then drives ``TB`` in the
same way. The capacitance of each group is the current into ``BOT`` over
2πf, so wiring that couples one top plate to the other or to ``VSS`` is not
counted. It prints ``c_a_ff``, ``c_b_ff`` and ``ratio_error_pct``, which is
100 (C_A / (2 C_B) - 1). The specification allows ±0.5%. A 1% wider B unit in
the schematic reads close to -1% in this bench at tt (``tests/test_mim.py``).

The figures below come from ``signoff run signoff/primitives.toml`` on
2026-12-24, which ended in SIGNOFF PASS. The sf and fs corners use the typical
capacitor models, so they read as tt.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - C_A (fF)
     - C_B (fF)
     - Ratio error (%)
   * - tt, sf, fs
     - 874.65
     - 438.12
     - -0.181
   * - ss
     - 986.72
     - 494.15
     - -0.160
   * - ff
     - 770.33
     - 385.96
     - -0.205

Extraction adds 50.5 fF between ``TA`` and ``BOT`` and 26.0 fF between ``TB``
and ``BOT``. Most of it, about 8 fF a unit and alike in both groups, is the
fourth-metal plate over each cap, which Magic counts as fourth metal over third
metal because it does not take the cap as a shield between them. The buses are
as long for B as for A, so B, with half the units, carries the same bus
capacitance, which accounts for about -0.34%. With both buses 8 um farther from
the plate the figure was +0.16%, from the outer A columns, whose wiring passes
the dummies beside them.

A stretch row prints the random ratio error, one sigma over 30 fixed-seed
samples at tt: 0.032% in the same run. The combined model library gives each
unit a sigma of 0.47% um over the square root of its area, which for 10.15 um
by 10.15 um is 0.046%. Four units of A and two of B then predict
0.046% x sqrt(1/4 + 1/2) = 0.040%, and 30 samples estimate a sigma to about 13%.

Guard ring
----------

``GuardRing(kind)`` draws a closed loop of tap (``ptap`` or ``ntap``) 0.29 um
wide, with a contact row along every side and local interconnect and first metal
over its whole length. ``around(layout)`` returns a new layout holding the old
one inside a ring 0.5 um clear of its contents. An n-well tap ring adds the
n-well that encloses it by 0.33 um, unless you draw it with ``well=False`` and
draw the well yourself, as the pair in isolated p-wells does. The ring's port
label sits on the first metal of its bottom side.

Checking a layout
-----------------

Extraction sees only resistance and capacitance, so LVS passes a ring that is
cut open while its net stays connected, and a device that sits off its partner's
centroid. The library's own check reads the GDS and judges what matching depends
on. You run it on one layout with::

    python3 -m outline_cells check build/gds/pair_abba_n.gds primitives/pair_abba_n.toml

and on every built primitive with ``make check``, which ``make test`` runs before
sign-off. The check prints every figure as ``name = value``, a ``FAIL`` line for
each failure and a last line ``CHECK PASS NAME`` or ``CHECK FAIL NAME``. It exits
with 0 on a pass, 1 on a failure and 2 when it cannot read its inputs.

The check reads the GDS with gdstk and needs exactly one top cell, which it
flattens, so shapes inside subcells count like any other. Cell and instance names
are not used. Every shape is merged by layer, and nets are traced from the port
labels through contacts and vias, from diffusion, tap and poly up to the fourth
metal. A gate is poly over diffusion. Its polarity comes from the implant over
it, its source and drain are the diffusions on its left and right, and its body
is the isolated p-well (deep n-well less n-well), the substrate or the n-well
that holds it. A p-tap joins the p-well or substrate it sits in, and an n-tap its
n-well.

The recipe gives what the layout must hold: the ports, each device with its gate
port, its two diffusion ports and its number of fingers, the number of rows, of
dummies and of guard rings. A layout that holds fewer, more or none of any of
these fails, so an empty cell or a pair drawn against another recipe cannot pass.
The check works these out from the recipe's keys alone (the ratio, ``fingers``,
the pattern and the rows), in ``outline_cells/check.py``. It loads none of the
library's drawing code, so a counting fault in the generator would not also
sit in what the layout is judged against.

For a mirror, every group is a device whose gate port is ``DA``. With a
pattern, the pattern gives the rows and each group's fingers. Without one, the
ratio times ``fingers`` fits in one mirror-symmetric row when every group is
even and at most two groups are twice an odd number: a row whose drain-sharing
pairs belong to one group each falls into classes of four gates and at most two
classes of two. Otherwise two rows hold the ratio twice. A mirror drawn in one
row where its recipe needs two fails on its rows and dummies, and a clean 1:3
mirror checked against the 1:4 recipe (both two rows) fails on the output's
fingers. For a MiM array a group of the ratio a:b takes a or b columns (or what
the pattern gives it) in each active row, inside a ring of dummy units.
``tests/test_check.py`` compares these rules with the generator's arrangement
for every mirror ratio up to 6:6 and 3:3:3 at one to three fingers a step, and
for every MiM ratio up to 8:8 in one to three rows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Passes when
   * - ``gates``, ``rows``
     - the rows (gates grouped by their vertical extent) number as in the recipe
   * - ``fingers.A``, ``fingers.B`` ...
     - each device or mirror group has the recipe's number of fingers, and no
       other active gate is found
   * - ``dummies``, ``dummies.row_ends``, ``dummies.off_body``
     - the outermost gate at both ends of every row is a dummy, a dummy being a
       gate whose gate, source and drain are one net. Every dummy is tied to the
       net of the well it sits in, so a dummy at ``VSS`` inside an isolated p-well
       fails. The number of dummies is the recipe's.
   * - ``rings.closed``, ``rings.open``, ``rings.gates_outside``, ``rings.around_all``
     - the overlap of tap and first metal forms exactly the recipe's number of
       closed loops and no open piece, every gate lies inside a closed loop, and
       at least one loop encloses every gate
   * - ``centroid.A_nm``, ``centroid.B_nm`` ...
     - each device's centroid, the area-weighted mean of its gates, lies within
       5 nm of the array's centre (the centre of the box around all gates,
       dummies included)
   * - ``centroid.A_B_nm`` ..., ``centroid.worst_nm``
     - each device's centroid lies within 5 nm of its partner's. In a mirror
       the reference A is the partner of every output. The worst of all
       centroid figures is printed, and every figure past the limit is named.

A port without a label, a label on no shape of its layer, one port labelled on
two nets and two ports on one net are failures. A gate that is not a rectangle,
has no implant or both, lacks diffusion on its left or right, or sits in no well
of its kind is a failure. A missing or truncated GDS, a GDS with more than one
top cell and a recipe that cannot be read stop the check with exit code 2.

The check does not judge how densely contacts are placed along a ring, the body
ties of active devices (LVS does) or device sizes (LVS does).

The cases in ``tests/cases/check/`` each name the recipe that is built, the
edits made to its GDS, the result expected and the figures and messages that
must appear. ``tests/test_check.py`` runs them all. The centroid cases include
figures worked out from the geometry, such as one of two equal A fingers moved
10 nm, which moves A by 5 nm. For the mirror, the three lower-row output
fingers of ``mirror_2to3_n`` moved 10 nm put the output 5 nm off the centre
(passes) and moved 15 nm put it 7.5 nm off (fails). A 1:4 mirror of two
fingers a step redrawn as ``AABBBBBBBB`` puts the output exactly one finger
pitch, 1.29 um, right of the centre and fails.

``signoff/primitives.toml`` plants faults in a copy of the project: one
guard-ring side without tap (``ring_segment_removed``), every A gate drawn 10 nm
to the right (``pair_off_centroid``) and a two-row mirror whose second row
repeats the first instead of mirroring it (``mirror_unmirrored_row``). The
check passes on the clean copy and must fail on each patched one.

Test instances
--------------

Each instance in ``primitives/`` has a recipe and a SPICE schematic written apart
from the layout, in which the dummies are devices whose terminals are all on the
ring's net. Its bench in ``primitives/tb/`` biases A and B alike (gates at 1.5 V,
drains at VDD/2) and prints the drain-current mismatch of A against B after
extraction. The bench of ``pair_isolated_n`` raises both sources and their wells
to 1.0 V, as in the floating resistor, with the gates at 2.5 V and the drains at
VDD/2 + 0.5 V, which keeps both halves in saturation at every corner. The
specification allows ±0.1%. A 1% wider A finger gives +0.9% to +1.0% in this
bench on the schematic at tt, and a wider B the opposite sign
(``tests/test_benches.py``).

The figures below come from ``signoff run signoff/primitives.toml`` on
2026-12-24, which ended in SIGNOFF PASS. The mismatch is the largest magnitude
over the five corners of the specification. Random mismatch is printed by a
stretch row of each bench, which gates nothing: one sigma over 30 fixed-seed
samples of the kit's mismatch models at tt, on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 14 15 15

   * - Instance
     - Device, W/L (um)
     - Pattern
     - Area (um2)
     - Mismatch (%)
     - Random sigma (%)
   * - ``pair_abba_n``
     - nfet, 2/1
     - ABBA
     - 90.8
     - -0.0014
     - 1.70
   * - ``pair_abba_baab_n``
     - nfet, 2/1
     - ABBA/BAAB
     - 155.2
     - 0.0005
     - 1.00
   * - ``pair_abba_p``
     - pfet, 2/1
     - ABBA
     - 94.5
     - 0.0014
     - 3.48
   * - ``pair_isolated_n``
     - nfet, 2/1
     - A|BB|A
     - 370.1
     - -0.0347
     - 2.21

Each mirror instance has its own bench, ``primitives/tb/ratio_*.sp``. A current
source feeds 10 uA into the reference for each of its fingers, and the output
drain is held at the diode's voltage, so that the output current differs from
the ratio only through the layout's wiring and diffusions. The bench prints that
error as ``ratio_error_pct``, which the specification limits to ±0.1%. A 1%
wider output gives close to +1% and a 1% wider reference close to -1% on the
schematic at tt (``tests/test_benches.py``). The bench then holds the output
1 V and 4 V from the source and prints the error there, which is the mirror's
output conductance and is not a row of the specification.

The ratio errors below are the largest magnitude over the five corners in a
``signoff run signoff/primitives.toml`` on 2026-12-24 that ended in SIGNOFF
PASS. The errors at 1 V and 4 V come from ``signoff sim
signoff/primitives.toml BENCH --corner tt`` on the extracted netlist, on the
same day. At L = 1 um the output current rises by about 11% from 1.1 V to 4 V of
drain voltage, which is why the floating resistor balances the drain voltages
of its mirrors rather than lengthening them. The random sigma follows the gate
area of the two groups: against the 1:1 mirror's 4.09%, the square root of
(1/2 + 1/8) / (1/2 + 1/2) predicts 3.23% for 1:4 and that of (1/4 + 1/6) / 1
predicts 2.64% for 2:3, where the runs gave 3.01% and 2.45%. The pair's
benches bias at a larger overdrive, so their sigma is smaller for the same
area.

.. list-table::
   :header-rows: 1
   :widths: 20 15 10 12 11 11 11 10

   * - Instance
     - Device, W/L (um)
     - Ratio
     - Area (um2)
     - Error (%)
     - At 1 V (%)
     - At 4 V (%)
     - Random sigma (%)
   * - ``mirror_1to1_n``
     - nfet, 2/1
     - 1:1
     - 84.0
     - -0.0033
     - -0.68
     - 10.8
     - 4.09
   * - ``mirror_1to4_n``
     - nfet, 2/1
     - 1:4
     - 157.8
     - -0.0201
     - -0.70
     - 10.8
     - 3.01
   * - ``mirror_2to3_n``
     - nfet, 2/1
     - 2:3
     - 157.8
     - -0.0334
     - -0.71
     - 10.8
     - 2.45
   * - ``mirror_1to2_p``
     - pfet, 2/1
     - 1:2
     - 129.8
     - 0.0454
     - -3.80
     - 10.5
     - 3.05

``make bench`` prints, for every shipped primitive, the time to write its Tcl,
build it with Magic and sign it off alone. It then grows an nfet mirror from 1:1
to 1:8, each with a schematic and a bench that it writes into
``build/bench/growth/``, and prints the time to write, build, check and sign off
each size. These growth cells are not shipped and are not part of CI.

In the ``make bench`` run of 2026-12-25, which took 103 s in all, writing the
Tcl of any primitive took 3 ms or less and Magic built each in 0.4 s to 0.6 s.
Signing off one primitive alone took 4.5 s to 5.8 s. Over the growth series from
1:1 (4 fingers) to 1:8 (18 fingers) the build stayed between 0.4 s and 0.6 s,
the library's check rose from 0.01 s to 0.03 s and sign-off stayed between
4.0 s and 6.2 s without a trend, so at these sizes the fixed cost of starting
Magic, netgen and ngspice outweighs the size of the cell.

Floating resistor schematic
---------------------------

The floating resistor is drawn in xschem as
``floating_resistor/floating_resistor.sch``, with its symbol
``floating_resistor.sym`` beside it.

.. image:: floating_resistor_schematic.svg

The circuit is the one of "Floating resistor tile: architecture, The circuit
that goes to layout". Each group of devices is drawn in its own column and
titled. The port pair M1 and M2 carries the port currents, each device in its
own p-well with the body at its source (X for M1, Y for M2). The pfet follower
M6 holds ``g1`` one source-gate voltage above Y, and M4 holds ``g2`` one above
X. Their bias comes from a replica: M5 has the followers' size and its gate on
``vcs``, its current passes the stacked NMOS diodes M31 over M29, the copy M30
under its cascode M32 returns it into the PMOS diode M28, and the copies M27 and
M3 deliver it to ``g1`` and ``g2``. Each follower therefore carries the current
of a device matched to it at the same gate drive, and its source-gate voltage
is VDD - ``vcs`` whatever the port voltages. The copies need only their own
saturation voltage below VDD.

M1's current returns through Y and M2's through X by two cascoded mirrors
each. The PMOS mirrors (M7 and M8 for M1, M11 and M12 for M2) are wide-swing
cascodes under M17, M18, M21 and M22, whose gates sit at ``vbp``, so each copy
sees the drain voltage of its diode. The NMOS mirrors (M9 and M10, M13 and M14)
are stacked cascodes under M19, M20, M23 and M24, where the diode M19 (M23)
sets the gate of the output cascode. ``vbp`` comes from the diode M25 over the
NMOS diode M26 (three devices in series), a current set by VDD alone, so the
mirrors keep their bias wherever VC is.

At the control input, M15 shifts VC down by one gate-source voltage onto
``vcs``, with the pfet M16 (three devices in series, gates at VSS) as its bias.
M33 sits beside M15 on ``vcs`` with its gate on ``vcl``, one NMOS gate-source
voltage (M34, in its own p-well) below VDD, and M35 (three devices in series,
a copy of M26) sinks M34's current. As VC falls, M33 takes over from M15 and
holds ``vcs``, so the overdrive a stops growing. Below the tuning range R stays
flat and the supply stays bounded.

After power-up the tile does not conduct until the replica's current has
charged the gates of the PMOS copies. Near the top of the range with a slow,
cold PMOS (sf) this takes milliseconds, and a VC step up to VDD takes
milliseconds too.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Use
   * - ``X``
     - inout
     - first terminal of the resistor
   * - ``Y``
     - inout
     - second terminal of the resistor
   * - ``VC``
     - in
     - control voltage that sets R
   * - ``VDD``
     - inout
     - 5 V supply
   * - ``VSS``
     - inout
     - ground

The ports are netlisted in this order. Every device is a
``sky130_fd_pr__nfet_g5v0d10v5`` or ``sky130_fd_pr__pfet_g5v0d10v5`` instance
whose width and length you set in um with its ``W`` and ``L`` attributes. Keep
``nf`` and ``mult`` at 1, because the layout draws each device as one finger.

R holds its value only while each port leaves room for its sensing device's
gate: VX + VTn + a must stay below VDD by the saturation voltage of the PMOS
copy. The specification's rows are judged with X and Y about VDD/2, and R rises
steeply as the ports move above that.

Drive VC through a low-pass filter: a VC step faster than 2 us over the whole
supply lifts vcs above VDD through M15's gate and puts more than 5.5 V across
M16a's gate oxide. The 2 us comes from one ngspice transient on the schematic
of commit c84c6ea on 2026-12-26, at ff and 5.5 V, at 0 C and 70 C, with VC
taken from 0 V to 5.23 V, the 50 kOhm setting at ff and 0 C, by edges of 1, 2
and 5 us, the kit's one-finger junction areas on every device and 5 fF on every
inner net.

``make netlists`` runs xschem in batch with the kit's ``xschemrc`` and writes
``build/netlist/floating_resistor.spice``, the cell alone as one ``.subckt``
in the kit's LVS format, which sign-off reads as the schematic. It also writes
a deck in ``build/tb/`` for every testbench in ``floating_resistor/tb/``, so a
new testbench needs only its ``.sch`` file there. xschem exits without an error
even when a symbol is missing, so the rule fails when the log names a missing
symbol or an error, or when the netlist has no ``.end``, and a failed run leaves
no netlist behind. To open a testbench in the xschem window with the same
symbols, you run::

    xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
      --tcl "append XSCHEM_LIBRARY_PATH :$PWD/floating_resistor" floating_resistor/tb/tune.sch

``make pictures`` redraws the picture above from the schematic.

The tuning testbench ``tb/tune.sch`` places the cell as ``xdut`` with VSS on
ground and four sources: ``vsup`` gives VDD, ``vvc`` gives VC and ``vx`` and
``vy`` set the ports to VDD/2 + (1 + hold)u/2 and VDD/2 - (1 - hold)u/2. Its
control block sweeps VC from 0 V to VDD in 10 mV steps for each of the cases
below and writes the X, Y and supply currents of each sweep to a file. The deck
holds no models and no ``.param vdd``, because sign-off supplies the models,
the supply, the temperature and the cell.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - hold
     - u (V)
     - Files
   * - 0 (both ports move)
     - ±0.1, ±0.5
     - ``tune_balanced_U.txt``
   * - 1 (Y at VDD/2)
     - ±0.5
     - ``tune_y_held_U.txt``
   * - -1 (X at VDD/2)
     - ±0.5
     - ``tune_x_held_U.txt``

The post script ``tune.py`` reads these files (see Floating resistor benches).
``tests/test_schematic.py`` reads both netlists. It checks the port order, the
41 devices with their pins and models, the isolated bodies of M1, M2, M15, M33
and M34,
a length of 0.5 um or more on every device and the absence of any ideal
element, and it runs the tune deck at tt with the cell netlist included, where
each of the eight files must hold 501 rows.

Sizing the floating resistor
----------------------------

``python3 -m floating_resistor.sizing`` (or ``make sizing``) sizes the floating
resistor from the kit's operating point. For each corner of the specification it
runs one ngspice deck of device sweeps on the kit's models: M1, M15 and M33 with
the body at the source, the replica M5, the copy M28 and the PMOS mirror diode
at the small drain voltage its cascode leaves it, the PMOS cascode with its
source 0.4 V below VDD, the NMOS mirror diode and cascode, the three devices of
M16 and of M26 in series, M25 and M34. The threshold and K of a device come from
the tangent of the square root of its drain current at its steepest point. The
design's own choices are kept in ``DESIGN`` in ``floating_resistor/sizing.py``,
and W1 and W15 follow from them:

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Devices
     - W/L (um)
     - Chosen so that
   * - M1, M2
     - 3.95/17
     - K = 1/(2 R a) gives a = 0.5 V at 50 kOhm at tt, W rounded down so that a
       stays at or above 0.5 V
   * - M4, M5, M6
     - 4/20
     - the replica equals the followers, so their source-gate voltages are equal
   * - M3, M27, M28
     - 20/20
     - long copies, whose current error reaches the offset as (gm/Id of the copy)
       dVT over gm/Id of the follower
   * - M29, M30 under M31, M32
     - 1/4 under 4/4
     - the stacked cascode holds the copy's drain at the diode's, and the
       replica's own error moves both gates alike
   * - M7, M8, M11, M12
     - 240/8
     - the low source-gate voltage that leaves M1 and M2 drain headroom in a
       held drive, with the gate area that keeps the port mismatch inside 2%
   * - M17, M18, M21, M22
     - 16/1
     - wide-swing cascodes with little source-gate voltage
   * - M9, M10, M13, M14 under M19, M20, M23, M24
     - 5/20 under 10/4
     - strong inversion, which keeps the sinks' current mismatch small
   * - M15
     - 13/17
     - R reaches 125 kOhm at VC = VDD at every corner, with M15 at the length of
       M1 and M2 so that its threshold cancels theirs
   * - M16, M26, M35
     - 3 x 0.42/20 each
     - small bias currents from the longest channel the kit's models bin
   * - M25
     - 0.42/6
     - ``vbp`` about 1.7 V to 2.2 V below VDD, room for a mirror device and its
       cascode at the clamp's current
   * - M33, M34
     - 4/17, 2/4
     - the clamp holds a near 1.1 V to 1.3 V, below the overdrive where M1 and
       M2 leave saturation at mid common mode

For every corner the sizing prints K, the thresholds and R at VC = VDD, the
cascode bias current and ``vbp``, the clamp's overdrive and the R it gives, the
overdrive where M1 and M2 leave saturation at mid common mode by the square law,
and the supply current at the clamp, where the sweep draws its most. For 25, 50
and 100 kOhm it prints the overdrive a, the VC that gives it from
a = VDD - VC + Vov15, R_hand, the square-law drain margin VDS - (a + u) of the
port device that conducts at ±0.5 V in each of the three drives, the follower
bias and M15's current, and the speed estimate beside the filter's cutoff. At
50 kOhm it adds the square-law margins of the PMOS mirror device and its
cascode, the NMOS sink and the copies, and two budgets. The cascodes hold the
drain voltages of each mirror equal, so the systematic offset and port mismatch
are taken as zero. The random parts come from the threshold mismatch of the
kit's models, 8.2 mV um for the nfet and 12 mV um for the pfet: M1, M2, the
followers and the copies for the offset, and the four mirror devices of each
chain for the port mismatch. Mean ± 3 sigma is printed against each row. The
sizing then names every inequality that fails and ends with their number. A
failed inequality is reported, not a reason to stop, because the
specification's rows judge the design. A corner the specification lacks, a
device the sizing does not know and a failed ngspice run stop it with a message
and exit code 2.

``tests/test_sizing.py`` compares the hand figures with the schematic's benches.
The clamp's R lies 5% to 11% below the tune bench's least counted R, the supply
at the clamp 3% to 6% above the bench's largest, the offset's sigma at 0.7 to
0.9 of the 30 samples' and the port mismatch's sigma within a factor of 1.5.
The square-law drain margin of M1 and M2 lies 0.15 V to 0.3 V below the op
bench's VDS - VDSAT, because the kit's VDSAT is lower than the overdrive. The
square-law test of the clamp against the flat overdrive is pessimistic at sf
for the same reason: it fails there, while the tune bench finds R never rising
(Floating resistor results, The circuit that goes to layout).

``--write floating_resistor/sizing.toml`` writes the chosen sizes, which are
committed. The schematic must carry exactly these sizes
(``tests/test_schematic.py``), and the committed file must equal what the
sizing chooses now (``tests/test_sizing.py``). After you change ``DESIGN``, you
rewrite the file, edit the schematic's ``W`` and ``L`` to match and rerun
``make nodeset``. The sizing also estimates the layout's area by drawing each
matched group with the library's own pair and mirror at these sizes and adding
30% for wiring.

Floating resistor benches
-------------------------

Each bench is an xschem testbench in ``floating_resistor/tb/`` whose control
block sweeps inside ngspice, so a corner costs one ngspice process, and whose
post script reads the files the deck wrote and prints the figures.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Bench
     - Figures
   * - ``tune``
     - VC from 0 V to VDD in the three drives. ``tune.py`` prints
       ``r_min_kohm`` and ``r_max_kohm`` over the counted points,
       ``idd_max_ua`` over every point, ``points_counted`` and ``r_vdd_kohm``
       (R at VC = VDD). It also prints ``r_rise_pct``, the largest rise of R
       as VC falls over every point, counted or not, as 100 (R / R_min - 1)
       with R_min the least R at any higher VC, with ``vc_rise_v`` where it
       lies, and it stops on a point whose R is not a finite positive value.
       ``ratio.py`` adds, at tt only, R at sf over R at fs at
       4.5 V, 27 C and VDD - VC = 0.35 V against K of M1 at fs over K at sf
       (``r_ratio_error_pct``), from its own two runs of the netlist that
       sign-off simulated.
   * - ``hand``
     - VC over its upper 2 V in 2 mV steps with both ports moved by ±0.05 V,
       and an ac analysis with X and Y driven in antiphase at VC = VDD - 1 V,
       VDD - 0.5 V and VDD - 0.25 V. ``hand.py`` finds the highest VC where R
       falls through 50 kOhm, interpolating in conductance, and prints
       ``r_error_pct``, 100 (R_hand / 50 kOhm - 1) with R_hand from the sizing
       at that VC, and ``r_ac_gap_pct``, the largest gap between the ac
       resistance and the dc slope.
   * - ``lin``
     - The setting search for 25, 50 and 100 kOhm, then VX - VY from -0.5 V to
       +0.5 V in 10 mV steps at each setting in each drive. ``lin.py`` prints
       ``deviation_pct``, the largest deviation of the chord resistance
       u / (I_X(u) - I_X(0)) over 0.05 V <= abs(u) <= 0.5 V from the slope at
       u = 0 over the three drives at 50 kOhm, the same at 25 and 100 kOhm
       (``deviation_25k_pct``, ``deviation_100k_pct``), and at 50 kOhm the
       worst signed deviation of each drive and each sign of u.
   * - ``offset``
     - The setting search for 50 kOhm, then VX - VY from -0.1 V to +0.1 V in
       2 mV steps in each drive. ``offset.py`` interpolates the zero of I_X and
       prints ``vos_mv``, the value of largest magnitude over the drives, and
       each drive's own.
   * - ``ports``
     - The setting search for 50 kOhm, then VX - VY at -0.5 V and +0.5 V in each
       drive. ``ports.py`` prints ``mismatch_pos_pct`` and ``mismatch_neg_pct``,
       100 (I_X - I_Y) / I_X at +0.5 V and -0.5 V, each the signed value of
       largest magnitude over the drives, and each drive's own.
   * - ``op``
     - One operating point at VC = VDD - 0.5 V with both ports at VDD/2, where
       ``op.py`` prints M15's body-source voltage and its current against the
       current that the sizing designs at that VC. Then the setting search for
       50 kOhm and an operating point at VX - VY = ±0.5 V in each drive, where
       it takes abs(VDS) - abs(VDSAT) from the kit's model of every device that
       carries current. At both signs these are M1, M2 and the copies M27 and
       M3 that bias the followers, and beside them M2's mirror chain (M11, M21,
       M12, M22 and M23, M13, M24, M14) at +0.5 V and M1's (M7, M17, M8, M18
       and M19, M9, M20, M10) at -0.5 V. The other chain carries at most
       (a - 0.5)^2 / (a + 0.5)^2 of the current, with a = 1/(2KR) the
       overdrive of the sizing, which is under 2% at 50 kOhm and nothing at ff,
       so its margin is not judged. ``op.py`` prints the margins of M1
       and M2, the least of the port pair, the PMOS mirrors, the NMOS sinks
       and the copies (``drain_margin_ports_mv``, ``drain_margin_pmos_mv``,
       ``drain_margin_nmos_mv``, ``drain_margin_copies_mv``) and the least of
       all, ``drain_margin_mv``. You find the device, drive and sign of each
       least in the run's ``post.log``.
   * - ``ac``
     - The setting search for 25, 50 and 100 kOhm, then with Y held at VDD/2
       and 1 V of ac on X an ac sweep from 10 Hz to 100 MHz at each setting.
       ``ac.py`` takes abs(I_X / V_X) and abs(I_Y / V_X) and keeps, for each
       figure, the worse of the two: ``f3db_25k_khz``, ``f3db_50k_khz`` and
       ``f3db_100k_khz`` where abs(Y) first falls 3 dB below its value at
       10 Hz, ``f3db_ratio_min``, the least of f3dB / fc over the settings with
       fc = 1 / (2 pi R sqrt(C1 C2)), ``flatness_db``, the largest deviation
       up to 1 MHz at 50 kOhm, and ``port_asymmetry_pct``, 100 (abs(I_X) -
       abs(I_Y)) / abs(I_X) at 1 MHz and 50 kOhm. R is the one the setting
       used (``r_25k_kohm`` and so on), and C1 and C2 are 68 and 34 MiM units
       of 10 x 10 um, one of which the same deck measures at the corner
       (``c_unit_ff``). A 10 mV step of X at 50 kOhm gives f3dB a second time
       from the transform of the step's currents (``f3db_step_50k_khz``,
       ``step_error_pct``).
   * - ``thd``
     - The setting search for 50 kOhm, then in each drive a transient of
       VX - VY = 0.5 sin(2 pi 10 kHz t) with a fixed step of 1/512 of a
       period, which settles for two periods and records four, and a DC sweep
       of VX - VY over ±0.5 V. ``thd.py`` takes a coherent FFT of I_X and of
       I_Y and prints ``thd_pct``, the worst THD over harmonics 2 to 9 of the
       three drives and both currents, each drive's own, and
       ``thd_quasistatic_pct``, the same predicted from the DC sweep. It
       refuses a record that is not a whole number of periods on an even grid,
       or whose energy outside the harmonics is above 0.01% of the
       fundamental.
   * - ``tempco``
     - The setting search for 50 kOhm at the corner's temperature, then R at
       that VC at 0, 27 and 70 C, balanced. ``tempco.py`` prints
       ``tc_ppm_per_k``, 1e6 (R(70 C) - R(0 C)) / (R(27 C) 70), the three R,
       and ``tc_hand_ppm_per_k``, the same from the sizing's K and Vov15 at
       the three temperatures at that VC.

You run one bench alone at one corner while you design, for example

.. code-block:: sh

   signoff sim signoff/floating_resistor.toml ac --schematic --corner sf
   signoff sim signoff/floating_resistor.toml thd tempco --schematic

and each run's deck, log and files are kept under ``build/signoff/``. The
tempco bench runs at tt only, because its row is taken on the typical models.

The posts that compare a bench with the sizing's equations (``hand.py``,
``op.py``, ``tempco.py`` and ``ratio.py``) characterise the kit with the sizes
of the netlist that the run simulated, which signoff writes into the run's
folder as ``cells.spice``, and not with the committed
``floating_resistor/sizing.toml``. A candidate netlist or a fault's patch is
therefore held to its own equations. With M1 widened by 20% (the
``m1_widened`` patch applied to a copy, ``signoff sim ... hand --schematic
--corner tt,ss`` on 2026-12-25), ``hand.k_ua`` rose from 19.93 to
24.31 uA/V2 at tt, 1.22 times, as W did, and ``hand.r_error_pct`` went to
-9.6%, because R follows the mean K of M1 and M2 while the hand equation
takes K of M1. The function
``netlist_sizes`` in ``floating_resistor/sizing.py`` reads each size from one
named device (W1 from XM1, W15 from XM15, and so on) and stops on a netlist
that lacks the cell, a device, a W or an L, holds a size that is not a
positive number, or gives M15 or M33 another length than M1. The extracted
netlist renames the devices, so these posts read the schematic's names until
the layout's issue gives them another way to find M1, M2 and M15.

The drives are the three of the specification: balanced about VDD/2, Y held at
VDD/2, and X held at VDD/2. The lin, offset, ports and op benches drive X and Y
from one source ``vu`` (VX - VY) through two voltage-controlled sources about
VDD/2, so that a dc sweep of ``vu`` moves the ports in the drive that the
parameter ``hold`` selects (0 balanced, 1 Y held, -1 X held).

Every bench that needs a setting takes it from ``floating_resistor/tb/setting.spice``,
which xschem copies into the bench's control block when it writes the netlist,
so ``make netlists`` rebuilds every bench when you change it. Inside the same
ngspice run, and so with the same mismatch sample, it sweeps VC as the tune
bench does, counts the points by the tune bench's rule, and takes for each
target the highest crossing between two counted points, interpolated in
conductance. Where no counted crossing exists it takes, of the counted points
whose abs(ln(R / target)) lies within 1e-4 of the least, the one at the highest
VC and prints its R, so that a flat R below the tuning range gives the deck and
the post script the same point. It then measures R
again at the chosen VC and stops the run when that R lies more than 1% from the
one it chose. The deck prints ``setting_50k_vc``, ``setting_50k_r_kohm`` and
``setting_50k_reached`` (0 where the nearest R was used) beside the bench's own
figures, and writes them to ``setting_50k.txt``. Each post script repeats the
search in Python (``floating_resistor/tb/setting.py``) on the sweeps that the
deck wrote and stops when the two disagree by more than 5 mV of VC or on whether
the target was reached. A run with no counted point has no setting, so its bench
prints no figure and its rows fail as unmeasured.

The offset and ports benches, which run the Monte Carlo samples, search only a
window of VC. Each sets the variable ``setting_window`` to 0.2 V, and the
search then sweeps VC on the same 10 mV grid from 0.2 V below to 0.2 V above
the net ``setting_centre``, cut at 0 V and VDD. That net comes from
``floating_resistor/tb/window.spice``, which xschem copies into the netlist
outside the control block. Its one behavioural source holds the nominal
50 kOhm setting of the corner as a plane in VDD, the kit's threshold shifts of
the 5 V nfet and pfet and the temperature, fitted through the five corners of
the specification so that it gives each corner's setting exactly. Inside the
window the rule is the one above, except that no nearest R is taken: a window
that holds no counted crossing of 50 kOhm stops the run with the message
``setting: VC = ... V to ... V, the window about the nominal setting, holds no
counted crossing of 50 kOhm``, and its rows fail as unmeasured. The deck
prints ``setting_window_centre_v``, ``setting_window_from_v`` and
``setting_window_to_v`` and writes them to ``setting_window.txt``. The posts
``offset.py`` and ``ports.py`` refuse a run without that file, whose sweeps do
not cover the window exactly or whose setting was not reached, and print
``setting_shift_mv``, the sample's setting less the centre. In the
``.ci/run`` at commit 014089d a sample's setting lies within 30 mV of the
nominal one (one sigma about 10 mV), and the fault ``m1_widened``, which raises
the mean K of M1 and M2, moves it by up to 97.5 mV at fs, so the window holds
the faulted samples too and their rows are measured rather than lost. Where R
is monotonic in VC, as the row ``monotonic`` holds it, the window's crossing is
the one that the whole sweep would find. The samples take about a fifth of the
simulation time that they took with the search over the whole supply (Floating
resistor results, Setting search of the samples).

The centre is fitted by ``floating_resistor/tb/window.py`` (``make window``)
from the ``setting_50k.txt`` of each corner's lin bench in the last sign-off
run, which searches the whole supply. After a change that moves the
50 kOhm setting you run ``signoff run signoff/floating_resistor.toml``, then
``make window`` and ``make netlists``, and copy the five ``setting_50k.txt``
files of that run to ``tests/fixtures/window_run/``. A run of the lin bench
alone, ``signoff sim signoff/floating_resistor.toml lin --schematic``, leaves
its folders in ``build/signoff/floating_resistor.sim.lin/spec/lin``, which you
give to the script with ``--run``. ``tests/test_window.py`` fits the centre again
from those files and compares it with ``window.spice``, and evaluates the
committed source in ngspice with the kit's parameters of each corner. The
script refuses a corner whose run did not reach 50 kOhm, corners that do not
fix the five coefficients, and a fit that misses a corner by more than 1 mV.

Every bench also carries ``floating_resistor/tb/nodeset.spice``, which xschem
copies into the netlist outside the control block. Its ``.nodeset`` line gives
ngspice a first guess of every inner net of the cell for each DC solution. The
guess is fitted over the five corners as a plane in VDD and the kit's threshold
shifts of the 5 V nfet and pfet, from an operating point at VC = 0 with X and Y
0.05 V either side of VDD/2, where every sweep starts. Without it, the first
point of a sweep does not converge from ngspice's own guess. ngspice then falls
back to gmin stepping at most later points of that sweep, and a Monte Carlo
sample of the ports bench at sf takes about eight times as long. The guess
changes no result, because ngspice still iterates to the same solution
within its tolerance. After you change the circuit's nets or sizes, you rerun
``.venv/bin/python floating_resistor/tb/nodeset.py`` (or ``make nodeset``) and
then ``make netlists``. A stale guess can slow the sweeps again, and a net that
the cell no longer has stops every bench with the ngspice message
``.nodeset syntax error``. The script refuses a net whose fit misses a corner by
more than 50 mV, and ``tests/test_nodeset.py`` fails while the nets of
``nodeset.spice`` differ from those of the cell's netlist.

The offset and ports benches run 30 Monte Carlo samples at each corner for the
offset and port-mismatch rows, and once without mismatch for the stretch rows
``offset_nominal``, ``port_mismatch_pos_nominal`` and ``port_mismatch_neg_nominal``,
which print the nominal figures at every corner. Each sample finds its own
setting in the window about the corner's nominal one, as you would tune VC on
a given chip.

A point of the VC sweep counts towards the span when the small-signal
resistances seen at X and at Y, each from its port currents at ±0.1 V, agree
within 2%, and I_X and I_Y agree within 2% at +0.5 V and, separately, at -0.5 V,
in each of the three drives. R at a point is the mean of the two resistances.
When no point counts, ``r_min_kohm`` and ``r_max_kohm`` are left out, so the span
rows fail as unmeasured. A missing or garbled file stops every post script with
a message and a non-zero exit, and no figure is printed.

The post scripts are tested on synthetic runs in ``tests/cases/``, which a
``make_cases.py`` beside them writes. Each test that compares the committed
files with the generator's output allows every number to differ by 1e-7 of the
larger magnitude (or 1e-18 near zero), because the last digits of a
generator's numbers can differ from one CPU to another, and requires every word,
line and count of numbers to be equal (``tests/case_compare.py``).

``signoff/floating_resistor.toml`` includes the locked limits and adds the
project's rows: ``bias_speed`` (``ac.f3db_ratio_min`` at least 30 at every
corner, third review R3-6) and ``threshold_independence`` from the second
review, ``ac_step_agreement`` (the step's f3dB within ±10% of the ac sweep's), ``top_reach`` (R at VC = VDD at least 100 kOhm), ``m15_body`` (within
±1 mV), ``m15_bias`` (within ±10%), ``drain_headroom`` (``op.drain_margin_mv``
at least 0 at every corner, design review rows O3 and R4-7), ``monotonic``
(``tune.r_rise_pct`` at most 1% at every corner, design review row R4-1), and
stretch rows that print
the hand error, the nominal offset and port mismatch, the f3dB of each setting,
the port asymmetry, the quasi-static THD, the hand temperature coefficient and
the Sallen-Key filter's largest peak (``filter_peak``). The
cell has no layout yet, so every row is judged on the schematic and also stands
open for the layout. ``make signoff`` runs both configurations and then prints
every figure of every bench at each corner. The measured figures and their
comparison with the sizing are on the page "Floating resistor results".

The configuration plants two circuit faults from ``tests/faults``, each
rebuilt with ``make netlists`` in a copy of the project. ``m1_widened.patch``
draws M1 20% wider than M2 and must fail the offset row.
``mirror_missized.patch`` draws M8, the copy of the PMOS mirror that copies
the current of M1, 0.9% narrower than its diode M7 and must fail the
port-mismatch row at -0.5 V. Each entry simulates only the row it must break,
over its 30 samples at every corner. ``studies/fault_effects/run.sh`` plants each
in a copy of the project and runs the offset and ports benches on the nominal
schematic at every corner beside the clean design.

Sallen-Key system bench
-----------------------

The system bench ``sallen_key/sallen_key.sch`` builds the reference's
maximally flat Sallen-Key lowpass from two tiles and on-chip capacitors, so
that you see how the cutoff follows VC and how far the tile's own speed moves
it. The filter sits at VDD/2, so both tiles work at mid common mode.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Instance
     - Role
   * - ``xr1``, ``xr2``
     - R1 (X on the input, Y on node ``a``) and R2 (X on ``a``, Y on node
       ``b``), both on one VC
   * - ``c1``
     - 68 units of ``sky130_fd_pr__cap_mim_m3_1`` of 10 x 10 um from ``a`` to
       the output, top plate on ``a`` and bottom plate on the output, which
       is driven
   * - ``c2``
     - 34 units from ``b`` to ground, bottom plate on ground
   * - ``ebuf``
     - the unity-gain buffer from ``b`` to the output. It is the bench's own
       ideal voltage-controlled source and is part of no block.
   * - ``vin``
     - VDD/2 with 1 V of ac on the input
   * - ``itest``
     - a current source on ``b`` that is 0 except while R1 and R2 are measured
   * - ``xdut``
     - a third tile, driven as in the other benches, on which the setting
       search of ``floating_resistor/tb/setting.spice`` finds VC for 25, 50
       and 100 kOhm
   * - ``cm1``, ``cm2``
     - copies of C1 and C2 at the same bias, each on its own source with 1 V of
       ac, whose current gives the capacitance at the corner

At each setting the deck steps ``itest`` to minus, zero and plus 10 mV / R of
the target, which draws that current through R1 and R2 in series, and writes
the node voltages and the input current to ``filter_r_25k.txt`` and so on. It
then runs an ac sweep from 1 kHz to 100 MHz at 100 points a decade and writes
the gain abs(V_out / V_in) and both measured capacitances to
``filter_ac_25k.txt``. The nodeset is copied in three times, once for each
tile under its own instance name.

``sallen_key/filter.py`` reads these files and prints, for each setting:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``r_25k_kohm``
     - R that the setting used, the target or the nearest counted R
   * - ``r1_25k_kohm``, ``r2_25k_kohm``
     - each tile's R from the current step, R1 over the input current and R2
       over the step itself
   * - ``fc_sim_25k_khz``
     - where the simulated gain first falls to half power (3.01 dB below its
       value at 1 kHz), interpolated in log f and dB
   * - ``fc_lcapy_25k_khz``
     - the same point of the transfer function that lcapy builds from R1, R2,
       C1, C2 and an ideal buffer, found by bisection
   * - ``fc_error_25k_pct``
     - 100 (fc_sim / fc_lcapy - 1)
   * - ``peak_25k_db``
     - the largest rise of the simulated gain above its value at 1 kHz

and ``fc_error_pct``, the error of largest magnitude over the three settings
with its sign, ``peak_db``, the largest peak, and ``c1_pf`` and ``c2_pf`` at
the 50 kOhm setting. The half-power point is where the closed form
1 / (2 pi R sqrt(C1 C2)) of the maximally flat filter lies, and
``tests/test_filter_post.py`` holds lcapy to that closed form within 1e-9. The
lcapy reference takes the R and C that the same run measured at the corner, so
the filter row judges the tile alone. The script stops with a message when a
file is missing or garbled, when a setting disagrees with its sweeps, when R1
or R2 lies more than 5% from the setting's R, when the gain at 1 kHz is not
unity within 1%, when C1 / C2 is not 2 within 1%, or when the gain does not
fall to half power inside the sweep.

You run the bench alone at one corner with

.. code-block:: sh

   signoff sim signoff/floating_resistor.toml filter --schematic --corner tt

which prints every figure and keeps the deck, its log and its files under
``build/signoff/``. A corner takes about 30 s. After a sign-off run,
``make doc/sallen_key_filter.svg`` draws the gain at the three settings at tt
beside lcapy's, and ``make filter-lag`` prints at every corner and setting the
cutoff error beside the f3dB of abs(Y) that the ac bench measured and the error
that lcapy gives when each tile's admittance falls as one pole at that f3dB.
Both read ``build/signoff/floating_resistor/spec`` unless you give ``--runs``.
To see the lag table of one corner while you design, you run both benches
together and point the tool at their folder:

.. code-block:: sh

   signoff sim signoff/floating_resistor.toml ac filter --schematic --corner tt
   .venv/bin/python tools/filter_lag.py --runs build/signoff/floating_resistor.sim.ac+filter/spec --corners tt

Open items
----------

Random mismatch of the pairs, mirrors and the MiM array is printed at tt only
and has no limit of its own. The library's check does not judge how densely
contacts are placed along a ring, so a ring that keeps its tap and first metal
closed but loses a stretch of contacts still passes it, as well as DRC and LVS.

The mirror's arrangement keeps the two rows of a ratio that cannot be centred in
one row even where a wider multiple would fit one row, so ``1:4`` draws
``ABBBB`` over ``BBBBA`` with the reference at the row ends, and you get
``BBBBAABBBB`` only by asking for ``fingers = 2``. The mirror's output
conductance is characterised at tt only.

Magic's extraction counts the fourth-metal plate over each MiM cap as fourth
metal over third metal, because its rules do not treat the cap as a shield.
That adds about 8 fF per unit between each top plate and ``BOT`` alike in both
groups, so the ratio is not changed, but with the wiring the extracted
capacitances read about 6% above those of the schematic (874.65 fF against
824.18 fF for A at tt).

The floating resistor misses these rows on the schematic, and each stands in
``signoff/pending`` with its figure: span_low at ss and fs (32.0 kOhm and
31.8 kOhm, where the clamp stops the overdrive before M1 and M2 leave
saturation) and at 70 C at every other process, bias_speed (0.061 at sf,
where f3dB at 100 kOhm is 9.8 kHz), filter (-51.6% at sf and +27.6% to +31.9%
elsewhere, because the tile falls 3 dB at 0.06 to 2.3 times the filter's
cutoff) and area (60,900 um2 by the sizing's estimate). The page "Floating
resistor results" gives the attempts to close them and sets the filter's
errors beside the tile's f3dB. Of the stretch rows, thd (0.64% to 0.90%),
admittance (6.2 dB to 12.8 dB) and the linearity at 100 kOhm (5.0% to 17.6%)
are missed at every corner, the linearity at 25 kOhm (1.07% to 38.7%) at every
corner but ff, and tempco prints +5,270 ppm/K at tt. Each missed stretch row
stands in ``signoff/pending`` as an ``unmet:stretch`` row with its figure and
reason. After both configurations
``make signoff`` runs ``tools/stretch_pending.py``, which reads the notes of the
spec check in each run's ``report.json`` and stops when a stretch row that a
run misses has no such row, when a listed row is no longer missed, or when a
note of a stretch row cannot be read. The port
mismatch at +0.5 V meets its row with 0.16% to spare at sf, inside what a new
draw of 30 samples can move. The faults ``m1_widened`` and ``mirror_missized``
are entries of the configuration. The mirror fault's 0.9% lies between the
error that breaks the row and the one at which a sample loses every counted
point, and so loses its setting, a window of 0.5% to 1.2% at sf on the present
samples. The cell netlist that sign-off simulates is in the kit's LVS format
without junction areas, so ac and transient benches on the schematic see no
junction capacitance. The operating-point bench reads its devices by name and
the nodeset names the cell's inner nets, which the extracted netlist will not
keep unless the layout labels them. The ac bench measures its MiM unit on a
kit capacitor of its own, and the Sallen-Key bench its C1 and C2 and their
copies, which signoff notes as kit devices that are in no layout. The
Sallen-Key bench's buffer is an ideal voltage-controlled source of the bench,
so the filter row judges the tile and not a buffer. The studies of the 16-device circuit and its rival run only on the
benches of commit 7189e89 or older, because the nodeset names nets they lack.
