Method
======

The study runs two methods on the same transistor netlists and compares them state by state. The direct method simulates every input state of a cell in ngspice and splits the current that each source delivers. The structure estimate classifies each transistor from its place in the network and the input vector, as in "Design Techniques for Gate-Leakage Reduction in CMOS Circuits", sections 2 to 4, and counts the strongly inverted ones. Single-device runs give the two numbers that turn the count into a current, k_p and I_unit.

Both methods read the cell files under ``cells/<kit>/`` with the same netlist reader. Each file holds one ``.subckt`` whose ports are the inputs, the kit's supplies in name order, and Y, and ``cells.toml`` gives each cell its function and interchangeable pins. The reader takes the order of the ports from the ``.subckt`` line. The ports must be the cell's inputs, the kit's supplies and its output, each once, in any order, and a missing port, a port that is none of these or a port given twice is refused with the file and line. The deck writers write the ``.subckt`` and instance lines in the order that was read.

Kits
----

``src/fixedleak/kits.py`` holds one record per kit. Each deck carries the lines of the corner's section of the kit's model library, written out with absolute paths, because a ``.lib`` line makes ngspice read the whole file.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - item
     - sky130
     - ihp-sg13g2
   * - corner and section
     - tt_025C_1v80, section ``tt`` of ``libs.tech/combined/sky130.lib.spice``
     - tt_025C_1v20, section ``mos_tt`` of ``libs.tech/ngspice/models/cornerMOSlv.lib``
   * - supplies
     - VPWR and VPB at 1.8 V, VGND and VNB at 0 V
     - VDD at 1.2 V, VSS at 0 V, with the bulks tied to them inside each cell
   * - devices of the own cells
     - sky130_fd_pr__nfet_01v8 and pfet_01v8, BSIM4
     - sg13_lv_nmos and sg13_lv_pmos, PSP 103 through OSDI
   * - least W and L
     - 0.42 and 0.15 µm
     - 0.15 and 0.13 µm
   * - lengths in a netlist
     - µm, which the library's ``.option scale`` makes metres
     - metres, with SPICE suffixes
   * - the model's own gate current
     - igs + igd + igb + igcs + igcd of the instance
     - ige of the instance, which holds the other terms
   * - placement site
     - 0.46 by 2.72 µm
     - 0.48 by 3.78 µm

The reader holds every length in µm and every area in µm², and the deck writer writes them back in the kit's unit. On IHP SG13G2 each job's folder gets a copy of the kit's ``.spiceinit``, which loads the PSP OSDI files through ``$PDK_ROOT/$PDK``, and each ngspice process runs with PDK set to ihp-sg13g2 whatever the calling environment holds. A missing ``.spiceinit`` or OSDI file stops the run with its path named. With no corner named, a command takes the kit's first.

Cells and sizing
----------------

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - cell
     - function
     - pull-down (Y to VGND)
     - pull-up (Y to VPWR)
   * - fl_inv
     - !A
     - A
     - A
   * - fl_buf
     - A
     - two inverters
     - two inverters
   * - fl_nand2_atop, fl_nand2_btop
     - !(A&B)
     - series, A or B at the top
     - parallel
   * - fl_nand3, fl_nand3_sized
     - !(A&B&C)
     - series A, B, C with A at the top
     - parallel
   * - fl_nor3, fl_nor3_sized
     - !(A|B|C)
     - parallel
     - series A, B, C with A at the top
   * - fl_o21ai_parfoot
     - !((A1|A2)&B1)
     - B1 on top of A1 and A2 in parallel at the rail
     - B1 in parallel with A1 in series with A2, A1 at the output
   * - fl_o21ai_serfoot
     - !((A1|A2)&B1)
     - A1 and A2 in parallel on top of B1 at the rail
     - as fl_o21ai_parfoot

Every device has L 0.15 µm and, unless the sizing rule says otherwise, W 0.42 µm. ``src/fixedleak/timing/sizing.py`` finds β, the PMOS width of the reference inverter over its NMOS width. The inverter drives four copies of itself, its input ramps over the whole swing in 100 ps, and ``decks/delay.sp`` measures the rise and fall delay from 50% of the input to 50% of the output with ``meas``. The PMOS width is searched by bisection on the kit's width grid between one and five times the NMOS width. The grid is 0.01 µm on sky130 and 0.005 µm, the kit's manufacturing grid, on IHP SG13G2, whose minimum width of 0.15 µm is a third of sky130's. Rise and fall agree when their difference is at most 2% of their mean. A bracket whose ends do not lie on either side of equal delays, or a grid with no point inside 2%, stops the search with both delays named. fl_inv and both stages of fl_buf take the found width.

The sized cells keep the reference inverter's widths in their parallel devices, the PMOS of fl_nand3_sized and the NMOS of fl_nor3_sized. The width of their three series devices is searched by bisection on the same grid, between one and five times the reference width of the same type. A width is judged by the worst rise and the worst fall over every input and every state of the other inputs that lets it move the output, with the inverter's load and ramp, and the search ends as the inverter's does. Once β is known the two searches run side by side, and the delay decks of one width run in parallel. ``fixedleak sizing`` runs the three searches, fails when a committed netlist does not hold the widths that they give, and then switches every input of fl_inv, the NAND3 and the NOR3 cells in every side state that lets it move the output, with the same load of four reference inverters and the same ramp. ``reports/<kit>_<corner>/sizing.md`` gives the searches, β, the widths and every delay.

The IHP SG13G2 copy under ``cells/ihp-sg13g2/`` holds the same ten cells with the same names, functions, pin orders and pairs, and its own ``cells.toml``. Its devices are sg13_lv_nmos and sg13_lv_pmos with L 0.13 µm and, unless the sizing rule says otherwise, W 0.15 µm. Its ports are the inputs, VDD, VSS and Y, and every bulk is tied to VDD or VSS inside the cell, as in the kit's own cells. Its β and its series widths come from the same three searches run on IHP SG13G2 at 1.2 V, and nothing is carried over from sky130.

Diffusion geometry
------------------

Every device carries ad, as, pd and ps, and the netlist reader refuses a device without them. Without them the kit's subcircuits set the geometry to zero, and BSIM4 then gives each junction a fixed saturation current of 1e-14 A whatever its width or bias. The rule is read from the kit's own layouts of sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand2_1, extracted with ``signoff extract``, whose netlists are kept under ``tests/fixtures/extracted/``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - diffusion
     - beyond the gate
     - area
     - perimeter
   * - of one device, at the end of a row
     - 0.26 µm
     - 0.26·W
     - 2·(W + 0.26)
   * - shared by two devices, contacted or not, for each of them
     - 0.135 µm
     - 0.135·W
     - W + 0.27

The perimeter holds the gate edge, as BSIM4 expects with permod 1. In the extraction the NMOS of inv_1 (W 0.65 µm) has ad 0.169 µm² and pd 1.82 µm, and the stack node of nand2_1 has ad 0.08775 µm² and pd 0.92 µm for each of its two devices, the same strip as the output between the two parallel PMOS of nand2_1. ``src/fixedleak/leakage/diffusion.py`` lays the devices of each type out in rows. The drain and source nets are the vertices and the devices the edges of a graph, and a walk that uses each device once, with a break at each added link between two nets of odd degree, gives the fewest rows. A net between two devices of one row is shared, and the net at each end of a row belongs to one device. fl_nand2_atop then has its stack node shared and its output shared between the two PMOS, as nand2_1 has. The study refuses a cell whose geometry is not the rule's, naming the device and the values that the rule gives.

On IHP SG13G2 every diffusion, shared or not, reaches 0.34 µm beyond the gate and has area 0.34·W and perimeter 2·(W + 0.34), as in the kit's own netlist of sg13g2_nand2_1, whose devices of W 1.12 µm carry ad 3.808e-13 m² and whose stack node gives each of its two devices a whole 0.34 µm. A copy of that netlist is kept under ``tests/fixtures/ihp/``. PSP's junction current follows these areas as BSIM4's does.

