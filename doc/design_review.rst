Design review
=============

The plan was reviewed once before design work began. Each finding below is a failing case with the test or run
that covers it. A finding whose part is not built yet names the part that brings its test, and its rows stand in
``signoff/pending`` until then.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A 125 uA pulse is counted about 300 ps before its peak, so a counter that matches counts only after the
       peak gives the count to the previous pulse (missed 8, extra 8 on the alternating train).
     - high
     - The stimulus list carries each pulse's crossing of the reference current. A count belongs to pulse k from
       crossing k to crossing k+1, and the delay is signed.
     - ``tests/test_counting.py``: a count 100 ps before a 125 uA peak matches its own pulse with a delay of
       -100 ps, and a count just before a 5 uA pulse's crossing goes to the pulse before. ``signoff run
       signoff/channel.toml`` at ``65fd6fa``: ``post.log`` of ``alt125`` at ff_cold lists each count against its
       peak. Each 125 uA pulse is counted 70 to 71 ps after its peak, and a second count 1.33 ns after the peak
       falls before the next 5 uA pulse's crossing, so it scores as extra and that 5 uA pulse as missed. This is
       the clamp's hand-over of the decision path's repair, not a fault of the window (``doc/gw_channel.rst``).
       After the repair (``signoff run`` at ``e64fb5d``) ``alt125`` is counted in full at every corner, each count
       in its own pulse's window.
   * - R2
     - At 1.14 V no simple link from the conveyor to the decision stage meets headroom, threshold, count and delay
       together. A 290 ohm load turns 2.5 uA into 0.56 mV.
     - high
     - The channel study closes the link on paper with the kit's figures before layout.
     - ``make link-study`` at ``1f24b61`` (``doc/reports/link_study.rst``, ``doc/gw_channel.rst``) on the folded
       link: 40-seed threshold error at mean -/+ 3 sigma between -1.36 and +1.65 uA at the four corners, past the
       row at ff_cold only, the 5 uA train at ss_hot counted (4 of 4, 484 ps to the decision output), forward VBC at
       1.25 mA 0.274 V at ss_cold. Sizings that meet the threshold at ff_cold miss every 5 uA pulse at ss_hot. The
       resistive, clamped and regulated routes each fail a binding figure, as tabulated there.
   * - R3
     - The kit draws the npn13G2 area factor once per instance with 10 % sigma, whatever Nx is, so a bias set by
       an area ratio carries about 14 uA sigma per conveyor.
     - high
     - No compared current is set by an npn13G2 area ratio. An npn13G2 whose area matters is built from separate
       instances. ``NpnArray`` places every unit as an instance of its own (Nx = 1).
     - Partly built: every unit of ``gw_npn_1x8`` is an npn13G2 instance of its own, in the netlist and in the
       layout that LVS matches. ``make link-study`` at ``1f24b61``: the bare conveyor pair of the folded link,
       collectors held and inputs open, gives a balance current of 0.22 uA sigma at tt and 0.24 uA at ss_cold over
       40 seeds. Its compared currents are set by MOS sinks, and Q2 is two separate instances. The
       ``iref_mismatch`` row comes with the reference.
   * - R4
     - Halving Q2's area moves the end-point linearity figure by less than 0.1 % and the threshold by 0.5 to
       1.0 uA.
     - high
     - Both fault entries stay. An entry that does not catch is listed with its clean and patched figures.
     - ``signoff run signoff/channel.toml`` at ``65fd6fa``, on the channel schematic. The linearity entry does
       not catch: 0.0104 to 0.0385 % at the four corners, clean and patched alike. The threshold entry can't
       catch while the clean threshold fails: clean, 1 sample at tt and 2 at ff_cold of 40 never switch; patched,
       2 of 160 never switch, and the mean error of the samples that switch moves from -0.08 to -0.37 uA (tt),
       -0.13 to -0.77 uA (ss_cold), -0.29 to -0.55 uA (ss_hot) and +0.31 to +0.13 uA (ff_cold), read from the
       runs' ``error_ua`` lines. Both entries are listed in ``signoff/pending`` with these figures. On the
       nominal link (``studies/q2_area.py`` at ``1f24b61``) halving Q2 moved the threshold by -0.13 to -0.60 uA.
       After the repair (``signoff run`` at ``e64fb5d``, new mismatch draws): clean, 1 at tt and 4 at ff_cold
       never switch; patched, 1 of 160, and the mean error of the samples that switch moves from -0.32 to -0.22
       uA (tt), -0.25 to -0.82 uA (ss_cold), -0.45 to -0.55 uA (ss_hot) and +0.07 to +0.30 uA (ff_cold). The
       linearity entry gives 0.0103 to 0.0385 %, clean and patched alike.
   * - R5
     - The threshold row ran at the typical corner only, while the 5 uA pulse reaches the collector at 3.94 uA
       at ss_hot.
     - high
     - The threshold row runs its 40 seeds at all four corners, and the count margin is budgeted against the
       attenuated peak.
     - ``make link-study`` at ``1f24b61``: the 5 uA train at ss_hot with ``IREF`` at the Monte Carlo's mean +
       3 sigma (3.81 uA) misses 4 of 4 pulses. Open: a channel at the upper tail of the threshold spread does not
       count 5 uA pulses at 125 C, although the threshold row is met. Listed under ``count_5u`` in
       ``signoff/pending``.
   * - R6
     - Under a layout fault only labelled nets can be probed, so a bench that probes an inner net ends in an
       ngspice error.
     - medium
     - Every inner net that a bench probes is labelled in the top cell, and the transfer row probes Q1's
       collector current by device.
     - Partly built: the ``transfer`` bench reads Q1's collector current by the device probe
       ``@q.xdut.xcd.xq1.qnpn13g2[ic]``, and every net that a bench probes is a net of ``gw_channel`` itself. The
       labels, ``signoff extract`` and ``--only lvs`` come with the channel layout.
   * - R7
     - The line row drove the reference to 1.08 V, below the supply range.
     - medium
     - The line row sweeps the supply over 1.14 V to 1.26 V.
     - Not built yet: the ``line`` bench at ss_cold and ss_hot.
   * - R8
     - A ``VREF`` buffer that stays off after power-up, or rings with the channels' decoupling, passed every row.
     - medium
     - Rows ``vref_load_step`` and ``system_startup``.
     - Not built yet: a scratch copy without the buffer's start-up path must fail ``system_startup``.
   * - R9
     - Start-up was checked from clean ramps only, and hot only at ss, where leakage is not largest.
     - medium
     - Both ramp rows run at -40 C and 125 C at every corner, and ``startup_dip`` reads ``IREF`` after a dip.
     - Not built yet: a one-shot start-up in a scratch copy must fail ``startup_dip``.
   * - R10
     - At ss_cold no flat ``VREF`` keeps the emitter sink saturated at full input and VBC under 0.3 V.
     - medium
     - The channel study writes a criterion for the sink and may choose a ``VREF`` that falls with temperature.
     - ``make link-study`` at ``1f24b61``, ss_cold: the emitter sink carries 96.8 uA at rest (emitter 0.271 V) and
       94.7 uA at 1.25 mA (0.204 V), with 102 fF and 103 fF of drain capacitance, and VBC at 1.25 mA is 0.274 V.
       ``VREF`` is Vbe + 0.27 V and falls with temperature, and ``studies/vref_window.py`` bounds the offset to
       0.245 to 0.293 V.
   * - R11
     - The CI time budget had no arithmetic.
     - low
     - A step cap per bench, a step plan for the start-up benches, and measured minutes in
       ``doc/reports/ci_time.rst``.
     - Each ``signoff run`` is timed by ``make signoff``. The primitives' and the channel schematic's minutes
       are in ``doc/reports/ci_time.rst``. The train benches carry a 2 ps step cap, the threshold is a DC sweep,
       and each fault runs its own row alone.
   * - R12
     - A threshold sweep to 6 uA gives no value for a sample or fault that moves the threshold further.
     - low
     - The sweep runs to 12 uA, and a sample that never switches fails the row.
     - ``tests/test_channel.py``: the ``threshold`` bench rendered with 11 uA of reference runs on the channel
       schematic at tt and still gives ``error_ua``. A sample that never switches gives no value and fails the
       row, as 3 of the 160 samples of ``signoff run signoff/channel.toml`` at ``65fd6fa`` do.

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification. Neither part exists yet, so neither case has
been simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - rule for the design
     - test or run
   * - S1
     - A Banba core has a second bad state besides zero current. With both amplifier inputs near 0.4 V at -40 C
       the npn13G2s are off and the parallel resistors carry all the current, so the amplifier's offset decides
       the state. A start-up that releases once any current flows can hold ``IREF`` near 1 uA.
     - The start-up releases only when the npn13G2 branches conduct.
     - Not built yet: the three start-up benches run with the amplifier's 3 sigma offset in both signs, as the
       project row ``startup_offset`` of ``signoff/bandgap.toml``. The start-up of ``gw_bandgap`` senses the HBT
       branch's own current (B2).
   * - S2
     - A count is any rising edge of ``OUT`` through half the supply, so a runt that reaches 0.62 V on a 1.14 V
       supply scores as a count that no counter after the channel would see.
     - ``OUT`` must reach 80 % of the supply, and fall to 20 % between counts, for a minimum width. A pulse
       whose count does not is scored as missed; every mid-supply edge still counts for ``extra``.
     - The project rows ``out_levels`` (``pulse5u``) and ``out_levels_alternating`` (``alt125``) of
       ``signoff/channel.toml`` hold the weak counts that ``gumwood.counting`` scores at zero: a count whose
       ``OUT`` pulse does not hold 80 % of the supply for 100 ps, or does not fall below 20 % before the next
       count. ``tests/test_counting.py`` puts cases just past each limit. Met on the schematic at every corner
       (``signoff run`` at ``65fd6fa`` and at ``e64fb5d``). A weak count is scored apart and not as a miss.

