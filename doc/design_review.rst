Design review findings
======================

The plan was reviewed once before design and read a second time against the specification. Its timing sections had a review of their own, the built NAND2 sweep was reviewed as a new user would try it, and the built cell set had a review of its own with a probe outside the project. This table holds each finding in the project's terms, with the fix that the design carries and the test or run that covers it. A finding whose part is not built yet names the step that builds it, and that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The KCL check compared each supply with its own probes, which MNA makes equal, and the 1 pA floor lay above the whole supply current of most NAND2 states. i_sub averaged a drain probe that carries junction current with a source probe, so the parts of fl_nand2_atop state 10 summed to 9.7% more than the supply gave. A deck that tied a bulk ahead of its probe still passed.
     - serious
     - i_sub takes only the drain and source probes that sit on the rail of the off network, with a fixed sign. Every source (VPWR, VPB, VGND, VNB and each input) is checked against the probes of the terminals that the cell netlist puts on its net, and each device's four probes must sum to zero. The own bound is 1% or 1e-16 A. The specification's 1% or 1 pA is reported beside it.
     - ``tests/leakage/test_direct.py``: the split of fl_nand2_atop state 00 from its probe currents, and each bound just inside and just past its limit. The ``bulk_ahead_of_probe`` fault in ``signoff/sky130.toml`` fails the own bound on fl_nand2_atop state 00, where VNB's residual is 6.19e-16 A against 7.69e-16 A (signoff's fault run at commit 73a5003).
   * - 2
     - ``set_power_activity -activity`` stops OpenSTA on a design without a clock, and three printed digits of ``report_power`` cannot meet a bound of 1e-6.
     - serious
     - ``-density 0 -duty p`` and ``report_power -digits 12``, total and per instance.
     - ``sta/power.tcl`` and ``tests/checks/test_power.py``: one NAND2 at P(A) 0.3 and P(B) 0.6 against its hand sum, and ``make test`` compares every design under ``designs/`` and every probability set, total and per instance, within 1e-6.
   * - 3
     - ABC refuses a small library. It stopped with status B on NAND2, NAND3, NOR3, o21ai and inverter classes until a buffer was added, and it prints a combinational-network warning on every run.
     - serious
     - fl_buf joins the cell set, and Yosys is judged by its own warning count.
     - ``tests/checks/test_mapping.py`` maps every design under ``designs/`` onto the committed library with no Yosys warning, and a library without fl_buf must fail. ``make test`` maps the same designs onto the library that it has just built.
   * - 4
     - A hand-count row expected NAND3 below NOR3 in the paper's set of states, which holds for C on top, while fl_nand3 has A on top.
     - serious
     - The row expects 100, 101 and 110 for A on top.
     - ``tests/leakage/test_structure.py``: NAND3 and NOR3 case netlists with A on top, where NAND3 is below NOR3 in exactly 100, 101 and 110 with k_p 0.1. The ``floating_nmos`` fault in ``signoff/sky130.toml`` must fail the floating case, NAND3 state 010.
   * - 5
     - A transient of one state from the previous one had not settled after 100 µs, because the stack node charges through subthreshold current only.
     - serious
     - The second simulation of p_total runs 100 ms with Gear integration, and its last decade must drift by less than 0.1%. The order is held at 1, because at order 2 ngspice stopped with "timestep too small" at 136 µs on this transition.
     - ``tests/leakage/test_settle.py``: fl_nand2_atop from state 11 to state 10 against the operating point of state 10. Other transitions of this cell were tried once and not all settle inside the deck's limits, so the test holds this one transition.
   * - 6
     - States closer than the deck resolves were ranked as distinct. fl_o21ai_parfoot states 010, 100 and 110 change order between the two gmin sweeps.
     - serious
     - Each state has a resolution, the larger of its change between gmin 1e-18 and 1e-20 and 1e-4 of p_total. States within their combined resolution are tied.
     - The resolution column is checked against its floor in ``tests/leakage/test_direct.py``. ``tests/leakage/test_ranking.py`` ties two states 5e-5 apart and parts two just past their combined resolution, and ``tests/leakage/test_assignment.py`` gives no preference to a margin just inside the resolution. ``reports/sky130_tt_025C_1v80/agreement.md`` lists the ties, fl_o21ai_parfoot 010, 100 and 110 among them.
   * - 7
     - On IHP SG13G2 every NMOS bulk sits on VSS, so a rule that took devices with any terminal on the rail counted each stack twice.
     - serious
     - Only drain and source terminals count, never a bulk.
     - The state 00 split shows that the bulk currents on VNB stay out of i_sub. On IHP SG13G2 the hand splits of fl_nand2_atop and fl_nor3 in ``tests/leakage/test_direct.py`` cover it, and the ``bulk_in_i_sub`` fault of finding 20 must fail the first of them.
   * - 8
     - With igcmod and igbmod at 0 the gate term is zero in every state, and rank correlations of a constant vector are undefined.
     - minor
     - Agreement with the gate term is not computed where it is zero in every state, and the report says why.
     - ``tests/leakage/test_ranking.py``: an all-zero gate vector gives the reason and no number, and one just above the floor of 1e-22 A is ranked. ``reports/sky130_tt_025C_1v80/agreement.md`` gives the reason for every cell of the shipped variant.
   * - 9
     - The kit ships no Liberty at several of the later corners.
     - minor
     - The kit record lists the corners that have a shipped Liberty, and the reports say where no comparison was run.
     - The record holds ``shipped_liberty`` for tt_025C_1v80. The corners step (step 7) uses it.
   * - 10
     - The later release may not fit CI on two cores.
     - minor
     - Each step records its measured CI time on 2 and 8 cores.
     - ``doc/budgets.rst``.

