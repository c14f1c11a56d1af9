Primitives
==========

Every primitive places the kit's own SG13_dev PCells, exported once per size by ``klayout -zz``, and draws its
wiring, dummies and guard ring in a Magic script. Its SPICE subcircuit repeats every unit and dummy as an
instance of its own, so no instance carries ``m``. The geometry check of each primitive reads the GDS that Magic
wrote and finds the matching structure in it. Group membership is taken from the Metal1 to Metal4 nets that reach
the port labels, never from the generator's own lists.

All dimensions below are in um unless a unit is given.

MOS mirror and cross-coupled pair
---------------------------------

``MosMirror`` and ``CrossPair`` share one layout, ``MosArray``. Units are sg13_lv_nmos or sg13_lv_pmos PCells of
one W, L and finger count, placed in rows with 0.3 um of field between diffusions. Each row carries a dummy unit
at both ends. Sources sit on the even contact columns of a unit and its drain on the odd ones, so a unit of two
fingers has its drain in the middle and sources at both edges. Every contact column climbs on Metal2 across all
Metal3 tracks below the row and drops a Via2 on its own net's track. The fingers of a unit join in a poly bar with
a contact strip above the diffusion, and the gate climbs to the tracks above the row. An NMOS array sits in a
substrate ring on VSS and a PMOS array in an n-well ring on VDD. Every terminal of a dummy is on the ring's net,
and a dummy's gate joins its first source column on Metal1.

