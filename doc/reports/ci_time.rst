CI time
=======

Each issue that adds runs records the minutes of every CI step here. The figures below come from ``.ci/run``
on a fresh clone of commit ``ce57c1c`` with ``shared/`` beside it, pinned to two cores with ``taskset -c 2,3``,
with an empty ``HOME``. Each step prints its own seconds, except ``make`` and ``make check``, whose time is what
``make test`` took beyond pytest and ``signoff run``. ``signoff run`` still sees the machine's eight cores and
starts that many jobs on the two.

.. list-table::
   :header-rows: 1

   * - step
     - time
     - what it runs
   * - ``make`` and ``make check``
     - 0.4 min (26 s)
     - ``.venv`` and ``pip install -e '.[test]'``, device export by ``klayout -zz``, fourteen netlists, fourteen
       Magic layouts, the channel's netlist, fifteen benches and five stimulus lists, the geometry checks
   * - pytest
     - 0.7 min (43 s)
     - 398 tests; the channel's tests run one threshold sweep of the channel schematic, and the fault tests patch
       copies of the templates
   * - ``signoff run signoff/primitives.toml``
     - 0.6 min (36 s)
     - checks side by side: DRC, LVS, extraction, five benches at four corners, the three faults
   * - ``signoff run signoff/channel.toml``
     - 13.8 min (829 s)
     - the schematic of ``gw_channel``: ten benches at four corners and 160 threshold sweeps (40 seeds at each
       corner) in 650 s, then the three faults in 178 s, of which the Q2 threshold entry runs its 160 sweeps
       again
   * - whole ``make test``
     - 15.6 min (934 s)
     -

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
