gw_bandgap
==========

``gw_bandgap`` is the front end's reference block, a current-mode (Banba-type) bandgap that works from 1.14 V at
both temperature ends. An npn13G2 array of one unit against eight makes a PTAT current through R1, and an R2 across
each branch adds a CTAT current, Vbe over R2. An amplifier holds the two branch nodes equal and drives a PMOS mirror,
which copies the branch current into the output resistor that gives ``VBG`` below 1 V and into the NMOS mirror
outputs ``IREF`` (2.5 uA) and ``IBIAS`` (10 uA). Because ``IREF`` must stay within 2.2 to 2.8 uA at every corner
and temperature, the current and not ``VBG`` is made flat, and the output resistor is an rppd section in series with
an rhigh section whose negative tc cancels the rppd's. A replica conveyor holds ``VREF`` in the channel's window
through a PMOS output device, and the start-up circuit senses the PTAT voltage of the HBT branch.

Sizing
------

``gumwood/bandgap_sizing.py`` sizes the core on paper from the kit's model
files and from small ngspice runs of kit devices, and ``make sizing`` prints every table of this section after the
sizes. The module reads the npn13G2 emission coefficient from ``sg13g2_hbt_mod.lib`` (nf 1.018, rising by 1.5e-4/K),
the sheet resistance of each resistor corner from ``cornerRES.lib``, and the width offset, head resistance and
temperature coefficients of rppd and rhigh from ``resistors_mod.lib``. A missing or unreadable value stops it with
an error. On paper a segment's body is the sheet resistance times its length over its width plus the offset, with
tc1 and tc2, and each of its two heads has a resistance and tc of its own (rppd +170 ppm/K in the body and -950
ppm/K in the heads, rhigh -2300 ppm/K in both). This agrees with the kit's rppd and rhigh in ngspice within 0.02 %
at bcs and wcs, -40 C and 125 C (``tests/test_bandgap_sizing.py``).

.. list-table:: Sizes, ``SIZES`` and ``MIRROR_UNITS`` in ``gumwood/bandgap_sizing.py``, in um
   :header-rows: 1

   * - element
     - drawn as
     - size
     - role
   * - ``gw_bandgap_ptat``, side A
     - ``ResistorPair``, ratio (4, 18), one segment
     - 4 segments of rppd 1/28.54
     - R1
   * - ``gw_bandgap_ptat``, side B
     - the same pair
     - 18 segments of rppd 1/28.54
     - rppd section of the ``VBG`` resistor
   * - ``gw_bandgap_ctat``, sides A and B
     - ``ResistorPair``, ratio (1, 1), 30 segments
     - 30 segments of rppd 1/28.54 each
     - R2 of each branch
   * - rhigh section
     - no primitive yet
     - one segment of rhigh 1/6.46
     - rhigh section of the ``VBG`` resistor
   * - mirror unit
     - sg13_lv_pmos 4/8
     - two units a core branch and for ``VBG``, one for ``IREF``, four for ``IBIAS``
     - core mirror and its outputs
   * - ``IREF`` diode and output
     - sg13_lv_nmos 10/10, two fingers
     - one each
     - ``IREF`` sink, 1:1

Every rppd is the same segment, so each ratio is a segment count and the heads scale with the bodies. Both pairs
are drawn by ``ResistorPair`` and pass its geometry check (``draw`` and ``check`` at ``7ffcb57`` and the working
tree). ``gw_bandgap_ptat`` is 34.0 um by 36.9 um, and ``gw_bandgap_ctat`` is 83.4 um by 36.9 um. The sizing
pairs R1 with the ``VBG`` section in the table above; the schematic (section "Schematic") draws the same segments
with R1 in a pair of its own and the ``VBG`` section split at the replica's tap, and its mirror devices are its own.

Delta-Vbe
~~~~~~~~~

