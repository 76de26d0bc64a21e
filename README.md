# fixedleak

fixedleak measures the leakage of static CMOS cells in each fixed input state and asks whether a count of strongly inverted transistors, as in "Design Techniques for Gate-Leakage Reduction in CMOS Circuits", predicts it as well as simulating every state in ngspice. The direct method runs one ngspice deck per cell that sweeps every input state with a 0 V probe on every device terminal, checks each state, and writes a Liberty library with one `leakage_power` group per state. The structure estimate classifies each transistor by switch-level analysis and counts the strongly inverted ones, weighted by W·L and by k_p for a PMOS, with k_p and I_unit fitted from single-device runs. doc/method.rst describes both methods. doc/design_review.rst lists the review findings with the fix and the test or run that covers each.

This release characterises fl_nand2_atop and fl_nand2_btop on sky130 at tt_025C_1v80, in two variants of the kit's models. The shipped variant is the kit's models as they are, and the Liberty comes from it. The tunnelling variant switches on BSIM4 gate tunnelling in a copy of the kit's transistor cards written under `build/`, because the shipped cards have none. The other cells, the rank agreement, the pin assignment and the cross-checks are later steps, listed in `signoff/pending`.

## Requirements

| tool | use |
| --- | --- |
| Python 3.11 (`python3.11`) | the package and its tests, in a virtual environment that the Makefile creates |
| ngspice 45 | state sweeps |
| sky130A under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) |
| OpenSTA (`sta`) and Yosys | read the written Liberty inside signoff |
| `signoff` | the project's sign-off; it is required and is not installed by the Makefile |

The Makefile installs NumPy, SciPy, pandas, matplotlib, pytest and liberty-parser from PyPI into `.venv`.

## Commands

Both commands do all set-up on a fresh machine.

| command | result |
| --- | --- |
| `make study` | runs the state sweeps of every cell in `cells/sky130/cells.toml` and the single-device deck in both variants on the embedded default (sky130, tt_025C_1v80), fits k_p and I_unit, estimates every state, and writes `build/lib/fixedleak_sky130_tt_025C_1v80.lib` and `reports/sky130_tt_025C_1v80/tunnelling.md` |
| `make test` | runs pytest, characterises every cell afresh, runs `signoff run signoff/sky130.toml` whole and prints `signoff/pending` |

`KIT`, `CORNER` and `CELLS` select other kits, corners or cells, for example `make states CELLS=fl_nand2_atop`. `make states` runs the state sweeps of both variants and their checks only. `make study CELLS=...` writes a library of the named cells only, so the rebuilt check of signoff then fails. An unknown cell stops either command with exit 2 and the list of known cells. Each ngspice run has its own folder under `build/runs/<kit>/<corner>/<variant>/` with its deck, log and raw file. Each deck carries the lines of the corner's model section, read from the kit's library file and written with absolute paths, because a `.lib` line makes ngspice read the whole file. Each deck runs ngspice with one thread. A run whose deck is unchanged is kept and not run again, and `make test` removes them first.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run signoff/sky130.toml` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. CI (`.ci/run`) runs `make test` and fails on any other verdict and on a pending row that holds an accuracy check. The committed sample `lib/fixedleak_sky130_tt_025C_1v80.lib` must equal the library just built.

## Results

The state powers below are the `leakage_power` values of the committed sample `lib/fixedleak_sky130_tt_025C_1v80.lib`, written by `make study` at tt_025C_1v80 with the shipped models. Each is the power of every supply and input source at the state's operating point, at gmin 1e-18.

| state (A B) | fl_nand2_atop (pW) | fl_nand2_btop (pW) |
| --- | --- | --- |
| 00 | 0.0396948 | 0.0396948 |
| 01 | 0.0723421 | 0.0940224 |
| 10 | 0.0940248 | 0.0723421 |
| 11 | 45.4780 | 45.4780 |

The order of the mixed states follows the input at the top of the NMOS stack. In state 10 of fl_nand2_atop the stack node rises to 1.49 V, so the drain and source junctions at that node leak (i_junction 30.0 fA against 10.0 fA in state 01), while the channel current is lower (i_sub 22.2 fA against 30.2 fA). State 11 is dominated by the two off PMOS devices.

### Gate tunnelling and the estimate

The figures below come from `make study` at commit 987be09, and `reports/sky130_tt_025C_1v80/tunnelling.md` holds them all. As shipped, every card that the cells bind has igcmod = igbmod = 0, and every gate probe reads 0 A, so k_p and I_unit are not defined for the shipped models. With the tunnelling overlay a minimum NMOS in strong inversion draws 8.289e-18 A of gate current, and the fit gives I_unit 8.88e-18 A and k_p 0.650, not the 0.1 that the paper assumes. The NMOS and PMOS cards carry the same tunnelling coefficients (aigc, bigc, cigc and others), so this k_p says what those cards give and not what a PMOS oxide draws. The PMOS gate current does not follow W·L across the kit's bins, so its check size lies 17.7% off the fitted line against a bound of 5%, and that miss stands in `signoff/pending`.

| state (A B) | fl_nand2_atop gate term (A) | units | fl_nand2_btop gate term (A) | units |
| --- | --- | --- | --- | --- |
| 00 | 1.526e-17 | 1.301 | 1.526e-17 | 1.301 |
| 01 | 1.592e-17 | 1.650 | 7.848e-18 | 0.650 |
| 10 | 7.848e-18 | 0.650 | 1.592e-17 | 1.650 |
| 11 | 1.658e-17 | 2.000 | 1.658e-17 | 2.000 |

The count ranks the four states of each cell in the same order as the gate probes, with state 11 highest and the state that puts the top NMOS at threshold lowest. The gate term cannot be read from p_total. In state 00 of fl_nand2_atop the two PMOS gates draw 2 × 7.63e-18 A from VPWR at 1.8 V, which is 2.75e-17 W, while p_total of that state is resolved only to 3.43e-17 W. The study therefore takes the gate term from the gate probes, and each probe must agree with the gate current that BSIM4 reports for its device within 1% or 1e-22 A in every state.