With a gate-tunnelling overlay on sky130 the whole gate term of a NAND2 state lay below p_total's own change between the two gmin sweeps. The gate term is therefore reported from the gate probes, and the probes are compared with the gate current that BSIM4 reports. Since each state is solved at both rails (finding 7 of the repairs below), the gate term of the lowest states also shows in p_total. ``tests/leakage/test_gate_probe.py`` does this in the tunnelling variant, where the foot NMOS of fl_nand2_atop in state 11 draws 8.29e-18 A through its gate and the model reports the same, and on a PMOS of state 00.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Case
     - Outcome
     - Fix
     - Covered by
   * - 11
     - An on device at the foot of the off network passes its own gate current out through its source on the rail, so the rail sum gave i_sub as the channel current plus that gate current, which i_gate also holds.
     - fixed
     - For an on device whose drain or source sits on the rail, ``direct.py`` adds its signed gate and bulk probe currents back, so that only its channel current counts.
     - ``tests/leakage/test_direct.py`` with 1e-13 A of gate current in fl_nand2_atop state 01, and ``tests/leakage/test_gate_probe.py``, where the simulated foot device's i_sub equals its drain current. The ``gate_in_i_sub`` fault in ``signoff/sky130.toml`` removes the fix and must fail the first of these. The simulated case runs in the tunnelling variant.
   * - 12
     - The plan let the playback bound widen to 10% for a class of cells after a measured reason.
     - serious
     - The playback bound is 5% for every kit. A cell or corner that misses is left out of the library and listed with its measured error.
     - ``src/fixedleak/checks/playback.py`` holds the one bound of 5%, and ``tests/checks/test_playback.py`` tests it just inside and just outside. ``make test`` fails when the playback of adder_slice misses it, and the planted ``when_swap`` fault must make it miss.

Review of the timing plan
-------------------------

None of these parts is built yet. Each stands in ``signoff/pending`` under the row named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 13
     - CI ran only ``signoff/sky130.toml``, so a reader that dropped the extracted wiring capacitors would pass CI.
     - ``make test`` runs every configuration under ``signoff/``, and ``.ci/run`` fails on any verdict but SIGNOFF PASS or SIGNOFF OPEN.
     - The ``dropped_capacitors`` entry in ``signoff/sky130_fd_sc_hd.toml``. With the reader patched to drop the capacitors and nand2_1 characterised again, signoff's arcs check fails five items of nand2_1, the worst a rise slew 8.5% under ngspice.
   * - 14
     - Every PMOS of the kit cells is sky130_fd_pr__pfet_01v8_hvt, which the kit record does not list.
     - The kit record lists the hvt PMOS.
     - ``tests/test_netlist.py`` reads the extracted nand2_1 as ``signoff extract`` wrote it, with its two hvt PMOS, its geometry and its 23 capacitors, and refuses five garbled copies. ``tests/library/test_crosscheck.py`` refuses an own cell on the hvt PMOS.
   * - 15
     - A delay comparison against a plain capacitor fails a correct pin capacitance, because the Miller charge arrives after the 50% crossing.
     - The check compares the charge that an inverter delivers into the pin over its whole edge.
     - ``tests/timing/test_arcs.py``: fl_inv drives fl_nand2_atop pin A through a 0 V probe, and the charge over the swing agrees with the written rise and fall capacitance within 3%.
   * - 16
     - A timed path run with an arbitrary side state sits under the table, which holds the slowest side state.
     - Each path's vector puts every cell in the side state that set its table value.
     - The timing record keeps every side state's tables, and ``timing.md`` counts the points that each side state set. ``tests/timing/test_paths.py`` derives vectors with two side states tied and just apart, fails a path with no legal vector, and refuses a vector that leaves fl_o21ai_parfoot's B1 arc in another side state. The ``path_side_state`` fault in ``signoff/sky130.toml`` makes the derivation take every side state as legal, and ``make paths`` must refuse the vector of parity_select's path through that arc. ``paths.md`` names each cell's side state and the legal ones.
   * - 17
     - A path miss would remove the cells that mapping needs, and no check could run again.
     - A path miss fails CI and lists the path. Only an arc that its own unseen-point figure shows wrong is left out.
     - ``fixedleak paths`` exits 1 listing each path that misses with its error and removes no cell, and ``make test`` runs it. ``tests/timing/test_paths.py`` holds the bound just inside and just past 10%.

Review of the NAND2 sweep
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 1
     - ``.lib`` on the kit's combined library makes ngspice read the whole file, which was most of each state deck's time.
     - The kit record reads the corner's section from the library file and writes its ``.param`` and ``.include`` lines into the deck with absolute paths. A missing section, a missing included file and a section that holds a further ``.lib`` are refused with the file and section named.
     - ``tests/test_decks.py`` runs the state deck of fl_nand2_atop both ways and requires every vector of every operating point to be identical. ``tests/test_kits.py`` refuses each bad section of a made-up library under ``tests/cases/models/``.
   * - 2
     - ngspice 45 started a second thread in a transient deck with ``OMP_NUM_THREADS=1`` set.
     - Every deck template sets ``set num_threads=1`` in its control block.
     - ``tests/test_decks.py`` reads the control block of every template under ``decks/``.
   * - 3
     - ``make study CELLS=fl_nor9`` characterised every cell, and the unknown cell was printed with the quotes of a Python repr.
     - ``make study`` passes ``CELLS`` on, and an unknown cell exits 2 with one plain line that names it and the known cells.
     - ``tests/test_cli.py``, for both ``states`` and ``study``.
   * - 4
     - The ``gate_in_i_sub`` fault patch applied only with fuzz.
     - The patch was made again against the current ``direct.py``.
     - The patch applied with ``patch -F0`` when it was made, and the split test failed on the patched copy. No test keeps it free of fuzz later, and signoff's fault run applies it with ``patch -p1``, which allows fuzz.
   * - 5
     - The reported KCL and device residuals are picked as the largest, with no test of unequal values in both orders.
     - The pick is one function, ``largest_residuals``.
     - ``tests/leakage/test_direct.py`` gives unequal values in both orders, and an empty state, which must fail.
   * - 6
     - The README pointed at an architecture document that is not in the project.
     - The README names the deck templates and this table until the method document comes.
     - The README, which now names ``doc/method.rst``.

Findings of the structure-estimate step
---------------------------------------