The array's run forces 2 uA of collector current into one unit and into eight units in parallel, each base on its
collector, in the HBT section that each locked corner uses. Delta-Vbe is 1.3 % above VT ln 8 at -40 C and 4.1 %
above it at 125 C. Most of that is the rising emission coefficient. The rest, 0.5 % to 0.8 % above n VT ln 8, comes
mostly from the model's reverse Early voltage (ver = 5.3 V), which acts on the 42 to 74 mV between the two sides'
Vbe. The HBT corners move Vbe by +8 mV (wcs) and -6 mV (bcs) at 27 C and delta-Vbe by less than 0.03 mV. Each
later figure moves Vbe on paper from the run's 2 uA to the HBT branch's own current by n VT ln(I / 2 uA).

.. list-table:: Delta-Vbe of the 1:8 array at 2 uA a side, ``make sizing`` at ``7ffcb57`` and the working tree
   :header-rows: 1

   * - HBT
     - temp
     - Vbe
     - delta-Vbe
     - VT ln 8
     - n
     - n VT ln 8
     - over VT ln 8
   * - typ (tt)
     - -40 C
     - 771.0 mV
     - 42.32 mV
     - 41.78 mV
     - 1.0078
     - 42.10 mV
     - +1.30 %
   * - typ (tt)
     - 27 C
     - 683.8 mV
     - 55.08 mV
     - 53.78 mV
     - 1.0180
     - 54.75 mV
     - +2.42 %
   * - typ (tt)
     - 125 C
     - 546.9 mV
     - 74.27 mV
     - 71.35 mV
     - 1.0330
     - 73.70 mV
     - +4.09 %
   * - wcs (ss_cold, ss_hot)
     - -40 C
     - 777.2 mV
     - 42.34 mV
     - 41.78 mV
     - 1.0078
     - 42.10 mV
     - +1.34 %
   * - wcs (ss_cold, ss_hot)
     - 27 C
     - 691.7 mV
     - 55.10 mV
     - 53.78 mV
     - 1.0180
     - 54.75 mV
     - +2.44 %
   * - wcs (ss_cold, ss_hot)
     - 125 C
     - 557.7 mV
     - 74.28 mV
     - 71.35 mV
     - 1.0330
     - 73.70 mV
     - +4.11 %
   * - bcs (ff_cold)
     - -40 C
     - 766.3 mV
     - 42.31 mV
     - 41.78 mV
     - 1.0078
     - 42.10 mV
     - +1.26 %
   * - bcs (ff_cold)
     - 27 C
     - 677.6 mV
     - 55.07 mV
     - 53.78 mV
     - 1.0180
     - 54.75 mV
     - +2.39 %
   * - bcs (ff_cold)
     - 125 C
     - 538.7 mV
     - 74.25 mV
     - 71.35 mV
     - 1.0330
     - 73.70 mV
     - +4.08 %

Core resistors and branch current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The branch current is delta-Vbe/R1 + Vbe/R2. R1 and R2 are solved from the typical run for 4.93 uA at 27 C and the
same current at -40 C and 125 C, so the current's rise through the PTAT term cancels the rppd's own tc1. The drawn
counts of 4 and 30 segments give R2/R1 = 7.5 against the 7.546 wanted, and the segment length of 28.54 um puts
4.93 uA at 27 C. The branch current at tt then stays between 4.909 and 4.931 uA from -40 C to 125 C, 27 ppm/K as a
box. The ends bow down with the curvature of Vbe and of the PTAT term, and the rounded ratio leaves a tilt of
-8 ppm/K. The branch current is 4.93 uA rather than the plan's 5 uA, which puts the least and greatest ``IREF`` of
the budget equally far inside the row.

The check deck places the kit's npn13G2 and the drawn ``ResistorPair`` subcircuits around an ideal amplifier and
mirror (one transconductance of 1 A/V into each branch and the ``VBG`` branch) and sweeps the temperature from 27 C
outwards. It agrees with the paper within 0.02 %.

.. list-table:: Core resistors, rppd at 27 C and typ, ``make sizing`` at ``7ffcb57`` and the working tree
   :header-rows: 1

   * - resistor
     - wanted
     - drawn
     - segments x w/l um
   * - R1, PTAT
     - 29.50 kohm
     - 29.61 kohm
     - 4 x 1/28.54
   * - R2, CTAT, each branch
     - 222.64 kohm
     - 222.07 kohm
     - 30 x 1/28.54

