Budgets
=======

The specification gives CI at most 60 minutes, and the first release was to take under 15 minutes on two cores. The figures below were measured on this machine (8 cores), and on two of its cores with ``taskset -c 0,1``, with an empty HOME so that pip downloads every package. Each fresh run was made once. Each run with the environment ready was made three times, and the table gives the range.

Current figures
---------------

``make study`` runs the sizing step and then the study of ten cells. The sizing step runs nine decks of the reference inverter one after another for its search, then the searches of fl_nand3_sized and fl_nor3_sized side by side, ten and eleven widths with the three delay decks of each width in parallel, and last the thirteen delay decks of the reported cells in parallel, 85 transient decks in all at commit e4f649e. Since commit f7f1a8f, the seven delay decks of fl_inv and the sized cells at their found widths are the search's own decks and are kept, so the step runs 78. That change was not timed. The study runs twenty state decks, each of which now solves every state at both rails, and two single-device decks. ``.ci/run`` also maps three designs with Yosys. Every row below was measured at commit e4f649e on a fresh clone, the ``.ci/run`` rows under ``env -i`` with no TERM.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Cores
     - Wall time
     - CPU time (user and system)
   * - ``make sizing`` with the environment ready and the sizing runs removed
     - 8
     - 17.7 to 19.1 s
     - 66.9 to 69.0 s
   * - ``make sizing`` with the environment ready and the sizing runs removed
     - 2
     - 35.6 to 40.9 s
     - 62.5 to 73.1 s
   * - ``make study`` with the environment ready and ``build/`` removed
     - 8
     - 26.8 to 29.0 s
     - 90.6 to 93.2 s
   * - ``make study`` with the environment ready and ``build/`` removed
     - 2
     - 53.7 to 54.5 s
     - 92.1 to 93.5 s
   * - ``.ci/run`` on a fresh clone
     - 8
     - 209 s
     - 355 s
   * - ``.ci/run`` on a fresh clone
     - 2
     - 234 s
     - 317 s

With the timing views, ``make study`` also characterises 28 arc and side-state decks per refinement round, about 36 CPU-minutes. At commit 119a396 ``make study`` with the environment ready and ``build/`` removed, followed by ``make map`` and ``make power``, took 6 min 18 s of wall time and 39 min of CPU on 8 cores, in one run. ``.ci/run`` on a fresh clone of commit 40b7d78 under ``env -i`` took 684 s of wall time and 50.5 min of CPU on 8 cores, and 1657 s (27.6 min) of wall time and 51.1 min of CPU with ``taskset -c 0,1``, each run once. pytest took 72 s and 86 s, signoff's arcs check 5 s and 13 s, and its six planted faults 151 s and 201 s. In that 2-core run the job pool still took ``os.cpu_count()`` workers, eight processes on two cores. The pool now takes the cores that the process may use. With that change, at commit 92f8d65, ``.ci/run`` on a fresh clone took 640 s of wall time and 48.1 min of CPU on 8 cores, and 1496 s (24.9 min) of wall time and 45.8 min of CPU with ``taskset -c 0,1``, each run once. pytest took 84 s and 77 s, signoff's arcs check 11 s with two cores, and the faults 98 s and 201 s.

With the IHP SG13G2 copy, ``make test`` also runs ``make study``, ``make map`` and ``make power`` with ``KIT=ihp-sg13g2``, and ``signoff run`` on the IHP configuration with its two planted faults. ``.ci/run`` on a fresh clone of commit dcf0cef under ``env -i`` took 1837 s (30.6 min) of wall time and 55.8 min of CPU with ``taskset -c 0,1``, and 931 s of wall time and 59.4 min of CPU with ``taskset -c 2-7`` while the 2-core run shared the machine, each run once. pytest took 70 s and 67 s. signoff's faults took 199 s and 95 s for the own sky130 cells, 33 s and 31 s for the IHP copy, and 85 s and 75 s for the kit configuration. At commit f0bf7cc, whose playback deck on IHP ran 20000 Newton iterations a vector before gmin stepping settled it, ``.ci/run`` took 1102 s of wall time and 67.1 min of CPU on 8 cores in one run, and that playback alone 228 s. With the limit of 500 the IHP playback took 8.1 s and 9.8 s in the two runs at dcf0cef. The IHP sizing step took 26.8 s of wall time and 42.0 s of CPU on two cores, and the IHP state sweeps 5.0 s, at commit d8f67ca. The IHP copy has no timing views, which a trial projection puts at about 76 CPU-minutes for one corner.

