gw_channel
==========

The channel counts detector pulses in current mode. Two npn13G2 conveyors take the detector current and the
reference current ``IREF``, a folded link turns the difference of their collector currents into a voltage, and a
decision stage, two buffers, an output stage and an inverter chain make one ``OUT`` pulse per counted pulse. The
first sections give the link as the link study chose it. The channel schematic, its benches and its measured rows
follow from the section "Channel schematic" on.

Every figure below names the run that made it. ``make link-study`` at commit ``1f24b61`` wrote the first
``doc/reports/link_study.rst`` (40 fixed seeds at each corner) and printed the Q2 and ``VREF`` window tables, and
``make sizing`` and ``tests/test_sizing.py`` at the same commit gave the hand calculation and the simulated input
resistance. The mirrors were later redrawn to fit the strip (section "Fingering for the strip"), and the link
study was rerun at ``e6bfb6c``. The sink, threshold and train figures of the link below are from that run, and the
rest from ``1f24b61``. The study uses ideal sources for ``VREF``, ``IREF`` and the 10 uA of ``IBIAS``, because the reference
block does not exist yet. All sizes are W/L in um.

Conveyor
--------

Q1 is an npn13G2 of Nx = 4 with its base on ``VREF`` and its emitter on the input node. Its emitter sink is an
sg13_lv_nmos of 160/8 in four fingers of 40 um, a 4:1 copy of a one-finger diode that carries 25 uA, two and a half
times the 10 uA taken from ``IBIAS``, so both conveyors rest at 100 uA. The detector draws its current out of the emitter, and Q1 carries the bias plus the input current.

The input resistance at rest is close to VT/IC. The sizing code gives 258.6 ohm at 27 C, a bare conveyor gives
271.8 ohm from a DC sweep and 277.2 ohm from an AC run at 10 MHz (``tests/test_sizing.py``), and the link study
gives 275 ohm at tt with the sink's drain capacitance in place. The reference paper ran its conveyor at 3.5 mA,
which gives 7.4 ohm and a 2.2 ps input pole with 0.3 pF. At 100 uA the pole is 105 ps at tt and 182 ps at ss_hot,
where the sizing code takes the sink's own drain capacitance into account. The 30 ohm stretch row would need about
0.9 mA, nine times the bias and nine times the sinks' share of the threshold error, so it is left unmet.

The sink must be saturated at rest at every corner, because the threshold is set there and a sink in triode turns
the emitter voltage difference of the two Q1 into current. At full input it may leave saturation as long as the
transfer row holds. At ss_cold it carries 98.0 uA at rest and 96.0 uA at 1.25 mA with 114 fF and 116 fF on its
drain. At ss_hot it is 24 mV above saturation at rest and 81 mV below it at 1.25 mA, where it carries 88.4 uA and
582 fF. The lost 10.8 uA is 0.9 % of the input span. The sizing code's sink alone at 0.27 V shows 230 fF at ss_hot
against 104 fF at the first link study's operating point (118 fF at ``e6bfb6c``), because its drain capacitance
rises steeply near the edge of saturation, so the 182 ps pole above is the slower estimate.

No compared current is set by an npn13G2 area. The two conveyors' currents are set by their matched sinks, and Q1's
area only moves its emitter voltage. A bare pair (collectors held, inputs open) gives a balance current of 0.17 uA
sigma at tt and 0.20 uA at ss_cold over 40 seeds.

Link
----

A resistive collector load can't work at 1.14 V. The forward base-collector voltage of Q1 must stay below 0.3 V at
1.25 mA, which holds the collector within about 0.3 V of the supply, and at 250 ohm the 2.5 uA threshold is 0.6 mV.
The chosen link folds the collector current instead.

.. list-table:: Folded link, per conveyor
   :header-rows: 1

   * - device
     - size
     - role
   * - ``gw_link_folds``, one side
     - sg13_lv_pmos 80/4, 8 fingers
     - fold source, 120 uA from ``VDD`` into the collector
   * - ``XMC``
     - sg13_lv_pmos 8/0.13
     - common gate, carries the fold source's current less Q1's (20 uA at rest) into the load
   * - ``gw_link_loads``, one side
     - rppd 1/40 in four segments (10.7 kohm)
     - fold load from ``D`` to ``VSS``
   * - ``XQ2_0``, ``XQ2_1``
     - two npn13G2 of Nx = 1
     - common-emitter amplifier on the collector, drives the common gate
   * - ``XML``
     - sg13_lv_pmos 8/0.5, 8 fingers
     - Q2's load, 40 uA
   * - ``XMB``, ``XMP``
     - 2/0.13 and 4/0.13
     - inverter on Q2's collector
   * - ``XMCL``
     - sg13_lv_pmos 40/0.13, 4 fingers
     - clamp from ``VDD`` into the collector

Q2 holds the collector at its own base-emitter voltage, a regulated cascode. The collector rests at 0.83 V at
ss_cold and 0.64 V at ss_hot, so the fold source keeps at least 0.3 V across it. The two ``D`` nodes differ by 10.7
kohm times the difference of the two collector currents, 27 mV at rest and none at the threshold. Above 20 uA of
input the fold current reaches zero, Q2's collector rises, and the inverter turns the clamp on, which then carries
the rest of the input current. The forward VBC at 1.25 mA is 0.273 to 0.277 V at the four corners. The common gate
needs most of the collector voltage as source-gate voltage, so Q2's own collector sits at about 0.1 V and Q2 works
at the edge of saturation, most of all at ss_hot. In a trial that was not kept, a source follower that lifted Q2
out of saturation made the loop ring, and the compensation it needs was not designed in this study. The channel's
own clamps close a loop through Q2 with 62 to 99 dB of gain and no phase margin (section "Held input and the clamp
loop"). The channel schematic replaces this clamp and puts the common gate in a well of its own (section
"Repair of the decision path").

Decision stage
--------------

The decision stage compares the two ``D`` nodes with a PMOS pair of 4/0.5 fed by split tails of 8/2 in four fingers.
The tails are joined by an rppd of 0.5/40 in parallel with a 12 by 12 cap_cmim, which lowers the stage's DC gain
and keeps its high-frequency gain, so the slow ``D`` nodes (10.7 kohm against the pair's gates) see their pole
offset by a zero. Each output is loaded by an rppd of 1.5/60 beside the reference paper's diode load (M3, M6,
sg13_lv_nmos 0.3/1) and cross-coupled pair (M4, M5, 0.15/1, Figure 5 of *A Current-Mode Photon Counting Circuit for
Long-Range LiDAR Applications*). The resistors set the load, so the stage is not expected to latch or to show
hysteresis. A falling sweep was not run. A count is ``OP`` rising through ``OM``. Because the resistors and not M3
and M6 set the load, shrinking the diode loads is not expected to make this stage latch, and the planted fault that
does so may stay a listed miss.

The templates are ``gumwood/templates/channel_link.spice.j2`` (subcircuits ``gw_conveyor_detector``,
``gw_conveyor_reference``, ``gw_link_bias``, ``gw_decision`` and ``gw_link``), rendered by
``gumwood.blocks.link.link_spice`` from the sizes in ``gumwood.blocks.link.CHOSEN``. Every bias is mirrored from
``IBIAS`` in ``gw_link_bias``. The detector's Q1 is ``XCD.XQ1`` and its Q2 ``XCD.XQ2_0`` and ``XCD.XQ2_1``.

The matched parts are the library's primitives, and the link study simulates them as they are.

.. list-table:: Primitives of the link
   :header-rows: 1

   * - subcircuit
     - primitive
     - units
   * - ``gw_link_sinks``
     - ``MosMirror`` sg13_lv_nmos 1:1, AB over BA with end dummies, ``IN`` and ``IREF`` apart
     - 80/8 in 2 fingers, two a side
   * - ``gw_link_folds``
     - ``MosMirror`` sg13_lv_pmos 1:1, AB over BA with end dummies
     - 40/4 in 4 fingers, two a side
   * - ``gw_link_loads``
     - ``ResistorPair`` 1:1
     - four rppd segments of 1/10 a side
   * - ``gw_decision_tails``
     - ``MosMirror`` sg13_lv_pmos 1:1, AB over BA with end dummies
     - 4/2 in 2 fingers, two a side
   * - ``gw_decision_loads``
     - ``ResistorPair`` 1:1
     - four rppd segments of 1.5/15 a side

Q1, Q2, the common gate, the clamp, the decision pair, the degeneration and its cap, and M3 to M6 are kit devices.
M4 and M5 are 0.15 um wide, too narrow for ``CrossPair``, whose fingers must hold a Via1.

VREF
----

``VREF`` is Vbe of an npn13G2 of Nx = 4 at 100 uA plus 0.27 V, so it falls with temperature like a Vbe and the
emitter node stays at 0.27 V at every corner.

.. list-table:: VREF of the link study
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - VREF
     - 1.021 V
     - 1.099 V
     - 0.919 V
     - 1.088 V

The slope is about -1.1 mV/K. At ss_cold ``VREF`` sits 41 mV below the 1.14 V supply, so the reference block's
output stage needs a dropout below that, and below 66 mV at the window's lower edge. The offset above Vbe is
bounded on both sides (``studies/vref_window.py``).

.. list-table:: Sink margin at rest and forward VBC at 1.25 mA against the offset
   :header-rows: 1

   * - offset
     - sink margin at ss_hot
     - VBC at ss_hot
     - VBC at tt
   * - 0.23 V
     - -13 mV
     - 0.237 V
     - 0.235 V
   * - 0.25 V
     - +6 mV
     - 0.257 V
     - 0.255 V
   * - 0.27 V
     - +26 mV
     - 0.277 V
     - 0.275 V
   * - 0.29 V
     - +46 mV
     - 0.297 V
     - 0.295 V
   * - 0.31 V
     - +66 mV
     - 0.317 V
     - 0.315 V

The sink margin is its drain-source voltage above the model's saturation voltage, and ss_hot has the least of it.
The VBC figures of ss_cold and ff_cold lie within 4 mV of those shown. Below an offset of 0.245 V the emitter sink
leaves saturation at rest at ss_hot, and above 0.293 V the forward VBC passes 0.3 V. The reference block must
therefore hold ``VREF`` between 0.245 V and 0.293 V above that Vbe at every corner, 0.27 V within 24 mV. A flat
``VREF`` has no such window, because Vbe moves by 180 mV between -40 C and 125 C.

Threshold budget
----------------

