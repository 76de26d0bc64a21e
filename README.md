# fixedleak

fixedleak measures the leakage of static CMOS cells in each fixed input state and asks whether a count of strongly inverted transistors, as in "Design Techniques for Gate-Leakage Reduction in CMOS Circuits", predicts it as well as simulating every state in ngspice. The direct method runs one ngspice deck per cell that sweeps every input state with a 0 V probe on every device terminal, checks each state, and writes a Liberty library with one `leakage_power` group per state. The structure estimate classifies each transistor by switch-level analysis and counts the strongly inverted ones, weighted by W·L and by k_p for a PMOS, with k_p and I_unit fitted from single-device runs. doc/method.rst describes both methods. doc/design_review.rst lists the review findings with the fix and the test or run that covers each.

This release characterises ten cells on sky130 at tt_025C_1v80, in two variants of the kit's models: fl_inv, fl_buf, fl_nand2_atop, fl_nand2_btop, fl_nand3, fl_nand3_sized, fl_nor3, fl_nor3_sized, fl_o21ai_parfoot and fl_o21ai_serfoot. The shipped variant is the kit's models as they are, and the Liberty comes from it. The tunnelling variant switches on BSIM4 gate tunnelling in a copy of the kit's transistor cards written under `build/`, because the shipped cards have none. The reference inverter is sized by simulation, and Yosys maps the small designs under `designs/` onto the written library. The rank agreement, the pin assignment, the timing views and the cross-checks with OpenSTA and ngspice are later steps, listed in `signoff/pending`.

## Requirements

| tool | use |
| --- | --- |
| Python 3.11 (`python3.11`) | the package and its tests, in a virtual environment that the Makefile creates |
| ngspice 45 | state sweeps |
| sky130A under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) |
| OpenSTA (`sta`) and Yosys | read the written Liberty inside signoff; Yosys maps the designs under `designs/` |
| `signoff` | the project's sign-off; it is required and is not installed by the Makefile |

The Makefile installs NumPy, SciPy, pandas, matplotlib, pytest and liberty-parser from PyPI into `.venv`.

## Commands

Both commands do all set-up on a fresh machine.

| command | result |
| --- | --- |
| `make study` | searches the reference inverter's PMOS width, checks the committed netlists against it and measures the delays of the inverter, NAND3 and NOR3 cells (`reports/sky130_tt_025C_1v80/sizing.md`), then runs the state sweeps of every cell in `cells/sky130/cells.toml` and the single-device deck in both variants on the embedded default (sky130, tt_025C_1v80), fits k_p and I_unit, estimates every state, and writes `build/lib/fixedleak_sky130_tt_025C_1v80.lib` and `reports/sky130_tt_025C_1v80/tunnelling.md` |
| `make test` | runs pytest, characterises every cell afresh, maps every design under `designs/` onto the new library with Yosys, runs `signoff run signoff/sky130.toml` whole and prints `signoff/pending` |

