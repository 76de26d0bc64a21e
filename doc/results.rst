Results
=======

The study asks whether the count of strongly inverted transistors predicts the leakage of each input state as well as simulating every state. Every figure on this page comes from ``make study`` at commit 5c6b351 on sky130 at tt_025C_1v80 unless its section names another run, and the reports under ``reports/sky130_tt_025C_1v80/`` hold them in full. The estimate takes k_p 0.650 and I_unit 8.88e-18 A from the tunnelling variant, because the shipped cards carry no gate current.

State ranks
-----------

Kendall's tau-b below is taken between the estimate and the direct method over each cell's states, with states inside their combined resolution tied. Against the gate term the direct values come from the tunnelling variant. Against p_total both variants give the same tau-b to three decimals, and the table gives the shipped one, from which the Liberty is written.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - cell
     - gate term, paper weighting
     - gate term, size-exact
     - p_total, paper weighting
     - p_total, size-exact
   * - fl_inv
     - 1.000
     - 1.000
     - −1.000
     - −1.000
   * - fl_buf
     - not computed
     - not computed
     - not computed
     - not computed
   * - fl_nand2_atop
     - 1.000
     - 1.000
     - 0.667
     - 0.667
   * - fl_nand2_btop
     - 1.000
     - 1.000
     - 0.667
     - 0.667
   * - fl_nand3
     - 0.909
     - 0.909
     - 0.296
     - 0.296
   * - fl_nand3_sized
     - 0.182
     - 0.982
     - 0.327
     - −0.473
   * - fl_nor3
     - 0.909
     - 0.982
     - −0.111
     - −0.185
   * - fl_nor3_sized
     - 0.618
     - 0.618
     - −0.037
     - −0.037
   * - fl_o21ai_parfoot
     - 0.923
     - 1.000
     - 0.235
     - 0.157
   * - fl_o21ai_serfoot
     - 0.926
     - 1.000
     - 0.407
     - 0.333

The count predicts the order of the gate term. With each device weighted by its own single-device gate current, tau-b is 0.909 or more in every cell where it is computed, except fl_nor3_sized. The paper's W·L weighting loses most in fl_nand3_sized, 0.182, whose 1.18 µm PMOS and 0.8 µm NMOS carry the error of W·L weighting that tunnelling.md reports. In fl_nor3_sized neither weighting helps, because the count gives zero to a device at threshold. In state 001 its two upper PMOS, 2.62 µm wide, sit at threshold with V_GS of −0.35 and −0.40 V and draw 1.49e-17 A of gate current each, nearly twice a minimum NMOS in strong inversion (8.29e-18 A). In state 010 the top PMOS does the same.

The count does not predict p_total. Tau-b lies between −1.000 and 0.667, and in fl_inv the order is reversed, because the state with the PMOS off leaks through the PMOS channel while the count sees only which device is strongly inverted. On the shipped models every state's gate term is below 1e-22 A, so the count can only rank p_total there, and agreement with the gate term is not computed. fl_buf has no tau-b at all: its two states lie within their resolution of each other, and the count gives both the same value.

Ties within the resolution are found in six cells. fl_o21ai_parfoot states 010, 100 and 110 lie within 0.002% of each other in p_total and share rank 3.

Values
------

The absolute estimate is units times I_unit. Against the tunnelling variant's gate term its relative error has a median of −14.1% in the paper weighting, between −76.7% and +7.1%, and a median of 0.00% in the size-exact weighting, between −78.3% and +14.2%. The worst state in both is fl_nor3_sized 001, for the reason above. Against p_total, with the estimate taken as a current from the 1.8 V supply, the error lies between −100.0% and −98.8% in every state and both variants. In the tunnelling variant the gate term times 1.8 V is a median 3.3e-4 of p_total and at most 1.2%, and the rest is channel and junction current that the count does not model. error_gate.png and error_total.png show the distributions.

Pin assignment
--------------

