# fixedleak

fixedleak measures the leakage of static CMOS cells in each fixed input state and asks whether a count of strongly inverted transistors, as in "Design Techniques for Gate-Leakage Reduction in CMOS Circuits", predicts it as well as simulating every state in ngspice. The direct method runs one ngspice deck per cell that sweeps every input state with a 0 V probe on every device terminal, checks each state, and writes a Liberty library with one `leakage_power` group per state. The structure estimate classifies each transistor by switch-level analysis and counts the strongly inverted ones, weighted by W·L and by k_p for a PMOS, with k_p and I_unit fitted from single-device runs. doc/method.rst describes both methods and the package layout. doc/design_review.rst lists the review findings with the fix and the test or run that covers each. doc/results.rst gives the study's answer on sky130.

This release characterises ten cells on sky130 at tt_025C_1v80, in two variants of the kit's models, and the same ten cells on IHP SG13G2 at tt_025C_1v20, whose models carry gate tunnelling as shipped: fl_inv, fl_buf, fl_nand2_atop, fl_nand2_btop, fl_nand3, fl_nand3_sized, fl_nor3, fl_nor3_sized, fl_o21ai_parfoot and fl_o21ai_serfoot. The shipped variant is the kit's models as they are, and the Liberty comes from it. The tunnelling variant switches on BSIM4 gate tunnelling in a copy of the kit's transistor cards written under `build/`, because the shipped cards have none. Every device carries the diffusion geometry of the kit's own layouts. The reference inverter and the series devices of the two sized cells are sized by simulation, and Yosys maps the small designs under `designs/` onto the written library. The study ranks every cell's states by both methods, gives their rank agreement and the estimate's error, and finds the best assignment of signals to interchangeable pins for stated signal probabilities. OpenSTA's `report_power` on the mapped designs is compared with the project's own sum of the tables, and the tables are played back against a transistor-level ngspice run of a mapped design. Every cell on both kits has pin capacitance, max_capacitance and delay and slew tables for every arc, each table holding the slowest side state at each point, and a Verilog view under `verilog/<kit>/` with the function and a `specify` block. Each point of a timing deck runs at its own maximum step, between 1 and 5 ps by its expected output edge, and one cell per kit is simulated again at a fixed 1 ps step at every grid point. A fixed list of paths through the mapped designs is timed in OpenSTA and at transistor level in ngspice on both kits. A second library per kit, the kit cross-check library, characterises six of the kit's own cells (sky130_fd_sc_hd__inv_1, buf_1, nand2_1, nand3_1, nor3_1 and o21ai_1, and sg13g2_inv_1, buf_1, nand2_1, nand3_1, nor3_1 and o21ai_1) with the same code on the netlists that `signoff extract` writes from their layouts, and signoff judges its delays and slews against the kit's own tables.

On sky130 the study also runs at three further corners, tt_100C_1v80, ss_100C_1v60 and tt_125C_1v80. CI characterises the first corner of each kit, sky130 tt_025C_1v80 and IHP SG13G2 tt_025C_1v20, in full. At the further corners `make corners` characterises every cell of both libraries, and its libraries are committed under `lib/corners/` and `lib/sample/`. CI characterises only a fixed sample there, fl_inv, fl_buf, fl_nand2_atop and fl_nor3_sized of the own cells and sky130_fd_sc_hd__inv_1, buf_1 and nand2_1 of the kit's, compares it with `lib/sample/`, and maps, plays back and times the designs on the committed full libraries. The cold corners ff_n40C_1v95 and tt_n40C_1v80 are not built yet.

## Requirements

