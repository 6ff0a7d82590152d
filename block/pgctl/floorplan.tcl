# floorplan, placement and power grid of pgctl; writes 3_pdn.odb in $::env(BLOCK_DIR)
source $::env(BLOCK_SOURCE)/placement.tcl

read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_verilog $::env(BLOCK_SOURCE)/pgctl.v
link_design pgctl

# four rows of 128 sites; the core corner sits on whole sites and rows
set site_width 0.48
set row_height 4.20
set core_x 2.40
set core_y 4.20
set core_width [expr {$block_sites * $site_width}]
set core_height [expr {[llength $block_rows] * $row_height}]
initialize_floorplan -site ug_core \
    -die_area [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
source $::env(BLOCK_DIR)/make_tracks.tcl

# the domain must come after initialize_floorplan, which would otherwise cut the rows around it
set low [lindex $switched_rows 0]
set high [lindex $switched_rows end]
create_voltage_domain SW -area [list $core_x [expr {$core_y + $low * $row_height}] \
    [expr {$core_x + $core_width}] [expr {$core_y + ($high + 1) * $row_height}]]

# instances
set block [ord::get_db_block]
set db [ord::get_db]
foreach row $block_rows {
    set index [lindex $row 0]
    set orient [lindex $row 1]
    set site 0
    foreach entry [lrange $row 2 end] {
        lassign $entry name master_name
        set master [$db findMaster $master_name]
        if {$master eq "NULL"} {
            error "placement: no LEF macro $master_name for $name"
        }
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            if {$master_name ne "ug_tap"} {
                error "placement: $name is not in the netlist"
            }
            set inst [odb::dbInst_create $block $master $name]
        }
        if {[$inst getMaster] ne $master} {
            error "placement: $name is a [[$inst getMaster] getName], not a $master_name"
        }
        set x [expr {$core_x + $site * $site_width}]
        set y [expr {$core_y + $index * $row_height}]
        place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
        set site [expr {$site + round([ord::dbu_to_microns [$master getWidth]] / $site_width)}]
    }
    if {$site != $block_sites} {
        error "placement: row $index holds $site sites, not $block_sites"
    }
}
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
        error "placement: [$inst getName] is not placed"
    }
}

# region membership
set group [$block findGroup SW]
if {$group eq "NULL"} {
    error "placement: create_voltage_domain made no group SW"
}
foreach inst [$block getInsts] {
    if {[string match sw_* [$inst getName]] || [string match u_hdr_* [$inst getName]]} {
        $group addInst $inst
    }
}

# global connections, most specific first, because the first matching rule wins
add_global_connection -net VDD -inst_pattern {u_hdr_.*} -pin_pattern {^VDD$} -power
add_global_connection -net VDDV -inst_pattern {u_hdr_.*} -pin_pattern {^VDDV$} -power
add_global_connection -net VDDV -inst_pattern {sw_.*} -pin_pattern {^VDD$} -power
add_global_connection -net VDD -pin_pattern {^VNW$} -power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

source $::env(BLOCK_SOURCE)/pdn.tcl
write_db $::env(BLOCK_DIR)/3_pdn.odb
