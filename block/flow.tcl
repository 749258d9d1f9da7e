# crawl_waitline place and route

# The Makefile passes every path and the seed in the environment
foreach name {TECH_LEF SITE_LEF CELL_LEFS LIBERTY VERILOG OUT_DIR SEED TAP_DISTANCE} {
  if {![info exists ::env($name)]} {
    puts stderr "flow: $name is not set"
    exit 1
  }
}
set out $::env(OUT_DIR)
set_thread_count 1

proc stage {name} {
  global stage_start
  if {[info exists stage_start]} {
    puts "flow: [lindex $stage_start 0] took [expr {[clock seconds] - [lindex $stage_start 1]}] s"
  }
  set stage_start [list $name [clock seconds]]
  puts "flow: $name"
}

# Read the kit's technology and the library
stage read
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design crawl_waitline

# Floorplan ten rows of 120 sites
# The core is sized for the whole timer, so that it keeps its footprint as cells join
# and every row is long enough for its taps.
stage floorplan
initialize_floorplan -site crawl_hv -die_area {0 0 67.2 60.48} -core_area {4.8 5.04 62.4 55.44}

# Lay tracks, with Metal2 and Metal4 over the middle of each site, where the pins take a Via1
make_tracks Metal1 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
make_tracks Metal3 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
make_tracks Metal5 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42

# Place taps for latch-up
stage taps
puts "flow: tap distance $::env(TAP_DISTANCE) um"
tapcell -tapcell_master crawl_tap_1 -distance $::env(TAP_DISTANCE) -tap_prefix tap_

# Build the power grid
stage power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name Core -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains Core -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -spacing 1.2 -pitch 14.4 -offset 2.4 -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# Place pins and cells
stage place
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2.4 -min_distance 0.96
global_placement -density 0.6
detailed_placement
check_placement -verbose

# Fill every gap in every row
stage fill
filler_placement crawl_fill_1 -prefix fill_
check_placement -verbose

# Route
stage route
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -or_seed $::env(SEED) -output_drc $out/route_drc.rpt
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  puts stderr "flow: the router left $violations violations"
  exit 1
}

# Write the database, DEF and netlist
stage write
write_db $out/crawl_waitline.odb
write_def $out/crawl_waitline.def
write_verilog $out/crawl_waitline.v

# Print the block's figures
set block [ord::get_db_block]
set core [$block getCoreArea]
set die [$block getDieArea]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set core_area [expr {[$core dx] * [$core dy] / $micron / $micron}]
array set count {}
array set area {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if {![info exists count($name)]} {
    set count($name) 0
    set area($name) 0.0
  }
  incr count($name)
  set area($name) [expr {$area($name) + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
set placed 0.0
foreach name [lsort [array names count]] {
  puts [format "flow: figure %s %d cells %.2f um2" $name $count($name) $area($name)]
  if {$name ne "crawl_fill_1"} {
    set placed [expr {$placed + $area($name)}]
  }
}
puts [format "flow: figure die %.2f by %.2f um" [expr {[$die dx] / $micron}] [expr {[$die dy] / $micron}]]
puts [format "flow: figure core %.2f um2" $core_area]
puts [format "flow: figure utilisation %.1f %% of the core, fill cells aside" [expr {100.0 * $placed / $core_area}]]
stage done