These came up while the classifier, the single-device runs and the tunnelling variant were built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 1
     - Two bins of a device share an edge in W or L. A W of 1.00 µm at L 0.20 µm lies on the edge of nshort_model.31 and nshort_model.39, and ngspice 45 binds .39, the card defined later, with both edges counted in.
     - The bin reader counts both edges in and takes the last card that holds the size.
     - ``tests/leakage/test_tunnelling.py`` compares the reader's bin with the card that ngspice's ``showmod`` names for nine sizes of each device type, and a made-up pair of cards with a shared edge.
   * - 2
     - The single-device deck did not converge with the default sparse solver at abstol 1e-18, and the transient operating point that ngspice fell back to gave off currents of the wrong sign.
     - The device deck sets ``.option klu``. The state decks keep the default solver, and a larger cell that falls back the same way fails on the log check.
     - ``tests/leakage/test_devices.py`` reads the log of every run, and a log with an ngspice error fails the reader.
   * - 3
     - In the tunnelling variant the PMOS gate current does not follow W·L across bins.
     - The fit is reported with its residual, and the estimate also runs with the size-exact weighting. The check size's distance from the line is now reported as the error of W·L weighting, with no bound (finding 21 below).
     - ``tests/leakage/test_devices.py`` and ``reports/sky130_tt_025C_1v80/tunnelling.md``.
   * - 4
     - The fault patch ``bulk_ahead_of_probe`` no longer applied after the device lines of a deck became one function for cells and single devices.
     - The patch was made again against the current ``decks.py``. It now binds the bulk of the first NMOS of each deck.
     - signoff's fault run, which must fail the own KCL bound of fl_nand2_atop.
   * - 5
     - An input that reaches a drain or source (a pass gate) has no level in the switch-level analysis.
     - The classifier refuses it with the cell and the state named.
     - ``tests/leakage/test_structure.py`` with a case netlist that holds a pass gate.
   * - 6
     - The own bound on each device's four probe currents is 1e-16 A, about twelve times the gate current of a minimum NMOS in strong inversion with tunnelling on. A gate probe bound to the wrong net would pass it. In state 00 of fl_nand2_atop each PMOS's probes already miss their sum by 1.1e-17 A.
     - Every gate probe is compared, in every state and at both gmin steps, with the gate current that BSIM4 reports for the device, within 1% or 1e-22 A.
     - ``tests/leakage/test_direct.py`` with values just inside and just past the bound for both device types, and the tunnelling runs of ``tests/leakage/test_gate_probe.py`` and ``tests/leakage/test_tunnelling_report.py``, whose states must pass it.
   * - 7
     - The report stamped the commit and date at the time of writing, so after ``fixedleak states`` or a changed cell file it could name a run whose single devices and estimate were older.
     - Each characterisation writes ``run.toml`` with its command, commit, date, whether it ran the single devices, and a digest of each cell file. The report names that run and refuses results that are not from a whole study of the current cell files.
     - ``tests/leakage/test_tunnelling_report.py`` with a record from a states run and with a changed digest, and ``tests/test_cli.py`` for the report step without a record.
   * - 8
     - k_p from the overlay could be read as a property of the kit's PMOS oxide. The NMOS and PMOS cards carry the same aigc, bigc, cigc and other tunnelling coefficients.
     - tunnelling.md lists the coefficients of every bound card and names the ones that the two types share.
     - ``tests/leakage/test_tunnelling_report.py`` reads the generated report.


Findings of the cell-set step
-----------------------------

These came up while the reference inverter was sized and the eight further cells were built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 1
     - At abstol 1e-18 A, Newton needed gmin or source stepping in seven of the twenty state decks, and the log check failed them. In fl_nand3_sized and fl_nor3_sized at gmin 1e-20 every stepping failed and ngspice fell back to the transient operating point, whose p_total lay a factor of 6e4 to 2e6 away from the gmin 1e-18 sweep. The single-device deck failed the same way once it held the 3.57 µm PMOS.
     - The state and single-device decks set abstol to 1e-17 A. Every state deck then converged without stepping. The NAND2, NOR3 and o21ai states that had converged both ways moved by less than 1e-4 of p_total, and the tunnelling variant's single-device gate currents by less than 1e-7.
     - The log check of every study run, which fails a cell on any stepping or transient operating point warning. The comparison at both abstol values was run once, outside the tests.
   * - 2
     - In the tunnelling variant the gate probe of fl_buf's second-stage NMOS, whose gate is the internal net between the stages, reads 8.674e-18 A at gmin 1e-18 and 1.214e-17 A at 1e-20, while BSIM4 gives 8.289e-18 A for the device at both. Both readings are whole multiples of 2^-60 A. The gates of the other cells sit on input sources and pass.
     - Fixed by reading each current from the solve in which its net lies nearest 0 V (finding 7 of the repairs below). The probe now reads 8.289e-18 A, as BSIM4 does, and the row has left ``signoff/pending``.
     - ``tests/leakage/test_gate_probe.py`` on the tunnelling run of fl_buf, and the gate-model check of every study run.
   * - 3
     - The first failed cell stopped the whole study, so one miss kept every other cell out of the library and the reports.
     - A failed cell is a miss of its variant. The study records it in ``run.toml``, leaves a cell that misses in the shipped variant out of the Liberty, and exits non-zero for a miss without its row in ``signoff/pending`` or a row without its miss.
     - ``tests/test_pending.py`` and ``tests/test_study.py``.
   * - 4
     - The pair of NAND2 cells was checked only through the committed Liberty, after the fact.
     - The study compares each state of fl_nand2_atop with the state of fl_nand2_btop that has A and B exchanged, within the two states' resolutions, and the cell reader refuses a pair with another function or other pull-up devices. The stack-swap fault now fails this check during the build, so its ``[[fault]]`` entry names the command and the message instead of the rebuilt check.
     - ``tests/leakage/test_pairs.py`` and signoff's fault run of ``nand2_stack_swap``.
   * - 5
     - The off current of the kit's pfet_01v8 at L 0.15 µm does not scale with W across its bins. The shipped single-device run gives 12.6 pA at W 0.42 µm, 211 pA at 0.84, 297 pA at 1.19 and 419 pA at 3.57.
     - None. It is what the kit's cards give. It makes the state of fl_inv with its PMOS off 534 pW.
     - ``reports/sky130_tt_025C_1v80/tunnelling.md`` and the README's results.
   * - 6
     - ABC in Yosys 0.69 crashes with status B on a library without a buffer, and Yosys prints only "ABC failed with status B". Yosys also caches the library that it hands to ABC under TMPDIR, keyed by path and fresh to the whole second, so a library rewritten within a second mapped onto the old cells.
     - The mapping error adds that the library has no buffer cell. Each mapping run has its own TMPDIR inside its run folder, cleared before the run.
     - ``tests/checks/test_mapping.py`` with the committed library less fl_buf.