Findings of the reference review
--------------------------------

The reference part of the plan was reviewed once before its schematic. ``gw_bandgap`` now exists as a schematic
(``doc/gw_bandgap.rst``), and ``signoff run signoff/bandgap.toml`` at ``a34935a`` holds its rows at the four locked
corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - test or run
   * - B1
     - ``vref_load_step`` can't hold 5 mV on the channels' 2 pF to 8 pF alone.
     - A reservoir on ``VREF`` inside ``gw_bandgap`` makes ``VREF`` the loop's dominant pole.
     - The ``load`` bench at every corner with 2 pF and 8 pF and a 100 ps edge. The drawn reservoir, an NMOS of
       200/100, leaves 5.3 to 11.3 mV, so the row is listed in ``signoff/pending``.
   * - B2
     - A start-up that senses the summed core current has no safe release threshold.
     - The start-up senses the HBT branch's own current: four npn13G2 units on Q8's base, mirrored against a weak
       pull-down, hold the injectors on until they conduct.
     - Every bench finds the running state with neither ``.nodeset`` nor ``.ic`` (``tests/test_bandgap.py`` at
       tt, and the ``dc`` bench at every corner). The ``fallback`` bench (``gumwood.fallback``,
       ``tests/test_fallback.py``) puts the fall-back point with the pair's 3 sigma offset at -40 C at 3.1 to 3.2 %
       of the PTAT voltage (61 % of the current) and the release at 44 to 54 % (81 to 93 %). The start-up rows come
       with the start-up benches and stay listed.
   * - B3
     - A flat ``IREF`` over a plain rppd output resistor drifts ``VBG`` by about 180 ppm/C.
     - ``VBG`` is taken over rppd in series with rhigh of 0.073 of its resistance, and the replica's target is tapped
       from the rppd section.
     - ``make sizing`` (2 ppm/C on paper with an ideal amplifier and mirror) and the ``tempco`` bench on the
       schematic, 39 to 87 ppm/C, listed against the stretch row's 50 ppm/C. ``vref_window`` holds at every
       corner.
   * - B4
     - The ``VREF`` output device changes mode across the line sweep, so one stability point proves nothing.
     - The output device mirrors a diode that a second stage drives, so its gate can reach the supply, and the
       reservoir sets the dominant pole.
     - The ``loop`` bench opens the loop at the amplifier's input in a copy of the netlist (``gumwood.loop``), and
       ``vref_phase_margin`` holds 45 degrees at 1.14 and 1.26 V, 2 and 8 pF, 0 and 20 uA of load, at every corner:
       48.1 degrees at the least. ``tests/test_loop.py`` reads two-pole loops against a hand calculation and
       compares the choke opening with a series source at tt. ``line`` holds at every corner.
   * - B5
     - The supply-current table left no margin at ff_cold.
     - The table holds the ``VBG`` branch, and ``supply_current`` counts ``IREF`` and ``IBIAS`` with both loaded.
     - ``supply_current`` at every corner from the ``dc`` bench, with ``IREF`` at 0.3 V and ``IBIAS`` at 0.6 V:
       89.6 uA at ff_cold against 100 uA.

