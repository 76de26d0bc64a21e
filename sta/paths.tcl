read_liberty {{liberty}}
read_verilog {{netlist}}
link_design {{top}}
{{read_sdf}}

# input slew from 20% to 80% in ns, and the load on every output in pF
set_input_transition {{slew}} [all_inputs]
set_load {{load}} [all_outputs]

# the designs have no clock, so every path is unconstrained
proc report_path {number from edge to} {
  puts "path $number begins"
  report_checks -unconstrained -${edge}_from [get_ports $from] -to [get_ports $to] \
    -fields {fanout cap slew input_pins} -digits 9
  puts "path $number ends"
}

{{paths}}
{{write_sdf}}