Four probability sets are stated in ``study/probabilities.toml``. The uniform set gives no preference in any cell, as no assignment changes a state's probability. In the other three sets the best assignment of p_total in the shipped variant, of the gate term in the tunnelling variant and of the estimate in both weightings is the same in every cell.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - cell
     - mostly_high
     - mostly_low
     - spread
   * - fl_nand2_atop
     - a b, saves 0.016%
     - b a, saves 0.21%
     - b a, saves 0.11%
   * - fl_nand3
     - a b c, saves 0.012%
     - c b a, saves 0.33%
     - a c b, saves 0.18%
   * - fl_nand3_sized
     - a b c, saves 0.0028%
     - c b a, saves 0.081%
     - a c b, saves 0.041%
   * - fl_nor3
     - c b a, saves 17.5%
     - a b c, saves 22.6%
     - b c a, saves 29.5%
   * - fl_nor3_sized
     - c b a, saves 50.7%
     - a b c, saves 50.7%
     - b c a, saves 60.7%
   * - fl_o21ai_parfoot
     - a2 a1 b1, saves 6.08%
     - a1 a2 b1, saves 10.2%
     - a1 a2 b1, saves 12.4%

The saving is that of p_total against the worst assignment. fl_nand2_btop and fl_o21ai_serfoot follow their partners. In the NAND cells an assignment moves only the mixed states, which are three orders of magnitude below state 11, so the saving is under 0.4%. In the NOR3 cells the states with one input high differ by the place of the off PMOS in the stack, and state 100, with the top PMOS off, is the highest.

The rule of section 5, guideline 4, read in its own words, puts the signal most often 1 on top of every stack. In the three sets that are not uniform it picks the best in every NAND cell and in no NOR3 or o21ai cell, whose interchangeable pins form a PMOS stack. Read by the device's on level, which puts the signal most often 0 on top of a PMOS stack, it picks the best in every cell and set, for every figure.

Leakage of mapped designs
-------------------------

``make power`` at commit 5c6b351 compared OpenSTA's ``report_power`` with the project's own sum of the tables and played the tables back in ngspice. Its report is ``power.md``. OpenSTA, carrying the duty of the primary inputs through the cells' timing arcs, differs from the Python sum by at most 4.89e-7 of the Python value, total or per instance, over the mapped adder_slice, comparator and parity_select, the every_cell design and four probability sets. On the 41 cells of adder_slice, the sum of the table values of each cell's state lies within 0.0003% of the transistor-level ngspice power in all 16 vectors. The tables therefore add up to a design's leakage on these models, where no cell draws gate current from another cell's output.

Timed paths
-----------

``make paths`` at commit 21679fb timed eleven paths of the three mapped designs at an input slew of 0.1 ns and a load of 5 fF, in OpenSTA and at transistor level in ngspice, on the library whose arc decks run each edge from its operating point at gmin 1e-18. Its report is ``paths.md``. OpenSTA's delay lies within 10% of the ngspice delay on every path, from +0.28% to +6.62%, slower on every path. The worst is the path of parity_select from second[2] rising to parity, 522.54 ps in OpenSTA against 490.11 ps in ngspice, which runs through the B1 arc of fl_o21ai_parfoot. At commit 54de8c7, when the rising output of each arc followed a falling one by as little as 0.5 ns, OpenSTA was 0.22% to 1.12% faster than ngspice on the three comparator paths. OpenSTA read each design's SDF back with every delay annotated and no warning.

Four paths have no legal vector and were not simulated. No vector switches the longest path of adder_slice, from b[0] falling to sum[3] (787.56 ps in OpenSTA). On comparator from b[1] rising to less and on parity_select from second[3] falling to parity, the logic holds A1 A2 of the B1 arc at 11 or 10 while 01 sets the table value, and on parity_select from choose_second rising to parity A1 A2 move with the edge.

Kit cross-check library
-----------------------

``make kit`` at commit 5c6b351 characterised six of the kit's own cells on the netlists that ``signoff extract`` writes from their layouts. Its reports are ``kit_leakage.md`` and ``kit_timing.md``. In ``.ci/run`` on a fresh clone of commit f265d5d, signoff's reference check gave a median error of 9.18% for their delays and slews against the kit's own tables, within the bound of 10% for extracted netlists, with inv_1 furthest at 10.3%. It was 9.03% in ``make signoff`` on the build of commit 981ddc5, before the arc decks ran at gmin 1e-18 and checked five points in each grid cell, and 8.94% in ``.ci/run`` on a fresh clone of commit 95905d3, before each edge of the arc decks ran from its operating point. The project's characterisation method therefore reproduces the kit's timing to within that median on the kit's own layouts.