Review after the cell-set step
------------------------------

The review tried the project on a fresh clone as a new user would, and a probe outside the project measured the junction current of the own cells. Each finding has its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 18
     - The rule of equal series resistance gave fl_nand3_sized a worst rise of 91.8 ps against a worst fall of 59.3 ps, and fl_nor3_sized 92.8 ps against 128.0 ps, and no pending row named it.
     - The series width of each sized cell is bisected on a 0.01 µm grid between one and five times the reference width of its type, and the parallel devices keep the inverter's widths. fl_nand3_sized takes an NMOS of 0.8 µm (87.67 ps rise, 87.42 ps fall) and fl_nor3_sized a PMOS of 2.62 µm (117.73 ps, 117.65 ps), from ``make study`` at commit 73a5003.
     - ``tests/timing/test_sizing.py``: made-up delay curves in both senses, a crossing just inside and just past 2%, a bracket with no crossing naming both delays at both ends, and the committed widths of fl_inv and both sized cells simulated with their grid neighbours. ``fixedleak sizing`` in every ``make study`` fails when a committed netlist does not hold the searched widths.
   * - 19
     - With TERM unset, Yosys 0.69 and its kept yosys-abc waited on each other for ever. strace showed readline in yosys-abc, on its 80-column dumb terminal, printing the echoed ``source <TMPDIR>/...`` line as ``<`` and its tail once it reached 79 columns, after which Yosys never took the end line. A TMPDIR of 36 characters hung and one of 35 did not. No guard turned the hang into a failure.
     - ``synth -noabc``, and ``abc -liberty`` with ``-exe synth/abc_run.sh``, so that Yosys starts each ABC run as a process of its own with the script in its arguments. A Yosys run that has not ended after 120 s is stopped with its process group and fails naming the design and log.
     - ``tests/checks/test_mapping.py``: every design with TERM unset, dumb and xterm and a TMPDIR of over 36 characters, a made-up ABC program that never answers and one that exits with 3, and the log showing one process for each ABC run.
   * - 20
     - On IHP SG13G2, fl_nor3 with A nearest Y in state 100: i_sub was taken at the rail device XMPC with only its own gate current added back, so it held the gate current of the on PMOS B, 2.845 pA against 1.917 pA through the off PMOS A. The 3.77 pA of the review is XMPC's whole rail probe. The split residual was reported and never judged.
     - i_sub is taken at the off devices that bound the rail's group, less each one's own gate current at that terminal from its model, and less the gate current of each on device of the off network's type outside the group, which passes through the off devices as well. In state 101 the on PMOS B between the off A and C draws 0.668 pA of the 0.706 pA that C passes, and without that term the split missed by 23%. The split residual is judged against the current that the sources deliver, within 1% or 1e-16 A, a source that takes current in counting as zero. The ``gate_in_i_sub`` patch was made again against the new rule.
     - ``tests/leakage/test_direct.py``: hand splits of IHP fl_nand2_atop states 01 and 10 and fl_nor3 states 100 and 101 from their device tables, every state of both IHP cases within the KCL and split bounds, made-up sky130 NOR3 states 100 and 101 with gate current in the stack, the bounding devices of nine states, the split bound just inside and just past 1% and 1e-16 A in both signs, a split that fails the cell with its state and values, and an IHP run without the model's gate current at a terminal, which must fail. The ``bulk_in_i_sub`` fault counts bulk terminals in the rail's group and makes the IHP split test of fl_nand2_atop state 01 fail. No i_sub of the sky130 shipped variant moved, and in the tunnelling variant the largest move was fl_nand3 state 010, from 2.1145e-15 to 2.1069e-15 A.
   * - 21
     - The check size outside the fit grid judged the paper's assumption that gate current follows W·L, not the fit, and its 17.7% PMOS miss stood in ``signoff/pending``.
     - The fit is checked against a least-squares slope written out in a test from a stored device table and one fit-grid size simulated again, within 1%. The outside size's distance is reported as the error of W·L weighting with no bound.
     - ``tests/leakage/test_devices.py``, where the hand slopes agree with the fit to 2e-16 and PMOS W 0.84 L 0.15 simulated alone gives the whole deck's value, and ``reports/sky130_tt_025C_1v80/tunnelling.md``. On IHP SG13G2 the fit runs on the kit's own grid with the outside size W 1.20 by L 0.13 µm, and ``tests/leakage/test_tunnelling_report.py`` checks k_p, I_unit and that size's error against hand slopes of an IHP run's device table.
   * - 22
     - One transient grid point costs 0.22 s on IHP SG13G2 against 0.10 s on sky130, so full IHP timing at one corner would take about 38 minutes of CI on two cores beside sky130's.
     - CI characterises the first corner of each kit in full, own and kit cells, and the timing decks run at the step rule's maximum step of 1 to 5 ps a point. The other corners come from a fixed sample of cells.
     - ``make test`` runs the study, the step check, mapping, power, the kit cells and the paths on both kits, and ``doc/budgets.rst`` gives ``.ci/run`` on 8 and 2 cores with IHP timing in full. The sample of the other corners is the corners steps' (``plan:corners`` and ``plan:ihp_corners``).
   * - 23
     - The own cells carried no ad, as, pd or ps, so each diffusion drew BSIM4's fixed 1e-14 A, which made up 2.19e-14 A of fl_nand3's 2.196e-14 A in state 000.
     - Every device carries the geometry of the rule read from the kit's extracted inv_1 and nand2_1, 0.26 µm beyond the gate for a diffusion of one device and 0.135 µm for each device of a shared one. The reader refuses a device without it and the study a cell that departs from the rule. fl_nand3 state 000 now has i_junction 0.922 fA and p_total 0.00341 pW, against 21.9 fA and 0.0395 pW at commit dd72ffa.
     - ``tests/leakage/test_diffusion.py`` on every device of the extracted inv_1 and nand2_1, ``tests/test_netlist.py`` with a device that lacks ps, and ``tests/leakage/test_junction.py``, where a reverse-biased NMOS drain of W 0.42 µm draws 4.670e-16 A against a hand calculation of 4.671e-16 A from its card's jss, jsws, njs and xtis at 25 °C.