With the kit cross-check library and the timed paths, ``make test`` also runs ``make kit``, which characterises 15 arcs of the six kit cells on their extracted netlists, ``make paths``, and ``signoff run`` on the kit cross-check configuration with its one planted fault. ``.ci/run`` on a fresh clone of commit 778f849 under ``env -i`` took 715 s (11.9 min) of wall time and 53.4 min of CPU on 8 cores, and 1797 s (29.9 min) of wall time and 54.5 min of CPU with ``taskset -c 0,1``, each run once. pytest took 63 s and 57 s. signoff's seven planted faults of the own cells took 92 s and 211 s, and the kit configuration's one fault 71 s and 91 s. Before that commit, the characterisation of the kit cells in a working tree, states and timing with four workers on four cores, took 3 min 50 s of wall time and 12.3 min of CPU, in one run.

With the bulk split, the package grouped by step and the tests of this step, ``.ci/run`` on a fresh clone of commit 0cca7c2 under ``env -i`` took 1306 s (21.8 min) of wall time and 91.6 min of CPU on 8 cores, and on a fresh clone of commit 1a9aece, which changed only the pending list and a line of ``tests/cases/README.md``, 2511 s (41.9 min) of wall time and 76.9 min of CPU with ``taskset -c 0,1``, each run once with the machine otherwise idle. pytest took 99 s and 108 s for 742 tests. signoff's faults took 192 s and 214 s for the own sky130 cells, 52 s and 31 s for the IHP copy, and 118 s and 88 s for the kit configuration. The same day ``.ci/run`` on a fresh clone of commit 8c97f72, before this step, took 1513 s of wall time on 8 cores while other work shared the machine, against 859 s for the same code in an earlier session, so part of the rise from the 30.6 min on two cores at commit dcf0cef is the machine. The sums of the timing decks' own times in the two 8-core runs of that day were 2768 s at commit 0cca7c2 and 3063 s at commit 8c97f72. The state decks now also save each device's GIDL, impact-ionisation and diode currents, which left the 36 state decks at 20 s of summed time in both runs.

With the step rule of the timing decks, the IHP timing views and the sg13g2_stdcell kit cross-check library, ``make test`` runs ``make study``, ``make steps``, ``make map``, ``make power``, ``make kit`` and ``make paths`` on both kits, and ``signoff run`` on four configurations with twelve planted faults. ``.ci/run`` on a fresh clone of commit 95905d3 under ``env -i`` took 1316 s (21.9 min) of wall time and 90.7 min of CPU on 8 cores, in one run with the machine otherwise idle. pytest took 105 s for 781 tests. signoff's faults took 179 s for the own sky130 cells, 48 s for the IHP copy, 67 s for the sky130 kit configuration and 34 s for sg13g2_stdcell. The timing decks' own times summed to 13.9 min for the own sky130 cells, 8.2 min for the sky130 kit cells, 20.0 min for the own IHP cells and 12.6 min for the sg13g2_stdcell cells, and the second simulations of ``make steps`` to 2.2 and 1.1 min, against 2768 s (46.1 min) for the timing decks of the own and kit sky130 cells at a fixed 1 ps step at commit 0cca7c2. On a fresh clone of commit d926ac7, which changed only the README and the documents under ``doc/``, ``.ci/run`` took 3007 s (50.1 min) of wall time and 89.8 min of CPU with ``taskset -c 0,1``, in one run with the machine otherwise idle, 4.9 minutes inside the 55 that the specification leaves before a review. pytest took 114 s. signoff's faults took 417 s for the own sky130 cells, 45 s for the IHP copy, 70 s for the sky130 kit configuration and 39 s for sg13g2_stdcell. The timing decks' own times summed to 14.5, 8.9, 20.5 and 13.0 min in the same order as above, and the second simulations to 2.7 and 1.2 min.