Each current source in the compared path contributes its own relative mismatch times its current, and the decision
pair contributes its offset divided by the fold load. The sizing code reads the coefficients from the kit's
mismatch libraries (delvto 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, 1.5 % um for the rppd sheet)
and the sink's gm/Id from an operating point.

.. list-table:: Threshold error at 3 sigma, sizing code and Monte Carlo
   :header-rows: 1

   * - contributor
     - current
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - emitter sinks, 160/8
     - 100 uA
     - 0.49 uA
     - 0.61 uA
     - 0.36 uA
     - 0.62 uA
   * - fold sources, 80/4
     - 120 uA
     - 0.51 uA
     - 0.51 uA
     - 0.51 uA
     - 0.51 uA
   * - fold loads, rppd 1/40
     - 20 uA
     - 0.20 uA
     - 0.20 uA
     - 0.20 uA
     - 0.20 uA
   * - decision pair, 4/0.5 over 10.4 kohm (heads left out)
     - 20 uA
     - 0.63 uA
     - 0.63 uA
     - 0.63 uA
     - 0.63 uA
   * - sizing code, root sum of squares
     -
     - 0.97 uA
     - 1.04 uA
     - 0.91 uA
     - 1.05 uA
   * - Monte Carlo, 40 seeds, 3 sigma about the mean
     -
     - 1.38 uA
     - 1.33 uA
     - 1.29 uA
     - 1.66 uA
   * - Monte Carlo, error at mean minus and plus 3 sigma
     -
     - -1.36, +1.40 uA
     - -1.32, +1.33 uA
     - -1.23, +1.35 uA
     - -1.67, +1.66 uA

The sizing code's rows are from ``1f24b61`` and the Monte Carlo's from the link study at ``e6bfb6c``, with the
mirrors as redrawn for the strip. The threshold row (1.5 uA) is met at tt, ss_cold and ss_hot and missed at
ff_cold by 0.17 uA, and the plan's 1.0 uA budget is met nowhere. The sizing code leaves out the decision stage's
tails and loads, which the Monte Carlo includes. At ``1f24b61`` the Monte Carlo gave 1.15 to 1.51 uA at 3 sigma.

At ``1f24b61`` the Monte Carlo's means sat 0.13 to 0.15 uA above 2.5 uA at all four corners, and at ``e6bfb6c``
they sit -0.005 to +0.059 uA from it, but neither is a property of the design. The study draws seeds 1 to 40 at
every corner, so every corner sees the same 40 mismatch draws and the four means are largely one sample mean seen
four times. The decision-path review ran the same link with 200 other seeds (5000
to 5199) and found a mean of 2.497 uA at ff_cold and 2.491 uA at tt, an offset of -0.003 and -0.009 uA.

A figure at 3 sigma from a small sample carries the sample's own uncertainty. With n samples the sample sigma s
bounds the true sigma between s sqrt((n-1)/q95) and s sqrt((n-1)/q05), where q05 and q95 are the 5 % and 95 %
points of chi-square with n-1 degrees of freedom. For 40 samples that is 0.845 s to 1.232 s at 90 % confidence,
for 200 samples 0.924 s to 1.090 s (the review's 1.53 uA at ff_cold gives 1.41 to 1.67 uA, as it stated). The mean
itself is known to 0.26 s at 90 % with 40 samples. The ff_cold figure of 1.66 uA above is therefore anything from
about 1.4 to 2.0 uA, and the tt figure of 1.38 uA anything from about 1.2 to 1.7 uA.

Count margin
------------

At ss_hot a 5 uA pulse reaches Q1's collector at 3.46 uA after the 182 ps input pole (sizing code). Less the 2.5 uA
reference and the 0.91 uA of the sizing code's budget, 0.05 uA is left for the decision stage's overdrive. On the
schematic the 5 uA train is counted at every corner with no miss, extra or quiet count, and so is the alternating
125 uA and 5 uA train. The largest delay from the peak to the decision output is 481 ps in the 5 uA train and 512
ps in the alternating train, both at ss_hot (link study at ``e6bfb6c``). The study counts ``OP`` rising through ``OM`` however little it rises,
and the buffers of the channel schematic will need some millivolts of it, so these counts are an upper bound on
what the channel will count.

The review's case R5 raises ``IREF`` at ss_hot to the Monte Carlo's mean plus 3 sigma, 3.81 uA at ``1f24b61`` and
3.85 uA at ``e6bfb6c``. Every 5 uA pulse is then missed. A channel at the upper tail of the threshold spread therefore does not count 5 uA pulses at 125 C,
although the threshold row is met there. This is a limit of the 0.3 pF input at 100 uA and stays open for the
channel schematic, together with the delay. The decision output alone takes 481 ps of the 600 ps row at ss_hot,
which leaves about 120 ps for the buffers and the inverter chain.

Q2
--

Q2 sets the collector voltage of its conveyor, and its area sets that voltage through its Vbe at 40 uA. Halving the
detector's Q2 (one instance of two) raises the detector's collector by VT ln 2 at rest, which moves the detector's
fold current against the reference's, and the threshold moves down. The transfer row can't see it.

.. list-table:: Detector's Q2 whole and halved, nominal models (``studies/q2_area.py``)
   :header-rows: 1

   * - corner
     - threshold
     - halved
     - nonlinearity
     - halved
     - VBC at 1.25 mA
     - halved
   * - tt
     - 2.500 uA
     - 2.296 uA
     - 0.038 %
     - 0.038 %
     - 0.275 V
     - 0.256 V
   * - ss_cold
     - 2.500 uA
     - 1.903 uA
     - 0.037 %
     - 0.037 %
     - 0.274 V
     - 0.259 V
   * - ss_hot
     - 2.500 uA
     - 2.257 uA
     - 0.010 %
     - 0.010 %
     - 0.277 V
     - 0.252 V
   * - ff_cold
     - 2.500 uA
     - 2.369 uA
     - 0.038 %
     - 0.038 %
     - 0.273 V
     - 0.258 V

The threshold shifts by -0.13 to -0.60 uA. With the clean spread (mean minus 3 sigma at -0.99 uA of error at
ss_cold) the patched channel is expected to fail the threshold row at ss_cold, which the fault run of the channel
schematic will show. The end-point linearity figure doesn't move, as the review expected.

Channel schematic
-----------------

``gw_channel`` is written by ``gumwood.blocks.channel`` from ``gumwood/templates/channel.spice.j2``, which places
the link's instances as nets of the top cell, so that every probed net (``CD``, ``CR``, ``DD``, ``DR``, ``OP``,
``OM``, ``B1P``, ``B1M``, ``B2P``, ``B2M``, ``B3``, ``OUT``) can be labelled there. ``make schematics`` writes
``build/spice/gw_channel.spice``. The cell holds kit devices and the library's primitives only. Its emitter sinks
are 60/3 in four fingers, 3/8 of the link study's length and width at the same W/L, its fold sources 40/2 in eight
fingers, half the link study's length and width, with a cap_cmim of 4.5 x 4.5 um from each collector to ``VDD``,
and ``DR`` carries a filter to ``VSS`` (section "Noise").

.. list-table:: Ports
   :header-rows: 1

   * - port
     - description
   * - ``VDD``, ``VSS``
     - supply and ground. The rows hold on a quiet supply. ``DR`` is filtered and ``DD`` is not, so a ``VDD`` step
       of 10 mV in 100 ps, or of 20 mV in 10 ns, at zero input makes a count.
   * - ``IN``
     - detector node; the detector draws its current out of it. The rows hold with 0.3 pF from ``IN`` to
       ``VSS``, detector and pad together. More capacitance slows the input pole and loses 5 uA pulses.
   * - ``IREF``
     - reference conveyor input; 2.5 uA is drawn out of it
   * - ``VREF``
     - common base of the conveyors, decoupled by ``gw_channel_decap``
   * - ``IBIAS``
     - 10 uA drawn out of the channel; every bias of the channel is mirrored from it. ``gw_bandgap`` draws 9.17
       to 11.72 uA over the eight corners with the channel on the pin (an operating point of the two cells pin to
       pin at ``40520d9``, run apart and not kept). ``pulse5u`` and ``alt125`` count every pulse with
       no extra count at 8.8, 9.17, 10, 11.72 and 12.2 uA at tt, ss_cold, ss_hot, ff_cold and ss_bcs_hot, and
       ``pulse5u`` also at the three ff crossings at 125 C. There ``alt125`` counts every pulse with 8 extra counts
       at each of those values at ff_bcs_hot, and loses its eight 5 uA pulses at ff_lowv_hot_typ below 12.2 uA and
       at ff_wcs_hot below 11.72 uA (``signoff sim`` of ``alt125_ibias`` and ``pulse5u_ibias`` at ``eb1c4a3``). The
       other rows are run at 10 uA.
   * - ``OUT``
     - one high pulse for each counted pulse

Decision stage in the channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The link study counted ``OP`` rising through ``OM`` however little it rose. Behind real buffers that criterion is
no longer met: with the study's decision stage a 5 uA pulse lifts ``OP`` only a little above ``OM``, and the
stage's outputs carry little load, so that trials of self-biased buffers behind it, run in a scratch harness that
was not kept, counted no 5 uA pulse at any corner. The channel therefore runs the decision stage harder and equalises the slow ``D`` nodes
more strongly.

.. list-table:: Decision stage, study and channel
   :header-rows: 1

   * - part
     - link study
     - channel
   * - tails, ``gw_decision_tails`` one side
     - 8/2 in 4 fingers
     - 24/2 in 12 fingers
   * - pair ``XMP1``, ``XMP2``
     - 4/0.5
     - 8/0.13, 2 fingers
   * - degeneration ``XRS``
     - rppd 0.5/40
     - rppd 0.5/30
   * - peaking ``XCS``
     - cap_cmim 12 x 12
     - cap_cmim 7 x 7
   * - loads, ``gw_decision_loads`` one side
     - rppd 1.5/60
     - rppd 1.5/21.6 in four segments

The sizes are ``gumwood.blocks.channel.SIZES``, the study's ``CHOSEN`` with these entries replaced, so the link
study's own decks are unchanged. The diode loads M3 and M6 and the cross-coupled pair M4 and M5 keep the study's
sizes. The peaking capacitor is smaller than the study's, which shortens the 4.5 ns memory that the review found in
the study's decision path to about 1.2 ns (15.6 kohm times 75 fF), but does not remove it.

