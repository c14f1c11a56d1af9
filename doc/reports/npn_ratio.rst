npn_ratio out of reach
======================

The row ``npn_ratio`` holds the base-emitter voltage difference of the 1:8 test array (``gw_npn_1x8``), each
side at 10 uA, within 2 % of VT ln 8 at the corner's temperature. The bench ``npn_ratio`` drives both sides
diode-connected from 10 uA sources and prints the error against kT/q ln 8, which is also the hand calculation of
this figure.

Measured figures
----------------

``signoff run signoff/primitives.toml`` on a fresh clone of commit ``520faa9`` gives the following errors on the
extracted array (``build/signoff/primitives/spec/values.csv`` of that run).

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``dvbe_error_pct``
     - +2.81 %
     - +1.98 %
     - +4.49 %
     - +1.61 %

The row is met at ss_cold and ff_cold and missed at tt and ss_hot.

Analysis
--------

The error does not come from the layout. The kit's npn13G2 model (``sg13g2_hbt_mod.lib``) has an emission
coefficient nf = 1.018 at its tnom of 27 C and a temperature coefficient tnf = 1.5e-4 per kelvin, so
nf(T) = 1.018 (1 + 1.5e-4 (T - 27 C)). Every difference of base-emitter voltage is nf(T) VT ln 8, which is
1.80 % above VT ln 8 at 27 C and 3.30 % above it at 125 C before any other effect. The emitter resistance
re = 28.5 ohm of an Nx = 1 unit adds (10 uA - 1.25 uA) x 28.5 ohm = 0.25 mV, or 0.46 % of 53.7 mV at 27 C.
Forcing the collector currents, with the bases driven from sources of their own, moves no figure by more than
0.01 % in the study below, so base current plays no part. The extracted figures equal the schematic ones below, because Magic
extracts no wire resistance to an npn13G2, and the dummies and the common-centroid placement cannot change
nf.

Attempts
--------

Each attempt is the same 1:8 circuit, 10 uA a side, at the four locked corners. The first is the signed-off
array, from the ``signoff run`` above. The other two change the unit device on the schematic. They and the
base-current check were run by ``make npn-study`` (``studies/npn_ratio.py``) on the same clone of commit
``520faa9``, whose own row for npn13G2 Nx = 1 units in diode connection gives the same four figures as the extracted
array.

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 1: npn13G2 Nx = 1 units, ``gw_npn_1x8`` extracted
     - +2.81 %
     - +1.98 %
     - +4.49 %
     - +1.61 %
   * - npn13G2 Nx = 1 units on the schematic, collector currents forced (a check on base current, not an
       attempt)
     - +2.80 %
     - +1.98 %
     - +4.48 %
     - +1.61 %
   * - 2: npn13G2 Nx = 4 units, a quarter of the emitter resistance
     - +2.44 %
     - +1.38 %
     - +4.14 %
     - +1.28 %
   * - 3: npn13G2l le = 2.5 um units, nf = 1.004
     - +1.07 %
     - +0.06 %
     - +2.74 %
     - -0.08 %

The model's share alone, nf(T) - 1, computed by the same run of ``make npn-study`` from the model's nf and tnf:

.. list-table::
   :header-rows: 1

   * - model
     - -40 C
     - 27 C
     - 125 C
   * - npn13G2
     - +0.78 %
     - +1.80 %
     - +3.30 %
   * - npn13G2l
     - -0.61 %
     - +0.40 %
     - +1.88 %

No unit of the kit meets the row at 125 C, because even npn13G2l leaves 0.12 % for its emitter resistance and
every other term. The library keeps npn13G2 units, which the conveyors and the reference are planned with. The
row stays in ``signoff/pending`` as unmet, with the best figure of the signed-off array (+2.81 % at tt, +4.49 % at
ss_hot). npn13G2l units would meet the row at three corners of four, and are the choice to weigh if the
reference's curvature budget asks for a lower nf.