The sky130 rule does not follow every kit cell. In the same extraction nand3_1 and o21ai_1 have some shared diffusions of 0.165 µm for each device, and buf_1 of 0.145 µm. The rule treats every device as one finger, while the area estimate below counts a device wider than 1.0 µm as two sites.

Area is an estimate, because the cells have no layout. It is the number of placement sites, one more than the larger of the NMOS and PMOS device counts with a device wider than 1.0 µm counting as two, times the area of the kit's site.

Two pairs are checked. The partners of a pair must have the same function and the same pull-up devices, compared by gate, width, length and connection with the internal nets renamed, or the cells are refused when they are read. fl_nand2_atop and fl_nand2_btop also carry ``exchange = ["A", "B"]`` in ``cells.toml``. In each variant, each state of one must equal the state of the other with A and B exchanged within the sum of the two states' resolutions, or the pair misses.

Model variants
--------------

Every deck of the study runs in each variant of the kit's models that the kit's record lists: shipped and tunnelling on sky130, and shipped alone on IHP SG13G2.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - variant
     - models
   * - shipped
     - The corner's section of the kit's model library, written into the deck as its own ``.param`` and ``.include`` lines with absolute paths. The written Liberty comes from this variant.
   * - tunnelling
     - The same section, with the file that holds the kit's transistor cards replaced by a copy that ``src/fixedleak/leakage/tunnelling.py`` writes under ``build/models/`` at run time. In the copy every card of the kit's NMOS and PMOS has igcmod and igbmod set to 1. Every gate-current exponent that BSIM4 refuses at zero once its switch is on (nigc, poxedge and pigcd with igcmod, nigbinv and nigbacc with igbmod) is set to its BSIM4 default where the card gives zero. A card without igcmod or igbmod is an error.

The sky130 cards as shipped have igcmod = igbmod = 0, so that variant has no gate current at all. The report ``reports/<kit>_<corner>/tunnelling.md`` lists the flags of every card that a cell binds, each key that the overlay changes with its old and new value, and the gate term of every state in both variants.

A device binds the card whose lmin to lmax and wmin to wmax hold its L and W, with the kit's ``.option scale`` applied and both edges counted in. Where two cards share an edge, ngspice 45 takes the one defined last, and so does the reader. A test compares the reader's choice with the card that ngspice's ``showmod`` names, at every size of the device grid.

The IHP SG13G2 cards are PSP 103.6 cards, and they carry gate current as shipped (swigate 1, with positive channel and overlap pre-factors iginvlw and igovw), so no overlay is used on that kit. Each device is an instance of its subcircuit in ``sg13g2_moslv_mod.lib``, which chooses a card by ``.if`` branches on the instance's parameters and includes the cards from ``sg13g2_moslv_parm.lib``. The reader takes the branches as ngspice takes them, for the W, L and diffusion geometry of each device, and evaluates the card's expressions with the instance's parameters, the subcircuit's defaults and the ``.param`` values of the corner's section. The report lists, for every card that a cell binds, the PSP 103.6 parameters that set the gate current under the global geometry model (swigate, swgeo, swjunasym, the oxide thicknesses toxo, toxovo and toxovdo, the overlap lengths lov and lovd and dopings novo and novdo, and iginvlw, igovw, igovdw, gcoo, gc2o, gc3o, chibo and stigo), as the cards give them, with the value of each expression at each size. A card that is missing, has a quote that is not closed, a value that is neither a number nor an expression that the reader evaluates, or a model type other than PSP 103 is an error that names it. A test compares the reader's card and every listed value with what ngspice's ``showmod`` prints for the devices of an inverter.

Direct method
-------------

``decks/states.sp`` is the deck template. The deck writer flattens the cell into the deck and puts a 0 V probe in series with each terminal of each device. Each supply and each input has its own source. A control loop visits every state, sets the supplies and inputs with ``alter``, runs ``op`` and appends the vectors to one binary raw file, once at gmin 1e-18 and once at 1e-20. Each state is solved twice, once with 0 V at the ground rail and once with every source lowered by the supply voltage, so that 0 V lies at the power rail. ``src/fixedleak/leakage/direct.py`` reads the raw file and gives one row per state. Voltages come from the first solve. Each probe and source current comes from the solve in which its net lies nearer 0 V, the model's own gate current of a device from the solve in which its gate does, and the model's own bulk terms from the solve in which its bulk does. ngspice resolves a current only to about 2^-52 of the conductance and voltage products on its node. On a net at 1.8 V a gate probe read whole steps of 2^-60 A, and the body resistors of the kit's cards put about 1e-17 A of noise into each bulk current at VPB. In fl_nand2_atop state 00 the bulk current at VPB read −1.39e-17 A with 0 V at ground and 1.07e-25 A with 0 V at the power rail, where no PMOS junction is biased. The kit record gives the deck's abstol, 1e-17 A on sky130. At 1e-18 A Newton needed gmin or source stepping in seven of the twenty state decks, and in the sized NAND3 and NOR3 at gmin 1e-20 only the transient operating point was left, whose currents the study does not accept. On IHP SG13G2 it is 1e-16 A. In a probe at commit 92ac0c8, Newton at 1e-17 A cycled on the gate probe of a wide PMOS whose gate was at 1.2 V, between two iterates 5.55e-17 A apart in fl_nor3_sized and 4.2e-17 A apart at W 0.46 µm, and the four cells with devices wider than the minimum fell back to stepping, which the log check fails. At 5e-17 A fl_nor3_sized still did. The six minimum-size cells, which converge at both values, moved by at most 1.1e-10 of p_total between 1e-17 and 1e-16 A, in fl_nor3 state 100.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - column
     - definition
   * - i_gate
     - sum over devices of the magnitude of the gate probe current
   * - i_sub
     - channel current of the off network, taken at the off devices that bound the rail's group
   * - i_gidl
     - sum over devices of the magnitudes of the gate-induced drain and source leakage that the model reports, BSIM4's igidl and igisl and PSP's igidl and igisl
   * - i_impact
     - sum over devices of the magnitude of the impact-ionisation current that the model reports, BSIM4's isub and PSP's iavl
   * - i_junction
     - sum over devices of the magnitude of the bulk probe current less the device's GIDL, GISL, impact ionisation and gate-to-bulk current, which leaves the current of its drain and source diodes
   * - i_delivered
     - sum over every supply and input source of the current it delivers, a source that takes current in counting as zero
   * - split_residual
     - i_delivered less i_gate, i_sub, i_gidl, i_impact and i_junction
   * - p_total
     - sum over every supply and input source of its voltage times the current it delivers
   * - resolution
     - the change of p_total between the two gmin sweeps, at least 1e-4 of p_total

The off network of a stage meets its rail, the ground rail when the stage output is high and the power rail when it is low, through the rail's group. The group holds the rail and every net that on devices of the stage join to it. An off device with one drain or source in the group and the other outside it bounds the group. i_sub is the sum over these devices of the probe current at the terminal in the group, taken positive in the direction of the leakage, less the gate current that the device's own model reports leaving at that terminal. BSIM4 gives that current as igs or igd with the channel part igcs or igcd, and PSP as igs or igd. Both models name the channel parts for their own source and drain, which are the drain and source terminals while the device conducts in reverse.

The gate current of an on device inside the group reaches the rail without passing an off device, so it stays in i_gate alone. An on device of the off network's type outside the group draws its gate current out of the current that the bounding devices pass, or puts it into that current, so the magnitude of its gate probe is taken off i_sub. Bulk terminals never count, which matters on IHP SG13G2, where every bulk sits on a rail. In fl_buf each stage is taken with its own output.

.. list-table::
   :header-rows: 1
   :widths: 34 22 20 24

   * - state, with A nearest the output
     - rail's group
     - bounded by
     - gate current taken off
   * - fl_nand2_atop 10, foot off
     - ground rail
     - source of B
     - on NMOS A
   * - fl_nand2_atop 01, top off and foot on
     - ground rail and stack node
     - source of A
     - none
   * - fl_nor3 100, PMOS A off, B and C on between it and the power rail
     - power rail and both stack nodes
     - source of A
     - none
   * - fl_nor3 101, PMOS B on between A and C
     - power rail
     - source of C
     - on PMOS B