With the warm sky130 corners, ``make test`` runs the two kits' flows side by side, and on sky130 also ``make sample`` at tt_100C_1v80, ss_100C_1v60 and tt_125C_1v80 and ``make map``, ``make power`` and ``make paths`` at each, and ``signoff run`` on six configurations with fourteen planted faults. ``.ci/run`` on a fresh clone of commit b8a5c21 under ``env -i`` took 1183 s (19.7 min) of wall time and 88.9 min of CPU on 8 cores, in one run with the machine otherwise idle. pytest took 81 s for 840 tests. signoff's faults took 152 s for the own sky130 cells, 32 s for the own corner libraries, 58 s for the sky130 kit configuration, 42 s for its corner libraries, 36 s for the IHP copy and 27 s for sg13g2_stdcell. The sample's ngspice jobs summed to 13.5 min over the three corners. With both flows sharing the cores each job runs longer, so the jobs' summed times of that run, 18.5 min for the sky130 study and 25.0 min for the IHP study, are not comparable with the figures above. On a fresh clone of the same commit with ``taskset -c 0,1``, ``.ci/run`` took 2876 s (47.9 min) of wall time and 88.5 min of CPU, in one run with the machine otherwise idle, 7.1 minutes inside the 55 that the specification leaves before a review. pytest took 97 s. The two flows took about 35.6 min and the six ``signoff run`` about 9.5 min, in which the faults took 306 s for the own sky130 cells, 35 s for the own corner libraries, 48 s for the sky130 kit configuration, 36 s for its corner libraries, 40 s for the IHP copy and 28 s for sg13g2_stdcell. At commit d926ac7, with the flows one after the other and no corner, the same measure was 50.1 min.

With the arc and path decks at gmin 1e-18 and five check points in each grid cell, ``make test`` runs the same steps, and the grid decks of the timing views take about three times the job time that they took with the centres alone (160 s against 530 s of grid decks for fl_nand3 and fl_o21ai_parfoot, in two runs side by side on 8 cores, one at commit 32e878b and one in a working tree with the gmin and the check points of commit 3358014). ``.ci/run`` on a fresh clone of commit 7797af2 under ``env -i`` with ``taskset -c 0,1`` took 7077 s (118.0 min) of wall time and 211.9 min of CPU, in one run, past the 60 minutes of the specification. A run on the other six cores (``taskset -c 2-7``) shared the machine with it and took 2979 s (49.7 min) and 200.3 min of CPU on that commit, and 3458 s (57.6 min) and 229.8 min of CPU on commit 2b38f2e, which changed one test's name. On 8 cores, on a fresh clone of commit 88c4f3e with the machine otherwise idle, it took 2648 s (44.1 min) and 222.2 min of CPU, and failed only at the planted coarse_step fault, which commit d51f06e mended. In the two-core run pytest took 162 s for 851 tests, and signoff's faults 414 s for the own sky130 cells, 54 s for the own corner libraries, 92 s for the sky130 kit configuration, 78 s for its corner libraries, 61 s for the IHP copy and 32 s for sg13g2_stdcell. The timing decks' own times summed to 62.5 min for the own sky130 study with its sizing decks, 38.8 min for the sky130 kit cells, 58.7 min for the sample at the three further corners, 91.0 min for the own IHP study and 61.2 min for the sg13g2_stdcell cells, with both flows sharing the two cores. At commit b8a5c21 the same measure was 47.9 min and 88.5 min of CPU, so the added check points of every cell's first-corner timing take most of the rise. ``make corners`` at commit 3358014 ran beside the first corners of both kits on 8 cores, after ``make study`` and ``make kit`` of sky130 had run with the new check points, so most of their timing decks were kept. The sky130 script took 36.1 min of wall time and 155.3 min of CPU, and the IHP script beside it 31.8 min and 89.6 min. With the check points on the grid lines and the points inside a cell simulated where the lines' errors add, ``.ci/run`` on a fresh clone of commit f265d5d under ``env -i`` with ``taskset -c 0,1`` took 7731 s (128.9 min) of wall time and 239.4 min of CPU, in one run, beside a run on the other six cores for its first 26 minutes. That run, on ``taskset -c 2-7``, took 3116 s (51.9 min). On 8 cores, on a fresh clone of commit cf19c73 with the machine otherwise idle, ``.ci/run`` took 2502 s (41.7 min). A run of commit fabb686 on cores 0 and 1, whose Makefile was edited so that pytest's failure on the corner library not yet committed could not stop the flows, took 6070 s (101.2 min). The two runs of the same code on two cores lie 27.7 min apart, so one run does not settle whether the check points changed the time against the 118.0 min of commit 7797af2.

``make corners`` at commit 981ddc5, run after ``make study``, ``make steps``, ``make kit``, ``make map``, ``make power`` and ``make paths`` of both kits with ``build/runs`` removed before them, took 12.2 min of wall time on 8 cores for the three further corners, in one run with the machine otherwise idle. Its ngspice jobs summed to 23.5 min at tt_100C_1v80, 18.8 min at ss_100C_1v60 and 17.4 min at tt_125C_1v80, the study and the kit cells together. The whole run of both first corners, ``make corners`` and ``make sample`` took 25.0 min of wall time and 127.8 min of CPU.

