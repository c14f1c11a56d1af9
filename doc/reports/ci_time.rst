CI time
=======

Each issue that adds runs records the minutes of every CI step here. The figures below come from ``.ci/run``
on a fresh clone of commit ``7ffcb57`` with ``shared/`` beside it, pinned to two cores with ``taskset -c 2,3``,
with an empty ``HOME``. Each step prints its own seconds, except ``make`` and ``make check``, whose time is what
``make test`` took beyond pytest and ``signoff run``. ``signoff run`` still sees the machine's eight cores and
starts that many jobs on the two.

.. list-table::
   :header-rows: 1

   * - step
     - time
     - what it runs
   * - ``make`` and ``make check``
     - 0.3 min (19 s)
     - ``.venv`` and ``pip install -e '.[test]'``, device export by ``klayout -zz``, fourteen netlists, fourteen
       Magic layouts with the feed check among the geometry checks, the channel's netlist, the benches and their
       stimulus lists
   * - pytest
     - 1.5 min (87 s)
     - 752 tests
   * - ``signoff run signoff/primitives.toml``
     - 0.5 min (32 s)
     - checks side by side: DRC, LVS, extraction, five benches at four corners, the four faults
   * - ``signoff run signoff/channel.toml``
     - 17.6 min (1053 s)
     - the schematic of ``gw_channel``: thirteen benches at four corners, ``pulse5u_margin`` at ss_hot and 160
       threshold sweeps (40 seeds at each corner), then the three faults
   * - ``signoff run signoff/channel_crossings.toml``
     - 6.3 min (380 s)
     - ``pulse5u``, ``alt125`` and ``lone`` at the three crossings of the decision path, nine runs
   * - whole ``make test``
     - 26.2 min (1571 s)
     -

The held-input, clamp-loop and noise rows added the ``held`` bench (twelve 20 ns transients), ``clamp_loop``
(four runs of thirteen operating points with two AC sweeps each), ``noise`` (four DC sweeps and ``.noise`` runs)
and ``pulse5u_noisy`` (two 117 ns trains at ss_hot) to the channel. ``.ci/run`` on a fresh clone of ``cd23830``,
pinned to two cores as above with an empty ``HOME``, was green in 47.4 min (2845 s): pytest 1.8 min (107 s, 888
tests), primitives 41 s, the channel 33.1 min (1983 s), the crossings 10.3 min (615 s) and the reference 69 s.
Another simulation shared those two cores for most of the channel's run, and the crossings, whose runs did not
change, took 615 s against 409 s before, so these minutes are high. In that run the new benches' files are dated
about 130 s for the twelve ``held`` runs, 17 s for ``clamp_loop`` and 160 s for ``noise`` and ``pulse5u_noisy``.
``.ci/run`` on a fresh clone of ``85b711e``, whose runs are those of ``cd23830``, pinned to two cores with nothing
else running and an empty ``HOME``, was green with ``make test`` in 39.1 min (2347 s): pytest 100 s, primitives
40 s, the channel 26.5 min (1591 s), the crossings 8.8 min (527 s) and the reference 60 s.
With the 80/4 emitter sinks (``220e6ff``) and the same benches, two later fresh clones, pinned to two cores with
nothing else running and an empty ``HOME``, were green with ``make test`` in 46.6 min (2794 s) at ``d4fdc26`` and
48.4 min (2903 s) at ``c19ae4d``: pytest 105 s and 112 s, primitives 42 s and 47 s, the channel 1965 s and 2083
s, the crossings 578 s and about 600 s, the reference 76 s and 63 s. At ``2db2c18``, with the same netlist and
benches, ``make test`` took 32.1 min (1926 s): pytest 89 s, primitives 35 s, the channel 1275 s, the crossings
451 s and the reference 54 s; other simulations ran on the remaining cores for about the first four minutes of
the channel's run. The channel's run has thus taken 1275 s to 2083 s on two cores with the same benches, and
the cause of that spread has not been found.

