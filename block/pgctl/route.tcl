# global and detailed routing of pgctl; writes 6_final.odb, 6_final.def and 6_final.spef in $::env(BLOCK_DIR)
read_db $::env(BLOCK_DIR)/3_pdn.odb

# Metal1 carries the rails and the cells' pins only
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $::env(BLOCK_DIR)/6_route_drc.rpt -droute_end_iter 64 -verbose 0
if {[file size $::env(BLOCK_DIR)/6_route_drc.rpt] > 0} {
    error "route: detailed_route left violations, see $::env(BLOCK_DIR)/6_route_drc.rpt"
}

write_db $::env(BLOCK_DIR)/6_final.odb
write_def $::env(BLOCK_DIR)/6_final.def

# wire parasitics for the wake-up study
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(BLOCK_DIR)/6_final.spef
