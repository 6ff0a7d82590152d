# global and detailed routing of pgctl; writes 6_final.odb, 6_final.def and 6_final.spef in $::env(BLOCK_DIR)
read_db $::env(BLOCK_DIR)/3_pdn.odb

# Metal1 carries the rails and the cells' pins only
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $::env(BLOCK_DIR)/6_route_drc.rpt -droute_end_iter 64 -verbose 0
if {[file size $::env(BLOCK_DIR)/6_route_drc.rpt] > 0} {
    error "route: detailed_route left violations, see $::env(BLOCK_DIR)/6_route_drc.rpt"
}

# antenna ratios of the routed nets
# check_antennas judges nothing on a pin without gate area and falls back to the route guides on a net
# without wires, so either stops the flow first. The message is put rather than raised with error, because
# OpenROAD copies what is put into 6_route.log and drops the text of an error.
proc antenna_stop {message} {
    puts stderr "route: $message"
    exit 1
}
set wired 0
foreach net [[ord::get_db_block] getNets] { incr wired [expr {[$net getWire] ne "NULL"}] }
if {!$wired} {
    antenna_stop "no net has a routed wire for check_antennas"
}
foreach inst [[ord::get_db_block] getInsts] {
    foreach mterm [[$inst getMaster] getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL" && [$mterm getIoType] eq "INPUT" && ![$mterm hasDefaultAntennaModel]} {
            antenna_stop "input [$mterm getName] of [[$inst getMaster] getName] has no ANTENNAGATEAREA in its LEF"
        }
    }
}
set antenna_nets [check_antennas -report_file $::env(BLOCK_DIR)/6_antenna.rpt]
if {$antenna_nets != 0} {
    antenna_stop "check_antennas found $antenna_nets violating nets, see $::env(BLOCK_DIR)/6_antenna.rpt"
}

write_db $::env(BLOCK_DIR)/6_final.odb
write_def $::env(BLOCK_DIR)/6_final.def

# wire parasitics for the wake-up study
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(BLOCK_DIR)/6_final.spef
