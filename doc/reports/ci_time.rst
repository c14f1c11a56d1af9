CI time
=======

Each issue that adds runs records the minutes of every CI step here. The figures below come from ``.ci/run``
on a fresh clone of commit ``9b51b27``, pinned to two cores with ``taskset -c 0,1``, with an empty ``HOME``.

.. list-table::
   :header-rows: 1

   * - step
     - time
     - what it runs
   * - install
     - 0.2 min (12 s)
     - ``pip install -e '.[test]'`` into ``.venv``
   * - ``make``
     - 0.1 min (6 s)
     - device export by ``klayout -zz``, four netlists, four Magic layouts, one bench
   * - pytest
     - 0.1 min (7 s)
     - 44 tests, of which one module builds the four test cells again in a temporary folder
   * - ``signoff run signoff/primitives.toml``
     - 0.5 min (31 s)
     - DRC 12 s, LVS 2 s, extraction 2 s, ``npn_ratio`` at four corners 7 s, the ring fault 18 s
   * - whole ``.ci/run``
     - 0.9 min (56 s)
     -

The budget is 60 minutes on two cores. The primitives take under one minute of it.