.. list-table:: Branch current at tt, paper and check deck, ``make sizing`` at ``7ffcb57`` and the working tree
   :header-rows: 1

   * - temp
     - R1
     - R2
     - PTAT
     - Vbe
     - CTAT
     - branch
     - check
   * - -40 C
     - 29.35 kohm
     - 220.10 kohm
     - 1.442 uA
     - 764.4 mV
     - 3.473 uA
     - 4.915 uA
     - 4.914 uA
   * - 27 C
     - 29.61 kohm
     - 222.07 kohm
     - 1.860 uA
     - 681.9 mV
     - 3.070 uA
     - 4.931 uA
     - 4.930 uA
   * - 125 C
     - 30.18 kohm
     - 226.39 kohm
     - 2.460 uA
     - 554.3 mV
     - 2.448 uA
     - 4.909 uA
     - 4.909 uA

VBG
~~~

The ``VBG`` branch carries the branch current through the rppd section, 18 segments of the ptat pair (133.2 kohm),
and an rhigh section of 9.71 kohm. That is 0.0729 of the rppd section, the fraction of least box drift on paper,
against the 0.074 that the two tc1 alone would give. ``VBG`` is 0.705 V. Its box drift at tt from -40 C to 125 C in
5 C steps is 2.0 ppm/C on paper and 2.7 ppm/C in the check deck, against 163 ppm/C for the rppd section alone.
Because rhigh spreads by -25 % and +25 % over the resistor corners and rppd by -10 % and +10 %, ``VBG`` moves by
about -1.1 % at bcs and +0.9 % at wcs, which no row bounds.

.. list-table:: VBG at tt, paper and check deck, ``make sizing`` at ``7ffcb57`` and the working tree
   :header-rows: 1

   * - temp
     - VBG
     - check
   * - -40 C
     - 0.7046 V
     - 0.7045 V
   * - 27 C
     - 0.7049 V
     - 0.7048 V
   * - 125 C
     - 0.7046 V
     - 0.7047 V

IREF budget
~~~~~~~~~~~

The ``iref`` row is judged at 0.3 V on ``IREF``, and signoff runs it at each locked corner at -40, 27 and 125 C.
ss_cold and ss_hot differ only in temperature, so they share their rows. Each row takes the rppd sheet of its
resistor corner, the rppd body's tc at its temperature, the HBT corner's Vbe and delta-Vbe, and the branch current
on paper. An ngspice deck of the kit's MOS devices at the corner's process, supply and temperature then gives
``IREF``. An ideal amplifier holds the core's PMOS (two units) at the branch node's voltage while it carries the
branch current, its one-unit copy feeds the NMOS diode, and the NMOS output's drain is set to 0.1, 0.3 and 0.6 V. The
mirror error is ``IREF`` at 0.3 V against half the branch current. It comes from the copy's larger source-drain
voltage and from the output's 0.3 V against the diode's gate voltage.