The bulk current of a device is not all diode current. An off PMOS with its gate at the supply over a drain or source at 0 V draws gate-induced drain leakage out of the n-well into that diffusion, and impact ionisation leaves through the bulk as well. Both models report these currents in the NMOS frame, a positive value flowing from the diffusion into the bulk of an NMOS, so the type's sign turns each into a current at the bulk terminal, and what is left of the bulk probe is the diode current. BSIM4 ties igidl and ibd to the netlist drain and igisl and ibs to the netlist source whichever way the device conducts, while PSP names them for its own drain and source. The magnitudes are summed, so either naming gives the same terms. The deck also saves each device's diode currents (BSIM4 ibd and ibs, PSP ijd and ijs), which the tests set beside the remainder. ``tests/leakage/test_bulk_split.py`` makes two splits by hand, and its run at commit 92ac0c8 gave these figures. In the kit's sky130_fd_sc_hd__nor3_1 with every input high, the PMOS gated by C has its source at Y under a gate at 1.8 V, and its igisl of 1.499e-12 A is 99.9% of the state's 2.70 pW. An off pfet_01v8 of W 1 µm with its gate at 1.8 V over a drain at 0 V draws 1.3515e-12 A at its bulk, of which BSIM4 reports igidl 1.3464e-12 A and isub 4.43e-15 A, and the remainder lies within 1% of its ibd of 6.58e-16 A, the difference being the card's body resistors. The IHP split tests of ``tests/leakage/test_direct.py`` split fl_nand2_atop 01 and 10 and fl_nor3 100 the same way with PSP's outputs. The nfet_01v8 cards of sky130 carry no GIDL, so their igidl is 0.

An input at 0 V takes back the gate current of an on PMOS, which the supply has delivered already, so i_delivered counts a source that takes current in as zero. A signed sum would count that current twice. On IHP SG13G2 it left fl_nand2_atop state 00 with a residual of −2.04 pA against 2.93 pA from VDD.

A state passes only if its operating point converged, its output lies within 10% of the rail that the function gives, p_total is a positive power and moves by at most 1% between the gmin sweeps, the currents of every source and of every device's four probes balance within 1% or 1e-16 A, the split residual is at most 1% of i_delivered or 1e-16 A, whichever is larger, and every gate probe agrees with the gate current that BSIM4 reports for its device (igs, igd, igb, igcs and igcd) within 1% or 1e-22 A. The last bound is the one that can catch a lost gate current, because a minimum NMOS in strong inversion draws less than a tenth of 1e-16 A through its gate. A probe reads its current no finer than the LU solve rounds the currents of the net that it sits on, so where n times the unit roundoff of a double (2^-53) times the summed magnitude of the probe currents on the gate's net exceeds 1e-22 A, that product is the floor of the device, with n the nets and source branches of the deck. In the state decks of ``make study`` and ``make corners`` at commit 981ddc5, the net between the two stages of fl_buf carries 63 nA in state 1 at tt_125C_1v80, where the floor of its second-stage devices is 3.09e-22 A, the highest floor is 1.23e-22 A at tt_100C_1v80, and no floor rises above 1e-22 A at tt_025C_1v80, ss_100C_1v60 or IHP SG13G2 tt_025C_1v20. A failed state fails the cell in that variant. The study goes on with the other cells, writes the failure into ``run.toml`` as a miss, leaves a cell that misses in the shipped variant out of the Liberty and a cell that misses in either variant out of the tunnelling report, and exits non-zero when a miss has no row in ``signoff/pending`` or a row stands for a cell and variant that no longer misses. The study also keeps each device's V_GS, V_DS and four probe currents in every state, so that the classifier's channel state can be set beside its bias.

The Liberty value of a state is p_total of the shipped variant. The first line of the Liberty names the command that wrote it, ``fixedleak study`` or ``fixedleak lib``, which writes the Liberty again from the checked results of the last study.

Structure estimate
------------------

``src/fixedleak/leakage/structure.py`` classifies each transistor of a cell for one input state by switch-level analysis.

1. A transistor is on when its gate is at its turn-on level (1 for an NMOS, 0 for a PMOS).
2. Drain and source nets joined by on transistors form groups. A group is driven high if it holds a power net, driven low if it holds a ground net, and floating if it holds neither.
3. An on NMOS is in strong inversion if its group is driven low or floating, and at threshold if it is driven high. An on PMOS is in strong inversion if its group is driven high or floating, and at threshold if it is driven low. An off transistor is off.

A gate on an internal net takes the level of the group that drives it, so the stages are evaluated in order from the inputs until every transistor has a class.

The estimate of a state, in units of one minimum NMOS in strong inversion, is the sum over its strongly inverted transistors of (W·L)/(W·L)min, times k_p for a PMOS. Threshold and off transistors count zero, as in Table 1 of the paper. The absolute estimate is the units times I_unit. A second weighting, size-exact, gives each strongly inverted transistor the single-device gate current of its own type, W and L, over that of the minimum NMOS, and its absolute estimate is those units times the minimum NMOS's simulated gate current.

The classifier refuses a state in which a group holds both a power and a ground net, a state whose output floats, a gate net that floats or is never driven, and an input that reaches a drain or source. Each refusal names the cell and the state.

Single-device runs
------------------

``decks/device.sp`` biases every size of each device type in the three regions of section 2 of the paper, each device on its own nets with a probe on every terminal.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - region
     - bias (NMOS; a PMOS has the rails exchanged)
   * - strong inversion
     - gate at the supply, drain, source and bulk at ground
   * - threshold
     - gate and drain at the supply, bulk at ground, source on a net shared with the drain of an off device of the same size, so that it settles as the middle of an off stack does
   * - off
     - gate, source and bulk at ground, drain at the supply

The fit grid and the size outside it are part of the kit's record.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - kit
     - fit grid
     - outside size
   * - sky130
     - W 0.42, 0.84 and 1.68 µm by L 0.15 and 0.30 µm
     - W 1.00 µm by L 0.20 µm
   * - IHP SG13G2
     - W 0.15, 0.30 and 0.60 µm by L 0.13 and 0.26 µm
     - W 1.20 µm by L 0.13 µm

The deck also runs every size that a cell uses. ``src/fixedleak/leakage/devices.py`` fits the strong-inversion gate current of each type over the grid as a line through the origin in W·L, by SciPy least squares, and reports the root-mean-square and the largest relative residual. k_p is the PMOS slope over the NMOS slope, and I_unit is the NMOS line at the minimum size. A strong-inversion gate current that moves by more than 1% between the gmin sweeps fails the fit. On IHP SG13G2 ``option gmin`` does not reach the PSP channels, so that check cannot fail there, and the report gives the sweeps' agreement as not informative. Every gate probe of the deck must agree with the gate current that the model reports for its device within 1% or 1e-22 A, as in the state decks, through the gate terms of the kit's record (BSIM4's igs, igd, igb, igcs and igcd, PSP's ige).

The deck runs at abstol 1e-17 A unless the kit's record gives another value. On IHP SG13G2 Newton cycles on the gate probe of the off PMOS of W 1.2 by L 0.13 µm at 1e-17 and 1e-16 A, so that kit's deck runs at 1e-15 A. In a probe at commit 92ac0c8 the deck fell back to stepping at both lower values, which the log check fails, and settled at 3e-16 and 1e-15 A, where a deck of the NMOS sizes alone gave bit-identical currents to its run at 1e-17 A. ngspice gave that PMOS a gate resistance of 4.14 Ω and the NMOS of its size 83.5 Ω. A test runs one IHP size, this PMOS, and compares its strong-inversion gate current and its off drain current with a deck written by hand, within 1%.

