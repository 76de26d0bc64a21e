# Test cases

The files here are inputs that the project wrote for its own tests.

| file | origin |
| --- | --- |
| `fl_nand2_atop.deck.sp`, `fl_nand2_atop.states.raw`, `fl_nand2_atop.ngspice.log` | the run folder of a study at tt_025C_1v80 (`build/runs/sky130/tt_025C_1v80/shipped/states_fl_nand2_atop/`), copied after the cells took their diffusion geometry, the deck came to solve each state with 0 V at either rail and it came to save each device's GIDL, impact-ionisation and diode currents, as it was written by `decks.states_deck` and ngspice 45. Copy the folder again after a change to the deck writer. |
| `netlists/*.spice` | cell files for the netlist reader, the area rule, the stage rule of i_sub and the switch-level classifier (`case_*.spice`: NAND3 and NOR3 with A on top, a wide inverter, inverters at and just past the 1.0 µm limit of the area rule, o21ai pull-ups for the pair check, an inverter whose digest the corner tests change, and the refusal cases), each with a first line that says what it holds. Every device carries the ad, as, pd and ps that the diffusion rule gives it, except in `no_geometry.spice`, where one device lacks ps, in `wrong_geometry.spice`, whose stack node has the geometry of an end diffusion, and in `garbled_width.spice`, which the reader refuses first |
| `netlists/garbled_capacitor.spice`, `capacitor_without_value.spice`, `loose_capacitor.spice`, `negative_capacitor.spice`, `duplicate_capacitor.spice` | garbled copies of the extracted nand2_1 under `tests/fixtures/extracted/`, renamed to match their file names, each with one wiring capacitor changed as its first line says |
| `netlists/sg13g2_*.spice` | garbled copies of the extracted sg13g2_nand2_1 under `tests/fixtures/extracted/`, renamed to match their file names, each changed as its first line says: no port Y, port A given twice, a port VNB that the kit lacks, `pre_layout=2`, a parameter `rfmode` that the reader does not read, and a garbled width |
| `ihp/fl_nand2_atop.spice` | a minimum NAND2 on IHP SG13G2 with A on top, in the kit's metres and with the geometry of the kit's diffusion rule, for the reader, the jobs, the area rule and the direct method on PSP |
| `ihp/fl_nor3.spice` | a minimum NOR3 on IHP SG13G2 with A nearest Y in the PMOS stack, written the same way, for the split of the direct method |
| `ihp/fl_inv.spice`, `ihp/cells.toml` | an inverter on IHP SG13G2 with a minimum NMOS and a PMOS of made-up width 0.45 µm, outside the single-device fit grid, and a cell list of it and the NAND2, for the IHP study and tunnelling report until the IHP copy of the cells is under `cells/` |
| `crosscheck/cells.lef` | made-up LEF macros for the area of the kit cells: two with a SIZE and one without |
| `crosscheck/kit.lib` | a made-up Liberty in the layout of the kit's, with made-up `leakage_power` values of a NAND2 in nW: one cell with its pins in order, one with B listed before A, one that lacks the state `A&!B`, and an inverter whose `when` strings name the output at the level that its function never gives |
| `models/made_up_psp.lib`, `models/made_up_psp_parm.lib`, `models/made_up_psp_garbled.lib` | made-up PSP subcircuits and cards in the layout of the IHP SG13G2 model files, for the PSP card reader: a subcircuit whose `.if`, `.elseif` and `.else` branches bind four cards, one that binds a card that no file holds, one whose card gives a value that is not a number, one that binds a BSIM4 card, one whose card has a quote that is not closed, one that includes a file that does not exist, and one with an `.if` without `.endif` |
| `models/made_up_cards.spice` | made-up BSIM4 cards in the layout of the kit's FET file, for the tunnelling overlay: one card with both switches at 0 and exponents at 0, one with both already at 1, one PMOS card without igbmod, and one card of a device that is not the kit's |
| `sizing/*.log` | the lines of an ngspice log of `decks/delay.sp` that the delay reader reads: one measured, one whose fall measurement failed so its sentinel survived, one with a garbled number and one with no delay line |
| `mapping/` | mapped netlists and Yosys logs for the mapping checks, described in `mapping/README.md` |
| `power/*.v` | structural netlists of library cells for the report_power and playback tests: one NAND2, an inverter into a NAND2 written in reverse order, a bus, and the refusal cases (a cell that the Liberty lacks, a loop, an undriven net and a statement that the reader does not take) |
| `timing/measured.log`, `timing/sentinel.log`, `timing/missing.log`, `timing/garbled.log`, `timing/unsettled.log` | the point lines of an ngspice log of `decks/arc.sp` that the arc reader reads, for fl_nand2_atop A with B high at two points: both measured, one whose second edge kept its sentinels, one with the second point missing, one with an unread value and one whose output ends 0.1 V short of its rail |
| `timing/settle_within.log` | the point lines of `timing/measured.log` with the output 0.017 V above 0 V at the end of the first edge of point 0 and 0.017 V below 1.8 V at the end of the second edge of point 1 |
| `timing/settle_past.log` | the same lines with the output 0.019 V below 1.8 V at the end of the second edge of point 1 |
| `timing/settle_past_low.log` | the same lines with the output 0.019 V above 0 V at the end of the first edge of point 0 |
| `timing/charge_rising.log` | the same lines with the input giving charge back on the rising edge of point 1, a positive charge |
| `timing/charge_falling.log` | the same lines with the input giving charge back on the falling edge of point 1, a negative charge |
| `timing/repeated.log` | the same lines with the line of point 1 given twice |
| `paths/*.v` | structural netlists for the timed-path tests: an inverter into pin A of a NAND2 (`two_stage.v`), one fl_o21ai_parfoot (`o21ai.v`), one with A1 and A2 on one net so that B1 sees the side state 11 only (`o21ai_shared.v`), and an inverter and a NAND2 that both take the same input so that the output never moves (`blocked.v`) |
| `paths/two_stage.paths.log`, `paths/two_stage.readback.log` | the logs of OpenSTA 3.1.0 running the two scripts that `paths.report_paths` wrote at commit 54a2270 for `two_stage.v` with the sky130 Liberty committed then, an input slew of 0.1 ns and a load of 5 fF: the paths from a rising and from b falling to y, and the read-back run with its annotation report. `sta/paths.tcl` printed six digits then and prints nine now. The report reader's tests hold the values of these logs, so the logs stay as they were written when the Liberty changes. The second command below writes them again from today's scripts and Liberty. |
| `paths/unknown_instance.sdf` | the SDF that the first of those runs wrote, with its date emptied and the instance u_inv renamed u_gone, which `read_sdf` warns about |
| `paths/records/{plain,tied,apart,corners}/*.timing.json` | made-up timing records in the layout of `arcs.cell_record`, holding only the grid and each arc's side pins, side states and cell_rise and cell_fall tables in ns: flat tables of fl_inv and fl_nand2_atop (`plain`), fl_o21ai_parfoot B1 with 01, 10 and 11 at 90, 100 and 100.05 ps (`tied`) and at 90, 100 and 100.11 ps (`apart`), and a 3 by 3 table of B1 whose corners all differ (`corners`) |
| `paths/records/committed/fl_o21ai_parfoot.timing.json` | the timing record of fl_o21ai_parfoot behind the committed sky130 Liberty, copied from `build/results/sky130/tt_025C_1v80/timing/` of the study that wrote it. Copy it again when the committed Liberty is written again. |
| `paths/o21ai.measured.log` | the end of the ngspice 45 log of the deck that `paths.path_deck` writes for `o21ai.v` with b1 rising to an arrival of 0.1 ns, a1 high and a2 low, from its measurements on |
| `paths/o21ai.level_within.log` | the lines of `o21ai.measured.log` that `paths.read_path_log` reads, copied with y 0.0179 V below 1.8 V before the edge and 0.0179 V above 0 V at the end |
| `paths/o21ai.level_past_low.log` | the same lines with y 0.0181 V above 0 V at the end |
| `paths/o21ai.level_past_high.log` | the same lines with y 0.0181 V below 1.8 V before the edge |
| `paths/o21ai.side_a1_within.log` | the same lines with the side input a1 down to 0.499 of the supply from 1.8 V and a2 up to 0.3 of it |
| `paths/o21ai.side_a2_within.log` | the same lines with a1 down to 0.3 of the supply and a2 up to 0.499 of it |
| `paths/o21ai.side_a1_past.log` | the same lines with a1 down to half the supply |
| `paths/o21ai.side_a2_past.log` | the same lines with a2 up to half the supply |
| `paths/o21ai.delay_sentinel.log` | the same lines with the delay at its sentinel, without the lines of the failed measurement so that the reader reaches its sentinel check |
| `paths/o21ai.slew_sentinel.log` | the same lines with the output slew at its sentinel, made the same way |
| `paths/o21ai.delay_garbled.log` | the same lines with a delay line whose slew is `nan` |
| `paths/o21ai.level_missing.log` | the same lines without the level line of a2 |
| `paths/o21ai.no_reached.log` | the same lines without the reached line |
| `paths/o21ai.stopped_early.log` | the same lines with a transient that stopped at 1.2 ns |
| `paths/o21ai.reached_within.log` | the same lines with a transient that ended 0.44e-5 short of its end in six digits |
| `paths/o21ai.reached_short.log` | the same lines with a transient that ended 1.1e-5 short of its end in six digits |
| `paths/o21ai.measure_failed.log` | the same lines with the delay at its sentinel and the two lines that ngspice 45 prints for the failed measurement before them |
| `paths/o21ai.aborted.log` | the same lines after a run that ngspice aborted without "timestep too small" and that was made again |
| `paths/o21ai.retried.log` | the same lines after a run that stopped with "timestep too small" and was made again, with the lines that ngspice 45 prints for it |
| `paths/o21ai.retried_stopped_early.log` | the lines of `o21ai.retried.log` with the second run stopped at 1.4 ns as well |
| `single_devices_tunnelling.csv` | the single-device table of the tunnelling variant at tt_025C_1v80, over the fit grid and the outside size of both types. It is generated. `devices.read_devices` read it from a run of `devices.device_job` with ngspice 45 in `build/cases/single_devices/`, and `study.write_table` wrote it. Write it again with the command below, from the top of the repository, after a change to the device deck or the models. The run folder must be absolute, because the deck names the overlay's model file by that path and ngspice reads it from the run folder. |

