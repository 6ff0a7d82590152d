# removal and recovery of the region reset against the buffered region clock, at the slow corner,
# on the netlist without wire parasitics; run from the project root after make lib
read_liberty build/lib/ughvsync_slow_3p00V_125C.lib
read_verilog block/pgctl/pgctl.v
link_design pgctl

create_clock -name clk -period 25 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition 0.4 [all_inputs]

report_checks -path_delay min -to [get_pins sw_reg_*/RESET_B] -group_path_count 1
report_checks -path_delay max -to [get_pins sw_reg_*/RESET_B] -group_path_count 1

# the region clear from sleep and rst through u_swclr
foreach endpoint {u_swrst_0/RESET_B u_swrst_1/RESET_B} {
    report_checks -path_delay min -to [get_pins $endpoint]
    report_checks -path_delay max -to [get_pins $endpoint]
}

# the header chains between the synchronisers
report_checks -path_delay max -to [get_pins {u_mainsync/D u_acksync/D}] -format end
