# Place and route of the register file on PERAL rows. Run from the project root by make.
set kit $::env(PDK_ROOT)/ihp-sg13g2
set out build/block

# DESIGN
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/lef/peral_site.lef
foreach cell {peral_inv_1 peral_a22oi_1 peral_dlhq_1 peral_tap peral_fill_1 peral_inv_4 peral_buf_4 peral_tiehl peral_dlclkp_1 peral_a222oi_1 peral_cmp_1} {
  read_lef build/lef/$cell.lef
}
read_liberty build/lib/peral_tt.lib
read_verilog $out/regfile_synth.v
link_design regfile

# FLOORPLAN
initialize_floorplan -site PeralSite -utilization 45 -aspect_ratio 1 -core_space 4.8
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
place_endcaps -left_edge peral_tap -right_edge peral_tap
place_pins -hor_layers Metal3 -ver_layers Metal2

# POWER
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -pitch 19.2 -offset 9.6 -extend_to_core_ring
add_pdn_stripe -grid grid -layer Metal5 -width 1.6 -pitch 20.16 -offset 5.04
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
pdngen

# PLACEMENT
global_placement -density 0.6
detailed_placement
filler_placement peral_fill_1
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 0
check_antennas

# RESULTS
write_db $out/regfile.odb
write_def $out/regfile.def
report_design_area