The noise rows' second seed at ss_hot added one ``pulse5u_noisy`` run to the channel, and the corner ``ff_bcs_hot``
added ``alt125`` and ``pulse5u_noisy`` with two seeds to the crossings. With them, and with the filter on ``DR``, the
60/3 sinks and the 1.5:1 clamp, ``.ci/run`` on a fresh clone of ``f060a44``, pinned to two cores with ``taskset -c
2,3`` and an empty ``HOME``, was green with ``make test`` in 34.8 min (2088 s): pytest 94 s (890 tests), primitives
36 s, the channel 1389 s, the crossings 490 s and the reference 54 s. A primitives run and the geometry checks used
other cores for about two minutes during its first steps.

The noise rows' eight seeds at ss_hot added six ``pulse5u_noisy`` runs to the channel, and ``alt125_bandgap``, the
alternating train with ``gw_bandgap`` drawing ``IBIAS``, added a run at each of the four locked corners to the channel
and at each of the four crossings to the crossings. With them, ``.ci/run`` on a fresh clone of ``6da6186``, pinned to
two cores with ``taskset -c 2,3``, an empty ``HOME`` and nothing else running, was green with ``make test`` in 39.5
min (2367 s): pytest 85 s (892 tests), primitives 33 s, the channel 1622 s, the crossings 556 s and the reference
46 s.

The second round's rows added the ``vbc_rest`` bench (four operating points), ``pulse5u_margin`` (one train at
ss_hot) and the VBC columns of ``recovery``, ``tail`` and ``lone`` to the channel, whose run went from 17.9 to 17.6
minutes, within the spread of earlier runs. The crossing rows took 6.3 minutes against the 4.6 to 6.1 minutes priced
below. ``signoff run signoff/bandgap.toml`` came after this run: its ``dc``, ``tempco`` and ``load`` benches at four
corners, the ``loop`` command in its 32 cases and 40 samples of ``dc`` at tt took 49 s on two cores (``taskset -c
4,5`` at ``0606edc``, while no other simulation ran).

The run before it, at ``daa7446``, took 19.1 minutes for ``make test``, 17.9 of them the channel.

The decision path study's first part added the ``lone`` bench and its two rows, four runs of about 2.2 minutes on
one core, to the channel, whose run rose from 13.8 to 17.9 minutes on two cores. Two earlier runs of the same
benches on fresh clones, at ``8f45d6f`` and ``80539a3``, took 23.8 and 23.9 minutes for the whole ``make test``
(the channel 22.1 minutes in the first). The second ran while other simulations shared the machine. The first's
extra minutes were not explained.
The feed check of the MOS rows takes 0.06 s over the seven MOS test cells.

The decision path study (``make decision-study``) is not part of CI. At ``9f87580`` with ``JOBS=8`` it took 31
minutes: 15.5 for the eleven trains at the four corners and six crossings, 1.9 for 800 threshold samples, 3.4 for
the budgets by sensitivity (364 runs at each corner), 3.9 for the delay, ``rin`` and VBC benches and 6.3 for the
count margin's searches (``doc/reports/decision_study.rst``, section "Minutes"). On two cores it would take about
two hours.

Before the study, at ``ce57c1c``, ``make test`` took 15.6 min (934 s), with the channel at 13.8 min (829 s),
ten benches at four corners and the three faults in 178 s.

The mirrors' redrawing for the strip added the two sink test cells and their ``mirror_match`` bench (4 runs),
and the ``pulse5u_wired`` and ``alt125_wired`` benches (8 runs) to the channel. Before it, at ``268ea3e``, the
channel's run took 10.9 min (656 s, 473 s of it the benches) and the whole ``make test`` 12.3 min (739 s).

The repair of the decision path added the ``recovery`` and ``tail`` benches, 8 runs. In the two-core run at
``268ea3e`` each took 43 to 49 s at its 2 ps step cap, against 28 to 31 s for ``pulse5u`` and ``alt125``, by the
times of their files.
Before it, the channel's run took 7.9 min (471 s) and the whole ``make test`` 9.2 min (``.ci/run`` at
``07b1ba3``).

The channel's link study is not part of CI. ``make link-study`` runs its five route decks, 40 seeds at each of
the four corners, then the Q2 and ``VREF`` window tables. In the working tree at ``1f24b61``, with two ngspice
runs at a time, it took about 7 min, 345 s of it the routes. At ``e6bfb6c``, with three at a time on the eight
cores, the routes took 243 s.

