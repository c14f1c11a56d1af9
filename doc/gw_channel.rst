gw_channel
==========

The channel counts detector pulses in current mode. Two npn13G2 conveyors take the detector current and the
reference current ``IREF``, a folded link turns the difference of their collector currents into a voltage, and a
decision stage, two buffers and an inverter chain make one ``OUT`` pulse per counted pulse. This page holds the
channel's design as chosen by the link study. The buffers, the inverter chain and the channel's benches come with
the channel schematic, and the measured rows with its ``signoff run``.

Every figure below names the run that made it. ``make link-study`` at commit ``1f24b61`` wrote
``doc/reports/link_study.rst`` (40 fixed seeds at each corner) and printed the Q2 and ``VREF`` window tables, and
``make sizing`` and ``tests/test_sizing.py`` at the same commit gave the hand calculation and the simulated input
resistance. The study uses ideal sources for ``VREF``, ``IREF`` and the 10 uA of ``IBIAS``, because the reference
block does not exist yet. All sizes are W/L in um.

Conveyor
--------

Q1 is an npn13G2 of Nx = 4 with its base on ``VREF`` and its emitter on the input node. Its emitter sink is an
sg13_lv_nmos of 160/8 in 20 fingers, a 10:1 copy of the 10 uA taken from ``IBIAS``, so both conveyors rest at 100
uA. The detector draws its current out of the emitter, and Q1 carries the bias plus the input current.

The input resistance at rest is close to VT/IC. The sizing code gives 258.6 ohm at 27 C, a bare conveyor gives
271.8 ohm from a DC sweep and 277.2 ohm from an AC run at 10 MHz (``tests/test_sizing.py``), and the link study
gives 278 ohm at tt with the sink's drain capacitance in place. The reference paper ran its conveyor at 3.5 mA,
which gives 7.4 ohm and a 2.2 ps input pole with 0.3 pF. At 100 uA the pole is 105 ps at tt and 182 ps at ss_hot,
where the sizing code takes the sink's own drain capacitance into account. The 30 ohm stretch row would need about
0.9 mA, nine times the bias and nine times the sinks' share of the threshold error, so it is left unmet.

The sink must be saturated at rest at every corner, because the threshold is set there and a sink in triode turns
the emitter voltage difference of the two Q1 into current. At full input it may leave saturation as long as the
transfer row holds. At ss_cold it carries 96.8 uA at rest and 94.7 uA at 1.25 mA with 102 fF and 103 fF on its
drain. At ss_hot it is 26 mV above saturation at rest and 80 mV below it at 1.25 mA, where it carries 87.7 uA and
408 fF. The lost 10.5 uA is 0.8 % of the input span. The sizing code's sink alone at 0.27 V shows 230 fF at ss_hot
against 104 fF at the link study's operating point, because its drain capacitance rises steeply near the edge of
saturation, so the 182 ps pole above is the slower estimate.

No compared current is set by an npn13G2 area. The two conveyors' currents are set by their matched sinks, and Q1's
area only moves its emitter voltage. A bare pair (collectors held, inputs open) gives a balance current of 0.22 uA
sigma at tt and 0.24 uA at ss_cold over 40 seeds.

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
     - sg13_lv_pmos 80/4, 10 fingers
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
     - sg13_lv_pmos 8/0.5, 4 fingers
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
at the edge of saturation, most of all at ss_hot. Its loop gain is therefore small. In a trial that was not kept, a
source follower that lifted Q2 out of saturation made the loop ring, and the compensation it needs was not designed
in this study.

Decision stage
--------------

The decision stage compares the two ``D`` nodes with a PMOS pair of 4/0.5 fed by split tails of 8/2 at 40 uA each.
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
     - ``MosMirror`` sg13_lv_nmos 1:1, ABBA with end dummies
     - 80/8 in 10 fingers, two a side
   * - ``gw_link_folds``
     - ``MosMirror`` sg13_lv_pmos 1:1, ABBA with end dummies
     - 40/4 in 5 fingers, two a side
   * - ``gw_link_loads``
     - ``ResistorPair`` 1:1
     - four rppd segments of 1/10 a side
   * - ``gw_decision_tails``
     - ``MosMirror`` sg13_lv_pmos 1:1, ABBA with end dummies
     - 4/2, two a side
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
     - 1.24 uA
     - 1.23 uA
     - 1.15 uA
     - 1.51 uA
   * - Monte Carlo, error at mean minus and plus 3 sigma
     -
     - -1.09, +1.38 uA
     - -1.09, +1.37 uA
     - -0.99, +1.30 uA
     - -1.36, +1.65 uA

The threshold row (1.5 uA) is met at tt, ss_cold and ss_hot and missed at ff_cold by 0.15 uA, and the plan's
1.0 uA budget is met nowhere. The sizing code leaves out the decision stage's tails and loads, which the Monte
Carlo includes, and the Monte Carlo's means sit 0.13 to 0.15 uA above 2.5 uA, which the sizing code can't show.
With 40 samples the 3 sigma figure itself has a spread of about 11 %, so the ff_cold figure lies at the limit
rather than clearly past it.

Count margin
------------

At ss_hot a 5 uA pulse reaches Q1's collector at 3.46 uA after the 182 ps input pole (sizing code). Less the 2.5 uA
reference and the 0.91 uA of the sizing code's budget, 0.05 uA is left for the decision stage's overdrive. On the
schematic the 5 uA train is counted at every corner with no miss, extra or quiet count, and so is the alternating
125 uA and 5 uA train. The largest delay from the peak to the decision output is 484 ps in the 5 uA train and 532
ps in the alternating train, both at ss_hot. The study counts ``OP`` rising through ``OM`` however little it rises,
and the buffers of the channel schematic will need some millivolts of it, so these counts are an upper bound on
what the channel will count.

The review's case R5 raises ``IREF`` at ss_hot to the Monte Carlo's mean plus 3 sigma, 3.81 uA. Every 5 uA pulse
is then missed. A channel at the upper tail of the threshold spread therefore does not count 5 uA pulses at 125 C,
although the threshold row is met there. This is a limit of the 0.3 pF input at 100 uA and stays open for the
channel schematic, together with the delay. The decision output alone takes 484 ps of the 600 ps row at ss_hot,
which leaves about 115 ps for the buffers and the inverter chain.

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