Buffers, output stage and inverter chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two differential buffers (``gw_buffer``, ``XB1`` and ``XB2``) follow the decision stage. Each is a PMOS pair of
8/0.13 in two fingers with a tail of nine 4/2 pieces, loaded by an rppd pair
(``gw_buffer_loads``, 1/12 a side in four segments). The output stage (``gw_output_stage``, ``XB3``) is a
PMOS pair with a tail of eleven 4/2 pieces into an NMOS mirror of 2.5/0.26, which turns the
difference into one node, ``B3``. Its mirror diode sets the level at which ``B3`` rests when the inputs balance; at 2.5/0.26 that level lies near the first inverter's
threshold. ``signoff sim signoff/channel.toml threshold --samples 0`` at ``65fd6fa`` gives a nominal threshold
error of -0.05 uA at tt, -0.15 uA at ss_cold, -0.25 uA at ss_hot and +0.29 uA at ff_cold. Two inverters (2/2 and
2/4 at 0.13 um) drive ``OUT`` and its 20 fF. Every tail is drawn in fingers of 2/2, the finger of the ``VBT``
diode of ``gw_link_bias`` (three fingers at 25 uA), and each 4/2 piece is two of them. The nominal thresholds above
are from the channel before the mirrors were redrawn.

The plan names two self-biased differential buffers of the kind in Figure 7 of *A Current-Mode Photon Counting
Circuit for Long-Range LiDAR Applications*. That form was tried behind the decision stage in both polarities and
dropped. Its input pair, tail and loads stack four devices between the rails, which at ss_cold and 1.14 V starved it of
current, and it came out of saturation too slowly to resolve a 5 uA pulse (the same trials, not kept). The buffers here take their
bias from ``IBIAS``, as the rest of the channel does.

``VREF`` is decoupled by ``gw_channel_decap``, a ``CapArray`` of 4 x 4 cap_cmim units of 9.2 x 9.2 um in a dummy
ring, both top plates on ``VREF``: 2.05 pF from the kit's typical area and perimeter terms. ``DR`` is filtered
by ``gw_reference_filter``, a ``CapArray`` of 2 x 2 units of 12.5 x 12.5 um in a dummy ring, both top plates on
``DR`` and the bottom plate on ``VSS``: 0.95 pF by the same terms. With the link load of ``DR`` it rolls the
reference side off above about 15 MHz (section "Noise").

Benches
~~~~~~~

The benches are Jinja2 ngspice decks in ``benches/``, rendered by ``make benches`` into ``build/benches/``. Each
feeds ``gw_channel`` from the corner's supply, holds ``VREF`` at Vbe of an npn13G2 of Nx = 4 at 100 uA plus 0.27 V
(the window of the section "VREF"), draws 2.5 uA out of ``IREF`` and 10 uA out of ``IBIAS``, and puts 0.3 pF on
``IN`` and 20 fF on ``OUT``.

.. list-table::
   :header-rows: 1

   * - bench
     - stimulus
     - prints
   * - ``pulse5u``
     - 16 pulses of 5 uA
     - ``missed``, ``extra``, ``quiet_counts``, ``delay_ps``, ``weak_counts``
   * - ``alt125``
     - 125 uA and 5 uA alternating
     - the same and ``power_mw``, the mean supply power over the 16 periods
   * - ``alt1m25``
     - 1.25 mA and 50 uA alternating
     - the same as ``pulse5u``
   * - ``recovery``
     - a pulse of 5, 10, 20, 30, 50, 80, 125, 250, 500 uA and 1.25 mA, each followed 2 ns later by 5 uA, a pair
       every 8 ns
     - the same as ``pulse5u``
   * - ``tail``
     - pulses with a 150 ps rise and an exponential fall of 200 ps, 400 ps and 1 ns, at 125 uA and 1.25 mA, each
       followed by 5 uA of the same shape; then 125 uA and 5 uA alternating at 500 MHz with a 400 ps fall
     - the same as ``pulse5u``
   * - ``lone``
     - ten lone pulses from 5 uA to 1.25 mA, 10 ns apart, three times: Gaussian, with a 600 ps fall and with a 10 %
       undershoot
     - the same as ``pulse5u``
   * - ``recovery``, ``tail``, ``lone``
     - as above
     - also ``vbc_max_v``, the largest forward VBC of any npn13G2 of both conveyors over the run, from
       ``gumwood.vbc``, and each device's own
   * - ``vbc_rest``
     - zero input
     - ``vbc_max_v`` at rest
   * - ``pulse5u_margin``
     - ``pulse5u`` with ``IREF`` raised from 2.5 uA by the threshold Monte Carlo's abs(mean) + 3 sigma at ss_hot,
       from ``benches/margin_5u.toml``
     - the same as ``pulse5u``, and ``errors``, missed plus extra
   * - ``held``
     - the detector current stepped to a held level (30 uA, 125 uA, 1.25 mA) with a 300 ps edge at 2 ns, held
       to 20 ns
     - ``g_swing_mv``, the peak to peak of the detector's Q2 collector ``g`` from 12 to 20 ns, and
       ``out_edges``, the edges of ``OUT`` through half the supply after its first rise, from ``gumwood.held``
   * - ``clamp_loop``
     - DC inputs from 0 to 1.25 mA (0, 5, 10, 15, 20, 25, 30, 40, 60, 125, 250 and 500 uA, 1.25 mA), the
       detector conveyor's loop broken between ``g`` and every gate on it
     - ``phase_margin_deg``, the least phase margin over the inputs, with its ``crossover_hz`` and
       ``level_ua``, from ``gumwood.clamp_loop``
   * - ``noise``
     - the DC switching point
     - ``dd_dr_rms_mv`` and ``input_rms_ua``, the noise of ``DD`` - ``DR`` and its input-referred rms, and
       ``density_*_pa``, the density referred to ``IN``, from ``gumwood.noise density`` (section "Noise")
   * - ``pulse5u_noisy``
     - ``pulse5u_48``, 48 pulses of 5 uA, with the corner's own input-referred noise added at ``IN``
     - ``missed``, ``extra``, ``quiet_counts``, ``delay_ps``, and ``noise_ratio``, the added current's spread of
       ``DD`` - ``DR`` against ``.noise``'s, from ``gumwood.noise train``
   * - ``threshold``
     - DC sweep of ``IN`` from 0 to 12 uA in 20 nA steps
     - ``error_ua``, the input at which ``OUT`` first rises through half the supply, less 2.5 uA
   * - ``transfer``
     - DC input from 0 to 1.25 mA in 25 uA steps
     - ``nonlinearity_pct`` of Q1's collector current, read by the device probe
       ``@q.xdut.xcd.xq1.qnpn13g2[ic]``
   * - ``rin``
     - zero input
     - ``rin_ac_ohm`` at 10 MHz, ``rin_op_ohm`` from 1 uA either side of zero, ``vt_over_ic_ohm`` of Q1, and
       ``rin_agreement_pct``

A train starts with 20 ns of zero input, and its 16 pulses (300 ps FWHM, 2 ns apart) peak from 21 ns on.
``gumwood.stimulus`` writes each train's PWL source (points every 10 ps within five sigma of each peak) and its
stimulus list, ``build/benches/NAME.stimulus.csv``, from one description.

The specification's trains are the least a channel must count. A detector's pulses come in any amplitude and
order and fall with a tail, so the project's ``recovery`` and ``tail`` benches run sequences of such pulses after 5
ns of zero input. A tailed pulse rises on a Gaussian edge (150 ps from 10 % to 90 %) and falls exponentially; its
PWL points are 10 ps apart on the edge and one twentieth of the fall time apart on the tail, which is sampled down
to 1 nA. In the lone part of ``tail`` each pulse peaks 2 ns after the one before has fallen back below 2.5 uA, so a
1.25 mA pulse with a 1 ns tail is given 8.2 ns. The stimulus list also holds each pulse's Gaussian sigma, its fall
time and the time it falls back below the reference, and ``gumwood.stimulus`` refuses a sequence in which a pulse
crosses the reference before the one before has fallen back below it. Rows ``recovery_missed``,
``recovery_extra``, ``tail_missed`` and ``tail_extra`` of ``signoff/channel.toml`` hold each at zero. The train benches run a transient with a
2 ps step cap and write ``OUT`` for the ``post`` script, ``gumwood.counting``, which matches the counts against the
list. A count is a rising edge of ``OUT`` through half the supply. Pulse k owns the counts from its crossing of the
reference current to pulse k+1's crossing and takes at most one of them. Counts before the first crossing are quiet
counts. The script also scores a count as weak when ``OUT`` does not hold 80 % of the supply for 100 ps after it, or
does not fall below 20 % before the next count (the project rows ``out_levels`` and ``out_levels_alternating``),
and lists each pulse's count against its peak in ``post.log``.

The project's own rows are in ``signoff/channel.toml``. ``rin_agreement`` holds the three input resistances within
15 % of VT/IC, which leaves room for the rb/beta, emitter and sink terms that VT/IC leaves out and still catches a
factor of two. ``out_levels`` and ``out_levels_alternating`` hold the weak counts at zero.

A held input must find a static state, because the transfer row's DC sweep finds an equilibrium whether it is
stable or not. ``held_swing`` holds the swing of ``g`` within 10 mV and ``held_edges`` holds ``OUT`` to its one
rise. ``gumwood.clamp_loop`` opens the loop in a copy of the netlist: every MOS gate on the detector conveyor's
``g`` moves to a node ``gl``, a series source joins ``gl`` to ``g`` and a current source feeds ``g``. At each DC
input one AC run injects the voltage and one the current, and Middlebrook's combination of the two loop gains,
(Tv Ti - 1) / (Tv + Ti + 2), is the loop gain, since neither injection alone sees the gates' loading near 1 GHz.
The margin is read at every fall of the loop gain through one between 1 kHz and 100 GHz, within -180 to 180
degrees, and ``clamp_loop_margin`` holds the least of them at 45 degrees. ``tests/test_clamp_loop.py`` runs the
same control lines on a loop of known gain whose load side is not a high impedance and matches its hand-worked
margin within 0.5 degrees.

Wiring allowance
~~~~~~~~~~~~~~~~

The layout will add wiring capacitance to the nets that set the count. ``pulse5u_wired`` and ``alt125_wired`` are
``pulse5u`` and ``alt125`` with the allowance of the strip's floorplan added to the schematic as capacitors in the
bench, so the rows can be judged before the layout exists. ``IN`` is allowed 15 fF in all, with its coupling to
``IREF`` counted twice, because a rise of ``IN`` also pulls ``IREF``. ``DD``, ``DR``, ``OP`` and ``OM`` get the 5 fF
that a real route can hold, more than the 2 fF that the studied link takes.