Findings of the repairs
-----------------------

These came up while the repairs above were built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 7
     - Once the diffusions had their geometry, the lowest states fell to a few femtoamperes, and in a study of the working tree with one solve per state, not committed, 14 states of the NAND2, NAND3 and o21ai cells moved by 1.5% to 4.2% between the gmin sweeps. Most of that move was noise. In fl_nand2_atop state 00 the bulk current at VPB read −1.39e-17 A at gmin 1e-18 and −3.47e-17 A at 1e-20, both whole multiples of 2^-57 A, while p_total at gmin 1e-15 to 1e-22 showed no trend below 1e-18. With the kit's body resistors switched off in a copy of the cards, outside the project, VPB read 1.07e-25 A. The same resolution set the steps of 2^-60 A in the gate probe of fl_buf's second stage, whose net sits at 1.8 V. A lower abstol did not help. At 1e-19 A Newton needed gmin stepping, which failed, in 19 of the 20 state decks.
     - The deck solves each state twice, with 0 V at the ground rail and with 0 V at the power rail, and each current is read from the solve in which its net lies nearer 0 V. No bound changed. At commit 73a5003 no state moves by more than 0.25% between the gmin sweeps, and fl_buf passes in both variants.
     - ``tests/leakage/test_direct.py`` with made-up solves in both orders and with a net at mid-rail, a raw file that lacks one solve, and the hand split of fl_nand2_atop state 00. ``tests/leakage/test_gate_probe.py`` on fl_buf, where the probe agrees with the model from the solve at the power rail and reads whole steps of 2^-60 A from the other.
   * - 8
     - The settling transient of fl_nand2_atop from state 11 to 10 drifted 0.207% over its last decade, above the bound of 0.1%. Its p_total was flat from 10 ms on, but the VPB current jumped by 4.9e-17 A at the last point.
     - The transient is solved with 0 V at the power rail, where every source that delivers power sits, and the reader adds the rail back to the voltages.
     - ``tests/leakage/test_settle.py``, whose transient now settles and ends within 1% of the operating point.
   * - 9
     - With ``synth -noabc`` the comparator maps onto 13 cells, one inverter fewer than with the ABC call inside ``synth``.
     - None. The README's mapping table gives the new count.
     - ``make map`` in ``make test``.


Findings of the power and timing steps
--------------------------------------

These came up while report_power, the playback and the timing views were built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 10
     - OpenSTA 3.1.0 carries a duty from an input pin to the output only along a timing arc. With the leakage-only library every cell output kept the default duty of 0.5, so an inverter on the comparator's internal net took 266.4 pW against the 420.8 pW that the duty 0.79 of its input gives. A copy of the Liberty with one made-up arc per input, outside the project, gave 0.790.
     - Until the timing views landed, each input pin on an internal net took its duty from the Python propagation, and a pending row said so. With the timing views the primary inputs alone take a duty.
     - ``tests/checks/test_power.py`` on an inverter into a NAND2, whose comparison with the hand propagation now passes through OpenSTA's own propagation.
   * - 11
     - With the planted when_swap fault, report_power of adder_slice and comparator in the spread set missed 1e-6, by 5.4e-6 and 1.1e-6, because the swapped 45.4 pW then sat on a state whose probability OpenSTA forms from 1 − p in single precision. The clean library stays within 4.89e-7.
     - None. The gate stands at 1e-6, and ``power.md`` gives OpenSTA's largest difference.
     - ``make power`` in ``make test``.
   * - 12
     - ngspice 45 stopped some arc runs with "timestep too small" where an edge of the pulse began, at a maximum step of exactly 1 ps, for example at 13.1435 ns on fl_nand2_atop A. The same point ran at 0.99 and at 1.01 ps. A ``compose`` list of one value also made a scalar that the deck could not index.
     - The deck runs a point whose transient ended early once more at 0.99 ps, and every ``compose`` list ends in an unused 0.
     - Every timing run of the study, whose reader fails a point that lacks a measurement.
   * - 13
     - The planted first_side_state fault cannot change fl_o21ai_parfoot B1, where the issue expected it to be caught. With the diffusion geometry the first side state, A1 A2 = 01, is the slowest at every point of that arc.
     - None. signoff's arcs check catches the fault at fl_o21ai_serfoot B1, whose cell_rise falls from 156.1 to 146.3 ps at 0.282 ns and 1.02 fF.
     - The ``first_side_state`` entry in ``signoff/sky130.toml``, and the side-state counts in ``timing.md``.


Findings of the kit cross-check step
------------------------------------

