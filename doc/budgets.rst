Budgets
=======

The plan gives CI at most 60 minutes and expects the first release to take under 15 minutes on two cores. The figures below were measured on this machine (8 cores), and on two of its cores with ``taskset -c 0,1``, with an empty HOME so that pip downloads every package. Each fresh run was made once. Each run with the environment ready was made three times, and the table gives the range.

Current figures
---------------

These were measured at commit a2fe501, whose study runs the state decks of both cells and the single-device deck in the shipped and the tunnelling variant, writes the overlay of the FET cards, fits k_p and I_unit, and writes tunnelling.md. ``make study`` on a fresh clone was not measured again at this commit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Cores
     - Wall time
     - CPU time (user and system)
   * - ``make study`` with the environment ready and ``build/`` removed
     - 8
     - 5.6 to 6.5 s
     - 9.7 to 10.3 s
   * - ``make study`` with the environment ready and ``build/`` removed
     - 2
     - 5.5 to 6.8 s
     - 7.4 to 9.3 s
   * - ``.ci/run`` on a fresh clone
     - 8
     - 147 s
     - 204 s
   * - ``.ci/run`` on a fresh clone
     - 2
     - 153 s
     - 182 s

Each state deck takes 0.4 to 0.5 s of ngspice time, and the single-device deck about 1.2 s. That deck holds 56 devices, 14 sizes each in three regions and the off companion of each threshold device. The plan's budget of under 1 s a deck holds for the state decks and not for the device deck. In a profile of one ``make study`` on six cores, importing SciPy took 1.8 s, writing the overlay of the 2 MB FET file took about 0.5 s, the report built the overlay a second time in 0.4 s (it now reads only the changes), and reading the device deck's raw file took 0.9 s. In ``.ci/run`` on 8 cores pytest took 32 s and signoff's four planted faults 25 s. On two cores the faults took 39 s.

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