The fit is checked against a least-squares slope that a test writes out by hand from a stored device table of the tunnelling variant, and one size of the fit grid is simulated again in a deck of its own. The fitted slopes must agree with the hand slopes, and the single size's gate current with the whole deck's, within 1%. The relative distance of the outside size's current from the fitted line is reported as the error of W·L weighting. It is a study result with no bound. It measures the paper's assumption that gate current follows W·L, not the project's fit.

Where every strong-inversion gate current of a variant is exactly zero, the fit is not defined and the report gives that reason in place of a number. A variant in which some sizes have gate current and others have none is an error. The estimate takes k_p and I_unit from the first variant in the kit's list, shipped before tunnelling, whose fit is defined: tunnelling on sky130 and shipped on IHP SG13G2.

Ranks and agreement
-------------------

``src/fixedleak/leakage/ranking.py`` ranks each cell's states from the lowest, rank 1, in each variant: by p_total, by the direct gate term and by the estimate in each weighting. Two neighbouring states whose direct values differ by less than the sum of their resolutions are tied, and a chain of such neighbours is one tie, so a tie can span more than any one pair's resolution. Tied states share their mean rank. The resolution of the gate term is found as that of p_total, from the gate probes' change between the gmin sweeps, with the same floor of 1e-4 of its value. Estimates are tied where they agree within 1e-9 of their value, because equal counts can differ in the last bits of their sums.

Kendall's tau-b and Spearman's rho come from SciPy, taken on the tied ranks of the direct values and of the estimate, for each cell, variant, weighting and direct figure. One estimate serves every variant of a kit, because k_p and I_unit come from the variant whose models carry gate current. A state's rank differs when the ranks that its tie spans in the direct order and in the estimate's order do not overlap, so a swap inside a tie is no difference.

Agreement is not computed, and the report gives the reason in place of a number, where the gate term is at most 1e-22 A in every state of a cell, the floor of the gate-probe check in the direct method. The gate probes of the shipped sky130 models read exactly zero except on the net between the stages of fl_buf, where they read about 4e-25 A. Agreement is also not computed where every state lies inside the resolution of the others or where the estimate gives every state the same value, as in fl_buf. NaN from SciPy, a missing value, a negative resolution and unequal lengths are errors.

The relative error of a state is the estimate less the direct value, over the direct value. Against p_total the estimate is taken as a current drawn from the supply, so it is multiplied by the corner's voltage. A state whose direct gate term is at most 1e-22 A has no relative error, and the report counts and names it.

Pin assignment
--------------

``study/probabilities.toml`` holds the probability sets. Each set gives, for every cell with interchangeable pins, the probability of 1 on each input. A probability outside 0 to 1 or not a number, an unknown cell or pin, a cell without interchangeable pins, a missing pin and a set that leaves out a cell are refused, naming the set, the cell and the pin.

``src/fixedleak/leakage/assignment.py`` takes every permutation within each interchangeable group as an assignment. Signal x is the one stated for pin X, and an assignment lists the signal on each pin in the cell's pin order. For fl_nand2_atop the two assignments are the two pin orders, and ``b a`` on fl_nand2_atop is fl_nand2_btop. The inputs are independent, so a state's probability is the product of p or 1 − p over the inputs, and an assignment's expected value is the sum over states of that probability times the state's value. This is done for p_total in each variant, the gate term in each variant where it is not zero, and the estimate in both weightings.

Two assignments differ only through the states whose probability differs between them. The resolution of their difference is the sum over states of that difference in probability times the state's resolution. The resolution of the whole expected value would be far wider, because the highest state, whose probability no assignment changes, carries most of it. Where the best assignment beats the next by less than the resolution of their difference, the report gives no preference. Two expected values within 1e-12 of each other are equal, because a uniform set changes no state's probability and leaves only rounding between the sums.

The rule of section 5, guideline 4, of "Design Techniques for Gate-Leakage Reduction in CMOS Circuits" connects the signal with the highest probability to the top-most transistor of the stack and the rest in descending order. The stack of a group is read from the netlist as the network in which its pins gate devices at different distances from the output, counted in devices. The rule is taken in two readings. In its own words the probability is that of 1, for an NMOS and a PMOS stack alike. By the device's on level a PMOS stack takes the probability of 0, because a PMOS is on at 0 and an on device next to the output is held at threshold (section 3.1). Equal probabilities let the rule allow every order among them. The rule picks the best when one of the assignments it allows is the best or lies within the resolution of their difference. A group with no series stack has no rule.

Mapping with Yosys
------------------

``fixedleak map`` maps every design under ``designs/`` onto every library written at the corner, at the first corner the own and the kit cross-check library just built. ``synth/map.ys`` is the script template. Yosys reads the design, runs ``synth -noabc``, maps with ``abc -liberty`` and writes the mapped netlist as Verilog and JSON. The ``-exe`` option of ``abc`` names ``synth/abc_run.sh`` as the ABC program. Each design runs in its own folder with its own TMPDIR, because Yosys caches the library that it hands to ABC there.

Yosys 0.69 starts the program of ``-exe`` through sh once for each ABC run, with one of the two sets of arguments in the table. The wrapper prints one line that names its process id and then replaces itself with ``yosys-abc`` on the same arguments, with its input from ``/dev/null``. The line therefore names the process of that ABC run. The wrapper refuses any other call with a message and exit status 2.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - arguments
     - ABC run
   * - ``-s -f <script>``
     - the mapping of one module, whose output reaches the log as lines that begin with ``ABC:``
   * - ``-c <commands>``
     - the conversion of the library into the binary form that ABC reads, whose output does not reach the log

Without ``-exe``, Yosys 0.69 keeps one ``yosys-abc`` process, sends it ``source <script>`` on a pipe and reads its output until a line that begins with ``YOSYS_ABC_DONE``. ABC reads that command with GNU readline, which echoes it after the prompt. With TERM unset or ``dumb``, readline scrolls a line sideways once it reaches 79 columns and prints ``<`` and the end of the line in its place. Yosys then does not recognise the end line and waits on the pipe, while ABC waits at its next prompt. With the ``synth`` and ``abc`` of ``designs/adder_slice.v`` this happened with a TMPDIR of 36 characters and not with one of 35, and the run folders under ``build/runs`` and under pytest are longer. With ``-exe`` each run takes its script from its arguments, so readline reads no command, and Yosys reads the output until the program exits. The script that Yosys writes for ``-exe`` has no ``YOSYS_ABC_DONE`` line.

Yosys runs in a session of its own. A run that has not ended after 120 s, the value of ``MAPPING_DEADLINE`` in ``src/fixedleak/checks/mapping.py``, is stopped with its whole process group, because every ABC run holds the output pipes of Yosys. The mapping then fails with a message that names the design and the log. The deadline guards against a fault and lies far above the half second or less that each design under ``designs/`` took to map, so no run that reaches it passes.

A mapping fails when Yosys exits with an error, which includes an ABC run that exits non-zero, when its log holds a warning of its own or its closing warning count, when the log has no end of script, when the netlist holds no cell or a cell that the library lacks, and at the deadline. Lines that ABC prints begin with ``ABC:`` and are not Yosys warnings. ABC exits with 0 when a command of its script fails, and Yosys then stops because the mapped netlist that ABC should have written is missing.

Timing views
------------

``src/fixedleak/timing/arcs.py`` gives every cell of both kits delay and slew tables, pin capacitance and max_capacitance, with the shipped models and the kit's swing, 1.8 V on sky130 and 1.2 V on IHP SG13G2. An arc runs from an input to the output in each side state of the other inputs that lets the input move the output. The inverter, the buffer and the NAND and NOR cells have one side state per input. fl_o21ai_parfoot and fl_o21ai_serfoot have three for B1 (A1 A2 at 01, 10 and 11) and one for each of A1 and A2. An input that moves the output both ways is refused.

