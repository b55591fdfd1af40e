# OpenSTA on the block of every row cell: the three Liberty corners, a 2 GHz input clock,
# generated clocks on the divider outputs (the IMP prescaler is characterized in its
# divide-by-2 mode, the Moebius cell divides by 2), 5 fF on every output.
# Wires are not annotated (no SPEF): cell delays with pin loads only.
#   sta -no_init -exit flow/sta.tcl     (from the repository root)
define_corners tt ss ff
read_liberty -corner tt lib/jetbias_tt_1p20V_27C.lib
read_liberty -corner ss lib/jetbias_ss_1p08V_125C.lib
read_liberty -corner ff lib/jetbias_ff_1p32V_m40C.lib
read_verilog flow/block.v
link_design jb_block
create_clock -name clk -period 0.5 [get_ports clk]
create_generated_clock -name ps_q -source [get_ports clk] -divide_by 2 [get_pins u_ps/Q]
create_generated_clock -name div_qn -source [get_ports clk] -divide_by 2 [get_pins u_div/QN]
set_input_delay 0.05 -clock clk [get_ports {mode d}]
set_output_delay 0.05 -clock clk [get_ports {q0 q1 q2 q3 y yr}]
set_load 0.005 [all_outputs]
set_input_transition 0.05 [all_inputs]
report_checks -path_delay max -corner ss -format full -digits 3
report_checks -path_delay min -corner ff -format full -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_clock_properties
