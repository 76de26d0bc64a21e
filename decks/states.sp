* {{cell}} leakage states, {{kit}} {{corner}} {{variant}}
{{models}}
.temp {{temperature}}
.option gmin={{first_gmin}} abstol={{abstol}} reltol=1e-6 itl1=20000
* abstol comes from the kit record. On sky130 at abstol 1e-18 Newton failed from the zero start in several cells,
* and in the sized NAND3 and NOR3 at gmin 1e-20 only the transient operating point was left. At 1e-17 every state
* converged without stepping, and the NAND2, NOR3 and o21ai states that converged both ways moved by less than 1e-4
* of p_total. On IHP SG13G2 Newton cycles on the gate probe of a wide PMOS whose gate is at 1.2 V, so the cells with
* wide devices settle only at 1e-16.
* The kit's extracted nor3_1 needed between 5500 and 6000 Newton iterations from the zero start, and at the
* former limit of 500 it fell back to stepping.

* supplies and inputs
{{supplies}}
{{inputs}}

* devices with a 0 V probe on every terminal
{{devices}}

.save all
{{saves}}

.control
set num_threads=1
set filetype=binary
set appendwrite
foreach gmin_step {{gmin_steps}}
  option gmin=$gmin_step
  let state = 0
  while state < {{state_count}}
    * each state is solved twice, with 0 V at the ground rail and at the power rail
    foreach reference {{references}}
{{levels}}
      op
      let state_index = const.state
      let gmin_value = $gmin_step
      let reference_level = $reference
      write {{raw}}
      setplot const
    end
    let state = state + 1
  end
end
quit
.endc
.end
