CI time
=======

Each issue that adds runs records the minutes of every CI step here. The figures below come from ``.ci/run``
on a fresh clone of commit ``07b1ba3`` with ``shared/`` beside it, pinned to two cores with ``taskset -c 2,3``,
with an empty ``HOME``. Each step prints its own seconds, except ``make`` and ``make check``, whose time is what
``make test`` took beyond pytest and ``signoff run``. ``signoff run`` still sees the machine's eight cores and
starts that many jobs on the two.

.. list-table::
   :header-rows: 1

   * - step
     - time
     - what it runs
   * - ``make`` and ``make check``
     - 0.3 min (17 s)
     - ``.venv`` and ``pip install -e '.[test]'``, device export by ``klayout -zz``, twelve netlists, twelve
       Magic layouts, the channel's netlist, ten benches and three stimulus lists, the geometry checks
   * - pytest
     - 0.7 min (39 s)
     - 336 tests; the channel's tests run one threshold sweep of the channel schematic, and the fault tests patch
       copies of the templates
   * - ``signoff run signoff/primitives.toml``
     - 0.5 min (27 s)
     - checks side by side: DRC 13 s, LVS 6 s, extraction 6 s, four benches at four corners 11 s, the three
       faults 14 s
   * - ``signoff run signoff/channel.toml``
     - 7.9 min (471 s)
     - the schematic of ``gw_channel``: six benches at four corners and 160 threshold sweeps (40 seeds at each
       corner) in 266 s, then the three faults in 205 s, of which the Q2 threshold entry runs its 160 sweeps
       again
   * - whole ``make test``
     - 9.2 min (554 s)
     -

On eight cores (``-j 8``) the channel's run took 2.9 min, 81 s of it the rows and 94 s the faults
(``signoff run signoff/channel.toml`` at ``65fd6fa``). In the two-core run, ``pulse5u`` at tt took 24 s at its
2 ps step cap and one threshold sweep about 1 s, by the times of their log files.

The channel's link study is not part of CI. ``make link-study`` runs its five route decks, 40 seeds at each of
the four corners, then the Q2 and ``VREF`` window tables. In the working tree at ``1f24b61``, with two ngspice
runs at a time, it took about 7 min, 345 s of it the routes.

The budget is 60 minutes on two cores. The channel schematic adds about 8 minutes, and its layout will add
extraction with wire resistance and the same benches on the extracted netlist.
