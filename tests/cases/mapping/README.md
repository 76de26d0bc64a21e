# Mapping cases

The files here are inputs that the project wrote for `tests/test_mapping.py`. A test copies a log and a netlist into a run folder under the names that `fixedleak.mapping` writes (`yosys.log`, `mapped.v` and `mapped.json`) and checks that folder. The logs hold only the lines that the checks read, in the form that Yosys 0.69 prints them. The two shell scripts take the place of `synth/abc_run.sh` as the program that `abc -exe` starts.

| file | content |
| --- | --- |
| `and_gate.v`, `and_gate.json` | a mapped AND of two inputs, one fl_nand2_atop and one fl_inv |
| `and_gate_unknown_cell.v`, `and_gate_unknown_cell.json` | the same AND as one fl_and2, a cell that the library does not hold |
| `no_cells.json` | the AND's module with no cell and its output tied to a constant |
| `abc_warning_only.log` | a finished run whose only lines with the word Warning are ABC's, each after `ABC: ` |
| `yosys_warning.log` | a finished run with one Yosys warning from the check pass and the warning count at the end |
| `file_warning.log` | a finished run with one warning of the Verilog frontend, which begins with the file name and line |
| `warning_count_only.log` | a finished run whose warning shows only in the count at the end, as a warning printed without its prefix would |
| `unfinished.log` | a run that stops inside the ABC pass, before `End of script.` |
| `abc_silent.sh` | an ABC program that writes its process id to `abc_silent.pid` in the run folder, reads its input to the end and then sleeps for an hour without output |
| `abc_exit_3.sh` | an ABC program that runs `yosys-abc` on the arguments from Yosys and then exits with 3 |