``decks/arc.sp`` is the deck of one arc and side state. The switching input is a ``pulse`` whose ramp takes the slew over 0.6 for its whole swing, so that 20% to 80% of it takes the slew. A capacitor loads the output. The deck sets gmin to 1e-18 S, as the state decks and signoff's re-simulation do. At ngspice's default of 1e-12 S the conductance across each junction pulls the nets inside a stack away from where their leakage holds them. In an operating point of fl_nand3 alone at 25 °C with A and B high and C low, its two stack nodes sat at 1.351 and 1.322 V at 1e-12 S, and at 1.503 and 1.466 V at both 1e-18 and 1e-20 S. The table of C's falling output written at 1e-12 S (commit 32e878b) lay 6.3% under a deck written by hand at 1e-18 S, at 0.9055 ns and 0.9555 fF, in ``tests/timing/test_table_points.py``. The control block visits the deck's points with ``alter`` on the capacitor and the pulse, and runs ``tran`` twice at each point with the point's own maximum step, once with the input rising and once with it falling. Each run starts from the operating point of the input level before its edge, so the nets inside a stack start the edge as they stand in a steady state. After an earlier edge they do not. The series PMOS of fl_nor3_sized pass the low level only down to a threshold, and at ss_100C_1v60 the C arc's rising output took 80.65 ps at 0.038 ns and 0.87 fF when the falling edge came 0.5 ns after a rising one, 85.94 ps after 5 ns, and 89.90 ps from the operating point. For each edge it measures the delay from 50% of the input to 50% of the output, the output slew from 20% to 80%, the charge that the input source delivers, and the output level at the end of the edge's window. Each window lasts the ramp and a settling time of 0.4 ns plus four times 1.5 ns scaled by the load over max_capacitance. A point whose output ends either window more than 1% from its rail runs again with its settling time doubled, at most three times, and the deck prints a ``lengthen`` line for each. A point that settles at once runs once, so its values do not depend on the doubling. Every measurement starts at a sentinel of −1. A point whose sentinel survives, whose output ends a window more than 1% from its rail, whose input took no charge, or whose line in the log is missing or holds an unread value fails the arc, naming the cell, the input, the side state and the point. ngspice 45 stopped a few runs with "timestep too small" where an edge of the pulse began, at a maximum step of exactly 1 ps and not at 0.99 or 1.01 ps. The deck runs such a point once more at 0.99 times its step.

The maximum step of a point is 0.07 times its expected output edge, held between 1 ps and 5 ps. The expected edge is the larger of two figures. One is the load times the slowest growth of the cell's faster output edge, over all arcs, between the first two loads of the max_capacitance search (5 and 20 fF at an input slew of 1.5 ns). The other is 0.02 times the input slew, which covers a slow ramp into a small load, where the output edge follows the input. Over the tables of the ten own cells and the six kit cells at sky130 tt and of the ten own cells on IHP SG13G2, each written with this rule, every output slew at a point whose step lay under 5 ps was at least 0.59 times its expected edge, and every output slew at a point whose step lay above 1 ps was at least 8.5 times that step. Both figures come from sky130_fd_sc_hd__inv_1 A falling at 0.023 ns and 8.38 fF, 41.4 ps at a step of 4.9 ps. A tenth of the expected edge left the second simulation of fl_o21ai_parfoot at 0.86 of its bound, and 0.07 at 0.47, in two runs that differed in that factor alone. The first two points of the search, which come before the growth is known, take the input term alone. The timing record keeps the growth, so the step of every point can be formed again.

``fixedleak steps`` is the second source of the rule. It simulates every point of the refined grid of one cell per kit again (fl_o21ai_parfoot on sky130 and fl_nand2_atop on IHP SG13G2), every arc and side state, at a fixed maximum step of 1 ps, and every delay and slew of the timing record must lie within 0.5% or 0.2 ps of it, whichever is larger. A value that misses fails the command. ``reports/<kit>_<corner>/step_rule.md`` gives the largest difference of each table with the step that the rule gave there.

max_capacitance is the load at which the slower output slew of the slowest arc reaches 1.5 ns at an input slew of 1.5 ns, rounded down to 0.1 fF. The search measures 5 fF and 20 fF, extrapolates to 1.5 ns, brackets the guess at 0.8 and 1.25 times, and splits the bracket into quarters on the 0.1 fF grid until its ends are one step apart.

The grid has the kit's seven slews (0.01 to 1.5 ns) and seven loads from 0.5 fF, geometric up to max_capacitance. Each grid line is simulated at 0.3 and 0.7 of every interval of the other axis, and at 0.5 as well in the last interval, and each grid cell at its centre. On a grid line the table is straight between two grid points, so a bend along that axis shows there whole. Inside the cell a bend of the other axis can cancel it, as in fl_nor3_sized A rise_transition at tt_125C_1v80, whose centre lay at 0.95 of the bound while its grid load of 1.306 fF at 0.0885 ns lay 5.11% off. Bends of the same sign add inside the cell instead, as in sky130_fd_sc_hd__inv_1 A cell_fall at 0.7 of the slew and 0.3 of the load interval. For each point at 0.3 and 0.7 of both intervals of a cell, the errors of the four grid lines around it, each taken straight across the cell, sum to an estimate. Where the estimate passes 0.8 of the bound for any arc and table, the point is simulated and becomes a check point. ``tests/timing/test_table_points.py`` compares both cases, and a point of fl_nand3, with decks written in the test. At each of these check points, for each arc and table, the bilinear value of the grid must lie within 5% or 2 ps of the simulation, whichever is larger. While a check point misses, the worst missed point's slew joins the grid, and the load of the worst missed point whose load is off the grid, at most four points per axis. An arc that still misses is left out of the Liberty and stands in ``signoff/pending`` as ``timing:<cell>:<input>`` with its worst error. The check points of the final grid are the project's unseen-point figure, because the tables never saw them, and ``reports/<kit>_<corner>/timing.md`` gives the worst before and after refinement. The figure covers the simulated points alone. The estimate only chooses which points inside a cell are simulated, and an error that peaks elsewhere between them is not in it.

A written table holds at each point the slowest of the arc's side states, because the tables carry no ``when``. The record under ``build/results/<kit>/<corner>/timing/`` keeps every side state's values, so the side state that set each point can be read back. Pin capacitance is charge over swing: the charge that the input source delivers over the rising or falling edge, over the supply voltage, gives rise_capacitance and fall_capacitance at the first grid point (0.01 ns and 0.5 fF), the largest over side states, and ``capacitance`` is the larger of the two.

The Liberty carries one ``lu_table_template`` per cell, with input_net_transition in ns and total_output_net_capacitance in pF, and one timing group per written arc with related_pin, timing_sense, timing_type combinational, cell_rise, rise_transition, cell_fall and fall_transition, each with six significant digits. ``verilog/<kit>/<cell>.v`` gives each cell's function as a continuous assignment and a ``specify`` block with each written arc's rise and fall delay, the tables' values at the kit's middle slew (0.122474 ns) and the fourth of the first seven loads. The study writes the views under ``build/verilog/<kit>/``, signoff compares the committed copies with them, and ``fixedleak verilog`` writes the committed copies again from the last study.

Two checks of the timing method run as tests. A hand-written deck with a ``pwl`` source measures fl_nand2_atop pin A at 0.1 ns and 5 fF, and each of the four values must agree with the arc deck within 1%, on sky130 and on IHP SG13G2, where the hand deck loads the kit's ``.lib`` section and includes the committed cell file, and rise and fall must differ by more than 5%. fl_inv drives pin A through a 0 V probe, and the charge through the probe over the whole edge, over the swing, must agree with the written rise and fall capacitance within 3%.

Leakage of mapped designs
-------------------------

``fixedleak power`` reads the Liberty that the study last wrote and the netlists that the mapping last wrote, and adds one design of its own, every_cell, with one instance of every cell in the Liberty and inputs of its own. ``study/design_probabilities.toml`` holds the probability sets. Each gives a default duty for every input and may give inputs of a design a duty of their own. A duty outside 0 to 1 or not a number, an unknown design or input, and a set without a default are refused, naming the entry.

