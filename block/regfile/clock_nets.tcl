# The clock nets of the structural netlist (CLK, the input latches' clock and the gated clocks) are the
# block's own design, and OpenROAD's clock_tree_synthesis would rewire the pins of their dont_touch
# sinks and stop with ODB-0370. The step skips them, and any other clock net gets a tree.
set block [ord::get_db_block]
set kept {}
foreach pin [get_pins -hierarchical *] {
  if {[llength [get_property $pin clocks]] > 0} {
    set instance [$block findInst [get_full_name [get_cells -of_objects $pin]]]
    set net [[$instance findITerm [get_property $pin lib_pin_name]] getNet]
    if {$net ne "NULL" && [$instance isDoNotTouch]} {
      lappend kept [$net getName]
    }
  }
}
set kept [lsort -unique $kept]
set_cts_config -skip_nets $kept
puts "clock tree synthesis skips [llength $kept] structural clock nets: $kept"
