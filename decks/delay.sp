* {{cell}} input {{input}} into a fan-out of {{fan_out}}, {{kit}} {{corner}}
{{models}}
.temp {{temperature}}

{{subcircuits}}

* supplies
{{supplies}}

* one full-swing ramp up and one down on the switching input, side inputs held
{{inputs}}

* cell and its load of reference inverters
{{cell_line}}
{{load_lines}}

.control
set num_threads=1
let output_rise = {{sentinel}}
let output_fall = {{sentinel}}
tran {{time_step}} {{stop_time}} 0 {{maximum_step}}
meas tran output_rise trig v({{input}}) val={{half}} {{rise_trigger}}=1 targ v({{output}}) val={{half}} rise=1
meas tran output_fall trig v({{input}}) val={{half}} {{fall_trigger}}=1 targ v({{output}}) val={{half}} fall=1
echo "delays $&output_rise $&output_fall"
write {{raw}} v({{input}}) v({{output}})
quit
.endc
.end
