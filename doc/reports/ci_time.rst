CI time
=======

Each issue that adds runs records the minutes of every CI step here. The figures below come from ``.ci/run``
on a fresh clone of commit ``e4b5c60``, pinned to two cores with ``taskset -c 2,3``, with an empty ``HOME``.
Each step prints its own seconds, except ``make`` and ``make check``, whose time is what ``make test`` took
beyond pytest and ``signoff run``.

.. list-table::
   :header-rows: 1

   * - step
     - time
     - what it runs
   * - ``make`` and ``make check``
     - 0.5 min (30 s)
     - ``.venv`` and ``pip install -e '.[test]'``, device export by ``klayout -zz``, twelve netlists, twelve
       Magic layouts, four benches, the geometry checks
   * - pytest
     - 0.9 min (56 s)
     - 182 tests; five modules draw their test cells again in temporary folders, and two simulate a schematic
       against the kit's formula
   * - ``signoff run signoff/primitives.toml``
     - 0.9 min (51 s)
     - checks side by side: DRC 23 s, LVS 13 s, extraction 13 s (wire resistance on three cells), four benches
       at four corners 16 s, the three faults 26 s
   * - whole ``make test``
     - 2.3 min (137 s)
     -

The README's two commands, run one after the other on another fresh clone of the same commit, pinned to cores 4
and 5 at the same time as the run above, took 29 s for ``make`` (``.venv`` included) and 111 s for ``make test``.

The budget is 60 minutes on two cores. The primitives take under two and a half minutes of it.
