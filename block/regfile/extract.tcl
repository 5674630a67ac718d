set out $::env(PERAL_TIMING_DIR)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# DESIGN
# The Liberty sets the units that the extraction commands take.
read_liberty build/lib/peral_$::env(PERAL_CORNER).lib
read_db build/block/regfile.odb

# PARASITICS
# The layer values from setRC.tcl serve only estimates. The routed nets are extracted by OpenRCX
# with the platform's rules file, and the timer sees them through the SPEF.
source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/regfile.spef
