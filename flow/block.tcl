set out $::env(RELEVO_BLOCK_OUT)
set views $::env(RELEVO_VIEWS)
set tech_lef $::env(RELEVO_TECH_LEF)
set cells $::env(RELEVO_CELLS)
source flow/floorplan.tcl

# VIEWS
read_lef $tech_lef
read_lef $views/lef/relevo_site.lef
foreach cell $cells {
  read_lef $views/lef/$cell.lef
}
read_verilog flow/block.v
link_design relevo_block

# FLOORPLAN
initialize_floorplan -site HVSite \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power

# DR1 pairings and tap columns, all fixed before placement
foreach {name site row orient} $fixed {
  place_fixed $name $site $row $orient
}
foreach row [row_indices] {
  foreach site $tap_columns {
    place_fixed [format "tap_%d_%d" $row $site] $site $row "" HVTAP
  }
}

global_connect

# SUPPLY GRID
# VSS is strapped on Metal2 and VDD on Metal4, each over tap columns only, so that no stripe crosses a cell that
# wires inside on Metal2 (design review R3-3).
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins {Metal2 Metal4}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal2 -width $strap_width -nets VSS \
  -pitch [expr {2 * $column_pitch}] -offset [column_centre 0] -extend_to_boundary
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -nets VDD \
  -pitch [expr {2 * $column_pitch}] -offset [column_centre 1] -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal2}
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

source flow/vddl.tcl
draw_vddl

write_def $out/1_floorplan.def

# PLACEMENT
# The flow reads no Liberty, although the cells have one, so nothing is timing driven and nothing is buffered
# or resized. Once it reads one, repair_design and clock-tree synthesis must stay off every VDDL net (design
# review DR3).
# A pin on the Metal2 track beside a VSS strap would come 0.19 um from it (M2.b 0.21 um)
set clear {}
foreach column {0 2} {
  set x [expr {$core_x + [column_centre $column]}]
  set span [format "%.2f-%.2f" [expr {$x - 0.96}] [expr {$x + 0.96}]]
  lappend clear -exclude top:$span -exclude bottom:$span
}
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 5.0 {*}$clear
global_placement -density 0.6
detailed_placement
check_placement -verbose
write_def $out/2_placed.def

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 0
set violations [drt::detailed_route_num_drvs]
puts "detailed routing left $violations violations"
if {$violations > 0} {
  error "detailed routing left $violations violations"
}
filler_placement {HVFILL4 HVFILL2 HVFILL1}
check_placement -verbose
foreach net {VDD VSS VDDL} {
  check_power_grid -net $net
}

write_db $out/relevo_block.odb
write_def $out/relevo_block.def
write_verilog $out/relevo_block.v
write_verilog -include_pwr_gnd $out/relevo_block_supplies.v
