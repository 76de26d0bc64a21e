read_liberty {{liberty}}
read_verilog {{netlist}}
link_design {{top}}

# duty of every primary input
source {{activities}}

# the default of three digits cannot meet the comparison's bound
report_power -digits 12
report_power -instances [get_cells *] -digits 12
