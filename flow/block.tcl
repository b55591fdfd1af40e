# OpenROAD block on the jetbias site, in plain Tcl: floorplan, taps and endcaps by the tap
# policy, bias nets VBN/VNW as routed nets from ports to every tap, PDN (Metal1 rails up to
# TopMetal1 stripes, as the kit's platform does: no Metal2 straps over cell pins), placement,
# routing on Metal3-Metal5 (Metal2 carries the cells' bias stripes and in-cell wires; pins are
# reached through Via1/Via2 stacks), fill, DEF and the LVS netlist. Paths from the environment:
# TECH_LEF, JB_LEF, BLOCK_V, TOP, OUT, TAP_PITCH, optional DIE (um, "w h"), JOBS.
set top $::env(TOP)
read_lef $::env(TECH_LEF)
read_lef $::env(JB_LEF)
read_verilog $::env(BLOCK_V)
link_design $top

# rows: the die margin keeps a substrate tie ring outside the core (added at merge)
set h 4.62
lassign $::env(DIE) dw dh
initialize_floorplan -site JbSite -die_area [list 0 0 $dw $dh] -core_area [list 4.8 [expr {2*$h}] [expr {$dw - 4.8}] [expr {$dh - 2*$h}]]
make_tracks
tapcell -tapcell_master jb_tap -endcap_master jb_endcap -distance $::env(TAP_PITCH)

# supplies: Metal1 rails of every cell
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# bias: ordinary nets from a port to the tap cells' VBN/VNW pins (USE SIGNAL); the rows'
# Metal2 stripes carry the bias along each row by abutment
set block [ord::get_db_block]
foreach b {VBN VNW} {
    set net [odb::dbNet_create $block $b]
    set bt [odb::dbBTerm_create $net $b]
    $bt setIoType INOUT
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq "jb_tap"} {
            [$inst findITerm $b] connect $net
        }
    }
}
place_pins -hor_layers Metal3 -ver_layers Metal4

global_placement -density 0.35
detailed_placement
check_placement -verbose

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer Metal1 -width 0.30 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 1.80 -pitch 20.0 -offset 6.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

set_thread_count [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]
set_routing_layers -signal Metal3-Metal5
global_route
detailed_route -droute_end_iter 20 -output_drc $::env(OUT)/drc.rpt
filler_placement {jb_fill_x4 jb_fill_x2 jb_fill_x1}
global_connect
check_placement
write_def $::env(OUT)/$top.def

# LVS netlist: every cell's bias pins on the bias nets (they meet in the layout by abutment)
foreach inst [$block getInsts] {
    foreach b {VBN VNW} {
        set it [$inst findITerm $b]
        if {$it ne "NULL" && [$it getNet] eq "NULL"} { $it connect [$block findNet $b] }
    }
}
write_verilog -include_pwr_gnd $::env(OUT)/$top.lvs.v
puts "BLOCK DONE"