| tool | use |
| --- | --- |
| Python 3.11 (`python3.11`) | the package and its tests, in a virtual environment that the Makefile creates |
| ngspice 45 | state sweeps |
| sky130A under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`), and the LEF and the tt_025C_1v80, tt_100C_1v80 and ss_100C_1v60 Liberty of sky130_fd_sc_hd for the kit cells' areas and the leakage comparison |
| ihp-sg13g2 under `$PDK_ROOT` | device models (`libs.tech/ngspice/models/cornerMOSlv.lib`), the kit's `.spiceinit` and the PSP OSDI files that it loads, and the LEF and typ 1.20 V 25 °C Liberty of sg13g2_stdcell for the kit cells' areas and the leakage comparison |
| OpenSTA (`sta`) and Yosys | read the written Liberty inside signoff; Yosys maps the designs under `designs/`, and OpenSTA reports their leakage |
| `signoff` | the project's sign-off, and `signoff extract`, which extracts the kit cells' netlists; it is required and is not installed by the Makefile |

The Makefile installs NumPy, SciPy, pandas, matplotlib, pytest and liberty-parser from PyPI into `.venv`.

## Commands

Both commands do all set-up on a fresh machine.

| command | result |
| --- | --- |
| `make study` | searches the reference inverter's PMOS width and the series widths of the sized NAND3 and NOR3, checks the committed netlists against them and measures the delays of the inverter, NAND3 and NOR3 cells (`reports/sky130_tt_025C_1v80/sizing.md`), then runs the state sweeps of every cell in `cells/sky130/cells.toml` and the single-device deck in both variants on the embedded default (sky130, tt_025C_1v80), fits k_p and I_unit, estimates every state, characterises every arc of every cell for delay, slew and pin capacitance on a grid that it refines until the tables hold between their points, and writes `build/lib/fixedleak_sky130_tt_025C_1v80.lib`, the Verilog views under `build/verilog/sky130/` and the study reports under `reports/sky130_tt_025C_1v80/` (`tunnelling.md`, `states.csv`, `agreement.md`, `assignment.md`, `error_gate.png`, `error_total.png` and `timing.md`) |
| `make test` | runs pytest, and then on sky130 and on IHP SG13G2 side by side, each kit's steps in turn, characterises every cell afresh (`make study`), simulates the step cell again at a fixed 1 ps step (`make steps`), characterises the kit cross-check library (`make kit`), maps every design under `designs/` onto both new libraries with Yosys (`make map`), compares OpenSTA's `report_power` with the Python sum and plays the tables back in ngspice (`make power`), and times the paths listed in `study/paths.toml` in OpenSTA and ngspice and reads each design's SDF back (`make paths`). On sky130 it then characterises the sample cells at every further corner (`make sample`) and maps, compares and times the designs there on the committed libraries (`make corner-checks`). Last it runs `signoff run` whole on every configuration under `signoff/` and prints `signoff/pending` |

`KIT`, `CORNER` and `CELLS` select other kits, corners or cells, for example `make states CELLS=fl_nand2_atop`. `WORKERS` sets the number of ngspice processes of `make study`, `lib`, `states` and `kit`, which is otherwise the number of cores that the process may use. `make states` runs the state sweeps of both variants and their checks only. On IHP SG13G2 it runs the shipped variant alone, because the tunnelling overlay rewrites BSIM4 cards and the kit's PSP cards carry gate current as shipped. `make sizing` runs the sizing step alone, `make lib` the study without it, `make map` the mapping of the designs onto the library last built, and `make power` the report_power comparison and the playback on the mapped designs, writing `reports/sky130_tt_025C_1v80/power.md`. `make kit` runs `signoff extract signoff/sky130_fd_sc_hd.toml` on the six kit cells, characterises them into `build/lib/fixedleak_sky130_fd_sc_hd_tt_025C_1v80.lib`, and writes `reports/sky130_tt_025C_1v80/kit_leakage.md` and `kit_timing.md`. `make kit KIT=ihp-sg13g2` does the same for six cells of the IHP SG13G2 kit's sg13g2_stdcell with `signoff/sg13g2_stdcell.toml`, into `build/lib/fixedleak_sg13g2_stdcell_tt_025C_1v20.lib` and `reports/ihp-sg13g2_tt_025C_1v20/`. `make kit CELLS=...` characterises the named kit cells again and keeps the others' results. `make steps` simulates every grid point of the kit's step cell (fl_o21ai_parfoot on sky130, fl_nand2_atop on IHP SG13G2) again at a fixed maximum step of 1 ps, writes `reports/<kit>_<corner>/step_rule.md`, and exits 1 when a delay or slew of the timing record lies more than 0.5% or 0.2 ps from it. `make paths` times each path of `study/paths.toml` in OpenSTA and at transistor level in ngspice, with a vector that holds every cell on the path in the side state that sets its table value, reads each design's SDF back with `read_sdf`, and writes `reports/sky130_tt_025C_1v80/paths.md`. It exits 1 when a path's OpenSTA delay is more than 10% from its ngspice delay. `fixedleak lib` writes the Liberty again from the checked results of the last study, and the first line of the Liberty names the command that wrote it. `fixedleak report` writes the study reports again from the same results, with the signal probabilities of `study/probabilities.toml`. `make corners` runs, at every corner of the kit but the first, `make study`, `make kit`, `fixedleak corners`, which writes the full libraries `lib/corners/fixedleak_<library>_<corner>.lib` with each cell's input digest and the sample libraries `lib/sample/fixedleak_<library>_<corner>.lib`, and `make map`, `make power` and `make paths` on them, and last `make summary`. It is run when a change touches the corners, and CI does not run it. `make sample` characterises the sample cells at every further corner into `build/lib/sample/`, and `make sample CORNER=... CELLS=...` the named sample cells at one corner, keeping the other sample cells' results. `make summary` writes `reports/<kit>_corners.md` from the committed `states.csv` of every corner of the kit, and fails naming the first corner whose file is missing. `make study CELLS=...` writes a library of the named cells only, so the rebuilt check of signoff then fails. An unknown cell stops either command with exit 2 and the list of known cells. Each ngspice run has its own folder under `build/runs/<kit>/<corner>/<variant>/` with its deck, log and raw file. Each deck carries the lines of the corner's model section, read from the kit's library file and written with absolute paths, because a `.lib` line makes ngspice read the whole file. Each deck runs ngspice with one thread. Each Yosys run that does not end within 120 s is stopped and fails. A run whose deck is unchanged is kept and not run again, and `make test` removes them first.

## Sign-off

There are six configurations. `signoff/sky130.toml` judges the own cells' library, `signoff/ihp-sg13g2.toml` the IHP SG13G2 copy's, and `signoff/sky130_fd_sc_hd.toml` and `signoff/sg13g2_stdcell.toml` the kit cross-check libraries, whose reference checks bound the median error of delays and slews against the kit's own tables at 10%. Only a last line of `SIGNOFF PASS` from `signoff run` on a configuration signs it off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. CI (`.ci/run`) runs `make test`, which runs every configuration, and fails on any verdict other than these two for any of them and on a pending row that holds an accuracy check. The committed samples `lib/fixedleak_sky130_tt_025C_1v80.lib`, `lib/fixedleak_ihp-sg13g2_tt_025C_1v20.lib`, `lib/fixedleak_sky130_fd_sc_hd_tt_025C_1v80.lib` and `lib/fixedleak_sg13g2_stdcell_tt_025C_1v20.lib` and the Verilog views under `verilog/sky130/` and `verilog/ihp-sg13g2/` must equal those just built. `fixedleak verilog --kit KIT` writes the views under `verilog/KIT/` again from the last study. `signoff/sky130-corners.toml` and `signoff/sky130_fd_sc_hd-corners.toml` judge the committed full libraries at tt_100C_1v80, ss_100C_1v60 and tt_125C_1v80 with signoff's own simulation, the kit's at tt_100C_1v80 and ss_100C_1v60 also against the kit's tables, and require `lib/sample/` to equal the sample that CI has just built. Their cold corners stand in `signoff/pending`. A test computes the input digest of every cell of every committed corner library again and fails naming each cell and corner whose netlist, cell entry, deck templates, kit record or corner record changed since `make corners` ran.

## Results

The figures below come from `make study` at commit 5c6b351, tt_025C_1v80. The state powers are the `leakage_power` values of the committed sample `lib/fixedleak_sky130_tt_025C_1v80.lib`, from the shipped models. Each is the power of every supply and input source at the state's operating point, at gmin 1e-18.

| cell | lowest state | p_total (pW) | highest state | p_total (pW) |
| --- | --- | --- | --- | --- |
| fl_inv | 0 | 0.0552223 | 1 | 532.654 |
| fl_buf | 0 and 1 | 532.71 | 0 and 1 | 532.71 |
| fl_nand2_atop | 00 | 0.00524794 | 11 | 45.4424 |
| fl_nand2_btop | 00 | 0.00524794 | 11 | 45.4424 |
| fl_nand3 | 000 | 0.00340969 | 111 | 68.1641 |
| fl_nand3_sized | 000 | 0.0136164 | 111 | 1597.95 |
| fl_nor3 | 000 | 0.164608 | 100 | 22.7216 |
| fl_nor3_sized | 000 | 0.164608 | 100 | 781.506 |
| fl_o21ai_parfoot | 000 | 0.0089532 | 101 | 45.4423 |
| fl_o21ai_serfoot | 000 | 0.00607709 | 101 | 45.4423 |

The states with an off PMOS of 0.84 µm or wider dominate. The kit's pfet_01v8 at L 0.15 µm does not scale its off current with W across its bins: the shipped single-device run gives 12.6 pA at W 0.42 µm, 211 pA at 0.84, 296 pA at 1.18 and 434 pA at 2.62. So fl_inv, whose PMOS is 1.18 µm wide, draws 533 pW with its PMOS off, nearly twelve times the 45.4 pW of fl_nand2_atop's two 0.42 µm PMOS. In fl_nor3 and its sized copy the highest state is 100, where the top PMOS is off and the two below it are on.

Each diffusion now carries its own area and perimeter, and the lowest states fell by a factor of 1.3 to 12 against `make study` at commit dd72ffa, whose diffusions each drew BSIM4's fixed 1e-14 A. fl_nand3 in state 000 went from 0.0395 to 0.00341 pW, with i_junction from 21.9 fA to 0.922 fA. The highest states, set by the off PMOS channel and its gate-induced drain leakage, moved by less than 0.1% in the cells whose widths did not change.

The order of the mixed NAND2 states follows the input at the top of the NMOS stack. In state 01 of fl_nand2_atop the top NMOS is off with the stack node held at ground by the foot, and the channel leaks 30.2 fA. In state 10 the foot is off and the stack node rises to 1.50 V through the top device, and the channel leaks 22.6 fA, so state 01 is the higher (0.0552 against 0.0422 pW). The junction current of the stack node is 0.815 fA in state 10 against 0.489 fA in state 01, too small to change that order. fl_o21ai_parfoot leaks more than fl_o21ai_serfoot in the four states with B1 low (0.0552 against 0.0428 pW in states 010 and 100) and less in state 001 (0.0823 against 0.109 pW), and the two agree to six digits in the three states whose output is low.

### Corners of sky130

`make corners` at commit fabb686 characterised every own and kit cell at tt_100C_1v80, ss_100C_1v60 and tt_125C_1v80, the same command at commit 21679fb wrote its results again from those runs, and it wrote the committed libraries under `lib/corners/` and `lib/sample/`, the reports under `reports/sky130_<corner>/` and `reports/sky130_corners.md`. Each committed corner library names that command in its first line, and each report its run. CI characterises sky130 tt_025C_1v80 and IHP SG13G2 tt_025C_1v20 in full, and at the three further corners only the sample cells, which must equal `lib/sample/`. Every state passes at every corner and no cell or arc is left out. The kit medians below are from `.ci/run` on a fresh clone of commit f265d5d, which holds these libraries, and the other figures from the reports of `make corners`.

| corner | kit median error | worst between the grid points, own cells | worst timed path | playback worst |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 9.18% | 4.79% (24.04 ps), fl_nor3_sized A cell_rise | +6.62% | −0.0003% |
| tt_100C_1v80 | 7.92% | 4.90% (10.37 ps), fl_nand3_sized A cell_rise | +6.48% | −0.0000% |
| ss_100C_1v60 | 8.74% | 4.96% (29.75 ps), fl_nand3_sized A cell_rise | +6.28% | −0.0002% |
| tt_125C_1v80 | not compared, no Liberty from the kit | 4.97% (2.93 ps), fl_o21ai_parfoot A1 cell_fall | +6.53% | −0.0002% |

signoff's arcs check passed 751 of 751 items of the own corner libraries and 413 of 413 of the kit's, and its planted dropped_temperature faults were caught by the rebuilt check in the same run, 21 entries of the own sample and 21 of the kit sample differing at tt_100C_1v80. The worst timed path is parity_select from second[2] rising to parity at every corner. In the tunnelling variant the gate term's median share of p_total falls from 0.0334% at 25 °C to 4.73e-05% at 125 °C, and doc/results.rst gives the count's agreement at each corner.

### Sizing

`reports/sky130_tt_025C_1v80/sizing.md` holds the searches and every delay, from `make study` at commit 5c6b351. The reference inverter drives four copies of itself from a 100 ps ramp. A PMOS of W 1.18 µm against the NMOS of 0.42 µm gives β 2.81, with a rise of 67.44 ps and a fall of 67.55 ps. The sized cells keep the inverter's widths in their parallel devices, and the width of their three series devices is searched until the worst rise and the worst fall over every input and side state agree within 2%.

| cell | NMOS W (µm) | PMOS W (µm) | worst rise (ps) | worst fall (ps) |
| --- | --- | --- | --- | --- |
| fl_inv | 0.42 | 1.18 | 67.44 | 67.55 |
| fl_nand3 | 0.42 | 0.42 | 171.09 | 131.79 |
| fl_nand3_sized | 0.8 | 1.18 | 87.67 | 87.42 |
| fl_nor3 | 0.42 | 0.42 | 466.30 | 71.49 |
| fl_nor3_sized | 0.42 | 2.62 | 117.73 | 117.65 |

The rule of equal series resistance, three times the reference width in the stack, had given fl_nand3_sized a worst rise of 91.83 ps against a worst fall of 59.32 ps, and fl_nor3_sized 92.78 ps against 127.97 ps (`make study` at commit dd72ffa, without diffusion geometry). The search gives a stack of 1.9 and 2.2 times the reference width, less than the rule's three times. The sized cells are slower than the inverter by 30% and 74%, a cost of their three-device stacks that the search does not address.

### IHP SG13G2 copy

The ten cells also stand on IHP SG13G2 under `cells/ihp-sg13g2/`, on sg13_lv_nmos and sg13_lv_pmos at L 0.13 µm, with the bulks tied to VDD and VSS inside each cell and every diffusion 0.34 µm beyond its gate. The figures below come from `make study KIT=ihp-sg13g2`, `make map KIT=ihp-sg13g2` and `make power KIT=ihp-sg13g2` at commit 5c6b351, tt_025C_1v20, and `reports/ihp-sg13g2_tt_025C_1v20/` holds them in full. The kit's PSP 103 models carry gate tunnelling as shipped, so the copy has one variant, shipped, and no overlay. `lib/fixedleak_ihp-sg13g2_tt_025C_1v20.lib` is its Liberty, with leakage states and timing views.

The searches ran at 1.2 V on the kit's 0.005 µm grid. A PMOS of W 0.46 µm against the NMOS of 0.15 µm gives β 3.07, and the series devices take 0.585 µm in fl_nand3_sized and 1.045 µm in fl_nor3_sized.

| cell | NMOS W (µm) | PMOS W (µm) | worst rise (ps) | worst fall (ps) | lowest state, p_total (pW) | highest state, p_total (pW) |
| --- | --- | --- | --- | --- | --- | --- |
| fl_inv | 0.15 | 0.46 | 57.71 | 57.72 | 0: 11.254 | 1: 27.518 |
| fl_buf | 0.15 | 0.46 | | | 0 and 1, tied: 38.772 | |
| fl_nand2_atop | 0.15 | 0.15 | | | 00: 3.512 | 11: 7.384 |
| fl_nand2_btop | 0.15 | 0.15 | | | 00: 3.512 | 11: 7.384 |
| fl_nand3 | 0.15 | 0.15 | 97.99 | 107.47 | 100: 3.406 | 111: 11.076 |
| fl_nand3_sized | 0.585 | 0.46 | 84.21 | 84.09 | 100: 18.412 | 111: 132.264 |
| fl_nor3 | 0.15 | 0.15 | 224.21 | 60.05 | 011: 3.188 | 000: 14.507 |
| fl_nor3_sized | 0.15 | 1.045 | 94.61 | 94.41 | 111: 12.619 | 100: 92.773 |
| fl_o21ai_parfoot | 0.15 | 0.15 | | | 000: 5.200 | 001: 8.893 |
| fl_o21ai_serfoot | 0.15 | 0.15 | | | 110: 4.524 | 001: 10.913 |

fl_nand2_atop gives 3.51, 6.08, 4.48 and 7.38 pW in states 00, 01, 10 and 11, as in an earlier trial. Every state passes every check of the direct method, the judged split into i_gate, i_sub, i_gidl, i_impact and i_junction among them. The gate term is between 5.1% (fl_nor3_sized state 001) and 99.96% (fl_nand3_sized state 010) of p_total at the supply voltage. `option gmin` does not reach the PSP channels, so the gmin sweeps are reported as not informative. A transient that settles fl_nand2_atop from state 11 to 10 ends within 1% of that state's operating point.

The single-device fit gives k_p 0.213 and I_unit 8.23e-12 A at the fit grid of W 0.15, 0.30 and 0.60 µm by L 0.13 and 0.26 µm, while a minimum NMOS in strong inversion draws 1.035e-12 A. Gate current does not follow W·L here. The fit's RMS residual is 301% for the NMOS and 50% for the PMOS, and at W 1.20 by L 0.13 µm, outside the grid, W·L weighting errs by −44.7% for the NMOS and +35.6% for the PMOS. Taken per unit area against the minimum NMOS, the PMOS draws 0.897 at W 0.15 µm, 1.98 at 0.46 µm and 2.27 at 1.045 µm, the sizes that the cells use.

Kendall's tau-b of the estimate against the direct method, from `agreement.md`:

| cell | gate term, paper | gate term, size-exact | p_total, paper | p_total, size-exact |
| --- | --- | --- | --- | --- |
| fl_inv | −1.000 | 1.000 | 1.000 | −1.000 |
| fl_buf | not computed (states tied) | same | same | same |
| fl_nand2_atop, fl_nand2_btop | 1.000 | 1.000 | 0.667 | 0.667 |
| fl_nand3 | 0.837 | 0.909 | 0.546 | 0.473 |
| fl_nand3_sized | 0.837 | 0.837 | 0.691 | 0.691 |
| fl_nor3 | 0.327 | 0.618 | −0.255 | 0.036 |
| fl_nor3_sized | 0.837 | 0.909 | 0.327 | 0.400 |
| fl_o21ai_parfoot | 0.755 | 0.981 | −0.075 | 0.000 |
| fl_o21ai_serfoot | 0.778 | 0.926 | 0.481 | 0.481 |

Over the three mapped designs, every_cell and four probability sets, OpenSTA's `report_power` on the IHP library differs from the Python sum by at most 2.11e-7 of it, in parity_select with the set uniform. The figures are those of the library without timing arcs, and `make power KIT=ihp-sg13g2` at commit 54de8c7, on the library with its arcs, gave the same largest difference, with OpenSTA carrying each duty through the arcs itself. The playback of adder_slice over the same 16 vectors gives a worst error of +0.0001% at vector 000001001, although the gate current that one cell's output supplies to the next cells' gates was the expected cause of a miss.

### Timing views and timed paths on IHP SG13G2

`make study KIT=ihp-sg13g2` at commit 21679fb wrote `reports/ihp-sg13g2_tt_025C_1v20/timing.md`, with the arcs, side states, grids, refinement and max_capacitance rule of sky130 at the kit's swing of 1.2 V. Every arc of the ten cells is written, none is left out.

| figure | value |
| --- | --- |
| grid after refinement | 7 by 7 (eight cells) to 8 by 8 (fl_inv, fl_nor3) |
| max_capacitance | 26.8 fF (fl_nor3) to 144.1 fF (fl_buf) |
| pin capacitance | 0.572 fF (fl_o21ai_parfoot A2, falling) to 2.29 fF (fl_nor3_sized A) |
| worst error between the grid points, cell_rise | 4.97% (9.75 ps), fl_inv A at 0.467 ns and 5.86 fF, 0.99 of the bound of 5% or 2 ps |
| worst error between the grid points, rise_transition | 3.99% (2.58 ps), fl_inv A at 0.0878 ns and 5.86 fF |
| worst error between the grid points, cell_fall | 4.72% (20.20 ps), fl_nand3_sized A at 1.075 ns and 15.0 fF |
| worst error between the grid points, fall_transition | 3.77% (4.70 ps), fl_inv A at 0.393 ns and 4.83 fF |

signoff's arcs check passed 251 of 251 items of this library in `.ci/run` on a fresh clone of commit f265d5d. `make paths KIT=ihp-sg13g2` at commit 21679fb wrote `paths.md`. At an input slew of 0.1 ns and a load of 5 fF, OpenSTA's delay of the eleven listed paths lies between +1.95% and +9.26% of the ngspice delay, against the bound of 10%. The worst is parity_select from second[2] rising to parity, 449.83 ps against 411.70 ps, the same path as the worst on sky130. OpenSTA is slower than ngspice on every path. Each design's SDF reads back with every delay annotated and no warning.

### Kit cross-check library on IHP SG13G2

`make kit KIT=ihp-sg13g2` at commit 54de8c7 characterised sg13g2_inv_1, buf_1, nand2_1, nand3_1, nor3_1 and o21ai_1 on the netlists that `signoff extract` writes, with the port order read from each netlist (`.subckt sg13g2_nand2_1 Y A B VDD VSS`), and wrote `kit_leakage.md` and `kit_timing.md`. The same command at commit 21679fb wrote them again with the library committed now, `lib/fixedleak_sg13g2_stdcell_tt_025C_1v20.lib`. In `.ci/run` on a fresh clone of commit f265d5d, signoff's reference check gave a median error of 4.42% for the delays and slews against the kit's typ 1.20 V 25 °C tables, against the bound of 10% for extracted netlists, and its arcs check passed 136 of 136 items. Every arc is written. max_capacitance runs from 117.5 fF (nor3_1) to 372.5 fF (buf_1), and the worst error between the grid points after refinement is 4.90% (21.94 ps), o21ai_1 B1 cell_rise at 0.906 ns and 33.1 fF.

Over the 32 states the project's leakage is 0.771 (nand3_1 A&B&!C) to 0.954 of the kit's `leakage_power`, with a median of 0.914. The gate term is the largest of the five terms of the split in 23 states and i_sub in the other 9. The planted sg13g2_output_last fault makes the reader take the output as the last port, as the fixed sky130 order did, and the reader's test on the extracted sg13g2_nand2_1 then fails.

### The bulk current

The bulk current of each device is split into the gate-induced drain and source leakage (i_gidl) and the impact ionisation (i_impact) that the model itself reports, BSIM4's igidl, igisl and isub on sky130 and PSP's igidl, igisl and iavl on IHP SG13G2, and the diode current that is left (i_junction). Their shares of p_total, each taken as a current from the supply, over the states of the ten cells in the shipped variant, from `agreement.md` of `make study` and `make study KIT=ihp-sg13g2` at commit 5c6b351:

| kit | term | lowest (state) | median | highest (state) |
| --- | --- | --- | --- | --- |
| sky130 | i_gidl | 0% (fl_inv 0 and every state without an off PMOS over a diffusion at 0 V) | 0% | 58.6% (fl_nor3 111) |
| sky130 | i_impact | 0.00019% (fl_nor3 001) | 0.00985% | 0.0718% (fl_nand3_sized 011) |
| ihp-sg13g2 | i_gidl | 0.000132% (fl_nand3_sized 110) | 0.0153% | 1.31% (fl_nor3_sized 111) |
| ihp-sg13g2 | i_impact | 9.28e-09% (fl_nand3_sized 010) | 4.2e-05% | 0.000276% (fl_nand2_atop 11) |

The nfet_01v8 cards of sky130 carry no GIDL, so on that kit it comes from the off PMOS alone, and 33 of the 60 states have none. It is the largest term in fl_nor3 111 alone, where the three off PMOS sit in series and pass 0.81 pA against 1.15 pA of GIDL, and in the own cells it stays below the off channel elsewhere. The tunnelling variant gives the same GIDL and impact ionisation.

### The answer on each kit

On sky130 the shipped models carry no gate current, so the count can only be judged against p_total, and there it does not rank the states: tau-b runs from −1.000 to 0.667, and with the tunnelling overlay the gate term is about 1e-4 of each state's power. Against the overlay's gate term the count ranks well, with tau-b of 0.909 or more in every cell but fl_nor3_sized (0.618) in the size-exact weighting (`make study` at commit 5c6b351).

On IHP SG13G2 the gate term is a large share of leakage as shipped, so the question is decided there. The count with the paper's weighting ranks the gate term exactly in the NAND2 cells and with tau-b 0.33 to 0.84 elsewhere, and inverts fl_inv's two states. Weighting each device by its own single-device gate current gives tau-b of 0.618 or more in every cell where it is computed and sets fl_inv right. It raises tau-b in every cell but the NAND2 cells and fl_nand3_sized, where it is unchanged. Against p_total, which holds the channel and junction leakage too, neither weighting ranks the states well. Tau-b runs from −0.255 to 1.000 with the paper's weighting, the 1.000 being fl_inv's two states, and from −1.000 to 0.691 size-exact. On this kit, counting strongly inverted transistors predicts the ordering of the gate term where the devices are weighted by their own gate current, and does not predict the ordering of the whole leakage as simulating every state does.

### Mapping

`make test` maps each design under `designs/` onto the library that it has just built, with `synth -noabc` and `abc -liberty`, and every mapped netlist holds only library cells with no Yosys warning. Each ABC run is a process of its own, started through `synth/abc_run.sh`, because the ABC process that Yosys 0.69 otherwise keeps hung whenever TERM was unset and the temporary folder's path was long. The counts below are from `make map` after `make study` at commit 73a5003.

| design | cells | by type |
| --- | --- | --- |
| adder_slice, a 4-bit ripple adder | 41 | fl_inv 13, fl_nand2_atop 21, fl_nand3 7 |
| comparator, 2 bits | 13 | fl_inv 6, fl_nand2_atop 4, fl_nor3 1, fl_o21ai_parfoot 2 |
| parity_select, a 4-bit 2:1 multiplexer with parity | 26 | fl_inv 5, fl_nand2_atop 11, fl_nand3 6, fl_o21ai_parfoot 4 |

Where two cells have the same function ABC keeps one, so fl_nand2_btop, fl_nand3_sized, fl_nor3_sized and fl_o21ai_serfoot are never used.

### Gate tunnelling and the estimate

The figures below come from `make study` at commit 5c6b351, and `reports/sky130_tt_025C_1v80/tunnelling.md` holds them all. As shipped, every card that the cells bind has igcmod = igbmod = 0, and no gate probe reads more than 4.2e-25 A, so k_p and I_unit are not defined for the shipped models. With the tunnelling overlay a minimum NMOS in strong inversion draws 8.289e-18 A of gate current, and the fit gives I_unit 8.88e-18 A and k_p 0.650, not the 0.1 that the paper assumes. The NMOS and PMOS cards carry the same tunnelling coefficients (aigc, bigc, cigc and others), so this k_p says what those cards give and not what a PMOS oxide draws. The PMOS gate current does not follow W·L across the kit's bins. At W 1.00 µm by L 0.20 µm, outside the fit grid, it lies 17.7% above the fitted line, against 0.55% for the NMOS. This error of W·L weighting is a study result with no bound.

| state (A B) | fl_nand2_atop gate term (A) | units | fl_nand2_btop gate term (A) | units |
| --- | --- | --- | --- | --- |
| 00 | 1.526e-17 | 1.301 | 1.526e-17 | 1.301 |
| 01 | 1.592e-17 | 1.650 | 7.848e-18 | 0.650 |
| 10 | 7.848e-18 | 0.650 | 1.592e-17 | 1.650 |
| 11 | 1.658e-17 | 2.000 | 1.658e-17 | 2.000 |

The count ranks the four states of each cell in the same order as the gate probes, with state 11 highest and the state that puts the top NMOS at threshold lowest. Each probe must agree with the gate current that BSIM4 reports for its device within 1% or 1e-22 A in every state, and the study takes the gate term from the probes. In the lowest states the gate term now also shows in p_total. In state 00 of fl_nand2_atop the two PMOS gates draw 2 × 7.63e-18 A from VPWR at 1.8 V, which is 2.75e-17 W, and p_total rises by 2.81e-17 W from the shipped to the tunnelling variant, with a resolution of 2.9e-18 W in the shipped run. In 27 of the 60 states the change lies inside that resolution.

Each state is solved twice, with 0 V at the ground rail and with 0 V at the power rail, and each current is read from the solve in which its net lies nearest 0 V. A current on a net at 1.8 V came out only in steps of 2^-60 A, about 8.7e-19 A, and the body resistors of the kit's cards put about 1e-17 A of noise into each bulk current at VPB. The gate probe of fl_buf's second-stage NMOS, on the net between the stages, had read 8.674e-18 A against the 8.289e-18 A that BSIM4 gives, and now agrees with it. In a study of the same netlists with one solve per state, run on the working tree before the second solve was added and not committed, 14 of the lowest states of the NAND2, NAND3 and o21ai cells moved by 1.5% to 4.2% between the gmin sweeps and failed the 1% check. At commit 73a5003 no state moves by more than 0.25%.

### State ranks and pin assignment

`make study` at commit 5c6b351 wrote `states.csv`, `agreement.md`, `assignment.md`, `error_gate.png` and `error_total.png` under `reports/sky130_tt_025C_1v80/`, and doc/results.rst sums them up. With the tunnelling overlay the count ranks the gate term with a Kendall tau-b of 0.909 or more in every cell where it is computed except fl_nor3_sized (0.618) when each device is weighted by its own single-device gate current, and 0.182 in fl_nand3_sized with the paper's W·L weighting. It does not rank p_total, with tau-b from −1.000 to 0.667, and its value lies 98.8% to 100% below p_total. The paper's pin-assignment rule picks the best assignment in the NAND cells, and in the NOR3 and o21ai cells only when a PMOS stack takes the probability of 0.

### Leakage of the mapped designs

`make power` at commit 5c6b351 wrote `reports/sky130_tt_025C_1v80/power.md`. Over the three mapped designs, the every_cell design and four probability sets, OpenSTA's `report_power` differs from the Python sum by at most 4.89e-7 of the Python value, in adder_slice with the set mostly_low, against a bound of 1e-6. Only the primary inputs are given a duty, and OpenSTA carries it through the cells' timing arcs. OpenSTA sums in single precision. The playback of adder_slice, 41 cells, over 16 vectors drawn with seed 20261220 gives a worst error of −0.0003% at vector 100011000 (inputs a[3] to a[0], b[3] to b[0], carry_in) and a median absolute error of 0.0002%, against a bound of 5%. The shipped models carry no gate current, so no cell draws current from another cell's output.

### Timing views

`make study` at commit 21679fb wrote `reports/sky130_tt_025C_1v80/timing.md`, with the step rule, the arc decks at gmin 1e-18 and the check points on the grid lines. Every arc of the ten cells is written, none is left out. The error between the grid points is the worst over the check points of the final grid, as doc/method.rst states. These are the centre of each grid cell, each grid line at 0.3 and 0.7 of every interval of the other axis and at 0.5 of the last, and the points at 0.3 and 0.7 of both intervals of a cell where the errors of the lines around them sum past 0.8 of the bound. It says nothing of other points between the grid points.

| figure | value |
| --- | --- |
| grid after refinement | 7 by 7 (fl_buf, fl_nand3) to 9 by 9 (fl_inv) |
| max_capacitance | 23.2 fF (fl_nor3) to 217.1 fF (fl_buf) |
| pin capacitance | 1.06 fF (fl_o21ai_parfoot A2, falling) to 3.60 fF (fl_nor3_sized A) |
| worst error between the grid points before refinement | 9.88% (3.80 ps), fl_nor3 A cell_fall at 1.075 ns and 0.724 fF |
| worst error between the grid points after refinement | 4.79% (24.04 ps), fl_nor3_sized A cell_rise at 0.906 ns and 33.6 fF, 0.96 of the bound of 5% or 2 ps |

signoff's arcs check passed 253 of 253 items in `.ci/run` on a fresh clone of commit f265d5d, with each delay and slew table compared with ngspice at one grid point and at one point between. The planted first_side_state fault, which writes each table from the first side state of its arc, was caught at fl_o21ai_serfoot B1, whose cell_rise at 0.282 ns and 1.02 fF held 146.6 ps against 156.1 ps in the slowest side state, A1 A2 = 11. At fl_o21ai_parfoot B1 the first side state, A1 A2 = 01, is the slowest at every point, so the fault leaves those tables unchanged.

Each point of a timing deck runs at a maximum step of 0.07 times its expected output edge, held between 1 and 5 ps, as doc/method.rst states. In `.ci/run` on a fresh clone of commit 95905d3 on 8 cores, the timing decks of the ten own cells took 13.9 minutes of summed job time on sky130 and 20.0 on IHP SG13G2, and those of the six kit cells 8.2 and 12.6, against 46.1 minutes for the own and kit cells on sky130 at the fixed 1 ps step in the same measure at commit 0cca7c2. Between the libraries committed at commit ceb1625, at the fixed 1 ps step, and those of commit 95905d3, on the same grids, the largest change of any table value is 0.375 ps (fl_o21ai_parfoot A1 cell_rise at 0.01 ns and 8.61 fF, 306.443 ps to 306.068 ps) in the own library, and 0.380 ps (o21ai_1 A2 cell_rise at 0.01 ns and 30.1 fF, 534.448 ps to 534.068 ps) in the kit cross-check library. The largest relative changes are 0.41% (fl_inv A cell_rise at 0.01 ns and 7.0 fF, 0.19 ps) and 0.52% (inv_1 A fall_transition at 0.053 ns and 8.38 fF, 0.22 ps). After the change, in `.ci/run` on a fresh clone of commit 95905d3, signoff's arcs check passed 253 of 253 and 138 of 138 items, and the kit's reference median moved from 8.95% to 8.94%.

`make steps` simulates every grid point of one cell per kit again at a fixed step of 1 ps, and every delay and slew must lie within 0.5% or 0.2 ps of it. In `make steps` and `make steps KIT=ihp-sg13g2` at commit 21679fb every value passed. The largest difference was 0.194 ps of fl_o21ai_parfoot's cell_rise (0.29 of the bound) and 0.097 ps of its cell_fall at 0.01 ns and 4.22 fF (0.48 of the bound, the largest share), over 1280 values, and on IHP SG13G2 0.276 ps of fl_nand2_atop's cell_rise at 0.01 ns and 6.25 fF (0.53 of the bound), over 392 values. In `.ci/run` on a fresh clone of commit 95905d3 the planted coarse_step fault, which gives every point a step of 20 ps, made 897 of fl_o21ai_parfoot's values miss, the worst a fall_transition off by 8.35 ps.

### Timed paths

`make paths` at commit 21679fb wrote `reports/sky130_tt_025C_1v80/paths.md`. At an input slew of 0.1 ns and a load of 5 fF, OpenSTA's delay of the eleven listed paths lies between +0.28% and +6.62% of the transistor-level ngspice delay, against a bound of 10%. The worst is parity_select from second[2] rising to parity, 522.54 ps against 490.11 ps, through the B1 arc of fl_o21ai_parfoot. At commit 54de8c7, before each edge of the arc decks ran from its operating point, the three comparator paths lay at −0.22% to −1.12% and the worst at +6.64%. Each design's SDF reads back with every delay annotated and no warning. Four of the longest paths have no legal vector and are not simulated. They stand under `[[no_vector]]` in `study/paths.toml`, and every run derives them again and fails if one finds a vector. No vector switches the longest path of adder_slice, from b[0] falling to sum[3], and on the other three the logic cannot hold the B1 arc's A1 A2 at 01, the side state that sets the table value, through the edge.

### Kit cross-check library

`make kit` at commit 5c6b351 wrote `reports/sky130_tt_025C_1v80/kit_timing.md`, and at commit 0a697b3 `kit_leakage.md` with the five terms of each state's split, whose states, ratios and largest terms are those of 5c6b351. Both were written again at commit 21679fb, and the leakage report's states did not change. `make kit` at commit 21679fb, whose arc decks run at gmin 1e-18 with the check points on the grid lines, wrote the library committed now. In `.ci/run` on a fresh clone of commit f265d5d, signoff's reference check gave a median error of 9.18% for the kit cells' delays and slews against the kit's own tables at tt_025C_1v80, against the bound of 10% for extracted netlists, with inv_1 furthest at 10.3%, and its arcs check passed 138 of 138 items. The median was 9.03% in `make signoff` on the build of commit 981ddc5, before these changes. Every arc is written. max_capacitance runs from 44.4 fF (nor3_1) to 140.3 fF (inv_1), and the worst error between the grid points after refinement is 4.87% (11.46 ps), nand2_1 A cell_fall at 0.467 ns and 14.8 fF. The planted dropped_capacitors fault, which reads the netlists without their wiring capacitors and characterises nand2_1 again, fails five of signoff's arcs items of nand2_1, the worst a rise slew 8.5% under ngspice.

The project's leakage of each state against the kit's `leakage_power` of the same state, as a ratio:

| cell | lowest ratio (state) | highest ratio (state) | median |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | 0.259 (A) | 1.046 (!A) | 0.653 |
| sky130_fd_sc_hd__buf_1 | 2.329 (!A) | 2.329 (A) | 2.329 |
| sky130_fd_sc_hd__nand2_1 | 0.585 (!A&!B) | 0.733 (!A&B) | 0.698 |
| sky130_fd_sc_hd__nand3_1 | 0.440 (!A&!B&!C) | 1.126 (A&B&C) | 0.521 |
| sky130_fd_sc_hd__nor3_1 | 0.054 (A&!B&!C) | 35.462 (A&B&C) | 0.769 |
| sky130_fd_sc_hd__o21ai_1 | 0.528 (!A1&!A2&!B1) | 4.970 (A1&A2&B1) | 0.657 |

nand2_1 draws 0.0176, 0.205, 0.157 and 5.41 pW in states 00, 01, 10 and 11, against the kit's 0.0301, 0.280, 0.220 and 7.94 pW. In the four states of nor3_1 with C high the project gives 2.70 to 2.71 pW, against the kit's 0.076 to 3.00 pW. Of that current 99.7% to 99.9% is the gate-induced source leakage of the PMOS gated by C, whose gate sits at 1.8 V over its source at Y, as BSIM4 reports it for the device. GIDL is also the largest term, 95.3% to 99.8% of the current, in every state of the other kit cells with an off PMOS whose gate sits at 1.8 V over a diffusion at 0 V: inv_1 A, buf_1 in both states, nand2_1 A&B, nand3_1 A&B&C and the three o21ai_1 states with B1 high and A1 or A2 high. The kit's Liberty states neither its netlist nor its gmin, and the project has not measured the reason for any ratio.
