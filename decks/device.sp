* single devices in strong inversion, at threshold and off, {{kit}} {{corner}} {{variant}}
{{models}}
.temp {{temperature}}
.option gmin={{first_gmin}} abstol={{abstol}} reltol=1e-6 itl1=500
* with the default sparse solver Newton did not settle at abstol 1e-18 once the deck held a few
* dozen devices, and the transient op that ngspice then fell back to gave off currents of the wrong sign.
* With the 3.57 um PMOS of the sized NOR3 KLU failed at 1e-18 as well; at 1e-17 the tunnelling run's
* gate currents moved by less than 1e-7 of their value at 1e-18. abstol comes from the kit's record,
* which gives the reason where it is not 1e-17.
.option klu

* bias, one source per terminal net
* the source of each threshold device has none and settles above its off companion
{{bias}}

* devices with a 0 V probe on every terminal
{{devices}}

.save all
* the model's own gate and bulk terms of every device
{{saves}}

.control
set num_threads=1
set filetype=binary
set appendwrite
foreach gmin_step {{gmin_steps}}
  option gmin=$gmin_step
  op
  let gmin_value = $gmin_step
  write {{raw}}
end
quit
.endc
.end
