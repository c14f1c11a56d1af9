CI time
=======

Each issue that adds runs records the minutes of every CI step here. The figures below come from ``.ci/run``
on a fresh clone of commit ``e82dac6``, pinned to two cores with ``taskset -c 4,5``, with an empty ``HOME``.
Each step prints its own seconds, except ``make`` and ``make check``, whose time is what ``make test`` took
beyond pytest and ``signoff run``.

.. list-table::
   :header-rows: 1

   * - step
     - time
     - what it runs
   * - ``make`` and ``make check``
     - 0.4 min (23 s)
     - ``.venv`` and ``pip install -e '.[test]'``, device export by ``klayout -zz``, twelve netlists, twelve
       Magic layouts, four benches, the geometry checks
   * - pytest
     - 0.7 min (44 s)
     - 261 tests; five modules draw their test cells again in temporary folders, two simulate a schematic
       against the kit's formula, and the channel's sizing, link template and link study tests run ngspice for a
       few seconds
   * - ``signoff run signoff/primitives.toml``
     - 0.6 min (38 s)
     - checks side by side: DRC 17 s, LVS 8 s, extraction 8 s (wire resistance on three cells), four benches
       at four corners 13 s, the three faults 20 s
   * - whole ``make test``
     - 1.8 min (105 s)
     -

The channel's link study is not part of CI. ``make link-study`` runs its five route decks, 40 seeds at each of
the four corners, then the Q2 and ``VREF`` window tables. In the working tree at ``1f24b61``, with two ngspice
runs at a time, it took about 7 min, 345 s of it the routes.

The budget is 60 minutes on two cores. The primitives and the channel's unit tests take under two minutes of it.