The leakage states do not agree in the same way. Over the 32 states the project's value runs from 0.054 to 35.5 times the kit's, with a median of 0.657. nand2_1 lies at 0.585 to 0.733 of the kit in every state, and nand3_1 at 0.440 to 1.126. The largest ratios are in nor3_1, whose four states with C high each draw 2.70 pW, where the kit gives 0.076 to 3.00 pW. 99.7% to 99.9% of that current is the gate-induced source leakage of the PMOS gated by C, whose gate sits at 1.8 V over its source at Y, as BSIM4 reports it. GIDL is the largest term, 95.3% to 99.8%, in every state of the six kit cells with an off PMOS whose gate sits at 1.8 V over a diffusion at 0 V. The kit's Liberty states neither its netlist nor its gmin, and the project has not measured why the two differ.

The bulk current
----------------

The direct method splits each device's bulk current into the GIDL and impact ionisation that the model reports and the diode current that is left. Over the 60 states of the shipped variant, GIDL is 0% of p_total in 33 states, 0.028% to 58.6% in the others with a median over all states of 0%, and the largest term only in fl_nor3 111, where the three off PMOS in series pass 0.81 pA against 1.15 pA of GIDL. Impact ionisation is 0.00019% to 0.0718% of p_total, with a median of 0.00985%. The nfet_01v8 cards carry no GIDL, so every GIDL current on this kit is that of an off PMOS with its gate at 1.8 V over a diffusion at 0 V. ``agreement.md`` gives every term's share per variant. On IHP SG13G2 GIDL is 0.000132% to 1.31% of p_total with a median of 0.0153%, and impact ionisation at most 0.000276%, from ``make study KIT=ihp-sg13g2`` at commit 5c6b351.

IHP SG13G2
----------

``make study KIT=ihp-sg13g2``, ``make map KIT=ihp-sg13g2`` and ``make power KIT=ihp-sg13g2`` at commit 5c6b351 ran the same ten cells on IHP SG13G2 at tt_025C_1v20, and ``reports/ihp-sg13g2_tt_025C_1v20/`` holds their reports. The kit's PSP 103 models carry gate tunnelling as shipped, and the gate term is 5.1% to 99.96% of each state's power at the supply voltage, so this kit decides the study's question.

With the paper's weighting, W·L over the minimum NMOS's and one k_p of 0.213 from the single-device fit, the count ranks the gate term exactly in both NAND2 cells, with tau-b of 0.327 to 0.837 in the NAND3, NOR3 and o21ai cells, and in the wrong order in fl_inv. Gate current does not follow W·L on this kit. A PMOS of W 0.46 µm draws 1.98 times the current per unit area of the minimum NMOS and one of 0.15 µm 0.897 times, against the single k_p of 0.213, and the NMOS of W 0.15 µm at L 0.26 µm draws 19 times the current at L 0.13 µm. Weighting each device by its own single-device gate current gives tau-b of 0.618 (fl_nor3) to 1.000 against the gate term in every cell where it is computed.

Against p_total neither weighting ranks the states. Tau-b runs from −0.255 to 1.000 with the paper's weighting and from −1.000 to 0.691 size-exact, because the channel, GIDL, impact-ionisation and junction leakage that the count leaves out are 0.04% to 94.9% of each state's power. On IHP SG13G2, counting strongly inverted transistors predicts the order of the gate term once each device carries its own gate current, and does not predict the order of a cell's leakage as simulating every state does.

The same run and ``make kit KIT=ihp-sg13g2`` give the copy timing views and a kit cross-check library. Every arc of the ten cells is written, with a worst error between the grid points of 4.97% (fl_inv A cell_rise), and OpenSTA's delay of the eleven listed paths lies from +1.95% to +9.26% of ngspice, slower on every path, in ``make paths KIT=ihp-sg13g2`` at commit 21679fb. On the six sg13g2_stdcell cells, characterised on their extracted layouts, signoff's reference check gave a median error of 4.42% against the kit's typ tables in ``.ci/run`` on a fresh clone of commit f265d5d. Their leakage states lie at 0.771 to 0.954 of the kit's ``leakage_power``, with a median of 0.914, far closer than on sky130, and the gate term is the largest term in 23 of their 32 states.

