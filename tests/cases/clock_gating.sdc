# CLOCK
create_clock -name CLK -period 4 [get_ports CLK]

# INPUT AND OUTPUT BUDGETS
set_input_delay -max 1.5 -clock CLK [get_ports {EN D}]
set_input_delay -min 0.2 -clock CLK [get_ports {EN D}]
set_input_transition 0.05 [get_ports {CLK EN D}]
set_output_delay 1 -clock CLK [get_ports Q]
