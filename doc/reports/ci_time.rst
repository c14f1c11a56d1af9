CI time
=======

Each issue that adds runs records the minutes of every CI step here. The figures below come from ``.ci/run``
on a fresh clone of commit ``aa67d4c``, pinned to two cores with ``taskset -c 0,1``, with an empty ``HOME``.
Each step prints its own seconds, except ``make`` and ``make check``, whose time is what ``make test`` took
beyond pytest and ``signoff run``.

.. list-table::
   :header-rows: 1

   * - step
     - time
     - what it runs
   * - install
     - 0.2 min (12 s)
     - ``pip install -e '.[test]'`` into ``.venv``
   * - ``make`` and ``make check``
     - 0.1 min (5 s)
     - device export by ``klayout -zz``, four netlists, four Magic layouts, one bench, the geometry checks
   * - pytest
     - 0.2 min (10 s)
     - 49 tests, of which one module draws the four test cells again in a temporary folder
   * - ``signoff run signoff/primitives.toml``
     - 0.4 min (21 s)
     - checks side by side: DRC 14 s, LVS 2 s, extraction 2 s, ``npn_ratio`` at four corners 8 s, the ring
       fault 7 s
   * - whole ``.ci/run``
     - 0.8 min (49 s)
     -

The budget is 60 minutes on two cores. The primitives take under one minute of it.