.. list-table:: Wiring allowance of the wired benches
   :header-rows: 1

   * - net
     - to
     - capacitance
   * - ``IN``
     - ``VSS``
     - 10 fF
   * - ``IN``
     - ``IREF``
     - 2.5 fF
   * - ``DD``
     - ``VSS``
     - 5 fF
   * - ``DR``
     - ``VSS``
     - 5 fF
   * - ``OP``
     - ``VSS``
     - 5 fF
   * - ``OM``
     - ``VSS``
     - 5 fF

The project rows ``wired_missed_5u``, ``wired_extra_5u``, ``wired_delay_5u``, ``wired_missed_alternating`` and
``wired_extra_alternating`` hold the wired trains to the limits of their plain rows. Once the channel is extracted,
its own wiring replaces this allowance.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The table below is every row of ``signoff/channel.toml`` at every corner from ``spec/values.csv`` of ``signoff run
signoff/channel.toml`` at commit ``eb1c4a3``, written by ``python -m gumwood.datasheet
build/signoff/channel/spec/values.csv --config signoff/channel.toml``. Its netlist has the filter on ``DR``, the
60/3 emitter sinks and the 40/2 folds with a cap_cmim on each collector (section "Noise"), and the 1.25:1 mirrored
clamp on its 2 um driver (section "Repair of the decision path"). The noise rows run seeds 1 to 8 at ss_hot. A row
with several ``at`` values lists its figures from the least to the largest. ``gw_channel`` has no layout yet, so
every figure is the schematic's, and each row also stands in ``signoff/pending`` as not yet held on a layout.

.. generated by python -m gumwood.datasheet from build/signoff/channel/spec/values.csv of the signoff run at eb1c4a3

.. list-table:: gw_channel on the schematic, signoff run at eb1c4a3
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``count_5u``
     - pulses
     - 0
     - 0
     - 0
     - 0
   * - ``extra_5u``
     - counts
     - 0
     - 0
     - 0
     - 0
   * - ``quiet``
     - counts
     - 0
     - 0
     - 0
     - 0
   * - ``count_alternating``
     - pulses
     - 0
     - 0
     - 0
     - 0
   * - ``extra_alternating``
     - counts
     - 0
     - 0
     - 0
     - 0
   * - ``linearity``
     - %
     - 0.05117
     - 0.04803
     - 0.02725
     - 0.04986
   * - ``threshold``
     - uA
     - no value
     - no value
     - no value
     - no value
   * - ``delay_5u``
     - ps
     - 460.5
     - 506.9
     - 671.7
     - 344
   * - ``delay_alternating``
     - ps
     - 387
     - 474.5
     - 575.1
     - 313.4
   * - ``power``
     - mW
     - 1.493
     - no value
     - no value
     - no value
   * - ``count_1m25``
     - pulses
     - 0
     - 0
     - 0
     - 8
   * - ``extra_1m25``
     - counts
     - 0
     - 0
     - 0
     - 8
   * - ``input_resistance``
     - ohm
     - 278.5
     - 224.6
     - 373.1
     - 213.3
   * - ``width``
     - um
     - no value
     - no value
     - no value
     - no value
   * - ``height``
     - um
     - no value
     - no value
     - no value
     - no value
   * - ``rin_agreement``
     - %
     - 5.396
     - 6.691
     - 5.564
     - 4.941
   * - ``out_levels``
     - counts
     - 0
     - 0
     - 0
     - 0
   * - ``out_levels_alternating``
     - counts
     - 0
     - 0
     - 0
     - 0
   * - ``wired_missed_5u``
     - pulses
     - 0
     - 0
     - 0
     - 0
   * - ``wired_extra_5u``
     - counts
     - 0
     - 0
     - 0
     - 0
   * - ``wired_delay_5u``
     - ps
     - 512.2
     - 571.6
     - 752
     - 385.2
   * - ``wired_missed_alternating``
     - pulses
     - 0
     - 0
     - 0
     - 0
   * - ``wired_extra_alternating``
     - counts
     - 0
     - 0
     - 0
     - 0
   * - ``bandgap_missed_alternating``
     - pulses
     - 0
     - 0
     - 0
     - 0
   * - ``bandgap_extra_alternating``
     - counts
     - 0
     - 0
     - 0
     - 0
   * - ``recovery_missed``
     - pulses
     - 0
     - 0
     - 0
     - 2
   * - ``recovery_extra``
     - counts
     - 0
     - 0
     - 0
     - 2
   * - ``tail_missed``
     - pulses
     - 8
     - 0
     - 0
     - 0
   * - ``tail_extra``
     - counts
     - 17
     - 10
     - 14
     - 18
   * - ``lone_missed``
     - pulses
     - 0
     - 0
     - 0
     - 0
   * - ``lone_extra``
     - counts
     - 17
     - 10
     - 13
     - 21
   * - ``vbc_rest``
     - V
     - 0.5029
     - 0.5941
     - 0.5002
     - 0.4864
   * - ``vbc_peak_recovery``
     - V
     - 0.9418
     - 0.978
     - 0.8784
     - 0.9713
   * - ``vbc_peak_tail``
     - V
     - 0.9531
     - 0.9871
     - 0.8938
     - 0.9773
   * - ``vbc_peak_lone``
     - V
     - 0.9512
     - 0.9856
     - 0.8912
     - 0.9747
   * - ``margin_5u``
     - counts
     - no value
     - no value
     - 16
     - no value
   * - ``held_swing``
     - mV
     - 0.276 / 495.4 / 869.9
     - 416.5 / 571.3 / 766.3
     - 418.6 / 440.9 / 849.3
     - 0.02917 / 528.3 / 715.6
   * - ``held_edges``
     - edges
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 52
   * - ``clamp_loop_margin``
     - deg
     - -27.88
     - -55.02
     - -34.71
     - -26.52
   * - ``noise_missed_5u``
     - pulses
     - no value
     - no value
     - 0 / 0 / 0 / 0 / 0 / 0 / 0 / 0
     - no value
   * - ``noise_extra_5u``
     - counts
     - no value
     - no value
     - 0 / 0 / 0 / 0 / 0 / 0 / 0 / 0
     - no value
   * - ``noise_quiet``
     - counts
     - no value
     - no value
     - 0 / 0 / 0 / 0 / 0 / 0 / 0 / 0
     - no value
   * - ``noise_injection``
     - ratio
     - no value
     - no value
     - 0.8841 / 0.9368 / 0.9376 / 1 / 1.025 / 1.046 / 1.054 / 1.135
     - no value
   * - ``noise_dd_dr``
     - mV
     - 3.075
     - 2.89
     - 3.198
     - 2.944
   * - ``noise_input``
     - uA
     - 0.2944
     - 0.2539
     - 0.2766
     - 0.3139
   * - ``noise_density_10mhz``
     - pA/rtHz
     - 9.431
     - 9.134
     - 9.881
     - 8.859
   * - ``noise_density_300mhz``
     - pA/rtHz
     - 5.988
     - 5.532
     - 6.58
     - 5.63
   * - ``noise_density_1ghz``
     - pA/rtHz
     - 9.552
     - 8.326
     - 12.45
     - 8.044
   * - ``noise_density_3ghz``
     - pA/rtHz
     - 28.3
     - 22.7
     - 58.63
     - 19.07
   * - ``threshold_budget``
     - uA
     - no value
     - no value
     - no value
     - no value
   * - ``delay_budget``
     - ps
     - no value
     - no value
     - 752
     - no value

The 5 uA train is counted at every corner with no extra or quiet count. Its delay is met at tt, ss_cold and ff_cold
and missed at ss_hot, 671.7 ps against 600 ps. The alternating train is counted in full at every corner, 313.4 to
575.1 ps after each peak, also with ``IBIAS`` drawn by ``gw_bandgap``. Power at tt is 1.49 mW against a budget of
3 mW. The stretch train ``alt1m25`` misses 8 of its 16 pulses at ff_cold. With the wiring allowance both trains are
still counted in full at every corner, and the 5 uA delay is 512.2, 571.6, 752.0 and 385.2 ps, so
``wired_delay_5u`` is met at ss_cold by 28.4 ps and missed at ss_hot. ``recovery`` and ``tail`` are discussed in the
section "Repair of the decision path", and the changes since ``e64fb5d`` in the section "Fingering for the strip".

The threshold has no figure at mean -/+ 3 sigma, because 2 of the 40 samples at ff_cold never switch in the sweep.
In those samples ``OUT`` is already high at zero input, so the comparator's offset exceeds the decision stage's
rest difference. The table below gives the other samples, read from the ``error_ua`` lines of the same run's logs
(``build/signoff/channel/spec/threshold/CORNER_sample_N/run.log``). Adding or reordering devices changes the order
in which ngspice draws the mismatch parameters, so these samples are new draws and not the ``e64fb5d`` samples with
a new circuit around them.

.. list-table:: Threshold error of the samples that switch, signoff run at eb1c4a3
   :header-rows: 1

   * - corner
     - samples that switch
     - least
     - greatest
     - mean
     - sigma
   * - tt
     - 40
     - -1.77 uA
     - +1.87 uA
     - -0.06 uA
     - 0.93 uA
   * - ss_cold
     - 40
     - -1.55 uA
     - +1.07 uA
     - -0.18 uA
     - 0.64 uA
   * - ss_hot
     - 40
     - -1.45 uA
     - +1.24 uA
     - -0.28 uA
     - 0.67 uA
   * - ff_cold
     - 39
     - -1.85 uA
     - +3.10 uA
     - +0.39 uA
     - 1.32 uA

With about 40 samples the true sigma lies between 0.845 and 1.232 times the sample sigma at 90 % confidence
(section "Threshold budget"), so even at ss_cold, the tightest corner, 3 sigma is 1.62 to 2.37 uA and the row is
missed. At tt the mean lies within the 0.26 sigma that 40 samples resolve; at ss_cold and ff_cold it lies 0.28 and
0.30 sigma off zero, and at ss_hot 0.42 sigma below it. On the 80/4 folds the same 40 seeds gave 1.19, 0.82, 0.85
and 1.62 uA (signoff run at ``d141bcd``). The 200-sample Monte Carlo at ss_hot (section "Noise") gives 0.872 uA on
the 40/2 folds against 0.789 uA on the 80/4 folds at ``5ac735f``, so the smaller folds widen the spread there, and
these 40 samples read it low. With the link study's 160/8 sinks the samples gave 1.13, 0.60, 0.76 and 1.64 uA
(signoff run at ``7df4965``).