The tables add up on this kit as they do on sky130. OpenSTA's ``report_power`` agrees with the Python sum within 2.11e-7 of it, in parity_select with the set uniform, and the playback of adder_slice lies within 0.0001% of the transistor-level run in every one of its 16 vectors, with the gate current of each input drawn from the output that drives it.

Corners of sky130
-----------------

``make corners`` at commit fabb686 ran the study, the timing views and the kit cross-check at tt_100C_1v80, ss_100C_1v60 and tt_125C_1v80 with the widths sized at tt_025C_1v80, the same command at commit 21679fb wrote the reports again from those runs, and ``reports/sky130_corners.md`` sets the four corners side by side. Every state of every cell passes the direct method's checks at every corner, and no arc is left out.

The gate term's share of p_total falls with temperature as the channel leakage rises. In the tunnelling variant its median over the states is 0.0334% at tt_025C_1v80, 0.000216% at tt_100C_1v80, 0.000282% at ss_100C_1v60 and 4.73e-05% at tt_125C_1v80, and its highest 1.19%, 0.00282%, 0.0062% and 0.000499%. The count keeps ranking the gate term where each device carries its own gate current. Size-exact tau-b against the gate term is 0.618 (fl_nor3_sized) or more in every cell at every corner, and it falls from 0.909 to 0.837 in fl_nand3 and from 1.000 to 0.852 in fl_o21ai_serfoot at tt_125C_1v80. With the paper's weighting it falls to 0.000 in the NAND2 cells and fl_o21ai_parfoot at tt_125C_1v80. The reason was not measured. Against p_total the count ranks no better at the warm corners than at 25 °C, with tau-b from −1.000 to 0.667 at tt_100C_1v80 and from −1.000 to 0.333 at tt_125C_1v80 in the shipped variant. The order of p_total itself moves with the corner. 5 of 182 pairs of states reverse from tt_025C_1v80 to tt_100C_1v80, 14 to ss_100C_1v60 and 10 to tt_125C_1v80, all in the NAND, NOR3 and o21ai cells.

At every corner the timing views hold within the method's bound at the check points between their grid points, on the grid lines, at the centre of each grid cell and where the lines' errors add inside it, the tables add up to the designs' leakage, and the timed paths lie within 10%.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 20 14 16

   * - corner
     - kit median error
     - worst between the grid points, own cells
     - worst between the grid points, kit cells
     - worst timed path
     - playback worst
   * - tt_025C_1v80
     - 9.18%
     - 4.79% (24.04 ps), fl_nor3_sized A cell_rise
     - 4.87% (11.46 ps), nand2_1 A cell_fall
     - +6.62%
     - −0.0003%
   * - tt_100C_1v80
     - 7.92%
     - 4.90% (10.37 ps), fl_nand3_sized A cell_rise
     - 4.91% (6.24 ps), inv_1 A cell_fall
     - +6.48%
     - −0.0000%
   * - ss_100C_1v60
     - 8.74%
     - 4.96% (29.75 ps), fl_nand3_sized A cell_rise
     - 4.83% (11.62 ps), inv_1 A cell_fall
     - +6.28%
     - −0.0002%
   * - tt_125C_1v80
     - not compared, the kit ships no Liberty there
     - 4.97% (2.93 ps), fl_o21ai_parfoot A1 cell_fall
     - 4.90% (24.56 ps), nand2_1 A cell_fall
     - +6.53%
     - −0.0002%

The kit medians come from ``.ci/run`` on a fresh clone of commit f265d5d, whose corner configurations hold these libraries, and the other figures from the reports of ``make corners``. The worst timed path is parity_select from second[2] rising to parity at every corner. signoff's arcs check passed 751 of 751 items of the own cells' corner libraries and 413 of 413 of the kit cells'. The sized cells keep their widths, so their rise and fall part with temperature. fl_nor3_sized, 117.73 ps rising and 117.65 ps falling at tt_025C_1v80, gives 139.25 ps falling against 108.08 ps rising at tt_125C_1v80, 25% apart, and 149.05 ps against 190.11 ps at ss_100C_1v60.

Not run
-------

The IHP SG13G2 copy has no corners but tt_025C_1v20. The cold sky130 corners ff_n40C_1v95 and tt_n40C_1v80, the IHP SG13G2 corners and the off-network estimate are later steps. The playback on sky130 has not been run with the tunnelling overlay. The probability sets are stated, not taken from a design, and inputs are taken as independent.