These came up while the kit cross-check library was built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 14
     - The extracted sky130_fd_sc_hd__nor3_1 needed between 5500 and 6000 Newton iterations from the zero start of its first state. At the state deck's limit of 500, ngspice fell back to gmin and source stepping, which failed, and then to the transient operating point, and the log check failed the cell.
     - The state deck's iteration limit is 20000. The own cells converge within the former limit, so their solves are unchanged.
     - The log check of every state run, own and kit cells alike.
   * - 15
     - ``pytest.approx`` adds an absolute tolerance of 1e-12 unless told otherwise, so ten comparisons of picowatt values in the assignment, playback and power tests would have passed any value within 1e-12 W of the expected one, a factor of 2 included.
     - Each of them sets ``abs=0``. All ten still pass.
     - The tests themselves.
   * - 16
     - liberty-parser gives a quoted name, as in the kit's Liberty, as an EscapedString whose ``str`` keeps the quotes and which ``join`` refuses. The power reader's message for an uncovered state then stopped with a TypeError instead of naming the state.
     - The reader unquotes cell and pin names.
     - ``tests/library/test_crosscheck.py``, where a kit cell that lacks a state fails with the state named.


Findings of the IHP single-device step
--------------------------------------

These came up while the single-device runs and the tunnelling report were built for IHP SG13G2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 17
     - The single-device deck on IHP SG13G2 did not converge at abstol 1e-17 or 1e-16 A. Newton cycled on the gate probe of the off PMOS of W 1.2 by L 0.13 µm with its gate at 1.2 V, between two iterates 1.1e-16 A apart, and the deck fell back to stepping. In a probe at commit 92ac0c8 gmin and source stepping failed at 1e-17 A, and at 1e-16 A source stepping completed, which the log check still fails. ngspice gave that PMOS a gate resistance of 4.14 Ω, against 83.5 Ω for the NMOS of that size.
     - The kit's record gives the device deck's abstol, 1e-17 A on sky130 and 1e-15 A on IHP SG13G2. At 1e-15 A the IHP deck converges without stepping, and every NMOS, which also converges at 1e-17 A, gives bit-identical currents at both values.
     - The log check of the device deck, and ``tests/leakage/test_devices.py``, where that PMOS agrees with a deck written by hand within 1% in strong inversion and off.
   * - 18
     - IHP cell files are in metres, which the reader holds in µm, and 0.45u came to 0.44999999999999996 µm. A PMOS of that width found no row in the single-device table, whose sizes are printed with ``%g``, and the size-exact estimate stopped.
     - The reader rounds each length and area in µm to 12 significant digits.
     - ``tests/leakage/test_tunnelling_report.py``, whose IHP run estimates an inverter with a PMOS of 0.45 µm.


Findings of the IHP copy
------------------------

These came up while the ten cells, their states and their reports were built on IHP SG13G2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 19
     - At the state deck's abstol of 1e-17 A, the IHP cells with devices wider than the minimum (fl_inv, fl_buf and both sized cells) fell back to gmin and source stepping, which the log check fails. In a probe at commit 92ac0c8 Newton cycled on the gate probe of a wide PMOS whose gate was at 1.2 V, between two iterates 5.55e-17 A apart in fl_nor3_sized and 4.2e-17 A apart at W 0.46 µm, and at 5e-17 A fl_nor3_sized still failed.
     - The kit's record gives the state decks' abstol, 1e-17 A on sky130 and 1e-16 A on IHP SG13G2, and the playback deck takes the same. The six minimum-size cells, which converge at both values, moved by at most 1.1e-10 of p_total between them in that probe, in fl_nor3 state 100. Every state check keeps its bound.
     - The log check of every IHP state run, and ``tests/leakage/test_ihp_cells.py``, where every state of the ten cells passes the direct method.
   * - 20
     - The plan expected the gate current that each output supplies to the next cells' gates to make the IHP playback miss. The playback of adder_slice on IHP SG13G2 over the same 16 vectors gives a worst error of +0.0001%, at vector 000001001, in the run that ``reports/ihp-sg13g2_tt_025C_1v20/power.md`` names.
     - None. The bound stays at 5%.
     - ``make power KIT=ihp-sg13g2`` in ``make test``, and ``reports/ihp-sg13g2_tt_025C_1v20/power.md``.

Review after the IHP copy
-------------------------

The review ran ``.ci/run`` on a fresh clone under ``env -i``, simulated six IHP states again with decks of its own, measured the cost of timing per corner, and probed the kit cells' leakage. Rows 26 to 29 belong to steps that are not built yet, and each stands in ``signoff/pending`` under the row named. Row 30 is built by the step rule of the timing decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 24
     - GIDL was counted as junction current. In the extracted sky130_fd_sc_hd__nor3_1 with every input high, the PMOS gated by C reported igisl 1.4991e-12 A, 99.9% of the state's 2.70 pW, and kit_leakage.md called it bulk current.
     - The split takes i_gidl from the GIDL and GISL that the model reports (BSIM4 and PSP igidl and igisl), and i_junction keeps what is left of each bulk probe. kit_leakage.md names the largest of the five terms in each state.
     - ``tests/leakage/test_bulk_split.py``, a hand split of that state from its probe currents and the model's igisl on a copy of ``signoff extract``'s netlist in ``tests/fixtures/extracted/``, and the kit states in ``reports/sky130_tt_025C_1v80/kit_leakage.md``.
   * - 25
     - Impact ionisation was counted as junction current. An off pfet_01v8 of W 1 µm with its gate at 1.8 V over a drain at 0 V drew 1.3515e-12 A at its bulk, of which 1.3464e-12 A was GIDL and 4.43e-15 A impact ionisation, against a diode current of 6.6e-16 A.
     - The split takes i_impact from BSIM4's isub and PSP's iavl, each kit record listing only the names that its model has, because ngspice writes no raw file when a saved name that the model lacks sorts before a valid one.
     - ``tests/leakage/test_bulk_split.py``, a hand split of that device from its bulk probe and the model's igidl, isub and ibd, and the IHP split tests of ``tests/leakage/test_direct.py`` with PSP's igidl, igisl and iavl.
   * - 26
     - Cold corners fall below the floor of the solve and of the checks. fl_nand2_atop state 00 at tt_n40C_1v80 moved 49.6% between gmin 1e-18 and 1e-20, and was 44 times below the 1e-16 A floors.
     - Each current is read where it is resolved, the floors are the resolution measured at the corner, a state within a hundred times that floor has its KCL and split reported as not informative, and the gmin pair is set per corner.
     - The second part of the sky130 corners step, under ``plan:corners``.
   * - 27
     - signoff's own leakage deck cannot resolve the cold corners. It read 1.085e-16 W for fl_nand2_atop state 00 at −40 °C, which the project resolves at 4.05e-18 W.
     - Such items stand in ``signoff/pending`` as 'tool:' rows with both figures, and the settling transient of the cell's lowest state stands in.
     - The corners steps, under ``plan:corners`` and ``plan:ihp_corners``.
   * - 28
     - Sample libraries without a buffer cannot be mapped: ABC exits 139 on {fl_inv, fl_nand2_atop, fl_nor3_sized} and refuses {nand2_1} alone.
     - The own sample is fl_inv, fl_buf, fl_nand2_atop and fl_nor3_sized, and each kit's sample is inv_1, buf_1 and nand2_1.
     - ``make test`` maps the designs onto the own and kit sample libraries that ``make sample`` builds at tt_100C_1v80, ss_100C_1v60 and tt_125C_1v80, and onto the committed full libraries there. The IHP SG13G2 corners stand under ``plan:ihp_corners``.
   * - 29
     - A stale committed corner library would pass CI, because signoff's re-simulation covers one grid point and one point between per table.
     - Each full corner library records a digest of what each cell's characterisation read, and a test computes it again.
     - ``tests/library/test_corners.py`` computes the digest of every cell of every committed corner library afresh, with the kit cells extracted again, and a changed netlist line, cell entry, deck template, kit record or corner record of a case library names its cell and corner.
   * - 30
     - Full timing at every corner does not fit CI. A fixed 1 ps step costs 36 CPU-minutes for the own cells at one sky130 corner and 45 to 56 on IHP SG13G2.
     - The step rule of the timing decks, and the first corner of each kit in full with a fixed sample elsewhere.
     - ``fixedleak steps`` runs in every ``make test`` on fl_o21ai_parfoot and fl_nand2_atop at every grid point, within 0.5% or 0.2 ps. ``tests/timing/test_arcs.py`` gives the rule's step at a grid's four corners and just inside and past each clamp. The ``coarse_step`` fault, a step of 20 ps at every point, must fail the second simulation. ``doc/budgets.rst`` gives the time at each step.

