# andor4 place and route

set start [clock milliseconds]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set out $::env(BLOCK_OUT)
set_thread_count $::env(BLOCK_THREADS)

# Read the technology LEF first, then the kit's cell LEF, which defines CoreSite and the fill cells
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_verilog $::env(BLOCK_DIR)/andor4.v
link_design andor4

# Floorplan: five rows of 60 sites, with one row's height and four sites kept free around the core for the pins
initialize_floorplan -site CoreSite -die_area {0 0 32.64 26.46} -core_area {1.92 3.78 30.72 22.68}
source $platform/make_tracks.tcl

# Power grid: Metal1 follow-pins, TopMetal1 straps that also carry the VDD and VSS pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -extend_to_boundary
add_pdn_stripe -grid grid -layer TopMetal1 -width 1.80 -spacing 2.00 -pitch 16.80 -offset 4.00 -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

# Signal pins on the die edge
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96

# Placement without timing, since the block has no timing constraints
global_placement -density 0.60
detailed_placement
check_placement -verbose

# Fill the rows with the kit's fill cells only, because its decap cells break M1.b
filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

# Routing on Metal2 to Metal5
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 50 -verbose
detailed_route -output_drc $out/andor4_route_drc.rpt -verbose 1

# Stop on any routing violation left
set violations [detailed_route_num_drvs]
if { $violations > 0 } {
    puts "andor4: $violations routing violations left"
    exit 1
}

# Write the results and the figures that the README quotes
write_def $out/andor4.def
write_verilog $out/andor4.v
set block [ord::get_db_block]
set die [$block getDieArea]
set cells 0
set fillers 0
foreach inst [$block getInsts] {
    if {[string match sg13g2_fill* [[$inst getMaster] getName]]} {
        incr fillers
    } else {
        incr cells
    }
}
report_design_area
puts [format "andor4: die %.2f x %.2f um, %d cells and %d fillers, %d routing violations, flow %.1f s" \
    [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}] $cells $fillers $violations \
    [expr {([clock milliseconds] - $start) / 1000.0}]]
write_db $out/andor4.odb
exit 0