The link study's spread at the decision output alone is 1.29 to 1.66 uA at 3 sigma (section "Threshold
budget", 1.15 to 1.51 uA before the mirrors were redrawn). The buffers' own offset adds to it, because the decision stage's DC gain from the ``D`` nodes is below
one: its degeneration trades DC gain for the high-frequency gain that counts a 5 uA pulse at ss_hot. A larger
first buffer pair lowered that offset in trials and lost the 5 uA pulses at ss_hot, and a less degenerated decision
stage counted the alternating train at every corner and missed the 5 uA pulses at ss_hot. The channel keeps the
sizing that counts the 5 uA train at every corner, as the link study did, and the threshold and the delay at
ss_hot stay open.

The ``rin`` bench gives 278.5 ohm at 10 MHz at tt, and the three input resistances lie 5.4 % apart at tt and 4.9 %
to 6.7 % at the other corners. The link study gave 277.2 ohm at 10 MHz and the sizing code 258.6 ohm at tt. The DC
sweep gives a nonlinearity of Q1's collector current of 0.027 % to 0.051 %, but above about 25 uA a held input
oscillates (section "Held input and the clamp loop"), so the specification's static transfer row is unmet.

Held input and the clamp loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A static transfer needs a static state at every DC input, and above about 25 uA the channel has none. Once the
input passes the fold's 20 uA surplus, the common gate cuts off and the clamps take the current. The loop from
``C`` through Q2 (``XQ2_0``, ``XQ2_1``) to ``g``, and through ``XMB`` and ``XMD`` to ``k`` and ``XMCL`` and through
``XMBX`` and ``XMPX`` to ``x`` and ``XMCX`` back into ``C``, then has the gain of Q2 into its 40 uA load times that of
the clamp drivers. ``g`` and ``C`` are both high-impedance nodes there, and ``x`` is a third one, so no pole is
dominant. ``signoff run`` at ``eb1c4a3`` gives the figures below, and the rows ``held_swing``, ``held_edges`` and
``clamp_loop_margin`` are unmet and listed in ``signoff/pending``. The clamp loop is not yet mended.

.. list-table:: Held input and clamp loop, signoff run at eb1c4a3
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``g`` peak to peak at 30 uA / 125 uA / 1.25 mA, mV
     - 0.28 / 870 / 495
     - 417 / 571 / 766
     - 419 / 849 / 441
     - 0.03 / 716 / 528
   * - ``OUT`` edges after the first at 30 uA / 125 uA / 1.25 mA
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 52 / 0
   * - least phase margin, degrees, at the input
     - -27.9 at 40 uA
     - -55.0 at 250 uA
     - -34.7 at 30 uA
     - -26.5 at 40 uA

From 0 to 25 uA, where the common gate conducts, the loop is the regulated cascode's own and has 42 to 63 degrees
at 0.3 to 2.6 GHz. From 30 uA (40 uA at tt and ff_cold) to 1.25 mA its DC gain is 59 to 99 dB and it crosses
unity at 0.71 to 4.3 GHz with margins of -5 to -55 degrees. Where ``OUT`` shows no later edge at a held level,
``g`` still swings by 0.4 to 0.9 V, but the ``D`` nodes stay on one side of each other.

Noise
~~~~~

A chip counts with its own device noise, and ngspice has none in a transient. The ``noise`` bench
(``gumwood.noise density``) finds the DC switching point as the ``threshold`` bench does, reads the DC
transimpedance from the detector current to ``DD`` - ``DR`` there, and runs ``.noise`` of ``DD`` - ``DR`` with
``Iin`` as the input from 1 MHz to 10 GHz. The ``pulse5u_noisy`` bench (``gumwood.noise train``) runs the same
analysis and then ``pulse5u_48``, 48 pulses of 5 uA at 500 MHz after 20 ns of quiet, with a current of the corner's
own input-referred density up to 4 GHz added at ``IN``. The current is drawn on a 10 ps grid from the row's
``noise_seed`` and faded in over its first nanosecond, so that the transient's operating point starts from rest.
Its rms of ``DD`` - ``DR`` over the quiet input against the rms that ``.noise`` gives over the same tones is the
check that the added density is right (``noise_injection``, 0.75 to 1.33, which catches a density off by two in
power). The density covers the noise that reaches ``DD`` - ``DR``; the decision stage's own noise after it is left
out.

.. list-table:: Noise at the switching point, signoff run at eb1c4a3
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``DD`` - ``DR``, mV rms, 1 MHz to 10 GHz
     - 3.07
     - 2.89
     - 3.20
     - 2.94
   * - referred to the input at DC, uA rms
     - 0.29
     - 0.25
     - 0.28
     - 0.31
   * - density referred to ``IN`` at 10 MHz / 300 MHz / 1 GHz / 3 GHz, pA/rtHz
     - 9.4 / 6.0 / 9.6 / 28.3
     - 9.1 / 5.5 / 8.3 / 22.7
     - 9.9 / 6.6 / 12.4 / 58.6
     - 8.9 / 5.6 / 8.0 / 19.1

Referred to ``IN`` the density rises above about 30 MHz because the gain from ``IN`` to ``DD`` - ``DR`` falls, not
because ``DD`` - ``DR`` is noisier there (11.6 kohm at DC, 5.5 kohm at 1 GHz and 87 ohm at 3 GHz at ss_hot on the
netlist of ``a5a8ca4``). Most of the noise lies from 300 MHz to 1 GHz, within the 5 uA pulse's own band.

The reference conveyor carries only the 2.5 uA of ``IREF``, yet its fold source, sink and devices add their noise
to ``DR`` as the detector's add theirs to ``DD``. Without a filter on ``DR`` (the netlist of ``4ae5037``, run at
``059845f``), a ``.noise`` run of the noise bench's deck at ss_hot with each device's total, run apart and not kept
as a bench, put 47 % of the noise power on the reference side. ``gw_reference_filter`` (0.95 pF from ``DR`` to
``VSS``, section "Channel schematic") rolls that side off above about 15 MHz. The same run on the netlist of
``5ac735f`` puts 43 % of the noise power in the fold sources and 19 % in the sinks, about half of it the induced
gate noise of their long channels and the rest their channel noise, 23 % in the detector conveyor's own devices,
9 % in the bench's ``VREF`` source, 3 % in ``gw_link_bias`` and 2 % in the link loads; the reference side's fold,
sink and conveyor keep 12 %. Noise common to both conveyors, at ``VREF`` and on the bias lines, reaches ``DD``
alone above the filter's corner, so the reference block's own noise at ``VREF`` counts in the system. The emitter
sinks are 60/3 in four fingers of 15 um, 3/8 of the link study's length and width at the same W/L: a smaller gate
has less induced gate noise and less drain capacitance on ``IN``, and a larger share of the threshold's spread.

``DR`` does not follow the part of the detector conveyor's ring after a large pulse that reaches the reference side
through the shared bias lines, so the ring reaches the decision stage alone. The mirrored clamp is 1.25:1 on a 2 um
driver (section "Repair of the decision path") so that the ring stays small enough for every count row that the
channel meets.
With today's noise the 5 uA train misses none of 384 pulses at ss_hot over seeds 1 to 8 (``noise_missed_5u``) and
none of 96 at ff_bcs_hot (ff, 1.26 V, 125 C, bcs passives and HBT) with seeds 1 and 2 (``crossing_noise_missed_5u``),
with no extra or quiet count, and the added current gives 0.884 to 1.135 times the spread that ``.noise`` predicts
(signoff runs at ``eb1c4a3``). Seeds 9 to 12 at ss_hot, a score and no row, miss none either (``gumwood.noise``
run apart at ``eb1c4a3``). With the 80/4 folds before ``eb1c4a3`` seed 3 missed one pulse. The 5 uA pulse still
clears the switching point by little: ``margin_5u``, at the threshold's
abs(mean) + 3 sigma, misses all 16.

The noise at ``DD`` - ``DR`` rises with the capacitance on the collector node ``C``, to which the fold source adds.
Folds of 24/2 and 32/2 take it from 3.48 to 2.93 and 3.02 mV rms at ss_hot, and 40, 80 and 150 fF of ideal
capacitance added back on each ``C`` beside the 32/2 folds return it to 3.15, 3.26 and 3.45 mV. Smaller folds
alone, 24/2 to 48/2, lose 5 to 8 tailed 5 uA pulses of ``tail`` at ss_hot, so the folds are 40/2 with a cap_cmim of
4.5 x 4.5 um from each collector to ``VDD``, which keeps ``tail`` and ``recovery`` where they hold and leaves
3.20 mV. Longer folds of 80/6 and 80/8 raise the noise to 3.80 and 4.16 mV, and sinks of 40/2 cut it by 2 %. These
were scratch runs of the noise bench's analysis on the netlists of ``40520d9``, ``d141bcd`` and ``eb1c4a3``, not
kept.

``make sizing`` sizes the channel from ``gumwood.blocks.channel``. For the sinks it gives the figures below at
``5ac735f``. The input pole is the sizing code's, from VT/IC and the 0.3 pF with the sink's drain capacitance at
0.27 V, and the 3 sigma is its Pelgrom figure for the pair of sinks, which the threshold Monte Carlo's spread
(section "Results on the schematic") shares with the buffers and the decision stage.

.. list-table:: Emitter sinks of 60/3 by the sizing code, make sizing at 5ac735f
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - sink drain capacitance, fF
     - 40
     - 40
     - 41
     - 40
   * - input pole, ps
     - 88
     - 68
     - 117
     - 68
   * - 5 uA peak at Q1's collector, uA
     - 4.31
     - 4.51
     - 4.02
     - 4.52
   * - the pair of sinks at 3 sigma, uA
     - 1.83
     - 2.28
     - 1.35
     - 2.31

``margin_5u`` takes its reference current from a threshold Monte Carlo of 200 samples at ss_hot on today's netlist.

.. list-table:: Threshold Monte Carlo at ss_hot, 200 samples, signoff sim signoff/channel.toml threshold --samples 200 --seed 5000 at eb1c4a3
   :header-rows: 1

   * - corner
     - mean
     - sigma
     - abs(mean) + 3 sigma
     - samples that never switch
   * - ss_hot
     - -0.314 uA
     - 0.872 uA
     - 2.929 uA
     - 2 of 200

