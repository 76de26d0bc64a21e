Budgets
=======

The plan gives CI at most 60 minutes and expects the first release to take under 15 minutes on two cores. The figures below were measured on this machine (8 cores), each once, with an empty HOME so that pip downloads every package. The ``make study`` rows were measured at commit 7880f22 and the ``.ci/run`` rows at commit 32de2b7, whose signoff run plants three faults.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Cores
     - Wall time
     - CPU time (user and system)
   * - ``make study`` on a fresh clone, with the virtual environment
     - 8
     - 63 s
     - 70 s
   * - ``make study`` on a fresh clone, with the virtual environment
     - 2
     - 59 s
     - 66 s
   * - ``make study`` with the environment ready and ``build/`` removed
     - 8
     - 8.8 s
     - 16 s
   * - ``make study`` with the environment ready and ``build/`` removed
     - 2
     - 9.0 s
     - 17 s
   * - ``.ci/run`` on a fresh clone
     - 8
     - 128 s
     - 166 s
   * - ``.ci/run`` on a fresh clone
     - 2
     - 125 s
     - 155 s

Creating the virtual environment takes about 50 s of every fresh run. The two state decks take about 8 s each, nearly all of it ngspice loading the sky130 library, and they run side by side on two cores. In ``.ci/run`` pytest takes 29 to 32 s, of which three ngspice runs in ``tests/test_settle.py`` and ``tests/test_gate_probe.py`` take most, and signoff takes 26 to 30 s, of which its three planted faults take 24 to 28 s.

The commands were the following, each from the root of a fresh clone.

.. code-block:: sh

   HOME=$(mktemp -d) /usr/bin/time make study
   HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 make study
   rm -rf build && HOME=$(mktemp -d) /usr/bin/time make study
   CI=true HOME=$(mktemp -d) /usr/bin/time bash .ci/run
   CI=true HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 bash .ci/run
