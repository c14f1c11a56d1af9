CI time
=======

Each issue that adds runs records the minutes of every CI step here. The figures below come from ``.ci/run``
on a fresh clone of commit ``7c170a6``, pinned to two cores with ``taskset -c 2,3``, with an empty ``HOME``.
Each step prints its own seconds, except ``make`` and ``make check``, whose time is what ``make test`` took
beyond pytest and ``signoff run``.

.. list-table::
   :header-rows: 1

   * - step
     - time
     - what it runs
   * - ``make`` and ``make check``
     - 0.5 min (27 s)
     - ``.venv`` and ``pip install -e '.[test]'``, device export by ``klayout -zz``, four netlists, four Magic
       layouts, one bench, the geometry checks
   * - pytest
     - 0.3 min (20 s)
     - 67 tests, of which one module draws the four test cells and five bare rings again in a temporary folder
   * - ``signoff run signoff/primitives.toml``
     - 0.6 min (36 s)
     - checks side by side: DRC 23 s, LVS 8 s, extraction 8 s, ``npn_ratio`` at four corners 12 s, the two ring
       faults 12 s
   * - whole ``.ci/run``
     - 1.4 min (83 s)
     -

The README's two commands, run one after the other on another fresh clone of the same commit, pinned to cores 0
and 1 at the same time as the run above, took 28 s for ``make`` (``.venv`` included) and 71 s for ``make test``.

The budget is 60 minutes on two cores. The primitives take under two minutes of it.
