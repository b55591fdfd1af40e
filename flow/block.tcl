# OpenROAD block on the jetbias site: floorplan, taps and endcaps, placement, PDN on
# Metal1 rails, global and detailed routing, fill. Paths from the environment.
set tech $::env(TECH_LEF)
read_lef $tech
read_lef $::env(JB_LEF)
read_verilog $::env(BLOCK_V)
link_design jb_block
initialize_floorplan -site JbSite -die_area {0 0 60.48 46.2} -core_area {4.8 4.62 55.68 41.58}
make_tracks
tapcell -tapcell_master jb_tap -endcap_master jb_endcap -distance 20
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -density 0.5
detailed_placement
check_placement -verbose
set_thread_count [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]
global_route
detailed_route -droute_end_iter 20 -output_drc $::env(OUT)/drc.rpt
filler_placement {jb_fill_x4 jb_fill_x2 jb_fill_x1}
check_placement
write_def $::env(OUT)/jb_block.def
puts "BLOCK DONE"