.. list-table:: IREF budget, ``make sizing`` at ``7ffcb57`` and the working tree
   :header-rows: 1

   * - corner
     - temp
     - MOS
     - res
     - HBT
     - supply
     - rppd ohm/sq
     - rppd tc
     - Vbe
     - delta-Vbe
     - branch
     - mirror error
     - IREF 0.1 V
     - IREF 0.3 V
     - IREF 0.6 V
     - row
   * - tt
     - -40 C
     - tt
     - typ
     - typ
     - 1.2 V
     - 260
     - -0.96 %
     - 764.4 mV
     - 42.32 mV
     - 4.915 uA
     - +0.20 %
     - 2.213 uA
     - 2.463 uA
     - 2.680 uA
     - met, 0.263 uA inside
   * - tt
     - 27 C
     - tt
     - typ
     - typ
     - 1.2 V
     - 260
     - +0.00 %
     - 681.9 mV
     - 55.08 mV
     - 4.931 uA
     - +0.75 %
     - 2.130 uA
     - 2.484 uA
     - 2.674 uA
     - met, 0.284 uA inside
   * - tt
     - 125 C
     - tt
     - typ
     - typ
     - 1.2 V
     - 260
     - +2.05 %
     - 554.3 mV
     - 74.27 mV
     - 4.909 uA
     - +1.63 %
     - 1.919 uA
     - 2.494 uA
     - 2.653 uA
     - met, 0.294 uA inside
   * - ss_cold, ss_hot
     - -40 C
     - ss
     - wcs
     - wcs
     - 1.14 V
     - 286
     - -0.96 %
     - 768.7 mV
     - 42.34 mV
     - 4.491 uA
     - -0.54 %
     - 2.008 uA
     - 2.233 uA
     - 2.437 uA
     - met, 0.033 uA inside
   * - ss_cold, ss_hot
     - 27 C
     - ss
     - wcs
     - wcs
     - 1.14 V
     - 286
     - +0.00 %
     - 687.4 mV
     - 55.10 mV
     - 4.509 uA
     - +0.08 %
     - 1.942 uA
     - 2.257 uA
     - 2.436 uA
     - met, 0.057 uA inside
   * - ss_cold, ss_hot
     - 125 C
     - ss
     - wcs
     - wcs
     - 1.14 V
     - 286
     - +2.05 %
     - 561.7 mV
     - 74.28 mV
     - 4.496 uA
     - +1.04 %
     - 1.760 uA
     - 2.271 uA
     - 2.422 uA
     - met, 0.071 uA inside
   * - ff_cold
     - -40 C
     - ff
     - bcs
     - bcs
     - 1.26 V
     - 234
     - -0.96 %
     - 761.8 mV
     - 42.31 mV
     - 5.441 uA
     - +0.93 %
     - 2.465 uA
     - 2.746 uA
     - 2.980 uA
     - met, 0.054 uA inside
   * - ff_cold
     - 27 C
     - ff
     - bcs
     - bcs
     - 1.26 V
     - 234
     - +0.00 %
     - 678.5 mV
     - 55.07 mV
     - 5.455 uA
     - +1.38 %
     - 2.360 uA
     - 2.765 uA
     - 2.969 uA
     - met, 0.035 uA inside
   * - ff_cold
     - 125 C
     - ff
     - bcs
     - bcs
     - 1.26 V
     - 234
     - +2.05 %
     - 549.7 mV
     - 74.25 mV
     - 5.426 uA
     - +2.22 %
     - 2.110 uA
     - 2.773 uA
     - 2.943 uA
     - met, 0.027 uA inside

Every row holds. The least ``IREF`` is 2.233 uA at ss and -40 C, 0.033 uA inside the row, and the greatest is
2.773 uA at ff_cold and 125 C, 0.027 uA inside. That leaves 1 % to 1.5 % on each side for what the budget leaves
out, which is the core amplifier's offset and gain, mismatch (the ``iref_mismatch`` row), leakage and the layout.

The output compliance falls short of the port table. From 0.1 V to 0.6 V ``IREF`` spans 1.760 uA (ss, 125 C,
0.1 V) to 2.980 uA (ff_cold, -40 C, 0.6 V), because an sg13_lv_nmos at 2.5 uA has a low output resistance even at
10 um length and leaves saturation near 0.1 V at 125 C. At 0.1 V six of the nine rows are below 2.2 uA, and at
0.6 V the three ff_cold rows are above 2.8 uA. The channel holds the pin near its conveyors' emitter voltage,
0.245 V to 0.293 V, a little below the row's 0.3 V.

.. list-table:: Sized branches at each corner's own temperature, ``make sizing`` at ``7ffcb57`` and the working tree
   :header-rows: 1

   * - corner
     - temp
     - branch
     - supply
   * - tt
     - 27 C
     - 4.931 uA
     - 39.4 uA
   * - ss_cold
     - -40 C
     - 4.491 uA
     - 35.9 uA
   * - ss_hot
     - 125 C
     - 4.496 uA
     - 36.0 uA
   * - ff_cold
     - -40 C
     - 5.441 uA
     - 43.5 uA

