# Places and routes block/divisor_select16.v on the stageslice rows.
# Run from the project's root: openroad -exit block/flow.tcl

source tech/template.tcl

set design  divisor_select16
set out     build/block
set kit     $::env(PDK_ROOT)/ihp-sg13g2
set cells   {INV_X1 BUF_X2 TIEHI TIELO TAP FILL1 FILL2 FILL4
             AOI21_X1 OAI21_X1 AOI22_X1 NAND4_X1 NOR4_X1 C2_X1}

# FLOORPLAN NUMBERS
set rows        11                    ;# odd, so the top row's well is alone at the core edge
set core_sites  64
set margin_x    [expr {6 * $template::site_width}]
set margin_y    $template::height
set strap_pitch 12.48                 ;# 26 sites
set strap_width 1.0

file mkdir $out

# LIBRARY
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/stageslice_site.lef
foreach cell $cells {
    read_lef build/lef/$cell.lef
}

read_verilog block/$design.v
link_design $design

# FLOORPLAN
set core_width  [expr {$core_sites * $template::site_width}]
set core_height [expr {$rows * $template::height}]
set die_width   [expr {$core_width + 2 * $margin_x}]
set die_height  [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site $template::site_name \
    -die_area  [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

if {[llength [[ord::get_db_block] getRows]] != $rows} {
    error "flow: the floorplan has [llength [[ord::get_db_block] getRows]] rows, not $rows"
}

# TRACKS
# Metal1, Metal3 and Metal5 run along the rows on the cells' own
# horizontal tracks; Metal2 and Metal4 on the cells' vertical tracks.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer \
        -x_offset $template::m2_offset -x_pitch $template::m2_pitch \
        -y_offset 0 -y_pitch $template::track_pitch
}

# TAPS
tapcell -distance $template::tap_distance -tapcell_master TAP

# POWER GRID
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid core -layer Metal1 -width $template::rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 2}]
add_pdn_stripe -grid core -layer Metal5 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 2}]
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# PINS
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96

# PLACEMENT
set_routing_layers -signal Metal1-Metal4
global_placement -density 0.6
detailed_placement
filler_placement {FILL4 FILL2 FILL1}
check_placement -verbose

# ROUTING
global_route
detailed_route -output_drc $out/route_drc.rpt
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    error "flow: the detailed router left $violations violations, in $out/route_drc.rpt"
}

# OUTPUTS
write_db  $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v

# PARASITICS
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $kit/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules
write_spef $out/6_final.spef