The channel's repair study is not part of CI either. ``make repair-study`` at ``03edbf6``, run with
``--jobs 6`` on the eight cores, took about 17 min for its 208 runs (ten attempts, five benches, four corners, and
six runs of the count margin). ``make repair-study`` itself asks for two jobs, so on two cores it takes about an
hour.

The budget is 60 minutes on two cores. The channel schematic adds about 14 minutes, and its layout will add
extraction with wire resistance and the same benches on the extracted netlist.

Crossing rows
-------------

The decision path's crossing rows are priced from the one-core time of each bench of ``signoff/channel.toml`` on
the schematic at ``tt``. Each figure is the wall time of ``signoff sim signoff/channel.toml BENCH --corner tt
--schematic -j 1 --out build/study/h4/time_BENCH`` at commit ``9c21be4`` with the ``lone`` bench and its rows from
the working tree, so it includes about 0.5 s of signoff's own set-up. Other jobs shared the eight cores during these
runs (load average 2 to 7).

.. list-table::
   :header-rows: 1

   * - bench
     - one core
     - what it runs
   * - ``pulse5u``
     - 24.8 s
     - 16 pulses of 5 uA, 53 ns of transient
   * - ``alt125``
     - 26.1 s
     - 125 uA and 5 uA alternating
   * - ``pulse5u_wired``
     - 24.5 s
     - ``pulse5u`` with the wiring allowance
   * - ``alt125_wired``
     - 26.0 s
     - ``alt125`` with the wiring allowance
   * - ``alt1m25``
     - 28.4 s
     - 1.25 mA and 50 uA alternating
   * - ``recovery``
     - 38.5 s
     - each amplitude followed 2 ns later by 5 uA
   * - ``tail``
     - 46.7 s
     - pulses with a 200 ps to 1 ns exponential fall, 5 uA to 1.25 mA
   * - ``lone``
     - 133.6 s
     - 30 lone pulses, ten amplitudes each as a Gaussian, with a 600 ps fall and with a 10 % undershoot
   * - ``transfer``
     - 1.1 s
     - DC sweep to 1.25 mA
   * - ``rin``
     - 1.1 s
     - operating point and AC input resistance
   * - ``threshold``, ``--samples 0``
     - 1.3 s
     - the nominal DC sweep
   * - ``threshold``, ``--samples 2``
     - 2.1 s
     - two mismatch sweeps; signoff takes no ``--samples 1``, and a sample costs about 0.8 s beyond the set-up

The 36 runs of ``make crossings`` at the same commit, two at a time, took 1.00 to 1.17 times the same bench at
``tt`` (both by the times of their run files), and the whole command took 15.5 min (929 s). The trains are therefore
priced at their ``tt`` figures. Two-core minutes are priced as the one-core sum over two, as for runs that share the
queue of one ``signoff run``. When each bench runs on its own, as ``make crossings`` runs it, an odd number of runs
leaves a core idle for one run, and that figure is given in parentheses.

.. list-table::
   :header-rows: 1

   * - crossing runs
     - runs
     - one core
     - two cores
   * - ``pulse5u``, ``alt125`` and ``lone`` at ``ff_lowv_hot_typ``, ``ff_wcs_hot`` and ``ss_bcs_hot``
     - 9
     - 9.2 min
     - 4.6 min (6.1 min)
   * - the six benches of ``make crossings`` at all six crossings
     - 36
     - 29.8 min
     - 14.9 min
   * - every train (``pulse5u``, ``alt125``, both wired trains, ``alt1m25``, ``recovery``, ``tail``, ``lone``) at all
       six crossings
     - 48
     - 34.9 min
     - 17.4 min

A train takes 25 to 47 s on one core and ``lone`` about 2.2 min, against the minute and three minutes that the
design review (D5) assumed, so every train at six crossings would add about 17 minutes and not 49. The nine runs
chosen add about 5 minutes, and the ``lone`` rows at the four locked corners another 4.5 minutes (8.9 min on one
core). Extracted runs stay at the four locked corners, and their minutes are recorded once the channel has a layout.