```sh
PYTHONPATH=src .venv/bin/python - <<'END'
from pathlib import Path
from fixedleak import study
from fixedleak.jobs import run_job
from fixedleak.kits import get_kit
from fixedleak.leakage import devices
from fixedleak.leakage.tunnelling import variant_models
kit = get_kit("sky130")
corner = kit.corner("tt_025C_1v80")
folder = Path("build/cases/single_devices").resolve()
sizes = devices.device_sizes(kit)
job = devices.device_job(kit, corner, "tunnelling", variant_models(kit, corner, "tunnelling", folder / "models"), folder, sizes)
run_job(job)
study.write_table(devices.read_devices(kit, job.raw, job.log, sizes), Path("tests/cases/single_devices_tunnelling.csv"))
END
```

```sh
PYTHONPATH=src .venv/bin/python - <<'END'
import shutil
from pathlib import Path
from fixedleak.timing import paths
from fixedleak.timing.sta_report import PathEntry
from fixedleak.verilog import read_verilog
design = read_verilog("tests/cases/paths/two_stage.v", "two_stage")
entries = [PathEntry(1, "two_stage", "a", "rise", "y"), PathEntry(2, "two_stage", "b", "fall", "y")]
folder = Path("build/cases/two_stage")
paths.report_paths(design, "lib/fixedleak_sky130_tt_025C_1v80.lib", entries, 0.1, 0.005, folder)
for name in ("paths", "readback"):
    shutil.copy(folder / f"{name}.log", f"tests/cases/paths/two_stage.{name}.log")
END
```
