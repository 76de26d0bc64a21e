Budgets
=======

The plan gives CI at most 60 minutes and expects the first release to take under 15 minutes on two cores. The figures below were measured on this machine (8 cores), and on two of its cores with ``taskset -c 0,1``, with an empty HOME so that pip downloads every package. Each fresh run was made once. Each run with the environment ready was made three times, and the table gives the range.

Current figures
---------------

These were measured at commit 516b437, whose decks carry the written model section and run with one thread.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Cores
     - Wall time
     - CPU time (user and system)
   * - ``make study`` on a fresh clone, with the virtual environment
     - 8
     - 72 s
     - 73 s
   * - ``make study`` on a fresh clone, with the virtual environment
     - 2
     - 86 s
     - 85 s
   * - ``make study`` with the environment ready and ``build/`` removed
     - 8
     - 2.2 to 2.5 s
     - 3.5 to 3.9 s
   * - ``make study`` with the environment ready and ``build/`` removed
     - 2
     - 2.6 to 3.1 s
     - 3.2 to 3.7 s
   * - ``.ci/run`` on a fresh clone
     - 8
     - 133 s
     - 162 s
   * - ``.ci/run`` on a fresh clone
     - 2
     - 130 s
     - 149 s

Each state deck now takes 0.4 to 0.5 s of ngspice time. The rest of a ``make study`` with the environment ready is the start of Python and its imports. Creating the virtual environment takes 70 to 83 s of a fresh run, and it varied with the download. In ``.ci/run`` pytest takes 23 s. The test that runs one state deck both through ``.lib`` and with the written section took 12 s of that in a run with ``--durations``, and signoff takes 20 to 26 s for its three planted faults.

Before the model section was written out
----------------------------------------

At commit 8987e87 each deck loaded the models with ``.lib``. ``make study`` with the environment ready and ``build/`` removed took 10.4 and 11.7 s of wall time on 8 cores and 12.1 and 12.2 s on two cores, each run twice. An earlier measurement of the fresh runs gave 63 s and 59 s for ``make study`` at commit 7880f22, and 128 s and 125 s for ``.ci/run`` at commit 32de2b7, on 8 and on two cores.

Commands
--------

Each command was run from the root of a fresh clone, and ``taskset -c 0,1`` was put in front of ``make`` or ``bash`` for the two-core rows.

.. code-block:: sh

   HOME=$(mktemp -d) /usr/bin/time make study
   rm -rf build && HOME=$(mktemp -d) /usr/bin/time make study
   CI=true HOME=$(mktemp -d) /usr/bin/time bash .ci/run