The sized branches draw 39.4 uA at tt and 43.5 uA at ff_cold, against the plan's 40 uA for them at tt (two core
branches of 5 uA, 5 uA for ``VBG`` and about 25 uA for ``IREF`` and ``IBIAS`` with their diodes).

Schematic
---------

``gw_bandgap`` is written by ``gumwood.blocks.bandgap`` from ``gumwood/templates/bandgap.spice.j2``, and ``make
schematics`` writes ``build/spice/gw_bandgap.spice``. It holds kit devices and the library's primitives only, with
no ideal element.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - ``VDD``, ``VSS``
     - supply and ground
   * - ``VREF``
     - the conveyors' common base, held by the replica loop
   * - ``IREF``
     - sinks 2.5 uA
   * - ``IBIAS``
     - sinks 10 uA
   * - ``VBG``
     - the sub-1 V bandgap voltage, about 0.70 V

The core is the sizing's, drawn as the library's primitives. ``gw_bandgap_array`` is the 1:8 ``NpnArray`` with every
unit an instance of its own. The two R2 are ``gw_bandgap_ctat``, 30 segments a side. R1 is ``gw_bandgap_ptat``, two
segments a side in series, and the ``VBG`` branch's rppd section is ``gw_bandgap_vbg``, 10 segments above the tap
and 8 below it, so the sizing's 4 and 18 segments are drawn in two pairs that expose the tap. The rhigh section is a
kit device of 1/6.46. The core amplifier is an NMOS pair of 4/2 with PMOS loads of 1/2, whose output ``PG`` drives
the core mirror ``gw_bandgap_core_copies`` (two 1/2 units a branch) and carries a 20 x 20 cap_cmim to ``VDD``.
``gw_bandgap_copies`` copies the branch current into the NMOS diode and into ``VBG``. The NMOS units are 5/10:
``gw_bandgap_outputs`` holds the diode (two units) and ``IBIAS`` (four), ``gw_bandgap_sinks`` ``IREF`` (one) and the
core amplifier's tail (two), and ``gw_bandgap_standing`` the replica's 10 uA and a standing 5 uA on ``VREF``. The
mirror devices are not the sizing's 4/8 PMOS and 10/10 NMOS: the core's PMOS units of 1/2 keep its amplifier out of a
second operating point that a 2/2 unit showed in a scratch run, and 5/10 NMOS units centre ``IREF`` at 0.3 V.

``VREF`` is held by a replica conveyor, an npn13G2 of Nx = 1 with its base on ``VREF`` and 10 uA out of its emitter,
two fifths of the channel Q1's current density. A PMOS pair compares the replica's emitter with ``TAP``, and a second
stage drives the diode that the 10/0.5 output device mirrors, so that the output device's gate can reach the supply
when the load falls. ``TAP`` is 8 of the 18 rppd segments of the ``VBG`` branch, a ratio of like resistors. A
200/100 NMOS on ``VREF`` is the loop's reservoir, about 160 pF of gate.

The start-up senses the HBT branch's own current. Four npn13G2 units on the base of the eight carry a copy of their
unit current, mirrored by a PMOS pair into ``Y`` against an NMOS of 0.15/80 whose gate is on ``VDD``. While the
array carries little current ``Y`` is low, and two 0.15/2 PMOS devices inject current into ``A`` and into the NMOS
diode. Once the array conducts, ``Y`` rises to the supply and the injectors are off. Every bench finds the running
state with neither ``.nodeset`` nor ``.ic``.

Benches
~~~~~~~