At commit 54a2270, ``make paths`` in a working tree after ``make study`` and ``make map``, with ``build/runs/sky130/tt_025C_1v80/paths`` removed before each run, took 18.2 to 19.0 s of wall time and 53.6 to 59.3 s of CPU on four cores (``taskset -c 4-7``), and 28.9 to 35.0 s of wall time and 51.4 to 62.8 s of CPU on two (``taskset -c 4,5``), each run three times. It runs OpenSTA twice for each of the three designs and eleven path decks, which took 1.5 to 9.7 s each.

At commit 81ab6a9, with report_power and the playback and before the timing views, ``.ci/run`` on a fresh clone took 313 s on 8 cores and 316 s with ``taskset -c 0,1``, each run once, with the five faults at 85 s and 125 s.

At commit cbf8b2b, which adds the ranks, the agreement, the histograms and the pin assignment to the study's reports, ``.ci/run`` on a fresh clone under ``env -i`` took 252 s of wall time and 410 s of CPU on 8 cores, and 317 s of wall time and 410 s of CPU on two, each run once. pytest took 74 s and 81 s, and signoff's four planted faults 53 s and 73 s. ``make study`` with the environment ready and ``build/`` removed took 36.2 s of wall time and 98.0 s of CPU on 8 cores at commit 96b826b, in one run. Part of the rise from the 209 s at commit e4f649e may be the pip downloads, which were not timed apart.

In ``.ci/run`` on 8 cores pytest took 55 s and signoff's four planted faults 37 s. On two cores pytest took 53 s and the faults 48 s. ``.ci/run`` with the usual environment, TERM=xterm included, also passed on a fresh clone on 8 cores, in a run that was not timed.

Before the sized cells were searched, at commit dd72ffa, the sizing step ran ten search decks of the inverter in turn and thirteen delay decks in parallel. ``fixedleak sizing`` alone, called without make, took 10.2 to 10.5 s of wall time and 20.5 to 21.2 s of CPU on 8 cores, and 12.6 to 14.8 s of wall time and 17.4 to 20.8 s of CPU on two, each run three times. The searches of the sized cells add about 47 s of CPU. On 8 cores most of the added wall time is the two searches, which follow one another width by width because each width follows from the last.

At commit 76361e8 and 9ad46d8, before the sized cells were searched and before the diffusion geometry, ``make study`` with the environment ready took 15.3 to 16.3 s on 8 cores and 25.8 to 27.5 s on two, and ``.ci/run`` on a fresh clone 179 s on 8 cores and 199 s on two. In that ``.ci/run`` pytest took 41 s and 35 s, and the faults 34 s and 46 s.

At commit a2fe501, with the two NAND2 cells in both variants and no sizing, ``make study`` with the environment ready took 5.6 to 6.5 s on 8 cores and 5.5 to 6.8 s on two, and ``.ci/run`` on a fresh clone 147 s and 153 s. Each state deck took 0.4 to 0.5 s of ngspice time and the single-device deck about 1.2 s. In a profile of one ``make study`` on six cores, importing SciPy took 1.8 s, writing the overlay of the 2 MB FET file about 0.5 s, and reading the device deck's raw file 0.9 s.

At commit 516b437, before the tunnelling variant and the single-device runs, ``make study`` with the environment ready took 2.2 to 2.5 s on 8 cores and 2.6 to 3.1 s on two, and a fresh ``make study`` took 72 s and 86 s. ``.ci/run`` on a fresh clone took 133 s and 130 s.

Before the model section was written out
----------------------------------------

At commit 8987e87 each deck loaded the models with ``.lib``. ``make study`` with the environment ready and ``build/`` removed took 10.4 and 11.7 s of wall time on 8 cores and 12.1 and 12.2 s on two cores, each run twice. An earlier measurement of the fresh runs gave 63 s and 59 s for ``make study`` at commit 7880f22, and 128 s and 125 s for ``.ci/run`` at commit 32de2b7, on 8 and on two cores.

Commands
--------

Each command was run from the root of a fresh clone, and ``taskset -c 0,1`` was put in front of ``make`` or ``bash`` for the two-core rows.

.. code-block:: sh

   rm -rf build/runs/sky130/tt_025C_1v80/sizing && /usr/bin/time make sizing
   rm -rf build && /usr/bin/time make study
   env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME=$(mktemp -d) CI=true /usr/bin/time bash .ci/run