`KIT`, `CORNER` and `CELLS` select other kits, corners or cells, for example `make states CELLS=fl_nand2_atop`. `make states` runs the state sweeps of both variants and their checks only. `make sizing` runs the sizing step alone, `make lib` the study without it, and `make map` the mapping of the designs onto the library last built. `make study CELLS=...` writes a library of the named cells only, so the rebuilt check of signoff then fails. An unknown cell stops either command with exit 2 and the list of known cells. Each ngspice run has its own folder under `build/runs/<kit>/<corner>/<variant>/` with its deck, log and raw file. Each deck carries the lines of the corner's model section, read from the kit's library file and written with absolute paths, because a `.lib` line makes ngspice read the whole file. Each deck runs ngspice with one thread. A run whose deck is unchanged is kept and not run again, and `make test` removes them first.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run signoff/sky130.toml` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. CI (`.ci/run`) runs `make test` and fails on any other verdict and on a pending row that holds an accuracy check. The committed sample `lib/fixedleak_sky130_tt_025C_1v80.lib` must equal the library just built.

## Results

The figures below come from `make study` at commit 8e7d38b, tt_025C_1v80. The state powers are the `leakage_power` values of the committed sample `lib/fixedleak_sky130_tt_025C_1v80.lib`, from the shipped models. Each is the power of every supply and input source at the state's operating point, at gmin 1e-18.

| cell | lowest state | p_total (pW) | highest state | p_total (pW) |
| --- | --- | --- | --- | --- |
| fl_inv | 0 | 0.0723577 | 1 | 534.172 |
| fl_buf | 0 and 1 | 534.244 | 0 and 1 | 534.244 |
| fl_nand2_atop | 00 | 0.0396917 | 11 | 45.478 |
| fl_nand2_btop | 00 | 0.0396917 | 11 | 45.478 |
| fl_nand3 | 000 | 0.039495 | 111 | 68.217 |
| fl_nand3_sized | 000 | 0.0804513 | 111 | 1602.51 |
| fl_nor3 | 000 | 0.217075 | 100 | 22.7389 |
| fl_nor3_sized | 000 | 0.217051 | 100 | 753.952 |
| fl_o21ai_parfoot | 000 | 0.045384 | 101 | 45.4779 |
| fl_o21ai_serfoot | 000 | 0.0715264 | 101 | 45.4779 |

The states with an off PMOS of 0.84 µm or wider dominate. The kit's pfet_01v8 at L 0.15 µm does not scale its off current with W across its bins: the shipped single-device run gives 12.6 pA at W 0.42 µm, 211 pA at 0.84, 297 pA at 1.19 and 419 pA at 3.57. So fl_inv, whose PMOS is 1.19 µm wide, draws 534 pW with its PMOS off, nearly twelve times the 45.5 pW of fl_nand2_atop's two 0.42 µm PMOS. In fl_nor3 and its sized copy the highest state is 100, where the top PMOS is off and the two below it are on.

The order of the mixed NAND2 states follows the input at the top of the NMOS stack. In state 10 of fl_nand2_atop the stack node rises to 1.49 V, so the drain and source junctions at that node leak (i_junction 30.0 fA against 10.0 fA in state 01), while the channel current is lower (i_sub 22.2 fA against 30.2 fA). fl_o21ai_parfoot leaks less than fl_o21ai_serfoot in the four states with B1 low and more in state 001 (0.151 against 0.145 pW), and the two agree to six digits in the three states whose output is low.

### Sizing

`reports/sky130_tt_025C_1v80/sizing.md` holds the search and every delay. The reference inverter drives four copies of itself from a 100 ps ramp. A PMOS of W 1.19 µm against the NMOS of 0.42 µm gives β 2.833, with a rise of 65.41 ps and a fall of 65.36 ps.

| cell | NMOS W (µm) | PMOS W (µm) | worst rise (ps) | worst fall (ps) |
| --- | --- | --- | --- | --- |
| fl_inv | 0.42 | 1.19 | 65.41 | 65.36 |
| fl_nand3 | 0.42 | 0.42 | 164.67 | 125.14 |
| fl_nand3_sized | 1.26 | 1.19 | 91.83 | 59.32 |
| fl_nor3 | 0.42 | 0.42 | 450.34 | 69.27 |
| fl_nor3_sized | 0.42 | 3.57 | 92.78 | 127.97 |

The sized NAND3 rises 40% slower than the inverter and the sized NOR3 falls 96% slower. The rule equalises the series resistance of the stacks only, and no further sizing was tried.

### Mapping

`make test` maps each design under `designs/` onto the library that it has just built with `abc -liberty`, and every mapped netlist holds only library cells with no Yosys warning.

| design | cells | by type |
| --- | --- | --- |
| adder_slice, a 4-bit ripple adder | 41 | fl_inv 13, fl_nand2_atop 21, fl_nand3 7 |
| comparator, 2 bits | 14 | fl_inv 7, fl_nand2_atop 4, fl_nor3 1, fl_o21ai_parfoot 2 |
| parity_select, a 4-bit 2:1 multiplexer with parity | 26 | fl_inv 5, fl_nand2_atop 11, fl_nand3 6, fl_o21ai_parfoot 4 |

Where two cells have the same function ABC keeps one, so fl_nand2_btop, fl_nand3_sized, fl_nor3_sized and fl_o21ai_serfoot are never used.

### Gate tunnelling and the estimate

The figures below come from `make study` at commit 8e7d38b, and `reports/sky130_tt_025C_1v80/tunnelling.md` holds them all. As shipped, every card that the cells bind has igcmod = igbmod = 0, and every gate probe reads 0 A, so k_p and I_unit are not defined for the shipped models. With the tunnelling overlay a minimum NMOS in strong inversion draws 8.289e-18 A of gate current, and the fit gives I_unit 8.88e-18 A and k_p 0.650, not the 0.1 that the paper assumes. The NMOS and PMOS cards carry the same tunnelling coefficients (aigc, bigc, cigc and others), so this k_p says what those cards give and not what a PMOS oxide draws. The PMOS gate current does not follow W·L across the kit's bins, so its check size lies 17.7% off the fitted line against a bound of 5%, and that miss stands in `signoff/pending`.

| state (A B) | fl_nand2_atop gate term (A) | units | fl_nand2_btop gate term (A) | units |
| --- | --- | --- | --- | --- |
| 00 | 1.526e-17 | 1.301 | 1.526e-17 | 1.301 |
| 01 | 1.592e-17 | 1.650 | 7.848e-18 | 0.650 |
| 10 | 7.848e-18 | 0.650 | 1.592e-17 | 1.650 |
| 11 | 1.658e-17 | 2.000 | 1.658e-17 | 2.000 |

The count ranks the four states of each cell in the same order as the gate probes, with state 11 highest and the state that puts the top NMOS at threshold lowest. The gate term cannot be read from p_total. In state 00 of fl_nand2_atop the two PMOS gates draw 2 × 7.63e-18 A from VPWR at 1.8 V, which is 2.75e-17 W, while p_total of that state is resolved only to 3.43e-17 W. The study therefore takes the gate term from the gate probes, and each probe must agree with the gate current that BSIM4 reports for its device within 1% or 1e-22 A in every state.

fl_buf misses in the tunnelling variant and is left out of that report. The gate probe of its second-stage NMOS, whose gate is the net between the stages, reads 8.674e-18 A at gmin 1e-18 and 1.214e-17 A at 1e-20, against the 8.289e-18 A that BSIM4 gives for the device. Both readings are whole multiples of 2^-60 A. The miss stands in `signoff/pending`, and fl_buf stays in the Liberty because its shipped run passes.
