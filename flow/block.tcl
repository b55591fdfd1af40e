# OpenROAD block on the jetbias site, in plain Tcl: floorplan, taps and endcaps by the tap
# policy, bias nets VBN/VNW as routed nets from ports to every tap, PDN (Metal1 rails up to
# TopMetal1 stripes, as the kit's platform does: no Metal2 straps over cell pins), placement,
# routing on Metal3-Metal5 (Metal2 carries the cells' bias stripes and in-cell wires; pins are
# reached through Via1/Via2 stacks), fill, DEF and the LVS netlist. Paths from the environment:
# TECH_LEF, JB_LEF, BLOCK_V, TOP, OUT, TAP_PITCH, DIE (um, "w h"), PDN (TopMetal1 stripe
# "pitch offset"), DENSITY, JOBS.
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
# Endcaps from tapcell; taps by our policy (tech/template.txt): every row starts and ends with a
# jb_tap and has one at most every tap_pitch (each row's isolated p-well is its own VBN island).
tapcell -tapcell_master jb_tap -endcap_master jb_endcap -distance 100000
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "jb_tap"} { odb::dbInst_destroy $inst }
}
set tapm [[ord::get_db] findMaster jb_tap]
set endm [[ord::get_db] findMaster jb_endcap]
set site_w [[[lindex [$block getRows] 0] getSite] getWidth]
set pitch [ord::microns_to_dbu $::env(TAP_PITCH)]
set k 0
foreach row [$block getRows] {
    set bb [$row getBBox]
    set x0 [expr {[$bb xMin] + [$endm getWidth]}]
    set x1 [expr {[$bb xMax] - [$endm getWidth] - [$tapm getWidth]}]
    # taps evenly spread: at most tap_pitch from one tap's edge to the next
    set span [expr {$x1 - $x0}]
    set gap [expr {$pitch - [$tapm getWidth]}]
    set n [expr {$span <= 0 ? 0 : int(ceil(double($span) / $gap))}]
    set xs [list $x0]
    for {set i 1} {$i <= $n} {incr i} {
        lappend xs [expr {$x0 + int(double($span) * $i / $n / $site_w) * $site_w}]
    }
    foreach x $xs {
        set inst [odb::dbInst_create $block $tapm "TAP_[incr k]"]
        $inst setOrient [$row getOrient]
        $inst setLocation $x [$bb yMin]
        $inst setPlacementStatus FIRM
    }
}

# supplies: Metal1 rails of every cell
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# bias: ordinary nets from a port to the first tap of each row (its VBN/VNW pins are USE
# SIGNAL); the row's Metal2 stripes carry the bias along the row and to its other taps by
# abutment (those are joined to the nets for the LVS netlist below)
set first {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "jb_tap"} continue
    lassign [$inst getLocation] x y
    if {![dict exists $first $y] || $x < [lindex [dict get $first $y] 0]} { dict set first $y [list $x $inst] }
}
foreach b {VBN VNW} {
    set net [odb::dbNet_create $block $b]
    set bt [odb::dbBTerm_create $net $b]
    $bt setIoType INOUT
    dict for {y xi} $first { [[lindex $xi 1] findITerm $b] connect $net }
}
place_pins -hor_layers Metal3 -ver_layers Metal4

global_placement -density $::env(DENSITY)
detailed_placement
check_placement -verbose

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer Metal1 -width 0.30 -followpins
lassign $::env(PDN) pitch offset
add_pdn_stripe -grid grid -layer TopMetal1 -width 1.80 -pitch $pitch -offset $offset
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

set_thread_count [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]
set_routing_layers -signal Metal3-Metal5
global_route
detailed_route -droute_end_iter 20 -or_seed 1 -output_drc $::env(OUT)/drc.rpt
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
write_abstract_lef -bloat_occupied_layers $::env(OUT)/$top.lef
puts "BLOCK DONE"