Findings of the decision-path review
------------------------------------

The link study's chosen link was run on pulse shapes and sequences beyond the specification's trains, with ideal
``VREF``, ``IREF`` and ``IBIAS``, a count being ``OP`` rising through ``OM``. The channel schematic was repaired on
these findings (``doc/gw_channel.rst``, section "Repair of the decision path"). The runs before and after are
``make repair-study`` at ``03edbf6`` (``doc/reports/channel_repair.rst``): its first attempt is the first channel schematic
(``65fd6fa``), its attempt "chosen" the repaired one, both on the whole channel with the benches' fixtures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - test or run
   * - P1
     - Memory. At tt a 5 uA pulse 2 ns after a single 30 or 50 uA pulse is missed, and 1.2 to 2.0 ns after a 50
       uA pulse at tt and ss_hot. ``OP - OM`` is still 44 mV below its rest 1.9 ns after a 50 uA pulse. The
       degeneration and the peaking capacitor make a 4.5 ns time constant.
     - The channel's peaking network is 15.6 kohm times 75 fF. The clamp no longer overshoots, which removes most
       of the swing that the decision stage remembered.
     - The ``recovery`` bench and its rows ``recovery_missed`` and ``recovery_extra``. The repair study's review
       cases: the 5 uA pulse after 30 and after 50 uA is counted at tt both before and after, and at ss_hot missed
       before and counted after. ``recovery`` itself still misses after 250 uA to 1.25 mA at tt, ss_hot and
       ff_cold (``signoff run`` at ``e64fb5d``), listed in ``signoff/pending``.
   * - P2
     - Counted twice. A pulse with a 150 ps rise and a 400 ps exponential fall, 125 uA alternating with 5 uA at 500
       MHz, gives 8 extra counts at tt, ss_cold and ff_cold, and a lone such pulse two or three counts. The clamp
       turns on late, ``C`` jumps, Q2 saturates, the common gate pours the fold current into ``DD`` and ``DD - DR``
       swings to +390 mV while 26 uA still flows.
     - A small clamp mirrored 2:1 from a diode on its gate, a deep clamp behind an inverter that trips only near
       ``VDD``, and the common gate in a well of its own.
     - The ``tail`` bench and its rows ``tail_missed`` and ``tail_extra``. The repair study's review cases at tt:
       the lone tailed 125 uA pulse is counted 2, 2 and 3 times (falls of 200 ps, 400 ps, 1 ns) before and 1, 2
       and 3 times after; each 125 uA pulse of the alternating part twice, before and after. At ss_hot once each
       in the alternating part before and after. Still open, listed in ``signoff/pending``; a behavioural
       proportional clamp, run as a bound in the same study, gives no extra count.
   * - P3
     - Threshold seeds. With 200 fresh seeds the threshold's mean is 2.497 uA at ff_cold and 2.491 uA at tt. The
       link study's +0.14 uA mean at every corner came from the same seeds 1 to 40 at every corner, and
       ``doc/gw_channel.rst`` read it as a property of the design.
     - The document says the means are one draw, gives the review's means, and gives each 3 sigma figure with its
       confidence at the sample size.
     - ``doc/gw_channel.rst``, section "Threshold budget": a 90 % interval of 0.845 to 1.232 times the sample
       sigma at 40 samples and 0.924 to 1.090 at 200, from chi-square with n - 1 degrees of freedom, which gives
       the review's 1.41 to 1.67 uA for its 1.53 uA. The same document gives the channel's samples of
       ``signoff run`` at ``e64fb5d`` with their means and sigmas.
   * - P4
     - Count margin. At ss_hot with ``IREF`` at 3.805 uA (the study's mean plus 3 sigma) a 16-pulse train is
       counted only from 6.7 uA.
     - Not fixed: the margin at ss_hot follows the 0.3 pF input at 100 uA of bias and the decision stage's speed.
     - The repair study's count margin at ss_hot: the 5 uA train is missed in full at 3.5 and 3.805 uA before and
       after the repair; at 3.0 uA it is counted after (868 ps) and missed before. The threshold row stays in
       ``signoff/pending``.
   * - P5
     - A probe with the peaking capacitor cut to 4 x 4 um counted the 5 uA pulse after every first amplitude at
       tt, but the tailed 125 uA train was still counted twice.
     - Taken as a route of the repair and not chosen.
     - The repair study's attempts "peaking 4 x 4" and "no peaking" on the whole channel: every 5 uA pulse missed
       at ss_hot, and the tail bench's extras unchanged at tt (8/15 and 10/15 missed/extra against 8/15).

Findings of the decision path review, second round
--------------------------------------------------

The plan's findings on the second round of the decision path came before its study. Part one of the study
measures today's channel (``gw_channel`` at ``9f87580``) with the instruments below and puts every route on paper.
The runs are ``make decision-study`` at ``9f87580`` (``doc/reports/decision_study.rst``, routes worked out at
``7bd684c``), whose trains include the six crossings, and the channel's ``signoff run`` at ``21d1510``. The routes
that survive are drawn and run in part two, so each finding below is measured here and closed, or not, there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - test or run
   * - D1
     - The 5 uA count at ss_hot has no margin at the row's own 3 sigma, and 40 samples rarely show it.
     - The count margin is the largest ``IREF`` at which every ``pulse5u`` pulse is counted, less 2.5 uA and the
       200-sample abs(mean) + 3 sigma, at every corner; the row ``margin_5u`` holds ss_hot (below).
     - ``gumwood.margin`` and ``tests/test_margin.py`` (bisection with its bounds in both orders, a start that
       already misses, a margin just past zero in both signs, garbled Monte Carlo values). ``make decision-study``:
       the margin is -0.87 (tt), -0.37 (ss_cold), -1.60 (ss_hot) and -2.20 uA (ff_cold). At ss_hot the 5 uA peak
       at Q1's collector is 3.316 uA and the train is counted up to 3.357 uA. At tt and ff_cold it is counted up to
       4.76 and 5.36 uA, above the collector's peaks of 4.04 and 4.33 uA, because the decision stage answers the
       pulse's edge through its peaking capacitor. ``margin_5u`` is listed in ``signoff/pending``.
   * - D2
     - A higher conveyor bias lengthens the input pole when the sinks grow to hold their share of the threshold.
     - Each route's input pole, 5 uA peak, area and ``VREF`` room at ss_cold are written by scaling from today's
       channel before any run, and a route that fails on paper is dropped.
     - ``gumwood.routes`` and ``tests/test_routes.py``. Scaled from today's 195 ps pole at ss_hot (the ``delay``
       bench's centroid, 562 fF over VT/IC of 347 ohm), 200 uA gives 224 ps and 3.16 uA of peak, 400 uA 366 ps and
       2.45 uA, and the grown sinks and folds need 37,800 and 151,000 um2 against the strip's 31,850 um2. Cascoded
       sinks shorten the pole to 117 ps but put ``VREF`` 109 mV above the supply at ss_cold. All three are dropped.
   * - D3
     - Gain from node resistance costs as much pole as it gains, and k's mismatch bounds the diode-loaded stage.
     - The threshold budget by sensitivity, per device and stage at every corner, against the Monte Carlo; each
       route's sigma from it with the floor of its first comparing node; k's sigma and the bound k (1 + 3 sigma)
       below one.
     - ``gumwood.budget`` and ``tests/test_budget.py`` (one device dominating and two equal, in both orders, the sum
       in squares worked out in the test, garbled sweeps, the sensitivity copy of an NMOS against the kit's model, and the recorded
       tt budget of 1.034 uA against the 200-sample sigma of 1.033 uA). The budget agrees with the Monte Carlo
       within 6 % at every corner, and the first buffer holds 31 to 62 % of the variance. The gate length draw
       outweighs delvto at tt and ff_cold. On paper, diode loads at the floor of a 20 fF, 100 ps node refer 1.7 to
       7.6 uA for k from 0 to 0.75, because keeping the node's time constant makes the diodes' mismatch current
       grow as 1 / (1 - k); PMOS loads on a 200 ps node, 1.1 to 1.2 uA. None is dropped on paper, since they pass
       the physical tests; part two measures them.
   * - D4
     - Q2 sits near 0.5 V of forward VBC at rest, and the budget was checked at 1.25 mA only.
     - Forward VBC of every npn13G2 at rest, at 1.25 mA and at its largest over ``recovery``, ``tail`` and
       ``lone``, at every corner; rows ``vbc_rest`` and ``vbc_peak_recovery``, ``vbc_peak_tail`` and
       ``vbc_peak_lone`` (below).
     - ``gumwood.vbc`` and ``tests/test_vbc.py``. ``make decision-study``: Q2 rests at 0.48 to 0.59 V and Q1 at
       0.27 V, and over the transients Q1 reaches 0.81 to 0.99 V and Q2 0.73 to 0.87 V. The reference conveyor's
       Q2 swings as far, though its input carries no pulse. Listed in ``signoff/pending``.
   * - D5
     - Crossing rows on every train at six crossings would take CI past an hour.
     - Each bench is timed first, and the crossing rows run on the schematic on ``pulse5u``, ``alt125`` and
       ``lone`` at three crossings.
     - ``doc/reports/ci_time.rst``, section "Crossing rows": a train takes 25 to 47 s on one core and ``lone``
       134 s, so every train at six crossings adds about 17 minutes on two cores and the nine chosen runs about 5.
       ``make crossings`` and ``tests/test_crossings.py``. Today ``alt125`` has 8 missed and 8 extra at
       ff_lowv_hot_typ and ff_wcs_hot and 8 extra at ff_lowv_hot_bcs, and ``lone`` 17 to 23 extra at every
       crossing. The crossing rows are in ``signoff/channel_crossings.toml`` (below) and listed in
       ``signoff/pending``.
   * - D6
     - A held input of 30 uA to 1.25 mA makes the clamp loop oscillate near 1 GHz.
     - A held-input bench and a broken-loop bench. Not mended: each attempt, listed in ``signoff/pending``,
       fails a held, margin, count or delay row, or leaks into ``C`` at rest.
     - ``held_swing``, ``held_edges``, ``clamp_loop_margin``; ``tests/test_held.py``, ``tests/test_clamp_loop.py``.
   * - D7
     - With its own noise the channel misses 5 uA pulses at ss_hot.
     - A noise bench, and the 5 uA train with that noise added at ``IN`` from eight seeds at ss_hot and two at
       ff_bcs_hot. A filter on ``DR``, sinks of 60/3, and folds of 40/2 with a cap_cmim on each collector miss none of
       384 at ss_hot.
     - ``noise_missed_5u``, ``crossing_noise_missed_5u`` and the noise rows; ``tests/test_noise.py``,
       ``tests/test_channel.py``.
   * - D8
     - Since the 80/4 sinks the alternating train at ff_bcs_hot misses its 5 uA pulses.
     - The alternating rows at ff_bcs_hot. D7's mend counts them again; each 125 uA pulse's second count,
       D6's ring, stays.
     - ``crossing_missed_alternating``, ``crossing_extra_alternating``, listed in ``signoff/pending``.
   * - D9
     - With ``IBIAS`` from ``gw_bandgap``, 9.17 to 11.72 uA, the alternating train at ff_bcs_hot misses its 5 uA
       pulses.
     - The alternating train with ``gw_bandgap`` drawing ``IBIAS`` at every corner and crossing. A 2 um clamp
       driver on a 6 um diode counts them at each IBIAS tried from 8.8 to 12.2 uA; ff_lowv_hot_typ and ff_wcs_hot
       still miss.
     - ``bandgap_missed_alternating``, ``crossing_bandgap_missed_alternating`` and their extra rows, listed in
       ``signoff/pending``.

Part two drew the routes and ran them (``doc/reports/decision_study.rst``: the attempts screened at ``3d6bd62`` to
``7574359``, and diode loaded 4 run whole at ``3d6bd62``, self-biased 3 and bounded 3 at ``7c80810``, with the parts
run later named there). What each finding's test or run shows for the routes:

- **D1.** No route has a count margin: the chosen route, diode loaded 4, has -3.46, -2.93, -3.01 and -7.04 uA at
  the four corners, and 21 of 40 mismatch samples of ``pulse5u`` at ss_hot miss pulses (4 of 40 on today's channel).
  The search can't start for self-biased 3 at any corner or for bounded 3 at ss_hot, whose trains already miss at
  2.5 uA. ``margin_5u`` stays listed.
- **D2.** Nothing new: no route changed the conveyor bias, and the input pole at ss_hot stays at 192 to 195 ps.
- **D3.** The diode loads bound the diode-loaded stage as the paper predicted, and worse: carrying the tails' current,
  XM6 is the largest device of every studied variant's budget at its worst corner, ff_cold, and on diode loaded 4
  XM3 and XM6 refer 0.82 to 0.84 uA each at tt and 1.48 to 1.52 uA at ff_cold. The budget agrees with the chosen route's 200-sample Monte Carlo at tt,
  1.738 against 1.569 uA (``tests/test_budget.py``, with the recorded run in
  ``tests/cases/budget_against_monte_carlo``). Cutting the degeneration gives the least threshold sigma of any
  attempt, 0.71 uA at tt, but no such attempt counts a 5 uA pulse.
- **D4.** No route touches the conveyors, so forward VBC is unchanged, 0.48 to 0.60 V at rest and up to 0.98 V in the
  transients on every studied variant.
- **D5.** On the chosen route ``alt125`` has 8 extra at ff_lowv_hot_typ and 8 missed and 8 extra at ff_wcs_hot, and
  ``lone`` 9 to 19 extra at the three crossings of the planned rows. Its rows would add about 16 minutes to CI on two
  cores, priced from its own train minutes.

The chosen route was then built into ``gw_channel`` at ``73d935c`` and taken out again at ``c3013ea``, because it
loses ``delay_alternating``, ``out_levels`` and ``wired_missed_5u`` at ss_hot, rows that the channel meets
(``doc/gw_channel.rst``, section "Decision path, second round: the chosen route in the channel and its rows"). The
findings' rows stand on the channel as it is, each run by ``signoff run`` at ``c3013ea`` and listed in
``signoff/pending`` while unmet:

- **D1.** ``margin_5u`` runs ``pulse5u`` at ss_hot with ``IREF`` at 5.43 uA, 2.5 uA raised by the channel's
  abs(mean) + 3 sigma there (``benches/margin_5u.toml``); all 16 pulses are missed. ``tests/test_margin.py`` reads
  the bench's ``IREF`` against the Monte Carlo table of ``doc/gw_channel.rst`` (section "Noise") that names the run
  it came from, and refuses a missing or garbled figure file.
- **D3.** The stretch row ``threshold_budget`` prints the threshold's samples against the 1.0 uA budget.
- **D4.** ``vbc_rest``, ``vbc_peak_recovery``, ``vbc_peak_tail`` and ``vbc_peak_lone``: 0.486 to 0.594 V at rest and
  up to 0.987 V in the transients (signoff run at ``eb1c4a3``). ``tests/test_vbc.py`` compares the ``vbc_rest``
  figures at ss_hot with the bench's own operating point: Q1's VBC with ``VREF`` less its collector, and Q2's with
  its common gate's Vsg, 0.500 V.
- **D5.** The crossing rows on ``pulse5u``, ``alt125`` and ``lone`` at ff_lowv_hot_typ, ff_wcs_hot and ss_bcs_hot
  stand in ``signoff/channel_crossings.toml``: 8 missed and 8 extra on ``alt125`` at both ff crossings, 15 to 24
  extra lone counts and 602.6 ps on ``pulse5u`` at ss_bcs_hot (signoff run at ``eb1c4a3``). Their minutes are in
  ``doc/reports/ci_time.rst``.

Findings of the block layout review
-----------------------------------

The block layout plan was reviewed before the channel's layout. The reviewer computed the primitives' canvases from
the library's code, simulated the studied link with the kit's models and extracted test wires with the kit's Magic
tech. L1 to L4 changed the schematic and ``MosMirror`` before anything is drawn (``doc/gw_channel.rst``, section
"Fingering for the strip"). Their runs are ``signoff run signoff/primitives.toml`` at ``295752a`` and ``ab9e7ae``,
``signoff run signoff/channel.toml`` at ``ab9e7ae`` and ``7df4965``, and ``make link-study`` at ``e6bfb6c``
(``doc/reports/link_study.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - test or run
   * - L1
     - Width. ``gw_link_sinks`` (80/8 in 10 fingers a unit, ABBA) was 512.9 um wide and ``gw_link_folds`` 142.7
       um, against 126 um between the strip's edge keep-outs. A 40 um sink finger against the 8 um bias diode
       gave 149 uA for 98.6 uA at tt in the review's deck.
     - Sinks, folds and decision tails AB over BA, in fingers of 40, 10 and 2 um. Every bias diode takes the finger
       of the devices it feeds, and ``gumwood.blocks.link.check_fingers`` refuses one that does not. The sink
       diode is one 40/8 finger at 25 uA, so the sinks are a 1:4 copy.
     - ``tests/test_mos.py`` holds every primitive of the channel within 126 um: the sinks are 76.0 by 90.6 um,
       the folds 80.3 by 31.8 um and the tails 76.9 by 15.8 um. ``tests/test_link.py`` refuses a diode off its
       devices' finger. The link study at ``e6bfb6c`` gives 99.7 uA of sink current at rest at tt and 98.0 to
       100.5 uA at the other corners, against 98.6 and 96.8 to 99.3 uA with the earlier fingering.
   * - L2
     - Source track. ``MosArray`` fed every source column from one end of one 0.30 um Metal3 track, so the B
       units of an ABBA row saw more of its drop. At 100 uA a unit the review's per-finger model moved the
       threshold by -0.70 to -1.12 uA.
     - ``MosMirror`` feeds the source track where a resistive model of the track gives every group the same mean
       drop: AB over BA at the middle of each row, ABBA at both ends and the middle. A pattern that no feed
       balances is refused above 20 uA a unit.
     - ``gw_nsink_1x1`` (the channel's sinks, AB over BA) and ``gw_nsink_1x1_row`` (the same units in one ABBA
       row), extracted with wire resistance at 100 uA a side. ``mirror_match_100u`` is -0.0014 to -0.0026 % and
       ``mirror_match_100u_row`` +0.025 to +0.046 % at ``ab9e7ae``. With its port on an end trunk the single row
       was -0.13 to -0.23 % (``295752a``), because the middle trunk carries the B units' current. Tests read the
       feed and the track order from the canvas. The extracted threshold against the schematic's waits for the
       channel's layout (listed in ``signoff/pending``).
   * - L3
     - ``D`` nodes on the long route. At ss_hot 5 fF on each of ``DD`` and ``DR`` took the studied link's 5 uA
       delay from 483 to 541 ps, and 10 fF missed 2 of 4 pulses.
     - The common gates sit beside the fold loads and the decision pair, and the long route runs on the
       collectors. The ``wired`` benches put 5 fF on each of ``DD``, ``DR``, ``OP`` and ``OM``.
     - ``pulse5u_wired`` and ``alt125_wired`` with their rows at every corner (``signoff run`` at ``7df4965``).
       Every pulse of both trains is counted with no extra count. ``wired_delay_5u`` is 536.9, 598.9, 851.3 and
       406.6 ps at tt, ss_cold, ss_hot and ff_cold against 483.8, 540.4, 756.7 and 365.1 ps without the
       allowance, so it is met at ss_cold by 1.1 ps and missed at ss_hot, listed in ``signoff/pending``. The
       alternating train's largest delay rises from 352.0 to 654.2 ps at ss_hot, which no row holds. With the
       decision tails in 14 fingers (``ab9e7ae``) ``wired_delay_5u`` was 619.3 ps at ss_cold. A link that takes
       5 fF on each compared node is still to be designed.
   * - L4
     - Input wiring. In ``MosArray`` the ``IN`` track ran between the source and ``IREF`` tracks, about 37 fF to
       each in an AB over BA sink, which lowered the largest ``IREF`` that still counts every 5 uA pulse at ss_hot
       from 2.83 to 2.65 uA.
     - ``apart`` keeps ``IN`` and ``IREF`` apart with the source between them, and each drain track runs only
       over its own units. The ``wired`` benches put 10 fF from ``IN`` to ``VSS`` and 2.5 fF from ``IN`` to
       ``IREF``, the 15 fF allowance with the coupling to ``IREF`` counted twice.
     - ``tests/test_mos.py``: a track order that puts two named nets side by side is refused, an unknown net
       fails, and no drain track runs over a unit of the other group. The ``wired`` rows as in L3. The sink's
       40 um fingers add 12.5 fF to its drain at rest at tt against the earlier fingering (112.6 against 100.1
       fF, link study). The extracted ``IREF`` step waits for the layout (listed in ``signoff/pending``).
   * - L5
     - Neighbouring channels. At ff_cold a neighbour's 1.25 mA pulse made a quiet channel count through 3.8 fF
       into ``IN`` or 3.4 fF into ``IREF``.
     - Each ``IN`` between ``VSS`` shields, 5 um from any other channel's ``IN`` or ``IREF``.
     - Not run yet: the two-channel bench needs the channel's extracted routing (listed in ``signoff/pending``).

Findings of the layout fault draw
---------------------------------

A random draw of 244 layout faults into the fourteen test cells at ``9288266`` (the draw is kept outside the
project) left misses that no check of the project saw.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - test or run
   * - G1
     - A lost feed of a net fed at several points. Deleting the Via3 that joins the middle source trunk of an
       ABBA row to its source track, in ``gw_ncross`` and in ``gw_nsink_1x1_row``, left the ``S`` net whole
       through the Metal5 join and the end trunks, so LVS, DRC and the geometry checks passed. In
       ``gw_nsink_1x1_row`` it moved ``mirror_match_100u_row`` to -0.25 to -0.42 %. A deleted feed of the
       ``VDD`` track of ``gw_pmirror_1x2`` was seen only through a dummy's drain left on a net with no label.
     - The MOS row check reads every feed from the row's plan (``MosArray.feeds()``: trunk to track, trunk to
       Metal5 join, ring strap to trunk) and requires a cut of the planned via layer inside the overlap of the
       two metals at each. It names each missing feed by cell, net, via layer and position.
     - ``tests/test_mos.py``: a clean row passes; a row without its middle or an end source feed, a drain feed,
       a Metal5 join feed or the ring strap's Via1 fails naming the net and position; two rows are checked against
       their own plan; an extra cut beside a planned one passes; a cut 5 nm past the overlap fails and one at its
       edge passes; a GDS without the cell and a garbled GDS fail. The fault ``sink_feed_via_removed`` in
       ``signoff/primitives.toml``, caught by ``make check`` (``signoff run`` at ``add7f85``). Applied to a copy
       of ``add7f85``, ``signoff sim`` moved ``mirror_match_100u_row`` from +0.025..+0.046 % to
       -0.25..-0.42 %.

Findings of the foundation review
---------------------------------

These were found by trying the README's commands on a fresh clone and by reading ``gumwood/geometry.py`` and
``doc/reports/npn_ratio.rst`` after the first primitives landed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - test or run
   * - F1
     - ``make`` on a fresh clone stops at once, because only ``.ci/run`` created ``.venv``.
     - ``make`` creates ``.venv`` and installs the package with its test extras when ``.venv`` is missing or
       ``pyproject.toml`` is newer. ``.ci/run`` checks the tools and the kit and runs ``make test``.
     - ``make`` and then ``make test`` on a fresh clone with an empty ``HOME``, timed in
       ``doc/reports/ci_time.rst``. ``.ci/run`` creates no ``.venv`` of its own any more, so every CI run
       covers this case.
   * - F2
     - The ring check never looks at Cont, so a substrate ring with the contacts of one side, or of the whole
       ring, removed is reported closed. Extraction ties the ring's net elsewhere. With the fault below applied to
       commit ``520faa9``, ``signoff run signoff/primitives.toml --only drc,lvs`` passed LVS, and the kit's DRC
       flagged the arrays' 27 um and 33 um sides without contacts (LU.d1, at most 6 um of tie diffusion
       beyond a contact) but passed ``gw_ring_sub`` and ``gw_ring_nwell``, and by that rule it can't see a single
       lost contact.
     - Along each side of the strap, between the corners of its hole, no stretch from an end to a contact
       centre or between neighbouring contact centres may be 600 nm or longer (one lost contact at the pitch
       Magic writes). Only contacts inside both the strap and the ring diffusion count.
     - ``tests/test_geometry.py``: a side without contacts, a ring without contacts, no Cont layer, contacts off
       the strap, stretches of 595 nm and 600 nm at an end and in the middle, the longest stretch named in both
       orders. ``tests/test_primitives.py``: the built ``gw_ring_sub`` less one side's, all, or one contact, and
       five generator rings with their lowest left contact removed. The fault
       ``tests/faults/ring_contacts_removed.patch`` in ``signoff/primitives.toml``. ``make ring-study``
       (``doc/reports/ring_contacts.rst``).
   * - F3
     - The tables of ``doc/reports/npn_ratio.rst`` named no commit.
     - Each table names the command and the commit of the run that made it.
     - ``signoff run signoff/primitives.toml`` and ``make npn-study`` on a fresh clone of ``520faa9``.
