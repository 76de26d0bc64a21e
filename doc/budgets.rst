Budgets
=======

The plan gives CI at most 60 minutes and expects the first release to take under 15 minutes on two cores. The figures below were measured on this machine (8 cores), and on two of its cores with ``taskset -c 0,1``, with an empty HOME so that pip downloads every package. Each fresh run was made once. Each run with the environment ready was made three times, and the table gives the range.

Current figures
---------------

``make study`` now runs the sizing step and then the study of ten cells. The sizing step runs ten transient decks of the reference inverter one after another for the search, and thirteen delay decks in parallel. The study runs twenty state decks and two single-device decks. ``.ci/run`` also maps three designs with Yosys. The 8-core ``.ci/run`` was measured at commit 76361e8, and every other row at commit 9ad46d8, which differs from it only in an unused function, a parameter name and the text of the mapping cases. ``make study`` on a fresh clone was not measured at these commits.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Cores
     - Wall time
     - CPU time (user and system)
   * - ``make study`` with the environment ready and ``build/`` removed
     - 8
     - 15.3 to 16.3 s
     - 37.0 to 39.4 s
   * - ``make study`` with the environment ready and ``build/`` removed
     - 2
     - 25.8 to 27.5 s
     - 37.6 to 39.9 s
   * - ``.ci/run`` on a fresh clone
     - 8
     - 179 s
     - 283 s
   * - ``.ci/run`` on a fresh clone
     - 2
     - 199 s
     - 253 s

Of the 8-core ``make study``, the sizing step took 11.8 s, most of it the search, whose ten decks of about 0.75 s each run in turn because each width follows from the last. The study alone took 8.0 s and the mapping of the three designs 3.5 s. The plan's figure of under 10 s on two cores was for the study of the cells and does not hold the sizing step. In ``.ci/run`` on 8 cores pytest took 41 s and signoff's four planted faults 34 s. On two cores pytest took 35 s and the faults 46 s.

At commit a2fe501, with the two NAND2 cells in both variants and no sizing, ``make study`` with the environment ready took 5.6 to 6.5 s on 8 cores and 5.5 to 6.8 s on two, and ``.ci/run`` on a fresh clone 147 s and 153 s. Each state deck took 0.4 to 0.5 s of ngspice time and the single-device deck about 1.2 s. In a profile of one ``make study`` on six cores, importing SciPy took 1.8 s, writing the overlay of the 2 MB FET file about 0.5 s, and reading the device deck's raw file 0.9 s.

At commit 516b437, before the tunnelling variant and the single-device runs, ``make study`` with the environment ready took 2.2 to 2.5 s on 8 cores and 2.6 to 3.1 s on two, and a fresh ``make study`` took 72 s and 86 s. ``.ci/run`` on a fresh clone took 133 s and 130 s.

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
