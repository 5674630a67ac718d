set corner $::env(PERAL_CORNER)

# DESIGN
read_liberty build/lib/peral_$corner.lib
read_verilog $::env(PERAL_NETLIST)
link_design regfile
read_spef $::env(PERAL_SPEF)

# CONSTRAINTS
read_sdc $::env(PERAL_SDC)

# REPORTS
puts "== parasitics"
report_parasitic_annotation
puts "== checks"
check_setup -verbose
puts "== setup"
report_worst_slack -max -digits 6
puts "== hold"
report_worst_slack -min -digits 6

set fields {slew cap input_pins fanout}
puts "== worst paths"
report_checks -path_delay min_max -format full_clock_expanded -fields $fields -digits 4
puts "== input latches"
report_checks -path_delay min_max -to [get_pins {u_we_l/D u_waddr_l*/D u_wdata_l*/D}] \
  -format full_clock_expanded -fields $fields -digits 4
puts "== clock gates"
report_checks -path_delay min_max -to [get_pins u_gate*/GATE] -format full_clock_expanded -fields $fields -digits 4
puts "== storage latches"
report_checks -path_delay min_max -to [get_pins u_bit*/D] -format full_clock_expanded -fields $fields -digits 4
puts "== read data"
report_checks -path_delay max -to [get_ports RDATA*] -format full_clock_expanded -fields $fields -digits 4
puts "== match"
report_checks -path_delay max -to [get_ports MATCH*] -format full_clock_expanded -fields $fields -digits 4
puts "== end"