The source and drain nets leave on Metal4 trunks that stand in the gaps between units, and a gap that holds
trunks is widened to fit them. The gate and the ring's net have their trunks at the right. The source track is
fed at the middle of the row, at both ends of its units, or at both, whichever gives every group the same mean
drop along the track. The generator finds this with a resistive model of the track, in which each source column
draws the share of its unit's current that its fingers carry. AB over BA is fed from the middle of each row, ABBA
from both ends and the middle. A pattern that no feed balances, such as the 1:N rows with the single unit in the
middle, is refused above 20 uA a unit (``current``, the unit's current at rest, 10 uA unless given). For the 1:4
test row, fed from both ends, the model gives the input unit 4.95 um of track times a unit's current more drop than
the mean of the others. On a 0.3 um Metal3 track at 88 mohm/sq that is 1.45 ohm, or 29 uV at 20 uA.

Each drain track runs only over its own group's units and out to a trunk beside them, never over a unit of the
other group. The tracks below a row are ordered nearest the row first, ``S``, ``D1``, ``D2`` and the ring's net.
``apart`` names two nets that must never be neighbours, and puts the source track between them (``D1``, ``S``,
``D2``); an explicit ``tracks`` order that puts them side by side is refused, as is a name that is not a net of
the array. Where a gap holds the source trunk it stands in the middle of the gap, with the other trunks on either
side, so the apart nets keep the source between them on Metal4 too. A net with trunks in several gaps joins them
on Metal5 across the top of the array and takes its port on the middle trunk.

The finger width ``w / fingers`` must be a multiple of 10 nm, because the PCell draws no contacts on a narrow
finger that is off that grid. It must also hold a Via1 on its columns (0.29 um).

.. list-table:: ``MosMirror(name, kind, ratio, w, l, fingers, style, pattern, apart, tracks, current)``
   :header-rows: 1

   * - port
     - net
   * - ``D1``
     - drain of group A, the input side of a 1:N mirror
   * - ``D2``
     - drain of group B, the N side
   * - ``G``
     - common gate; the diode connection or a cascode bias is made outside
   * - ``S``
     - common source
   * - ``VSS`` or ``VDD``
     - guard ring, dummies and body (VSS for NMOS, VDD for PMOS)

``style`` is ``"interdigitated"``, one row with the single unit in the middle (1:N with N even) or ABBA for
1:1, or ``"common centroid"``, two rows with the second reversed (AB over BA for 1:1). Any other arrangement is
given as ``pattern``, a list of rows of A and B. ``CrossPair(name, kind, w, l, fingers, current)`` places ABBA in one row
and ties A's gate to ``D2`` and B's gate to ``D1``. Its ports are ``D1 D2 S`` and the ring's net.

.. list-table:: Test cells
   :header-rows: 1

   * - cell
     - device
     - unit w / l, fingers
     - row (dummies as D)
     - area (um2)
   * - ``gw_nmirror_1x1``
     - sg13_lv_nmos
     - 2 / 1, 2
     - D B A D over D A B D
     - 254.1
   * - ``gw_nmirror_1x4``
     - sg13_lv_nmos
     - 2 / 1, 2
     - D B B A B B D
     - 281.6
   * - ``gw_pmirror_1x2``
     - sg13_lv_pmos
     - 2 / 1, 2
     - D B A B D
     - 265.5
   * - ``gw_ncross``
     - sg13_lv_nmos
     - 1 / 0.5, 2
     - D A B B A D
     - 227.2
   * - ``gw_pcross``
     - sg13_lv_pmos
     - 1 / 0.5, 2
     - D A B B A D
     - 269.7
   * - ``gw_nsink_1x1``
     - sg13_lv_nmos
     - 30 / 3, 2
     - D B A D over D A B D, ``apart`` D1 and D2
     - 1466.6
   * - ``gw_nsink_1x1_row``
     - sg13_lv_nmos
     - 30 / 3, 2
     - D A B B A D, ``apart`` D1 and D2
     - 1286.3

The geometry check finds each unit as a diffusion crossed by gate fingers and names it by the net of its drain
column, right of its first finger. It then requires the centroids of ``D1`` and ``D2`` within 10 nm of the centre
of the unit grid, a dummy at both ends of every row and nowhere else, the same finger count in every unit, and a
closed guard ring of the right kind around all of it.

The check also confirms every feed that the row's plan draws. A feed is the via between a trunk and a track of its
own net: each source and drain trunk where it meets its track below the row, the gate trunk at its track above,
each trunk of a net joined on Metal5 where it meets the join, and the stack from the ring's strap to its trunk.
The positions come from the plan, as ``MosArray.feeds()``, so a row with another pattern is checked against its
own feeds. At each position the check takes the two metals that meet there and requires a cut of the planned via
layer inside their overlap, and it names every missing feed by net, via layer and position. A source track fed at
several points stays one net when one feed is lost, so LVS can't see it and no DRC rule breaks. The fault
``sink_feed_via_removed`` leaves out the Via3 of the middle source feed of ``gw_nsink_1x1_row``. On a copy of
``add7f85`` with the fault applied, ``signoff sim signoff/primitives.toml mirror_match`` gave
``mirror_match_100u_row`` -0.33, -0.40, -0.25 and -0.42 % at tt, ss_cold, ss_hot and ff_cold, against +0.036,
+0.046, +0.025 and +0.046 % clean (``signoff run`` at ``add7f85``), and ``signoff run`` counts the fault caught
by the feed check. A drain fed at one point loses its label with its feed, so the units can't be read. The check
then fails with that error and the missing feed together. The feed check takes 0.06 s over the seven MOS test
cells.

The row ``mirror_ratio`` drives the input of ``gw_nmirror_1x4`` diode-connected from 10 uA and holds the output at
the input's voltage. The cell is extracted with wire resistance, since the source wiring degenerates each unit.
Without mismatch the ratio is 4 to within 0.01 % at every corner (see Measured rows). With mismatch, 30 samples at tt (``signoff sim signoff/primitives.toml mirror_ratio
--corner tt --samples 30`` at commit ``4a5ab7c``, then extracted with capacitance only) spread the error from -4.4 % to +5.7 % with a sigma of 2.7 %,
which is what a 2 um2 input unit gives. A mirror that must hold 1 % over mismatch needs units of about seven
times that area.

``gw_nsink_1x1`` holds the channel's sinks as the channel draws them, two 30/3 units a side in fingers of 15 um,
AB over BA with ``IN`` on ``D1`` and ``IREF`` on ``D2``; the units follow the channel's sizes
(``gumwood.library``). ``gw_nsink_1x1_row`` holds the same units in one ABBA row
beside it. The bench ``mirror_match`` drives each diode-connected from 100 uA and holds its output at the input's
voltage. Both cells are extracted with wire resistance, and the project rows ``mirror_match_100u`` and
``mirror_match_100u_row`` hold the output within 0.1 % of the input. AB over BA is within 0.003 % at every corner
(``signoff run`` at ``f060a44``, with the 30/3 units, as at ``0076453`` with the 40/4 units and at ``ab9e7ae`` with
the 80/8 units of the link study).
With its port on the end trunk of the three source trunks (``signoff run`` at ``295752a``), the single row measured
-0.18, -0.22, -0.13 and -0.23 % at tt, ss_cold, ss_hot and ff_cold, because the middle trunk carries the B units'
current and the end trunks the A units', each through its own length of Metal4 and Metal5. With the port on the
middle trunk it is within 0.05 % (``ab9e7ae``).

rppd pair
---------

``ResistorPair(name, ratio, segments, width, length, pattern)`` places rppd segments of one size, each a straight
stripe (b = 0), side by side in one row at a 0.3 um gap, with a dummy segment at both ends. Side A holds
``segments * ratio[0]`` segments in series and side B ``segments * ratio[1]``, arranged symmetrically about the
row's centre. The series links run on Metal3 tracks above and below the row, and links that overlap take separate
tracks. Every head reaches Metal3 through the same two Via1 cuts and two Via2 cuts, whether it ends in a link or
in a port, so every segment carries the same via resistance and the ratio of the two sides stays N. A substrate
guard ring surrounds the row, and the dummies' heads drop to its side straps through via stacks.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - net
   * - ``A1``, ``A2``
     - ends of side A, on Metal3
   * - ``B1``, ``B2``
     - ends of side B, on Metal3
   * - ``VSS``
     - guard ring, both heads of each dummy, and the bulk of every segment

The PCell draws a contact bar in each head at every legal width. The kit's DRC passes it only while the head's
Metal1 encloses the bar by CntB.h1 (0.05 um), which the PCell's own Metal1 does exactly, so the generator
keeps the PCell's head and refuses a layout that would narrow it. Segment sizes must lie on the 10 nm grid.

.. list-table:: Test cells
   :header-rows: 1

   * - cell
     - segment w / l
     - row (dummies as D)
     - area (um2)
   * - ``gw_rppd_1x1``
     - 1 / 4
     - D A B B A D, two segments a side
     - 130.1
   * - ``gw_rppd_1x4``
     - 1 / 4
     - D B B A B B D
     - 131.9

The geometry check finds each segment as a PolyRes body and its side by following the series chain from head to
head to a labelled port. It requires both sides' centroids within 10 nm of the row's centre, a dummy at both row
ends and nowhere else, every body of one size, side B holding N times the segments of side A, and a closed
substrate ring.

Both rppd cells are extracted with wire resistance (``parasitics = "rc"`` in ``signoff/primitives.toml``). With
capacitance alone the row ``resistor_ratio`` cannot see the links, and a first layout with one via per
transition and ports on Metal2 measured +1.19 % at tt once its wires had resistance. The shared via path above
brought it to +0.014 %.

One segment of 1 um by 4 um is rsh l / weff + 2 rz = 260 ohm x 4 um / 1.012 um + 2 x 35 ohm = 1097.7 ohm at
tt, where weff adds the model's two width offsets of 6 nm. The schematic simulates to 1097.7 ohm, which a test in
``tests/test_resistor_pair.py`` holds within 0.2 %.

cap_cmim array
--------------

``CapArray(name, ratio, side, width, length, pattern)`` places cap_cmim PCells of one size in a grid, the core in
common centroid (for 1:1 a cross-quad of cross-quads) and one ring of dummy units around it. The KLayout PCell
is placed rather than Magic's own cap_cmim, which ``guard 1`` turns into a cap_rfcmim. Each unit's TopMetal1 runs
past the top edge of its bottom plate to a Metal5 island, where a TopVia1 and a Via4 take it down to a Metal4
track along the row. Group A's track runs just inside its own row's bottom plate and group B's inside the plate
of the row above, so the plates shield both tracks from the TopMetal1. The tracks reach Metal3 trunks, A's at
the left and B's at the right. The bottom plates join in Metal5 bars along the rows and a strap at each end. A
dummy's island joins its own bottom plate, so both of its plates are on ``C`` and LVS drops it as shorted. The
pitches follow from TM1.b, since the top plates' TopMetal1 is the widest metal of the unit.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - net
   * - ``A``
     - top plates of group A, on Metal3
   * - ``B``
     - top plates of group B, on Metal3
   * - ``C``
     - every bottom plate, and both plates of each dummy, on Metal5

The schematic names the top plate first (``XC... A C cap_cmim w=5u l=5u``), as the kit's model and the LVS
compare expect. The generator refuses units below Mim.a and Mim.f, units whose PCell TopMetal1 would be narrower
than TM1.a, and sizes off the 10 nm grid.

.. list-table:: Test cells
   :header-rows: 1

   * - cell
     - unit w / l
     - core
     - area (um2)
   * - ``gw_cmim_1x1``
     - 5 / 5
     - 4 x 4 (ABBA, BAAB, BAAB, ABBA) in a 6 x 6 grid with 20 dummies
     - 2124.2

The geometry check finds each unit as a MIM plate, names it by the net of the TopMetal1 over its middle, and
requires both groups' centroids within 10 nm of the grid centre, a ring of dummies around a full grid, and each
group holding the unit count its ratio asks.

A 5 um square unit is cap_carea w l + 2 CJSW (w + l) = 1.5 fF/um2 x 25 um2 + 2 x 0.04 fF/um x 10 um = 38.3 fF by
the kit's cmim model, so a group of eight is 306.4 fF and the array 612.8 fF. An AC simulation of the schematic
gives the same three values, which a test in ``tests/test_cap_array.py`` holds within 0.2 %.

The project's own row ``cap_match`` compares the two top plates after extraction, each measured with the other
plates at ground. It holds the plates within 0.5 % of each other. The wiring adds about 40 fF to each plate,
and 11 fF of it couples A to B.

Measured rows
-------------

``signoff run signoff/primitives.toml`` at commit ``ab9e7ae`` gives the following figures on the extracted test
cells, and at ``f060a44`` those of the two sink cells, redrawn there with the channel's 30/3 units
(``build/signoff/primitives/spec/values.csv`` and the benches' run logs of each run). ``npn_ratio`` is out of
reach, as ``doc/reports/npn_ratio.rst`` shows.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``mirror_ratio`` (``gw_nmirror_1x4``)
     - within 1 %
     - +0.0053 %
     - +0.0082 %
     - +0.0031 %
     - +0.0071 %
   * - ``mirror_match_100u`` (``gw_nsink_1x1``), at ``f060a44``
     - within 0.1 %
     - -0.0017 %
     - -0.0017 %
     - -0.0013 %
     - -0.0021 %
   * - ``mirror_match_100u_row`` (``gw_nsink_1x1_row``), at ``f060a44``
     - within 0.1 %
     - +0.027 %
     - +0.033 %
     - +0.019 %
     - +0.034 %
   * - ``resistor_ratio`` (``gw_rppd_1x4``)
     - within 1 %
     - +0.014 %
     - +0.013 %
     - +0.013 %
     - +0.016 %
   * - side A of ``gw_rppd_1x4``
     -
     - 1117.1 ohm
     - 1212.9 ohm
     - 1237.4 ohm
     - 1009.4 ohm
   * - ``cap_match`` (``gw_cmim_1x1``)
     - within 0.5 %
     - -0.033 %
     - -0.030 %
     - -0.030 %
     - -0.036 %
   * - plate A of ``gw_cmim_1x1``
     -
     - 346.4 fF
     - 376.3 fF
     - 376.5 fF
     - 316.3 fF
   * - ``npn_ratio`` (``gw_npn_1x8``)
     - within 2 %
     - +2.81 %
     - +1.98 %
     - +4.49 %
     - +1.61 %

The mirrors and the resistor pairs are extracted with wire resistance, and the others with capacitance only.
Before the source feed of the single rows (commit ``6f31856``), ``mirror_ratio`` was -0.0002, +0.0022, -0.0012 and
+0.0006 % with the track fed from its right end. None
of these rows simulates mismatch.