``src/fixedleak/verilog.py`` reads the netlists that Yosys writes with ``write_verilog -noattr``: one module, its input and output declarations with their bus ranges, wires, and instances connected by pin name. Each bus bit is a net of its own, such as ``a[0]``. An ``assign``, an open or unnamed pin, a whole bus on a pin and any other statement are refused. The Python sum orders the instances from the inputs and refuses a loop, a net with two drivers and a net with none. It gives each cell output the probability that the cell's function is 1, found over every input state with independent inputs, and each instance the sum over its states of that state's probability times its Liberty value. Each state must be covered by exactly one ``when``.

``sta/power.tcl`` has OpenSTA read the same Liberty and netlist, set each primary input's duty with ``set_power_activity -input_ports ... -density 0 -duty p``, and run ``report_power -digits 12``, whole and per instance. OpenSTA 3.1.0 carries a duty from an input pin to the output only along a timing arc, so the comparison needs the timing views. Without arcs every cell output kept OpenSTA's default duty of 0.5. The total and every instance must agree with the Python sum within 1e-6 of the Python value. A warning or an error from OpenSTA, a non-zero exit, internal or switching power, a missing Total row, an instance missing from the report or reported twice, and any line of the report that is not read fail the check. OpenSTA sums in single precision, and its largest difference over the designs is reported.

``src/fixedleak/checks/playback.py`` plays the tables back against ngspice. ``study/playback.toml`` names the design, the number of vectors and the seed. The design must hold at least 20 cells and the list at least 16 vectors. The vectors are drawn without repeats from the design's input states with NumPy's default generator. ``decks/playback.sp`` holds the model section, an ``.include`` of each committed cell netlist, the supplies, one source per input and one instance per mapped cell. Its control block sets the inputs of each vector from a ``compose`` list and solves the operating point at gmin 1e-18. Each vector's power is the sum over every supply and input source of its voltage times the current it delivers. The table sum finds each cell's state from the cells' functions and adds its Liberty value. Every net must lie within 10% of its logic level. The error is the table sum less the ngspice power, over the ngspice power, and the worst over the vectors must be within 5%. A vector list that is empty, names an unknown input, leaves an input out or gives a level that is not 0 or 1 is refused.

Both checks are accuracy gates. ``fixedleak power`` writes ``reports/<kit>_<corner>/power.md`` and exits 1 when either misses, and ``make test`` runs it after the mapping.

Kit cross-check library
-----------------------

``fixedleak kit`` characterises six of the kit's own cells with the same deck writers and code as the own cells, and writes ``build/lib/fixedleak_<library>_<corner>.lib``. The kit record names the library, its LEF and its Liberty at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - kit
     - library
     - cells
   * - sky130
     - sky130_fd_sc_hd
     - sky130_fd_sc_hd__inv_1, buf_1, nand2_1, nand3_1, nor3_1 and o21ai_1
   * - ihp-sg13g2
     - sg13g2_stdcell
     - sg13g2_inv_1, buf_1, nand2_1, nand3_1, nor3_1 and o21ai_1

``cells/<library>/cells.toml`` gives their inputs, outputs and functions, with the pin names and functions of the kit's Liberty. Their netlists are the kit's layouts extracted by ``signoff extract``, which ``make kit`` runs first and which writes ``build/extracted/<cell>.spice`` with the schematic's port order, the diffusion areas and perimeters of every device, and 15 to 35 wiring capacitors per sky130 cell and 6 to 24 per sg13g2_stdcell cell. The sg13g2_stdcell cells put the output first (``Y A B VDD VSS``), in metres, and each device carries ``pre_layout=0``, which the kit's device subcircuits take to give the PSP cards the overlap length lov and the dlq meant for an extracted netlist. The reader keeps it on each device and the deck writers write it back. It is read on IHP SG13G2 alone, as 0 or 1, and every other instance parameter is refused as before. signoff simulates the same extraction when the configuration sets ``parasitics = "c"``, so its arcs check and its reference check judge the very netlist that was characterised.

The netlist reader keeps every capacitor with its two nets and its value in farads, and the state, arc and settling decks write them beside the devices. A capacitor without a value, with a value that is not a positive number, joining a net that no device or port reaches, or named twice is refused with its file and line. Every PMOS of the sky130 kit cells is sky130_fd_pr__pfet_01v8_hvt, which the kit record lists as a device of the kit's cells only. An own cell that uses it is refused, because the structure estimate, the single-device runs and the tunnelling overlay cover nfet_01v8 and pfet_01v8 alone.

The kit cells take part in the direct method, in the shipped variant, and in the timing views. They have no estimate, no ranks and no pin assignment. Their area is the size of the cell's MACRO in the kit's LEF, and their footprint is the cell's name without its drive. A miss of a state or an arc is listed in ``signoff/pending`` under the kit cell's name, as for the own cells. The results are kept under ``build/results/<kit>/<corner>/<library>/`` with a run record of their own. ``fixedleak kit --cells`` characterises the named cells again, keeps the other cells' results, and writes the library of all six.

``reports/<kit>_<corner>/kit_timing.md`` gives the kit cells' grids, capacitances and unseen-point figures in the form of ``timing.md``. ``reports/<kit>_<corner>/kit_leakage.md`` gives each kit cell's states beside the kit's own ``leakage_power`` states, with the five terms of the split (i_gate, i_sub, i_gidl, i_impact and i_junction), the ratio of the project's value to the kit's and the largest term with its share. A ``when`` of the kit's may name the output, as the sg13g2_stdcell Liberty's do (``A&!Y``), and holds in the states where the cell's function gives the output that level. The kit's Liberty is read with liberty-parser for this report only, and only its header and the six cell groups are given to the parser. No value from it enters a written library. A kit cell that the kit's Liberty lacks, a state that no ``when`` of the kit's covers, a missing ``leakage_power_unit`` and a group that does not close fail the report. The report gives what the project knows of both runs and claims no reason for the ratios.

``signoff/sky130_fd_sc_hd.toml`` and ``signoff/sg13g2_stdcell.toml`` configure the libraries with the kit's locked limits file, ``sky130.limits.toml`` or ``ihp-sg13g2.limits.toml``, ``parasitics = "c"`` and the same gmin. The reference of sg13g2_stdcell is the kit's typ 1.20 V 25 °C Liberty. signoff's reference check gives the median error of delays and slews against the kit's tables at each corner that the kit ships, and a median above 10% fails the configuration. ``make test`` runs ``signoff run`` whole on every configuration under ``signoff/`` other than the limits files, and ``.ci/run`` fails when any ends in a verdict other than SIGNOFF PASS or SIGNOFF OPEN.

Timed paths
-----------

``fixedleak paths`` times a fixed list of paths through the mapped designs in OpenSTA and at transistor level in ngspice, and reads each design's SDF back into OpenSTA. ``study/paths.toml`` gives the input slew, 0.1 ns from 20% to 80%, the load on every output, 5 fF, and each path by design, launching input and edge, and capturing output. It lists eleven paths from among the longest of each design at that slew and load that have a legal vector, chosen to cover several launching inputs and both edges, four of them through the B1 arc of fl_o21ai_parfoot.

``sta/paths.tcl`` has OpenSTA read the Liberty that the study last wrote and one mapped netlist, set the slew with ``set_input_transition`` and the load with ``set_load``, and report each path with ``report_checks -unconstrained`` and the fields fanout, cap, slew and input_pins at nine digits, between two lines that name the path. The first run ends with ``write_sdf -digits 6``. A second run reads the same Liberty and netlist and the SDF with ``read_sdf``, reports ``report_annotated_delay`` and then the same paths. A warning or an error in either log, a non-zero exit, a line that is not read, a path that is missing or not on the list, a delay that the SDF does not annotate, and an arrival that moves by more than 0.01 ps after ``read_sdf`` fail the command.

