# The corner comes from PERAL_CORNER, because the minimum input delay differs between tt and ss.
set corner $::env(PERAL_CORNER)

# CLOCK
create_clock -name CLK -period 10 [get_ports CLK]
set_propagated_clock [all_clocks]

# INPUT AND OUTPUT BUDGETS
set_input_delay -max 3 -clock CLK [get_ports {WE WADDR* WDATA* RADDR* SKEY*}]
set_output_delay -max 3 -clock CLK [get_ports {RDATA* MATCH*}]

# MINIMUM INPUT DELAY
# WE, WADDR and WDATA come from rising-edge flops, so their earliest change is the fastest CLK to Q
# of sg13g2_dfrbpq_1, less 0.05 ns of clock skew. The figure is cell_fall of pin Q related to CLK at
# the first point of its table (input transition 0.0186 ns, load 0.001 pF), which is faster than
# cell_rise at both corners, in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/
#   tt: 0.154252 ns in sg13g2_stdcell_typ_1p20V_25C.lib
#   ss: 0.240798 ns in sg13g2_stdcell_slow_1p08V_125C.lib
set clock_to_q [dict create tt 0.154252 ss 0.240798]
if {![dict exists $clock_to_q $corner]} {
  error "PERAL_CORNER is $corner, not one of [dict keys $clock_to_q]"
}
set_input_delay -min [expr {[dict get $clock_to_q $corner] - 0.05}] -clock CLK [get_ports {WE WADDR* WDATA*}]

# INPUT TRANSITIONS
# Taken at the same table point: CLK switches in 0.0186 ns at the block as at the flops, and their Q
# falls in the fall_transition of sg13g2_dfrbpq_1 at that point, in the same files.
#   tt: 0.0145535 ns
#   ss: 0.023342 ns
set q_transition [dict create tt 0.0145535 ss 0.023342]
set_input_transition 0.0186 [get_ports CLK]
set_input_transition [dict get $q_transition $corner] [get_ports {WE WADDR* WDATA* RADDR* SKEY*}]

# CLOCK GATES
# OpenSTA takes the setup and hold of each word clock gate's GATE against the rising CLK edge from
# peral_dlclkp_1's Liberty, so no data check is stated.