Repair of the decision path
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision-path review ran the link study's link on pulses beyond the specification's trains and found that it
remembered a pulse for about 4.5 ns and counted a slowly falling pulse twice. The first channel schematic
(``65fd6fa``) had the same faults in a milder form. Its peaking network (15.6 kohm times 75 fF) was already
shorter, but the clamp still handed over as the link study's did. The ``recovery`` bench missed or added counts
at tt, ss_hot and ff_cold, and the ``tail`` bench at every corner. The figures below are from ``make repair-study`` at ``03edbf6`` (``doc/reports/channel_repair.rst``),
which runs each attempt on ``pulse5u``, ``alt125``, ``recovery``, ``tail`` and ``transfer`` at the four corners
without mismatch, as ``missed/extra``.

Node waveforms of single pulses, run in a scratch harness that was not kept, showed two mechanisms. When a pulse
exceeds the fold's 20 uA surplus the common gate cuts off and the collector ``C`` falls. Q2 turns off and its
collector ``g`` rises on the boost load's 40 uA until the inverter trips, and then the 40 um clamp turns fully on.
By then a 300 ps pulse has mostly passed, and the clamp, far stronger than the pulse needs, drives ``C`` 100 mV or
more above its rest within about 100 ps. Q2 saturates, ``g`` falls to a few tens of millivolts, and the common gate
pours the collector's surplus charge into ``DD``, which rises several hundred millivolts above its rest and stays
high for about half a nanosecond. The second mechanism is in the decision stage. Such a swing cuts one side of the
degenerated pair off, its source node charges towards ``VDD`` through the tail, and when ``DD`` returns, the stored
charge drives ``OP`` past ``OM`` again. That late decision either counts a second time or, with a 5 uA pulse
arriving, counts it early in the large pulse's window, which scores as one extra and one miss. On a tail that falls
slowly through 20 to 200 uA the clamp turns on and off in steps, and each step repeats the swing.

.. list-table:: Attempts, missed/extra over the four corners (tt, ss_cold, ss_hot, ff_cold)
   :header-rows: 1

   * - attempt
     - ``alt125``
     - ``recovery``
     - ``tail``
     - what else changed
   * - first schematic
     - 8/8, 0/0, 0/0, 8/8
     - 4/4, 0/0, 4/0, 5/5
     - 8/15, 1/10, 2/6, 8/21
     - the channel before the repair
   * - peaking capacitor 4 x 4 um (about 0.4 ns)
     - 8/8, 0/0, 0/0, 0/8
     - 4/4, 0/0, 7/0, 3/5
     - 8/15, 0/11, 2/6, 0/21
     - every 5 uA pulse missed at ss_hot
   * - no peaking capacitor
     - 8/8, 0/0, 0/0, 0/8
     - 4/4, 0/0, 7/0, 6/5
     - 10/15, 2/10, 2/5, 10/18
     - every 5 uA pulse missed at ss_hot and ff_cold
   * - faster ``D``: 60 uA into a load of half the resistance
     - 0/0, 0/0, 8/0, 0/0
     - 0/1, 0/0, 9/0, 3/3
     - 8/6, 8/5, 10/4, 0/6
     - every 5 uA pulse missed at ss_hot
   * - faster ``D`` with the 4 x 4 peaking capacitor
     - 0/0, 0/0, 8/0, 0/0
     - 0/1, 0/0, 9/0, 1/3
     - 0/6, 0/5, 12/4, 0/5
     - every 5 uA pulse missed at ss_hot
   * - hysteresis: M4, M5 at 0.3/1
     - 8/8, 0/0, 0/0, 8/8
     - 4/4, 0/0, 5/0, 5/5
     - 8/15, 1/10, 2/6, 8/21
     - no change that matters
   * - mirrored clamp alone
     - 0/0 at every corner
     - 1/0, 0/0, 6/0, 2/3
     - 8/15, 0/14, 1/5, 0/18
     - nonlinearity 21.6 %, 43.4 % and 35.0 % at tt, ss_cold and ss_hot
   * - mirrored and deep clamp
     - 0/0 at every corner
     - 0/0, 0/0, 6/0, 1/1
     - 8/15, 0/15, 1/3, 0/21
     - ``delay_alternating`` 681 ps at ss_hot
   * - chosen: both clamps, common gate in a well of its own
     - 0/0 at every corner
     - 1/1, 0/0, 2/0, 3/3
     - 8/15, 0/15, 0/5, 0/21
     - ``delay_5u`` 774 ps at ss_hot (919 ps before)
   * - proportional clamp, a behavioural bound
     - 0/0, 8/0, 8/0, 0/0
     - 2/0, 5/0, 8/0, 0/0
     - 8/0, 8/0, 10/0, 8/0
     - not a circuit

The peaking network sets the 5 uA margin at ss_hot. Cutting it to about 0.4 ns or removing it loses every 5 uA pulse
there and leaves the double counts, because those come from the clamp and not from the peaking memory. A faster
``D`` node with three times the fold surplus counts the alternating train at tt and ff_cold, since the clamp hands
over only above 60 uA, but the load of half the resistance halves the 5 uA signal and every 5 uA pulse at ss_hot is
lost; it also spends the threshold budget on a fold current 33 % larger. A cross-coupled pair of twice the width
changes nothing that matters: the swings are hundreds of millivolts, and a hysteresis of a fraction of the
threshold is a few millivolts.

The repair is therefore in the clamp. The small clamp (``XMCL``, 7.5/0.13 in two fingers) is a 1.25:1 mirror of a
PMOS diode on its gate ``k`` (``XMD``, 6/0.13), driven by ``XMB`` (2/0.13) from ``g``, with a weak pull-up ``XMP``
of 0.5/0.5. The diode holds ``k`` near ``VDD`` less a threshold, so the clamp carries 1.25 times the driver's
current and no more, and it lets go as soon as ``g`` falls. The repair drew it at 10/0.13 on a 5/0.13 diode and a
1.5/0.13 driver, a 2:1 mirror, and the figures of this section are of that clamp. The filter on ``DR`` (section
"Noise") and ``IBIAS`` from ``gw_bandgap`` (the Ports table of section "Channel schematic") set today's sizes.
Alone it can't carry 1.25 mA, and the ``transfer`` bench's nonlinearity rises to 21.6 % to 43.4 %. The deep clamp
(``XMCX``, the study's 40/0.13 in four fingers) carries the rest behind its own inverter (``XMBX`` 0.2/1, ``XMPX``
4/0.13), which trips only with ``g`` near ``VDD``, when the small clamp has run out. With both clamps the alternating train is
counted at every corner, but the 5 uA pulse after each 125 uA pulse is counted 681 ps after its peak at ss_hot, past
the 600 ps that ``delay_alternating`` held before. The common gate then goes into an n-well of its own on ``C``.
That removes its body effect, so ``g`` rests higher and Q2 is no longer at the edge of saturation at rest at ss_hot,
and the 5 uA delay at ss_hot falls from 924 ps to 774 ps and the alternating train's to 424 ps. The well adds its
junction capacitance to ``C``, which the layout's extraction will show.

The chosen design keeps every row that the first schematic met, meets ``count_alternating`` and ``extra_alternating`` at every
corner, and shortens ``delay_5u`` at ss_hot. The review's case 1 (a 5 uA pulse 2 ns after 30 or 50 uA) is counted
at tt and ss_hot, where the first schematic missed it at ss_hot. The lone tailed 125 uA pulse with a 200 ps fall is counted once
at tt, and with longer falls still twice or three times. ``recovery`` still misses the 5 uA pulse after 250 uA to
1.25 mA at tt, ss_hot and ff_cold, and ``tail`` still counts extra at every corner, listed in ``signoff/pending``.

The behavioural bound shows what is left. A clamp that supplies 5 mS times the depth of ``CD`` below ``CR`` less
60 mV, with no delay, gives no extra count on any bench at any corner, so the remaining extras are the real clamps'
stepwise hand-over. It misses pulses of its own, because below its 60 mV dead band only the 20 uA surplus restores
``C``. A clamp that acts in proportion to the collector's droop, fast enough for a 300 ps pulse, and that carries
no current at rest is the next route. In the harness, a PMOS pair on ``D`` steering a tail into ``C`` leaked 9 to
20 uA into ``C`` at rest, an NMOS diode on ``g`` left the clamp's gate slow to let go, and a follower on ``C``
(NMOS or npn13G2) needs a gate above the supply at ss_cold. The count margin also improved. With ``IREF`` raised to 3.0 uA at ss_hot the chosen design still counts
the 5 uA train (868 ps), which the first schematic missed. At 3.5 uA and at the review's 3.805 uA both miss every pulse.

Fingering for the strip
-----------------------

The channel is a strip 130 um wide, with 126 um between the edge keep-outs. As the link study first sized them,
the sinks (80/8 in 10 fingers a unit, ABBA with end dummies) were 512.9 um wide and the folds 142.7 um, and a
single ABBA row fed its source track from one end, so at 100 uA a unit the B units sat on more of the track's drop
(design review, L1 and L2). Every compared mirror is now drawn AB over BA, one A and one B unit in each row, and
``MosMirror`` feeds each row's source track from its middle. The sinks keep the IN and IREF drain tracks apart
with the source track between them, and each drain track runs only over its own units.

.. list-table:: Compared mirrors as drawn
   :header-rows: 1

   * - primitive
     - unit
     - size with ring (um)
   * - ``gw_link_sinks``
     - 30/3 in two 15 um fingers
     - 36.1 x 40.7
   * - ``gw_link_folds``
     - 20/2 in four 5 um fingers
     - 48.3 x 21.8
   * - ``gw_decision_tails``
     - 12/2 in six 2 um fingers
     - 76.9 x 15.8

The sinks' size is the bounding box of ``gw_nsink_1x1`` in ``build/gds`` after ``make layouts`` at ``f060a44``, a cell
drawn with the same units. The folds' is the bounding box of ``gw_link_folds`` as ``MosMirror`` draws it from
``gumwood.blocks.link.primitives`` at ``eb1c4a3``, in a scratch folder, and its geometry checks pass there.