Findings of the step rule and the IHP timing views
--------------------------------------------------

These came up while the step rule, the IHP timing views and the sg13g2_stdcell cross-check library were built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 31
     - OpenSTA reported each path at six decimals in ns and pF. On IHP SG13G2 the record's table value of fl_nand3 in parity_select, at the slew and load as reported (0.231000 ns and 0.001161 pF), missed OpenSTA's stage delay by 0.012 ps, against the 0.01 ps that tells a stale Liberty from a current one. At nine digits the two agree.
     - ``sta/paths.tcl`` reports at nine digits.
     - ``make paths KIT=ihp-sg13g2`` in every ``make test``, and ``tests/timing/test_paths.py``, whose two-stage arrival is now read at nine digits.
   * - 32
     - The sg13g2_stdcell netlists that ``signoff extract`` writes put Y first and give every device ``pre_layout=0``, which sets the PSP cards' overlap length and dlq for an extracted layout. The reader refused both.
     - The reader takes the port order from the ``.subckt`` line and keeps ``pre_layout`` on IHP SG13G2, as 0 or 1 only.
     - ``tests/test_netlist.py`` and ``tests/library/test_crosscheck.py`` on the extracted sg13g2_nand2_1 in ``tests/fixtures/extracted/`` and garbled copies, and the ``sg13g2_output_last`` fault.
   * - 33
     - A step of a tenth of the expected output edge left the second simulation of fl_o21ai_parfoot at 0.86 of its bound, a fall_transition 0.195 ps off at 0.053 ns and 4.22 fF.
     - The step is 0.07 times the expected edge, which left the same check at 0.47 of its bound.
     - ``make steps`` on both kits in every ``make test``.
   * - 34
     - The test that a silent ABC run is stopped at its deadline looked at the killed process once, and on a loaded machine found it still running.
     - The test looks up to 100 times, 50 ms apart.
     - ``tests/checks/test_mapping.py``.

Findings of the warm sky130 corners
-----------------------------------

