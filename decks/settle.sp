* {{cell}} settling from state {{previous_state}} to {{state}}, {{kit}} {{corner}} {{variant}}
{{models}}
.temp {{temperature}}
* At these currents Gear of order 2 cut its step until ngspice stopped with "timestep too small"
* (fl_nand2_atop from 11 to 10, at 136 us), so the order is held at 1.
.option gmin={{gmin}} abstol=1e-18 reltol=1e-6 itl1=500 method=gear maxord=1

* supplies, and inputs stepping from the previous state
{{supplies}}
{{inputs}}

* devices with a 0 V probe on every terminal
{{devices}}

.save {{saves}}
.tran {{time_step}} {{stop_time}} 0 {{maximum_step}}

.control
set num_threads=1
set filetype=binary
run
write {{raw}}
quit
.endc
.end