Each bench feeds ``gw_bandgap`` from the corner's supply, holds ``IREF`` at 0.3 V and ``IBIAS`` at 0.6 V, and
biases an npn13G2 of Nx = 4 at 100 uA from a supply of its own, as the channel's Q1.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - prints
   * - ``dc``
     - operating point, ``IREF`` moved to 0.1 and 0.6 V, supply swept from 1.14 to 1.26 V
     - ``iref_ua``, ``ibias_ua``, ``supply_ua`` (``VDD`` with both outputs' currents), ``vref_window_v``,
       ``iref_compliance_ua`` (twice), ``vref_line_mv``
   * - ``tempco``
     - DC sweep of temperature from -40 to 125 C
     - ``drift_ppm_per_c``, the box method over the mean of ``VBG``
   * - ``load``
     - 20 uA step of ``VREF`` load with a 100 ps edge, ``cvref`` of 2 pF and 8 pF
     - ``vref_step_mv``, the largest deviation within 2 us
   * - ``fallback``
     - a command, ``gumwood.fallback``: the core amplifier cut from ``PG`` in a copy of the netlist, ``PG`` swept
       from 0.2 to 0.8 V below ``VDD``, once without the start-up's injectors and once with them
     - the running PTAT voltage over R1, the amplifier's 3 sigma offset, and in percent of the running PTAT
       voltage and ``IREF`` the fall-back point and the start-up's release point
   * - ``loop``
     - a command, ``gumwood.loop``: the ``VREF`` loop opened at its amplifier's input in a copy of the netlist, a
       1 GH choke from the replica's emitter and a 1 F injection, AC from 1 Hz to 1 GHz, at 1.14 and 1.26 V,
       ``cvref`` of 2 pF and 8 pF and 0 and 20 uA of load
     - ``phase_margin_deg`` at the first crossover of the loop gain, ``crossover_hz``, ``loop_gain_db`` at 1 Hz

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

Every row of ``signoff/bandgap.toml`` at every corner, from ``spec/values.csv`` of ``signoff run
signoff/bandgap.toml`` at ``a34935a``, written by ``python -m gumwood.datasheet build/signoff/bandgap/spec/values.csv
--config signoff/bandgap.toml``. A cell with three values is the row at -40, 27 and 125 C, least first, one with
two is a pair (mean - 3 sigma and mean + 3 sigma, or the two cases of the row), and ``vref_phase_margin`` gives all
eight of its cases at each corner. ``iref_mismatch`` runs 40 samples at
tt. ``gw_bandgap`` has no layout yet, so every figure is the schematic's.

.. generated by python -m gumwood.datasheet from build/signoff/bandgap/spec/values.csv of the signoff run at a34935a

.. list-table:: gw_bandgap on the schematic, signoff run at a34935a
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``iref``
     - uA
     - 2.455 / 2.46 / 2.465
     - 2.234 / 2.237 / 2.241
     - 2.234 / 2.237 / 2.241
     - 2.725 / 2.737 / 2.741
   * - ``iref_mismatch``
     - uA
     - 2.233 / 2.68
     - no value
     - no value
     - no value
   * - ``startup_fast``
     - uA
     - no value
     - no value
     - no value
     - no value
   * - ``startup_slow``
     - uA
     - no value
     - no value
     - no value
     - no value
   * - ``startup_dip``
     - uA
     - no value
     - no value
     - no value
     - no value
   * - ``line``
     - mV
     - 0.5178
     - 1.142
     - 1.638
     - 0.6492
   * - ``vref_load_step``
     - mV
     - 7.576 / 7.63
     - 9.881 / 9.914
     - 11.22 / 11.29
     - 5.282 / 5.321
   * - ``supply_current``
     - uA
     - 70.35
     - 64.46
     - 59.79
     - 89.59
   * - ``drift``
     - ppm/C
     - 65.82
     - 87.09
     - 87.09
     - 39.27
   * - ``vref_window``
     - V
     - 0.2649
     - 0.2669
     - 0.257
     - 0.269
   * - ``ibias``
     - uA
     - 10.32 / 10.46 / 10.53
     - 9.415 / 9.525 / 9.582
     - 9.415 / 9.525 / 9.582
     - 11.44 / 11.61 / 11.69
   * - ``iref_compliance``
     - uA
     - 1.953 / 2.615
     - 1.939 / 2.396
     - 1.539 / 2.354
     - 2.346 / 2.923
   * - ``vref_phase_margin``
     - deg
     - 51.64 / 52.15 / 60.72 / 61.2 / 67 / 67.43 / 68.26 / 68.69
     - 48.06 / 48.57 / 67.02 / 67.46 / 76.17 / 76.53 / 93.15 / 93.42
     - 58.8 / 59.33 / 65.93 / 66.41 / 72.96 / 73.07 / 73.33 / 73.44
     - 50.96 / 51.44 / 59.81 / 60.27 / 76.32 / 76.68 / 104.7 / 104.9

``iref``, ``iref_mismatch``, ``line``, ``supply_current``, ``vref_window`` and ``vref_phase_margin`` hold at every
corner. ``IREF`` spans 2.234 to 2.741 uA, close to the sizing's 2.233 to 2.773 uA. The least phase margin is 48.1
degrees, at ss_cold and 1.26 V with 20 uA of load. ``supply_current`` reaches 89.6 uA at ff_cold. It was 81.0 uA there
with a reservoir of half the area (``signoff run`` at ``1130b51``), which points to the reservoir's gate leakage. ``ibias`` misses at ff_cold, because ``IBIAS`` is 4.24 times
``IREF`` where the mirror's ratio is 4, and ``iref_compliance`` misses at 0.1 V on the pin (1.54 uA at ss_hot) and at
0.6 V at ff_cold (2.92 uA). ``vref_load_step`` leaves 5.3 to 11.3 mV against 5 mV, so the reservoir and the loop's
crossover still fall short of design review B1. The stretch row ``drift`` gives 39 to 87 ppm/C against the
sizing's 2 ppm/C with an ideal amplifier and mirror. The start-up rows are not built yet. ``signoff/pending`` lists each
unmet row with its figure.

Start-up against the fall-back point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With an input offset the core amplifier pushes the core back to zero below the point at which the amplifier's input,
``B`` less ``A``, first reaches the offset; in the resistor-only state that input is near zero. The ``fallback``
bench finds that point for the 3 sigma offset of the 4/2 NMOS pair alone, 5.85 mV from the kit's 3.9 mV um, and the
point at which ``Y`` passes half the supply and the injectors let go. ``signoff sim signoff/bandgap.toml fallback
--corner tt,ss_cold,ff_cold --at temp=-40,27,125`` at ``0606edc`` gives, in percent of the running PTAT voltage
(IREF's share in parentheses):

.. list-table:: Fall-back and release points, signoff sim at 0606edc
   :header-rows: 1

   * - corner
     - temperature
     - fall-back point, %
     - release point, %
   * - tt
     - -40 C
     - 3.1 (61.4)
     - 50.7 (85.8)
   * - tt
     - 27 C
     - 1.9 (49.0)
     - 29.0 (71.8)
   * - tt
     - 125 C
     - 1.4 (31.1)
     - 15.1 (51.0)
   * - ss_cold
     - -40 C
     - 3.2 (61.5)
     - 43.8 (81.3)
   * - ss_cold
     - 27 C
     - 2.1 (49.4)
     - 27.3 (66.8)
   * - ss_cold
     - 125 C
     - 1.3 (31.4)
     - 14.1 (47.8)
   * - ff_cold
     - -40 C
     - 3.1 (61.3)
     - 54.1 (93.1)
   * - ff_cold
     - 27 C
     - 1.7 (48.6)
     - 32.1 (75.5)
   * - ff_cold
     - 125 C
     - 1.3 (30.8)
     - 15.7 (54.4)

The start-up lets go well above the fall-back point everywhere. At -40 C the core falls back below 61 % of its
current, as design review B2 found with an ideal core (57 to 62 %). The release point spans 14 to 54 % of the PTAT
voltage against the plan's 20 to 50 %; at ff_cold and -40 C the injectors hold until the core carries 93 % of its
current. The start-up rows and the rows with the offset in both signs come with the start-up benches.