``src/fixedleak/timing/sta_report.py`` reads each path cell by cell, with the input and output pin, their edges, the slew at the input and the load on the output. ``src/fixedleak/timing/paths.py`` then requires the cells to connect in the netlist from the launching input to the capturing output. Each cell's delay, read from its timing record at that slew and load with the slowest side state at every table point, must equal OpenSTA's within 0.01 ps, or the Liberty and the records come from different runs. Each side state's own table of the arc, cell_rise or cell_fall by the output's edge, is then interpolated bilinearly at the same slew and load. The side states within 0.1 ps of the slowest are legal, twice the 0.05 ps by which a 1 ps maximum step differed from 0.2 ps in a trial of the arc deck.

The vector gives a level to every input but the launching one. The search counts those inputs in binary in the design's input order, the first as the most significant bit, and takes the first vector under which, before and after the launching edge, every net of the path switches in the edge that OpenSTA reports and every cell on it holds one legal side state. A path without such a vector fails, naming the path and whether no vector switches it or which cell leaves its side state. A separate check evaluates the vector against the netlist again and refuses it when a cell sits in another side state, naming the path, the vector, the instance and its cell, the pin, the side state and the legal ones.

``decks/path.sp`` runs the mapped netlist with an ``.include`` of each committed cell netlist that it uses, the shipped models, a DC source on each held input, a ``pwl`` source on the launching input whose whole swing takes the slew over 0.6, and the load on every output, at gmin 1e-18 S as the arc deck. ``tran`` runs with a maximum step of 1 ps, once more at 0.99 ps after "timestep too small" as in the arc deck, for the ramp, 1 ns and three times OpenSTA's delay. The delay runs from 50% of the launching input to the last 50% crossing of the capturing output in its edge. Every net of the path and every side input of its cells must lie within 1% of its level before the edge and at the end, and a side input that crosses half the supply during the run fails the path. Each path is a job of its own.

The error of a path is OpenSTA's delay less the ngspice delay, over the ngspice delay, and each path must lie within 10%. This is an accuracy gate. ``fixedleak paths`` writes ``reports/<kit>_<corner>/paths.md`` and exits 1 listing every path that misses with its error, and no cell is removed for a miss. ``make test`` runs it after ``fixedleak power``.

Paths that have no legal vector stand under ``[[no_vector]]`` in the same file, with the reason in the report. OpenSTA's longest paths of adder_slice run through the carry chain from a falling input, and no vector switches them. Some paths through the B1 arc of fl_o21ai_parfoot in comparator and parity_select are refused, because their own logic cannot hold A1 A2 at 01, the slowest side state there, or moves A1 A2 with the launching edge. This is the case of finding 16 in Design review findings. Each of these paths is timed and derived in every run, and one that finds a legal vector fails the command.

At a corner where only some cells have timing records, ``run_paths`` takes ``from_liberty=True`` and reads none. Each cell's delay is then the Liberty's own table at the stage's slew and load, interpolated bilinearly, and must equal OpenSTA's within the same agreement. The side states of each arc follow from the cell's function, as in the characterisation, and the Liberty's function of each cell must agree with ``cells.toml``. An arc with one side state holds it. Where an arc has more than one, ngspice runs each of them in the cell's own arc deck at the stage's slew and load, with a maximum step of 1 ps and the settling time that the Liberty's max_capacitance gives, under ``build/runs/<kit>/<corner>/paths/sides/``. The side states within the same tie of the slowest are legal, and the vector and the check follow as above. A cell or a table that the Liberty lacks fails the command. ``paths.md`` then says that the side states came from the Liberty and simulation, and gives each side state's simulated delay. A test requires both ways to give the same side states, vector and deck on the B1 arc of fl_o21ai_parfoot in the committed sky130 Liberty.

Corners
-------

A corner is a record of its kit, with the model section, the temperature and the supply. Every deck takes ``.temp`` and the supplies from it, because ngspice otherwise simulates at 27 °C, and each corner has its own run folders, results, Liberty and reports. sky130 has four corners today.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 12 36

   * - corner
     - section
     - temperature
     - supply
     - kit's Liberty of sky130_fd_sc_hd
   * - tt_025C_1v80
     - tt
     - 25 °C
     - 1.80 V
     - yes
   * - tt_100C_1v80
     - tt
     - 100 °C
     - 1.80 V
     - yes
   * - ss_100C_1v60
     - ss
     - 100 °C
     - 1.60 V
     - yes
   * - tt_125C_1v80
     - tt
     - 125 °C
     - 1.80 V
     - no

The first corner of a kit is built in full by every ``make test``. At every other corner the full libraries are built by ``make corners`` and committed, and CI characterises a fixed sample of their cells. The method at a further corner is that of the first, with two differences. A cell has one netlist, so the sized widths stay those found at the first corner, and ``fixedleak sizing`` there measures the delays of the inverter, NAND3 and NOR3 cells at those widths without a search and reports them as results. The rows of ``signoff/pending`` for a state, pair or arc that misses at a further corner end in ``/<corner>``, as in ``timing:fl_inv:A/ss_100C_1v60``.

``make corners`` runs, at each corner of the kit but the first, ``make study``, ``make kit``, ``fixedleak corners``, ``make map``, ``make power`` and ``make paths``. ``fixedleak corners`` writes the full libraries ``lib/corners/fixedleak_<library>_<corner>.lib`` of the own cells and of the kit cells from the results of the last study and kit runs, and the sample libraries ``lib/sample/fixedleak_<library>_<corner>.lib`` with the same writer from the same results. It refuses results that a run of some cells wrote, or that were made from another netlist. A cell whose states miss is left out of both, as at the first corner.

The sample is fixed by name in the kit record. It holds fl_inv, fl_buf, fl_nand2_atop and fl_nor3_sized of the own cells, and inv_1, buf_1 and nand2_1 of the kit cells. The buffer is in each sample because ABC of Yosys 0.69 crashes on a library without one. ``make sample`` extracts the kit's sample cells and runs ``fixedleak sample`` at every further corner, which characterises the sample cells, states and timing without the single devices, and writes ``build/lib/sample/``. signoff's rebuilt check compares that with ``lib/sample/``. ``fixedleak sample --cells`` characterises the named sample cells again and writes the library of every sample cell, the others from the run before.

Each full corner library holds, before each cell group, a comment with the SHA-256 digest of what that cell's characterisation read: the netlist file (the extracted one for a kit cell), the cell's entry in ``cells.toml``, the deck templates ``decks/states.sp`` and ``decks/arc.sp``, the kit record and the corner record. The kit record enters without its corner list, its sample and the paths of the kit's Liberty, which no deck reads. A test computes every digest afresh, with the kit cells' netlists extracted again, and fails naming each cell and corner whose inputs changed since ``make corners`` ran. signoff's own simulation of a corner library covers one grid point and one point between per table, three leakage states and the pin capacitances within a factor of 1.35, so a width changed by one grid step would pass it, and the digest is what finds a stale library. A second test requires every cell group of each sample library, with its table template and the library's header, to equal the same cell's in the full library of its corner.

At a further corner, ``fixedleak map`` maps every design onto the four written libraries, the full libraries of the own and kit cells under ``lib/corners/`` and the sample libraries under ``build/lib/sample/`` (under ``lib/sample/`` with ``--sample committed``, as ``make corners`` runs it). ``fixedleak power`` and ``fixedleak paths`` read the committed full library of the own cells. ``make test`` runs the sample and these three checks at every further corner. The timed paths there take their side states from the Liberty and the arc deck, as Timed paths describes, since CI holds no timing record of the cells outside the sample.

``signoff/sky130-corners.toml`` and ``signoff/sky130_fd_sc_hd-corners.toml`` include the locked ``sky130-corners.limits.toml``, name the committed full library at each built corner, and compare ``lib/sample/`` with ``build/lib/sample/``. The cold corners ff_n40C_1v95 and tt_n40C_1v80 of the limits file have no library yet and stand in ``signoff/pending``. The kit configuration's reference check bounds the median error against the kit's tables at tt_100C_1v80 and ss_100C_1v60, which the kit ships, and tt_125C_1v80, which it does not ship, has no reference. ``reports/<kit>_<corner>/kit_leakage.md`` there gives the project's states without the kit's. The planted fault dropped_temperature, in each corners configuration, drops the ``.temp`` line from the deck writer and characterises one sample cell at tt_100C_1v80, whose rebuilt sample must then differ from the committed one.

