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
a contact strip above the diffusion, and the gate climbs to the tracks above the row. Every net has a Metal4 trunk
at the right. An NMOS array sits in a substrate ring on VSS and a PMOS array in an n-well ring on VDD. Every
terminal of a dummy is on the ring's net, and a dummy's gate joins its first source column on Metal1.

The finger width ``w / fingers`` must be a multiple of 10 nm, because the PCell draws no contacts on a narrow
finger that is off that grid. It must also hold a Via1 on its columns (0.29 um).

.. list-table:: ``MosMirror(name, kind, ratio, w, l, fingers, style, pattern)``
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
given as ``pattern``, a list of rows of A and B. ``CrossPair(name, kind, w, l, fingers)`` places ABBA in one row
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
     - 252.8
   * - ``gw_nmirror_1x4``
     - sg13_lv_nmos
     - 2 / 1, 2
     - D B B A B B D
     - 226.3
   * - ``gw_pmirror_1x2``
     - sg13_lv_pmos
     - 2 / 1, 2
     - D B A B D
     - 213.5
   * - ``gw_ncross``
     - sg13_lv_nmos
     - 1 / 0.5, 2
     - D A B B A D
     - 151.7
   * - ``gw_pcross``
     - sg13_lv_pmos
     - 1 / 0.5, 2
     - D A B B A D
     - 185.7

The geometry check finds each unit as a diffusion crossed by gate fingers and names it by the net of its drain
column, right of its first finger. It then requires the centroids of ``D1`` and ``D2`` within 10 nm of the centre
of the unit grid, a dummy at both ends of every row and nowhere else, the same finger count in every unit, and a
closed guard ring of the right kind around all of it.

The row ``mirror_ratio`` drives the input of ``gw_nmirror_1x4`` diode-connected from 10 uA and holds the output at
the input's voltage. Without mismatch the five units are identical after extraction, so the ratio is 4 to within
0.0003 % at every corner. With mismatch, 30 samples at tt (``signoff sim signoff/primitives.toml mirror_ratio
--corner tt --samples 30`` at commit ``4a5ab7c``) spread the error from -4.4 % to +5.7 % with a sigma of 2.7 %,
which is what a 2 um2 input unit gives. A mirror that must hold 1 % over mismatch needs units of about seven
times that area.
