read_liberty {{liberty}}
read_verilog {{netlist}}
link_design {{top}}

# duty of every input, and of every input pin on an internal net
source {{activities}}

# the default of three digits cannot meet the comparison's bound
report_power -digits 12
report_power -instances [get_cells *] -digits 12