These came up while the corners tt_100C_1v80, ss_100C_1v60 and tt_125C_1v80 were built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 35
     - At ss_100C_1v60, in a ``make corners`` of a working tree at commit 963a8c2, sky130_fd_sc_hd__nor3_1 A with B and C low, at 0.01 ns and 0.5 fF, ended its rising edge at 1.572 V, 1.7% short of its rail, after the settling time of 0.5 ns that the load gives. Its three series hvt PMOS rise with a 20% to 80% slew of 163 ps even at that load, and the settling rule scales with the load alone.
     - A point whose output ends a window more than 1% from its rail runs again with its settling time doubled, at most three times. One doubling settled every such point of nor3_1 there.
     - ``tests/timing/test_arcs.py``: fl_nand2_atop A into 30 fF with a settling time of 0.4 ns settles at the third doubling and reads as with 4 ns to within 1e-6, and with 0.2 ns it still ends at 1.781 V after the third and fails.
   * - 36
     - CI holds the timing records of the sample cells alone at a further corner, while the timed paths took every cell's side states from its record.
     - At a corner other than the first, the path check reads the committed Liberty, takes the side states from the cells' functions, and simulates the side states of an arc that has several at the stage's slew and load.
     - ``tests/timing/test_paths.py``: both ways give the same side states, vector and deck on the committed sky130 Liberty, and ``make paths`` at every further corner in ``make test``.
   * - 37
     - At tt_125C_1v80, in ``make corners`` at commit 481cbdc, fl_buf failed its state 1 in the shipped variant. The gate probe of the second-stage NMOS read 1.059e-22 A at gmin 1e-20, against the model's 0 A and the floor of 1e-22 A, while the net between the stages carried 31.6 nA through each first-stage device. The same probe read 0 A at gmin 1e-18 and in the other solve.
     - A probe is judged no finer than the LU solve rounds the currents of its net. The floor of a gate probe is the larger of 1e-22 A and n times 2^-53 times the summed magnitude of the probe currents on its gate's net, with n the nets and source branches of the deck, 44 for fl_buf, which gives 3.09e-22 A there. The floor stays 1e-22 A at the first corner of both kits.
     - ``tests/leakage/test_direct.py``: that net's currents give 3.0885e-22 A, where 3.08e-22 A passes and 3.10e-22 A fails, the floor in either order of the two figures, and the 44 unknowns of fl_buf.
   * - 38
     - The arc deck measured the second edge of each point 0.5 ns or more after the first, and a stack's inner nets still held what the first edge left. At ss_100C_1v60, fl_nor3_sized C rising at 0.038 ns and 0.87 fF took 80.65 ps after 0.5 ns, 85.94 ps after 5 ns and 89.90 ps from the operating point. In ``signoff run signoff/sky130-corners.toml`` on the libraries of ``make corners`` at commit 5a9f741, signoff's arcs check read 84.2 ps after its own hold of 2 ns and 89.95 ps from the operating point, and failed the table's 79.98 ps by 5.0%. On the libraries of commit 981ddc5 it passed 751 of 751 items.
     - Each edge runs from the operating point of the input level before it, a run of its own.
     - ``tests/timing/test_arcs.py``: that point gives 89.90 ps with a settling time of 0.5 ns and of 5 ns, the same to 1e-6. The hand-written deck, and signoff's arcs check at every corner of both kits in every ``make test``.
   * - 39
     - ``make corners`` at commit 981ddc5 ran the study at each further corner, which wrote the Verilog views of every cell under ``build/verilog/sky130/`` again from that corner's tables, and the views committed with the corner libraries held the delays of tt_125C_1v80. signoff's rebuilt check failed all ten against the views that CI built at tt_025C_1v80, in ``.ci/run`` on a fresh clone of commit 5596254.
     - The study writes the views at the kit's first corner only, and ``fixedleak verilog`` refuses any other corner.
     - ``tests/test_cli.py``: a study at tt_125C_1v80 writes no view and one at tt_025C_1v80 does, and ``fixedleak verilog --corner tt_125C_1v80`` exits 2. signoff's rebuilt check of the views in every ``make test``.

Findings after the warm sky130 corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 40
     - Arc and path decks ran at ngspice's gmin of 1e-12 S. fl_nand3 C cell_fall at tt_025C_1v80 lay 6.3% fast at 0.9055 ns and 0.9555 fF.
     - Both decks run at 1e-18 S.
     - ``tests/timing/test_table_points.py``
   * - 41
     - Refinement checked cell centres alone. Kit inv_1 A cell_fall missed 5.02% at 0.7 of its slew and 0.3 of its load interval.
     - Points at 0.3 and 0.7 of both intervals, simulated where the errors of the grid lines around them sum past 0.8 of the bound.
     - ``tests/timing/test_table_points.py``, ``tests/timing/test_arcs.py``
   * - 42
     - fl_nor3_sized A rise_transition at tt_125C_1v80 missed 5.44% between check points, where a bend of the load cancelled the slew's bend at the centre.
     - Each grid line checked at 0.3 and 0.7 of every interval.
     - ``tests/timing/test_table_points.py``, ``tests/timing/test_arcs.py``

Checks that no test could fail
------------------------------

The same review changed one line of each of these checks in a copy and ran the module's tests, which still passed. Each now has tests just inside and just past its limit, in both orders where it picks a greatest value, and with a missing or garbled input.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - check
     - covered by
   * - the read_sdf annotated count, the read-back arrival difference (1e-5 ns) and the stage agreement (1e-5 ns) of the timed paths
     - ``tests/timing/test_paths.py``, with one delay not annotated, arrivals 0.9e-5 and 1.1e-5 ns apart, and record values 0.9e-5 and 1.1e-5 ns from OpenSTA's stage delay
   * - the path log reader: net levels within 1%, a side input short of half the supply, the end of the transient, sentinels and failure lines
     - ``tests/timing/test_paths.py`` on the logs ``tests/cases/paths/o21ai.*.log``: levels 0.0179 and 0.0181 V from either rail on 1.8 V, side excursions of 0.499 and 0.5 of the supply, a missing, a short and an early ``reached`` line, both sentinels, a garbled delay line, a missing level line, a failed measurement and an abort
   * - the playback: a failure line in the log, one operating point per vector, vectors in order, nets within 10% of their level and the 20-cell minimum
     - ``tests/checks/test_playback.py``: 15 and 17 plots for 16 vectors, a plot of another analysis, swapped and repeated plots, 0.119 and 0.121 V on 1.2 V and 1.081 and 1.079 V, and designs of 19 and 20 cells
   * - the slowest side state of each table point, the pin capacitance over side states and edges, and the worst miss of an arc
     - ``tests/timing/test_arcs.py`` and ``tests/library/test_liberty.py``, each with two unequal candidates in both orders
   * - the arc log reader's 1% settle bound and the sign of the input charge
     - ``tests/timing/test_arcs.py``: 1.783 V passes and 1.781 V fails on 1.8 V, 0.017 and 0.019 V on the low rail, and input charge given back on either edge
   * - report_power's agreement of 1e-6 on the total alone, and the larger of total and instance error
     - ``tests/checks/test_power.py``: 1 + 0.99e-6 passes and 1 + 1.01e-6 fails, and both orders of total and instance error
   * - a state whose p_total is zero
     - ``tests/leakage/test_direct.py``: the state fails naming the cell and the state
   * - the committed probability sets, whose design entries were never read
     - ``tests/checks/test_power.py`` reads every set against the inputs of each design as Yosys maps it, and a copy with an unknown input or a probability outside 0 to 1 fails

Two of these tests found a fault in the product. The playback counted every plot of its raw file as a vector, so a plot of another analysis could stand in for one. It now refuses a raw file whose operating points are not one per vector. The path log reader refused a run that the path deck had made again after "timestep too small", because ngspice 45 prints an abort line after that message. It now passes an abort line that follows a "timestep too small" line and still refuses any other.
