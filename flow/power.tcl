set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty $liberty
read_verilog $::env(LETHE_NETLIST)
link_design lethe_ctrl

create_clock -name ref -period 20 [get_ports ref_clk]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

read_vcd -scope $::env(LETHE_VCD_SCOPE) $::env(LETHE_VCD)
report_activity_annotation
report_power