Every bias diode takes the finger of the devices it feeds, because the kit's model gives a narrow finger another
current density at the same gate voltage (a 40 um sink finger against an 8 um diode gave 149 uA for 98.6 uA at tt
in the review's deck). ``gumwood.blocks.link.check_fingers`` refuses a sizing that breaks this.

.. list-table:: Bias copies in ``gw_link_bias``
   :header-rows: 1

   * - diode or copy
     - size
     - feeds
   * - ``XMI``, ``IBIAS`` diode
     - 4/2 in two fingers, 10 uA
     - ``XMIN``, 10/2 in five fingers, 25 uA into the sink diode
   * - ``XMN``, ``VBN`` diode
     - 15/3, one finger (40/8 with the 160/8 sinks)
     - the sinks (1:4), ``XMNF`` and the ``VBL`` and ``VBT`` copies
   * - ``XMFB``, ``VBP`` diode
     - 10/2 in two 5 um fingers (20/4 with the 80/4 folds)
     - the folds (1:4), fed by ``XMNF`` of 18/3
   * - ``XMDVBL``
     - 5/0.5 in five 1 um fingers
     - the boost loads, 8/0.5 in eight fingers
   * - ``XMDVBT``
     - 6/2 in three 2 um fingers
     - the decision tails and the buffers' tails, all in 2/2 fingers

Each diode now carries about two and a half times its earlier current, and power at tt rose from 1.42 mW
(``e64fb5d``) to 1.50 mW (``7df4965``). The link
study at ``e6bfb6c`` gives 99.7 uA of sink current at rest at tt and 98.0 to 100.5 uA at the other corners, against
98.6 uA and 96.8 to 99.3 uA with the earlier fingering. The 40 um fingers put 112.6 fF on the sink's drain at rest at
tt against 100.1 fF before, and its threshold sigma is 0.43 to 0.55 uA against 0.38 to 0.50 uA, within the
confidence of 40 samples.

The decision tails were first drawn in 14 fingers of 2/2 a side (``signoff run`` at ``ab9e7ae``). Twelve fingers
(``7df4965``) counted the 5 uA train sooner and met ``wired_delay_5u`` at ss_cold. The table compares the two runs
where they differ.

.. list-table:: Decision tails in 14 and 12 fingers a side, signoff runs at ab9e7ae and 7df4965
   :header-rows: 1

   * - row
     - 14 fingers
     - 12 fingers
   * - ``delay_5u``, tt / ss_cold / ss_hot / ff_cold
     - 493.9 / 557.0 / 776.7 / 364.6 ps
     - 483.8 / 540.4 / 756.7 / 365.1 ps
   * - ``wired_delay_5u``
     - 548.3 / 619.3 / 882.2 / 405.3 ps
     - 536.9 / 598.9 / 851.3 / 406.6 ps
   * - ``recovery_missed`` / ``recovery_extra``
     - 2/2, 0/0, 3/0, 3/3
     - 2/2, 0/1, 2/0, 3/3
   * - ``tail_extra``
     - 15, 16, 5, 22
     - 15, 18, 5, 21

Against ``e64fb5d``, before the mirrors were redrawn, ``recovery`` now also misses the 5 uA pulse after 250 uA at
tt, and counts once more at ss_cold, 0.5 ns after the 5 uA pulse that follows 1.25 mA. ``tail`` counts three more
extras at ss_cold. Both rows were already unmet and stay in ``signoff/pending``.

Decision path, second round
---------------------------

The channel as it stands was measured by the decision path study (``make decision-study`` at ``9f87580``,
``doc/reports/decision_study.rst``), which also puts every route of the second round on paper. The figures below
come from that run.

.. list-table:: Threshold sigma by stage, one device's mismatch at a time, in uA
   :header-rows: 1

   * - stage
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - first buffer
     - 0.745
     - 0.308
     - 0.446
     - 1.277
   * - decision pair
     - 0.463
     - 0.281
     - 0.341
     - 0.573
   * - second buffer
     - 0.347
     - 0.144
     - 0.242
     - 0.546
   * - decision loads and cross pair
     - 0.230
     - 0.119
     - 0.156
     - 0.370
   * - output stage
     - 0.227
     - 0.110
     - 0.183
     - 0.337
   * - sinks, folds, link loads and HBTs together
     - 0.26
     - 0.29
     - 0.25
     - 0.31
   * - sum in squares
     - 1.034
     - 0.557
     - 0.704
     - 1.623
   * - Monte Carlo, 200 samples
     - 1.033
     - 0.583
     - 0.728
     - 1.533

The threshold's spread comes from the comparator chain's 0.13 um pairs behind a decision stage whose gain from
the ``D`` nodes is below one, not from the conveyors, sinks or folds. At tt and ff_cold the kit's gate length draw
(2 nm per device, whatever its width) moves the threshold more than the threshold voltage draw does, so wider
pairs alone can't remove it. With 200 samples abs(mean) + 3 sigma is 3.13, 1.92, 2.45 and 5.06 uA at tt, ss_cold,
ss_hot and ff_cold, against 1.5 uA, and 16 of 800 samples never switch.

.. list-table:: 5 uA delay node by node at ss_hot, in ps, the slowest pulse of ``pulse5u``
   :header-rows: 1

   * - stage
     - schematic
     - with the wiring allowance
   * - input peak to Q1's collector peak
     - 115
     - 115
   * - ``DD`` crossing ``DR``
     - 263
     - never crosses
   * - ``OP`` crossing ``OM``
     - -140
     - 168 from the collector's peak
   * - first buffer
     - 71
     - 73
   * - second buffer
     - 82
     - 88
   * - output stage (``B3``)
     - 170
     - 181
   * - ``OUT``
     - 197
     - 226
   * - total, against 450 ps
     - 757
     - 851

The decision outputs cross before the ``D`` nodes at every corner, and with the wiring allowance at ss_hot the
``D`` nodes never cross at all. The decision stage answers the ``D`` nodes' edge through the peaking capacitor
across its pair's sources, so the channel counts partly on a pulse's edge. That is why the 5 uA train is still
counted with ``IREF`` at 4.76 uA at tt and 5.36 uA at ff_cold, above the 4.04 and 4.33 uA that a 5 uA pulse
reaches at Q1's collector, and why the stage's DC threshold does not describe what it counts. The count margin of
design review D1 is -0.87, -0.37, -1.60 and -2.20 uA at the four corners. Lone pulses from 58 uA up make extra
counts at every corner and crossing, most after a tail or an undershoot, and forward VBC reaches 0.59 V at rest (Q2) and 0.99 V in the
transients (Q1). The routes on paper and their figures are in the study's report.

Decision path, second round: the routes drawn
---------------------------------------------

Part two of the decision path study drew each route that survived on paper as a variant of this channel's
template (``gumwood/blocks/variants.py``), with no ideal element, and ran it beside the channel, which keeps its
own decision stage for the reasons of the next section. Every figure below is from ``doc/reports/decision_study.rst``, which names the run of
each table: the attempts were screened at ``3d6bd62`` to ``7574359``, and the studied variants run whole at
``3d6bd62`` (diode loaded 4) and ``7c80810`` (self-biased 3 and bounded 3), with later parts named there.

- **The specification's decision stage**, five recorded attempts. With the rppd loads and the peaking capacitor
  gone (attempts 1 to 3), the diode loads and the cross-coupled pair hold the decision outputs 21 to 64 mV apart at
  rest at tt, and no 5 uA pulse is counted at any corner. Cutting the degeneration (attempts 2 and 3) raises the
  stage's gain from the ``D`` nodes and brings the threshold sigma at tt down to 0.84 and 0.71 uA over 40 samples,
  the least of any attempt, and the lone pulses' extra counts to 0 to 6 a corner, with 2 or 3 of them missed, but
  the 5 uA train is still missed. With the peaking capacitor kept (attempts 4
  and 5) every 5 uA pulse is counted again, and the lone pulses make 5 to 23 extra counts a corner against today's
  14 to 25. The diode loads share the tails' 90 uA a side with the cross pair, so their mismatch current is large:
  in the whole study of attempt 4 they are the largest devices of the threshold budget (0.82 to 0.84 uA each at tt,
  1.48 to 1.52 uA at ff_cold), the
  threshold's abs(mean) + 3 sigma reaches 9.26 uA at ff_cold with 46 of 800 samples that never switch, and the 5 uA
  train at ss_hot takes 980 ps, and with the wiring allowance its slowest pulse is not counted. Halving the tails (attempt 5) gives
  1.42 uA sigma at tt against attempt 4's 1.38 uA over the same 40 samples.
- **The reference paper's self-biased buffers**, three recorded attempts, set aside. The first half-circuit (a PMOS
  pair into NMOS loads, both tails on the bias node) and the paper's own Figure 7 (an NMOS and a PMOS pair on the
  same inputs) both have so much gain that the decision stage's offset at zero input, 2.5 uA below the threshold,
  drives them to the rails at rest: the second buffer rests 0.73 to 1.20 V out of balance at tt. Behind today's
  decision stage, whose outputs rest at 0.35 V, Figure 7's NMOS pair and tail have no room, and its first buffer
  rests only 52 mV out of balance for the stage's 17 mV. Behind a diode-loaded stage whose outputs rest near 0.64 V
  (attempt 3) the first buffer swings 0.67 V for the stage's 23 mV, and the second rests at the rails. No attempt
  counts a 5 uA pulse at any corner, and the lone pulses are missed 2 to 29 times a corner.
- **Bounded D nodes**, three recorded attempts. One mirrored clamp of 40/0.13 in place of the stepped pair, a
  limiter of two PMOS diodes on a tail finger across the ``D`` nodes and no peaking capacitor (attempt 1) misses the
  5 uA train at ss_hot and ff_cold and leaves 16 to 24 extra lone counts a corner. The limiter across the diode-loaded
  stage of attempt 4 (attempt 2), and with a ceiling on each ``D`` node as well (attempt 3), misses 15 of the 16
  pulses at ss_hot and leaves 5 to 23 extra lone counts a corner. Bounding the ``D`` nodes in both signs leaves the
  extra counts as they were, which points back at the clamps' hand-back that the repair study found.

No route meets the threshold and delay budgets together. The study chooses the one closest on the count rows first,
which is the diode-loaded stage of attempt 4; the report gives by how much each misses and which device dominates.
A lone pulse's single count waits for a clamp that hands back without a step, which none of the attempts has.
``signoff/pending`` lists the two cells of the specification and the budgets with these figures.

Decision path, second round: the chosen route in the channel and its rows
-------------------------------------------------------------------------

**The chosen route in the channel.** The study chose the specification's decision stage of attempt 4: diode loads
M3 and M6 of 3/0.5 beside a cross-coupled pair of 1.5/0.5 (k = 0.5), no resistor beside them, and the
degeneration and peaking capacitor kept. It was built into ``gw_channel`` at ``73d935c``, whose netlist is the
attempt's with the unused rppd pair left out. ``signoff run signoff/channel.toml`` there kept every count row of
the specification at every corner (``count_5u``, ``extra_5u``, ``quiet``, ``count_alternating`` and
``extra_alternating`` all 0), but it lost three rows that the channel meets, each at ss_hot:
``delay_alternating`` rose from 352.0 to 836.1 ps, ``out_levels`` found 15 weak counts on ``pulse5u``, and
``wired_missed_5u`` missed all 16 pulses. ``delay_5u`` rose from 756.7 to 979.7 ps there.

