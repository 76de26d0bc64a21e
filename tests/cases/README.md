# Test cases

The files here are inputs that the project wrote for its own tests.

| file | origin |
| --- | --- |
| `fl_nand2_atop.deck.sp`, `fl_nand2_atop.states.raw`, `fl_nand2_atop.ngspice.log` | the run folder of a study at tt_025C_1v80 (`build/runs/sky130/tt_025C_1v80/shipped/states_fl_nand2_atop/`), copied after the cells took their diffusion geometry and the deck came to solve each state with 0 V at either rail, as it was written by `decks.states_deck` and ngspice 45. Copy the folder again after a change to the deck writer. |
| `netlists/*.spice` | cell files for the netlist reader, the area rule, the stage rule of i_sub and the switch-level classifier (`case_*.spice`: NAND3 and NOR3 with A on top, a wide inverter, inverters at and just past the 1.0 µm limit of the area rule, o21ai pull-ups for the pair check, and the refusal cases), each with a first line that says what it holds. Every device carries the ad, as, pd and ps that the diffusion rule gives it, except in `no_geometry.spice`, where one device lacks ps, in `wrong_geometry.spice`, whose stack node has the geometry of an end diffusion, and in `garbled_width.spice`, which the reader refuses first |
| `netlists/garbled_capacitor.spice`, `capacitor_without_value.spice`, `loose_capacitor.spice`, `negative_capacitor.spice`, `duplicate_capacitor.spice` | garbled copies of the extracted nand2_1 under `tests/fixtures/extracted/`, renamed to match their file names, each with one wiring capacitor changed as its first line says |
| `crosscheck/cells.lef` | made-up LEF macros for the area of the kit cells: two with a SIZE and one without |
| `crosscheck/kit.lib` | a made-up Liberty in the layout of the kit's, with made-up `leakage_power` values of a NAND2 in nW: one cell with its pins in order, one with B listed before A, and one that lacks the state `A&!B` |
| `models/made_up_cards.spice` | made-up BSIM4 cards in the layout of the kit's FET file, for the tunnelling overlay: one card with both switches at 0 and exponents at 0, one with both already at 1, one PMOS card without igbmod, and one card of a device that is not the kit's |
| `sizing/*.log` | the lines of an ngspice log of `decks/delay.sp` that the delay reader reads: one measured, one whose fall measurement failed so its sentinel survived, one with a garbled number and one with no delay line |
| `mapping/` | mapped netlists and Yosys logs for the mapping checks, described in `mapping/README.md` |
| `power/*.v` | structural netlists of library cells for the report_power and playback tests: one NAND2, an inverter into a NAND2 written in reverse order, a bus, and the refusal cases (a cell that the Liberty lacks, a loop, an undriven net and a statement that the reader does not take) |
| `timing/*.log` | the point lines of an ngspice log of `decks/arc.sp` that the arc reader reads, for fl_nand2_atop A with B high at two points: both measured, one whose second edge kept its sentinels, one with the second point missing, one with an unread value and one whose output ends 0.1 V short of its rail |
| `single_devices_tunnelling.csv` | the single-device table of the tunnelling variant at tt_025C_1v80, over the fit grid and the outside size of both types. It is generated. `devices.read_devices` read it from a run of `devices.device_job` with ngspice 45 in `build/cases/single_devices/`, and `study.write_table` wrote it. Write it again with the command below, from the top of the repository, after a change to the device deck or the models. The run folder must be absolute, because the deck names the overlay's model file by that path and ngspice reads it from the run folder. |

```sh
PYTHONPATH=src .venv/bin/python - <<'END'
from pathlib import Path
from fixedleak import devices, study
from fixedleak.jobs import run_job
from fixedleak.kits import get_kit
from fixedleak.tunnelling import variant_models
kit = get_kit("sky130")
corner = kit.corner("tt_025C_1v80")
folder = Path("build/cases/single_devices").resolve()
sizes = devices.device_sizes()
job = devices.device_job(kit, corner, "tunnelling", variant_models(kit, corner, "tunnelling", folder / "models"), folder, sizes)
run_job(job)
study.write_table(devices.read_devices(job.raw, job.log, sizes), Path("tests/cases/single_devices_tunnelling.csv"))
END
```
