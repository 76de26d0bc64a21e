* {{cell}} leakage states, {{kit}} {{corner}} {{variant}}
{{models}}
.temp {{temperature}}
.option gmin={{first_gmin}} abstol=1e-18 reltol=1e-6 itl1=500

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
{{levels}}
    op
    let state_index = const.state
    let gmin_value = $gmin_step
    write {{raw}}
    setplot const
    let state = state + 1
  end
end
quit
.endc
.end
