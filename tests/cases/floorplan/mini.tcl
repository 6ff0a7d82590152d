# floorplan and power grid of the mini block; writes $env(MINI_OUT)/mini.odb
read_lef $env(MINI_TECH_LEF)
foreach lef $env(MINI_LEFS) {
    read_lef $lef
}
read_verilog $env(MINI_CASES)/mini.v
link_design mini

set site_width 0.48
set row_height 4.20
set block_sites 140
set core_width [expr {$block_sites * $site_width}]
initialize_floorplan -site ug_core -die_area [list 0 0 $core_width [expr {4 * $row_height}]] \
    -core_area [list 0 0 $core_width [expr {4 * $row_height}]]
make_tracks Metal1 -x_offset 0.21 -x_pitch 0.42 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
make_tracks Metal3 -x_offset 0.21 -x_pitch 0.42 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
make_tracks Metal5 -x_offset 0.21 -x_pitch 0.42 -y_offset 0.21 -y_pitch 0.42
create_voltage_domain SW -area [list 0 [expr {2 * $row_height}] $core_width [expr {4 * $row_height}]]

# row, orientation and cells from the left core edge
set rows {
    {0 R0 {tap_r0_0 ug_tap} {u_reqsync ug_sync2rbp_1} {tap_r0_1 ug_tap} {u_mainsync ug_sync2rbp_1} {tap_r0_2 ug_tap}
          {u_awake ug_inv_1} {u_iso ug_nand2_1} {u_rstinv ug_inv_1} {u_swclr ug_nor2_1}}
    {1 MX {tap_r1_0 ug_tap} {u_acksync ug_sync2rbp_1} {tap_r1_1 ug_tap} {u_swrst_0 ug_dfrbp_1} {u_tiehi_sync ug_tiehi}
          {u_dout ug_inv_1} {tap_r1_2 ug_tap} {u_swrst_1 ug_dfrbp_1}}
    {2 R0 {u_hdr_t0 ug_hdr_x4} {sw_tap_r2_0 ug_tap} {sw_reg_0 ug_dfrbp_1} {u_hdr_m0 ug_hdr_x16}}
    {3 MX {u_hdr_t1 ug_hdr_x4} {sw_tap_r3_0 ug_tap} {sw_reg_1 ug_dfrbp_1} {u_hdr_m1 ug_hdr_x16}}
}
set block [ord::get_db_block]
set db [ord::get_db]
foreach row $rows {
    lassign $row index orient
    set x 0.0
    foreach entry [lrange $row 2 end] {
        lassign $entry name master_name
        set master [$db findMaster $master_name]
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            set inst [odb::dbInst_create $block $master $name]
        }
        place_inst -name $name -location [list $x [expr {$index * $row_height}]] -orientation $orient -status FIRM
        set x [expr {$x + [ord::dbu_to_microns [$master getWidth]]}]
    }
}
set group [$block findGroup SW]
foreach inst [$block getInsts] {
    if {[string match sw_* [$inst getName]] || [string match u_hdr_* [$inst getName]]} {
        $group addInst $inst
    }
}

add_global_connection -net VDD -inst_pattern {u_hdr_.*} -pin_pattern {^VDD$} -power
add_global_connection -net VDDV -inst_pattern {u_hdr_.*} -pin_pattern {^VDDV$} -power
add_global_connection -net VDDV -inst_pattern {sw_.*} -pin_pattern {^VDD$} -power
add_global_connection -net VDD -pin_pattern {^VNW$} -power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# MINI_FILLS=row closes the rows with fills and puts those of the region on VDDV, as floorplan.tcl
# does; MINI_FILLS=vdd leaves every fill on VDD
if {[info exists env(MINI_FILLS)]} {
    filler_placement {ug_fill_4 ug_fill_1}
    global_connect
    set region_box [lindex [[$block findRegion SW] getBoundaries] 0]
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] ne "CORE_SPACER"} {
            continue
        }
        if {$env(MINI_FILLS) eq "row" && [[$inst getBBox] yMin] >= [$region_box yMin]} {
            [$inst findITerm VDD] connect [$block findNet VDDV]
        }
    }
}

# strap centres in um; MINI_VDD_STRAPS replaces the VDD list to leave a pillar bare
set vdd_straps {0.48 4.06 7.20 29.28 31.78 48.48 58.08}
if {[info exists env(MINI_VDD_STRAPS)]} {
    set vdd_straps $env(MINI_VDD_STRAPS)
}
set vss_straps {15.00 40.00}

set_voltage_domain -name CORE -power VDD -ground VSS
set_voltage_domain -name SW -region SW -power VDDV -ground VSS -secondary_power VDD
define_pdn_grid -name core -voltage_domains CORE -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -followpins -width 1.0
foreach centre $vdd_straps {
    add_pdn_stripe -grid core -layer Metal4 -width 0.96 -offset $centre -pitch $core_width \
        -number_of_straps 1 -nets {VDD} -allow_out_of_core
}
foreach centre $vss_straps {
    add_pdn_stripe -grid core -layer Metal4 -width 0.96 -offset $centre -pitch $core_width \
        -number_of_straps 1 -nets {VSS} -allow_out_of_core
}
add_pdn_connect -grid core -layers {Metal1 Metal4}
define_pdn_grid -name switched -voltage_domains SW
add_pdn_stripe -grid switched -layer Metal1 -followpins -width 1.0

set pillars {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] in {ug_tap ug_hdr_x4 ug_hdr_x16}} {
        lappend pillars [$inst getName]
    }
}
define_pdn_grid -macro -name pillars -instances $pillars -grid_over_boundary
add_pdn_connect -grid pillars -layers {Metal2 Metal4}
pdngen

write_db $env(MINI_OUT)/mini.odb