Subthreshold and junction current change by orders of magnitude with temperature while gate tunnelling barely moves, so the gate term's share of p_total, and with it the count's agreement, is a result of each corner. ``fixedleak summary`` (``make summary``) reads the committed ``reports/<kit>_<corner>/states.csv`` of every corner in the kit record, in its order, and writes ``reports/<kit>_corners.md``. It takes no corner. The report gives, at each corner and for each variant, the lowest, median and highest share of the gate term in p_total, and Kendall's tau-b of both weightings against the gate term and against p_total for each cell, each figure defined and computed as in the rank agreement report of the corner. It lists, for each cell and variant, the pairs of states whose order by p_total at a further corner is the reverse of their order at the first corner. A pair tied within the resolution at either corner keeps its order. The report quotes the command, commit and date that the first line of each ``states.csv`` names. A corner whose ``states.csv`` is missing, a file whose first line names another run or corner, and a column that is missing or holds a value that is not a finite number stop the command with exit 1, naming the file, and no report is written.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - file
     - contents
   * - ``build/results/<kit>/<corner>/<variant>/<cell>.states.csv``
     - one row per state, with the columns of the direct method and its checks
   * - ``build/results/<kit>/<corner>/<variant>/<cell>.devices.csv``
     - one row per state and device, with V_GS, V_DS, the four probe currents, the model's gate current and its GIDL, GISL, impact-ionisation and diode currents as it reports them, and the device's share of i_gidl, i_impact and i_junction
   * - ``build/results/<kit>/<corner>/<variant>/single_devices.csv``
     - one row per type, size and region, with the gate and drain current and the bias
   * - ``build/results/<kit>/<corner>/<cell>.estimate.csv``
     - one row per state, with the units of both weightings and the absolute estimates
   * - ``build/results/<kit>/<corner>/<cell>.channels.csv``
     - one row per state and device, with its group and channel state
   * - ``build/lib/fixedleak_<kit>_<corner>.lib``
     - the Liberty library of the shipped variant
   * - ``build/results/<kit>/<corner>/run.toml``
     - the command, commit and date of the last characterisation, whether it ran the single devices, a digest of each cell file, and each miss with the first line of its failure
   * - ``reports/<kit>_<corner>/sizing.md``
     - the search for β, the widths of the sized cells and the delays of fl_inv, the NAND3 and the NOR3 cells
   * - ``reports/<kit>_<corner>/tunnelling.md``
     - the bins and their flags, the overlay's changes, k_p and I_unit, the gate term and estimate of every state, and every device's class beside its bias
   * - ``build/results/<kit>/<corner>/timing/<cell>.timing.json``
     - the grid, max_capacitance, every side state's tables, the pin capacitances and the errors between the grid points of each arc
   * - ``build/verilog/<kit>/<cell>.v``
     - the Verilog view of each cell, which signoff compares with the committed copy under ``verilog/<kit>/``
   * - ``reports/<kit>_<corner>/step_rule.md``
     - the second simulation of the kit's step cell at a fixed 1 ps step, with the largest difference of each table, the step that the rule gave there and the share of the bound
   * - ``reports/<kit>_<corner>/timing.md``
     - the grid sizes, max_capacitance, the pin capacitances, the worst error between the grid points before and after refinement, and the side state that set each table's points
   * - ``reports/<kit>_<corner>/power.md``
     - OpenSTA's leakage against the Python sum for every design and probability set, and the playback of every vector with its error
   * - ``reports/<kit>_<corner>/paths.md``
     - every timed path with its cells, side states, vector, OpenSTA and ngspice delays and error, the paths with no legal vector, and the SDF read-back of each design
   * - ``build/runs/<kit>/<corner>/paths/<design>/``, ``build/runs/<kit>/<corner>/paths/path_<n>/``
     - the two OpenSTA scripts, their logs and the SDF of each design, and the deck, log and raw file of each path
   * - ``build/runs/<kit>/<corner>/power/<design>_<set>/``, ``build/runs/<kit>/<corner>/playback/<design>/``
     - the OpenSTA script, activities and log of each comparison, and the playback deck, log and raw file
   * - ``reports/<kit>_<corner>/states.csv``
     - one row per cell, state and variant, with the direct terms, both resolutions, the estimate in both weightings and the four ranks, below a first line that names the run
   * - ``reports/<kit>_<corner>/agreement.md``
     - tau-b and rho per cell, variant and weighting against the gate term and p_total, the states whose rank differs, the ties, the share of p_total of each direct term, and the estimate's relative error
   * - ``reports/<kit>_corners.md``
     - at every corner of the kit, the gate term's share of p_total, tau-b per cell, variant and weighting, and the pairs of states whose order by p_total differs from the first corner's, with the run behind each corner
   * - ``reports/<kit>_<corner>/assignment.md``
     - for each probability set, every assignment's expected values, the best and the worst, the saving, the preference and both readings of the rule
   * - ``reports/<kit>_<corner>/error_gate.png``, ``error_total.png``
     - histograms of the estimate's relative error against the gate term and p_total, per variant and weighting, with the run in the caption and in the PNG's Description
   * - ``build/lib/fixedleak_<library>_<corner>.lib``
     - the kit cross-check library of the six kit cells on their extracted netlists
   * - ``build/results/<kit>/<corner>/<library>/``
     - the state tables, timing records and run record of the kit cells
   * - ``reports/<kit>_<corner>/kit_leakage.md``
     - each kit cell's states beside the kit's ``leakage_power`` states, with the five terms of the split, their ratio and the largest term
   * - ``reports/<kit>_<corner>/kit_timing.md``
     - the kit cells' grids, max_capacitance, pin capacitances and errors between the grid points
   * - ``lib/corners/fixedleak_<library>_<corner>.lib``
     - the full library of the own or kit cells at a further corner, with each cell's input digest, written by ``fixedleak corners``
   * - ``lib/sample/fixedleak_<library>_<corner>.lib``, ``build/lib/sample/fixedleak_<library>_<corner>.lib``
     - the sample cells of that library as ``fixedleak corners`` wrote them, and as ``fixedleak sample`` writes them again

Each report names the run in ``run.toml``. They refuse results whose last characterisation ran no single devices (``fixedleak states``), holds other cells, or read a cell file that has changed since.

Package layout
--------------

The package is grouped by step, and the tests under ``tests/`` follow the same folders. A report is written by a module beside its step.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - folder
     - holds
   * - ``src/fixedleak/``
     - the command line (``cli.py``), the study's orchestration (``study.py``), and what every step shares: kits and corners (``kits.py``), cell records (``cells.py``), the netlist, raw-file and mapped-Verilog readers (``netlist.py``, ``rawfile.py``, ``verilog.py``), deck filling (``decks.py``), the job pool (``jobs.py``), the pending list (``pending.py``) and the report helpers (``report.py``)
   * - ``src/fixedleak/leakage/``
     - the state sweep and its checks (``direct.py``), diffusion geometry, the settling transient, single-device runs and k_p, the model cards and the tunnelling overlay, the structure estimate, ranking, pin assignment and the pairs, with ``tunnelling_report.py``, ``study_report.py`` and ``corners_report.py``
   * - ``src/fixedleak/timing/``
     - arcs, side states, grids, refinement, pin capacitance and max_capacitance (``arcs.py``), sizing, Verilog views, timed paths (``paths.py``) and the OpenSTA report reader (``sta_report.py``), with ``timing_report.py``, ``sizing_report.py`` and ``paths_report.py``
   * - ``src/fixedleak/library/``
     - the Liberty writer (``liberty.py``) and reader (``reader.py``), the kit cross-check library (``crosscheck.py``) with ``crosscheck_report.py``, and the corner and sample libraries with their digests (``corners.py``)
   * - ``src/fixedleak/checks/``
     - report_power against the Python sum (``power.py``), the Yosys mapping and the ngspice playback, with ``power_report.py``
