# Test cases

The files here are inputs that the project wrote for its own tests.

| file | origin |
| --- | --- |
| `fl_nand2_atop.deck.sp`, `fl_nand2_atop.states.raw`, `fl_nand2_atop.ngspice.log` | the run folder of a study at tt_025C_1v80 (`build/runs/sky130/tt_025C_1v80/shipped/states_fl_nand2_atop/`), copied after the deck moved to abstol 1e-17, as it was written by `decks.states_deck` and ngspice 45. Copy the folder again after a change to the deck writer. |
| `netlists/*.spice` | cell files for the netlist reader, the area rule, the stage rule of i_sub and the switch-level classifier (`case_*.spice`: NAND3 and NOR3 with A on top, a wide inverter, inverters at and just past the 1.0 µm limit of the area rule, o21ai pull-ups for the pair check, and the refusal cases), each with a first line that says what it holds |
| `models/made_up_cards.spice` | made-up BSIM4 cards in the layout of the kit's FET file, for the tunnelling overlay: one card with both switches at 0 and exponents at 0, one with both already at 1, one PMOS card without igbmod, and one card of a device that is not the kit's |
| `sizing/*.log` | the lines of an ngspice log of `decks/delay.sp` that the delay reader reads: one measured, one whose fall measurement failed so its sentinel survived, one with a garbled number and one with no delay line |
| `mapping/` | mapped netlists and Yosys logs for the mapping checks, described in `mapping/README.md` |