The section "The chosen route in the channel" of ``doc/reports/decision_study.rst`` (``studies/decision.py
--in-channel`` at ``c3013ea``) runs the channel, the chosen route and three resizings of it on ``pulse5u``,
``alt125`` and ``pulse5u_wired`` at the four corners, with the rest voltages that explain the loss. NMOS diode loads
rest the decision outputs at their Vgs at the tails' current, 0.50 to 0.55 V, where the rppd loads held them at
0.30 to 0.35 V. The first buffer's PMOS pair sits a Vsg above its inputs, so its 4/2 PMOS tail keeps 35 mV at
ss_cold and 99 mV at ss_hot (173 and 230 mV in the channel). The starved buffer rests its outputs at 41 and 68 mV
at ss_cold, and every stage after it is slower. The three resizings lower that rest or shorten the stage's pole:
diode loads of 5/0.5 (attempt 6), the decision tails halved with k cut to 0.25 (attempt 7), and the loads and
cross pair at 0.26 um (attempt 8). Each still loses ``delay_5u`` at ss_cold and ``delay_alternating`` at ss_cold
and ss_hot. A row once met is not given up, so ``gw_channel`` keeps its rppd-loaded decision stage. The
specification's decision stage stays a cell row in ``signoff/pending``, with these figures and its best ones from
the study. The route needs a first buffer that works from an input near 0.5 V at 1.14 V, and no buffer drawn so far
does. The study's other rules stand as cell rows too:

- the clamp that acts on the ``D`` nodes' difference in both signs (three recorded attempts, bounded 1 to 3);
- a decision stage with no capacitor that stores charge across the pulse: every attempt without the peaking
  capacitor misses the 5 uA train at some corner.

**Rows.** The second round's rows stand in ``signoff/channel.toml`` and ``signoff/channel_crossings.toml``, and their
figures are in the table of the section "Results on the schematic" and the table below. Each unmet row is listed
in ``signoff/pending`` with its figure.

- ``vbc_rest``, and ``vbc_peak_recovery``, ``vbc_peak_tail`` and ``vbc_peak_lone`` (design review D4): the largest
  forward VBC of every npn13G2 of both conveyors, at rest and over the ``recovery``, ``tail`` and ``lone`` runs,
  0.3 V or less. A row reads one bench, so the plan's ``vbc_peak`` is held by three rows, each on a run that the
  count rows already make. At rest the detector's Q2 has 0.486 to 0.594 V, its common gate's Vsg, and over the
  transients the detector's Q1 reaches 0.878 to 0.987 V as the 1.25 mA pulses pass (signoff run at ``eb1c4a3``).
  No route of the study touches the conveyors.
- ``margin_5u`` (design review D1): ``pulse5u`` at ss_hot with ``IREF`` raised from 2.5 uA by abs(mean) + 3 sigma
  of the 200-sample threshold Monte Carlo there, 0.314 + 3 x 0.872 uA (``benches/margin_5u.toml``, from the run
  that section "Noise" names, whose netlist is today's), so ``IREF`` is 5.43 uA. Every pulse is missed. With the
  sinks of the link study, at ``9f87580``, the Monte Carlo gave 0.27 + 3 x 0.73 uA and ``IREF`` 4.95 uA, the 5 uA
  peak at Q1's collector was 3.32 uA, and the count margin of the decision study was -1.60 uA.
- ``threshold_budget`` and ``delay_budget``: stretch rows that print the two budgets of the decision path with their
  figures and gate nothing. The threshold budget reads the ``threshold`` row's 40 samples against 1.0 uA and has
  no figure while 2 samples at ff_cold never switch; the delay budget is 755.8 ps against 450 ps at ss_hot with the
  wiring allowance.
- the crossing rows (design review D5), ``crossing_missed_5u``, ``crossing_extra_5u``, ``crossing_delay_5u``,
  ``crossing_missed_alternating``, ``crossing_extra_alternating`` and ``crossing_lone_extra``, on the schematic at
  ff at 1.14 V and 125 C with typical passives, at ff with wcs passives and HBT at 125 C, and at ss with bcs passives
  and HBT at 125 C; the two alternating rows also at ff_bcs_hot, ff at 1.26 V and 125 C with bcs passives and HBT
  (design review D8), where ``crossing_noise_missed_5u``, ``crossing_noise_extra_5u``, ``crossing_noise_quiet`` and
  ``crossing_noise_injection`` run the noisy 5 uA train with seeds 1 and 2 (D7), and
  ``crossing_bandgap_missed_alternating`` and ``crossing_bandgap_extra_alternating`` run the alternating train with
  ``gw_bandgap`` drawing ``IBIAS`` at all four (D9), as ``bandgap_missed_alternating`` and
  ``bandgap_extra_alternating`` do at the locked corners. signoff runs a row that names no corners at every corner
  of its file, so these four corners and their rows live in ``signoff/channel_crossings.toml``, which shares
  ``gw_channel`` and its benches (``signoff/channel_benches.toml``) with ``signoff/channel.toml``. The locked rows
  stay at the four locked corners.

.. generated by python -m gumwood.datasheet from build/signoff/channel_crossings/spec/values.csv of the signoff run at eb1c4a3

.. list-table:: gw_channel at the crossings on the schematic, signoff run at eb1c4a3
   :header-rows: 1

   * - row
     - unit
     - ff_lowv_hot_typ
     - ff_wcs_hot
     - ss_bcs_hot
     - ff_bcs_hot
   * - ``crossing_missed_5u``
     - pulses
     - 0
     - 0
     - 0
     - no value
   * - ``crossing_extra_5u``
     - counts
     - 0
     - 0
     - 0
     - no value
   * - ``crossing_delay_5u``
     - ps
     - 530
     - 507
     - 602.6
     - no value
   * - ``crossing_missed_alternating``
     - pulses
     - 8
     - 8
     - 0
     - 0
   * - ``crossing_extra_alternating``
     - counts
     - 8
     - 8
     - 0
     - 8
   * - ``crossing_bandgap_missed_alternating``
     - pulses
     - 8
     - 8
     - 0
     - 0
   * - ``crossing_bandgap_extra_alternating``
     - counts
     - 8
     - 8
     - 0
     - 8
   * - ``crossing_lone_extra``
     - counts
     - 24
     - 23
     - 15
     - no value
   * - ``crossing_noise_missed_5u``
     - pulses
     - no value
     - no value
     - no value
     - 0 / 0
   * - ``crossing_noise_extra_5u``
     - counts
     - no value
     - no value
     - no value
     - 0 / 0
   * - ``crossing_noise_quiet``
     - counts
     - no value
     - no value
     - no value
     - 0 / 0
   * - ``crossing_noise_injection``
     - ratio
     - no value
     - no value
     - no value
     - 0.9917 / 1.031

At both ff crossings the 125 uA pulse of the alternating train counts a second time 1.6 ns after its peak, 0.4 ns
ahead of the 5 uA pulse, which then makes no count of its own: 8 missed and 8 extra. The lone pulses make 17 to 22
extra counts, and the 5 uA train at ss_bcs_hot takes 628.5 ps (676.4 ps with the 160/8 sinks, signoff run at
``c3013ea``). The chosen route at ``73d935c`` gave 8 missed at
ff_wcs_hot only, 19, 19 and 9 extra lone counts, and 856.5 ps at ss_bcs_hot (its ``signoff run
signoff/channel_crossings.toml``).

**Faults.** ``diode_loads_shrunk`` stays a listed miss: with the rppd loads beside them, the diode loads do not set
the decision stage's gain, so shrinking them changes no count (figures in ``signoff/pending``). On the chosen route
at ``73d935c`` the same change, diode loads of 1/0.5 against a cross pair of 1.5/0.5 (k = 1.5), made the stage latch,
and ``signoff sim`` of ``pulse5u`` on the netlist patched by that commit's ``tests/faults/diode_loads_shrunk.patch``
counted no pulse at any corner. That patch came out with
the route. ``q2_area_halved_threshold`` stays a listed miss, since the ``threshold`` row fails without the fault.

Routes that were not chosen
---------------------------

The link study ran four routes at the four corners with 40 seeds each. The three below fail a binding figure.

.. list-table:: Routes of the link study
   :header-rows: 1

   * - route
     - threshold error at mean +/- 3 sigma
     - 5 uA train
     - reason
   * - resistive, rppd loads of about 250 ohm and the paper's decision stage, flat or falling ``VREF``
     - -8.0 to +15.7 uA, 29 or 30 of 40 samples never switch
     - counted at every corner
     - 2.5 uA is 0.58 mV on the collectors, and a pair that resolves it loads them with picofarads
   * - clamped, a PMOS mirror copying the reference collector's current into the detector's and a clamp
     - -1.14 to +1.24 uA
     - every pulse missed at every corner
     - a 5 uA pulse moves the high-impedance collector by only 7 to 10 mV, too little to carry it across the trip
       point, and after a 125 uA pulse it recovers at the 2.5 uA surplus (3 of 4 alternating pulses missed)
   * - regulated, 30 uA of bias and a PMOS common-source stage from the input to Q1's base
     - -0.74 to +0.83 uA
     - every pulse missed at every corner
     - Q1's base needs a Vbe above the input and the input a PMOS source-gate voltage below ``VDD``, so the
       amplifier has no headroom and the loop has no gain at ss_cold and ff_cold

The falling ``VREF`` is kept in the chosen link. Its own route, the resistive deck with ``VREF`` at Vbe + 0.25 V,
meets the headroom rows but not the threshold, as above.

The fold route's sizings, each run with the primitives in place and 40 seeds, are listed with their results in
``doc/reports/link_study.rst``. They show where the link binds. Sizings 1 to 3, with a 4/1 decision pair, meet the
threshold row at every corner (+1.38 to +1.45 uA at ff_cold) and miss every 5 uA pulse at ss_hot. Sizings 4, 6 and
7, whose pairs put less gate capacitance on the ``D`` nodes, count the 5 uA pulses at ss_hot and miss the threshold
row at ff_cold by 0.11 to 0.15 uA. Sizing 5 stopped on a singular matrix in one Monte Carlo sample and has no
figures. The pair sets both sides: a larger pair lowers its offset and slows the ``D`` nodes. The chosen sizing 6
meets every count row of the study, so the threshold row stays unmet at ff_cold, listed in ``signoff/pending`` with
its figure of +1.65 uA.
