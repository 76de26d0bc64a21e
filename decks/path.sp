* {{design}} path {{number}}: {{start}} {{edge}} to {{end}}, {{kit}} {{corner}}
{{models}}
.temp {{temperature}}
.option gmin={{gmin}}
* gmin as in the leakage decks, because at ngspice's default of 1e-12 S the conductance across each junction
* pulls the nets inside a stack away from where their leakage holds them before an edge

* the committed cell netlists
{{cells}}

* supplies and the inputs held at the path's vector
{{supplies}}
{{inputs}}

* the launching input ramps at {{launch_time}} s, whole swing in slew / 0.6
{{launch}}

* mapped instances and the load on every output
{{instances}}
{{loads}}

.save all

.control
set num_threads=1
* each measurement keeps its sentinel when it fails
let path_delay = {{sentinel}}
let output_slew = {{sentinel}}
{{sentinels}}
tran {{time_step}} {{finish}} 0 {{maximum_step}}
* ngspice 45 stopped some runs with "timestep too small" where an edge began, at a maximum step of exactly 1 ps;
* such a run is made once more at a maximum step of {{retry_step}} s
let reached = time[length(time) - 1]
if reached < {{finish}}
  echo "retry"
  setplot const
  destroy all
  tran {{time_step}} {{finish}} 0 {{retry_step}}
  let reached = time[length(time) - 1]
end
* the last crossing of the capturing output, after any glitch
meas tran path_delay trig v({{start_node}}) val={{half}} {{edge}}=1 targ v({{end_node}}) val={{half}} {{end_edge}}=last
meas tran output_slew trig v({{end_node}}) val={{slew_from}} {{end_edge}}=last targ v({{end_node}}) val={{slew_to}} {{end_edge}}=last
echo "reached $&reached"
echo "delay $&path_delay $&output_slew"
* every net of the path and every side input of its cells: before the edge, at the end, lowest and highest
{{levels}}
write {{raw}} v({{start_node}}) v({{end_node}})
quit
.endc
.end
