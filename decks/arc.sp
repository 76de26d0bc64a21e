* {{cell}} input {{pin}} to {{output}} with {{side}}, {{kit}} {{corner}}
{{models}}
.temp {{temperature}}
.option gmin={{gmin}}
* gmin as in the leakage decks, because at ngspice's default of 1e-12 S the conductance across each junction
* pulls the nets inside a stack away from where their leakage holds them before an edge

{{subcircuit}}

* supplies
{{supplies}}

* the switching input ramps up in one run and down in another, whole swing in slew / 0.6; side inputs held
{{inputs}}

* cell and its load
{{cell_line}}
cload {{output}} 0 1f

.control
set num_threads=1
* the points of this deck: input slew in ns, load in pF, settling time in ns and maximum step in ps
* compose makes a scalar of a single value, which cannot be indexed, so each list ends in an unused 0
compose slews values {{slews}} 0
compose loads values {{loads}} 0
compose settles values {{settles}} 0
compose steps values {{steps}} 0
let point = 0
while point < {{point_count}}
  let ramp = slews[point] * 1e-9 / {{swing}}
  let load = loads[point] * 1e-12
  let settle = settles[point] * 1e-9
  let step = steps[point] * 1e-12
  let retry = step * {{retry_share}}
  alter cload = $&load
  * each edge runs from the operating point of the input level before it, so that the nets inside a stack start
  * the edge as they stand in a steady state and not as an earlier edge left them
  * a point whose output has not reached its rail by the end of either window runs again with its settling time
  * doubled, at most {{lengthen_limit}} times
  let lengthened = 0
  let settled = 0
  while settled = 0
    let edge = {{start}}
    let stop = edge + ramp + ramp + settle
    let finish = stop + 10e-12
    * rising input, each measurement keeping its sentinel when it fails
    alter @{{source}}[pulse] = [ 0 {{voltage}} $&edge $&ramp $&ramp 1 2 ]
    let first_delay = {{sentinel}}
    let first_transition = {{sentinel}}
    let first_charge = {{sentinel}}
    let first_level = {{sentinel}}
    tran {{time_step}} $&finish 0 $&step
    * ngspice 45 stopped some runs with "timestep too small" where an edge of the pulse began, at a maximum step
    * of exactly 1 ps; such a run is made once more at a maximum step {{retry_share}} times as long
    let reached = time[length(time) - 1]
    if reached < stop
      echo "retry $&point"
      setplot const
      destroy all
      tran {{time_step}} $&finish 0 $&retry
    end
    meas tran first_delay trig v({{pin}}) val={{half}} rise=1 targ v({{output}}) val={{half}} {{first_output}}=1
    meas tran first_transition trig v({{output}}) val={{first_from}} {{first_output}}=1 targ v({{output}}) val={{first_to}} {{first_output}}=1
    meas tran first_charge integ i({{source}}) from=$&edge to=$&stop
    meas tran first_level find v({{output}}) at=$&stop
    * the values outlive the run's plot as text
    set first_values = "$&first_delay $&first_transition $&first_charge $&first_level"
    set first_level_value = "$&first_level"
    setplot const
    destroy all
    * falling input
    alter @{{source}}[pulse] = [ {{voltage}} 0 $&edge $&ramp $&ramp 1 2 ]
    let second_delay = {{sentinel}}
    let second_transition = {{sentinel}}
    let second_charge = {{sentinel}}
    let second_level = {{sentinel}}
    tran {{time_step}} $&finish 0 $&step
    let reached = time[length(time) - 1]
    if reached < stop
      echo "retry $&point"
      setplot const
      destroy all
      tran {{time_step}} $&finish 0 $&retry
    end
    meas tran second_delay trig v({{pin}}) val={{half}} fall=1 targ v({{output}}) val={{half}} {{second_output}}=1
    meas tran second_transition trig v({{output}}) val={{second_from}} {{second_output}}=1 targ v({{output}}) val={{second_to}} {{second_output}}=1
    meas tran second_charge integ i({{source}}) from=$&edge to=$&stop
    meas tran second_level find v({{output}}) at=$&stop
    set second_values = "$&second_delay $&second_transition $&second_charge $&second_level"
    let settled = 1
    if abs($first_level_value - {{first_rail}}) > {{level_bound}} | abs(second_level - {{second_rail}}) > {{level_bound}}
      if lengthened < {{lengthen_limit}}
        let settled = 0
        let lengthened = lengthened + 1
        let settle = settle * 2
        echo "lengthen $&point $&settle"
      end
    end
    setplot const
    destroy all
  end
  echo "point $&point $first_values $second_values"
  let point = point + 1
end
* the job's raw file holds the points of the deck
write {{raw}} slews loads settles steps
quit
.endc
.end
