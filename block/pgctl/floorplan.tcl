# floorplan, placement and power grid of pgctl; writes 3_pdn.odb in $::env(BLOCK_DIR)
source $::env(BLOCK_SOURCE)/placement.tcl

read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_verilog $::env(BLOCK_SOURCE)/pgctl.v
link_design pgctl

# four rows on whole sites. A pin is 0.72 um long (the least area of Metal2 and Metal3 at 0.20 um width)
# and stands outside the core, 0.24 um clear of it at the sides. The margins keep the tracks on the cells'
# grid, 0.96 um being two sites and 0.84 um two Metal1 and Metal3 pitches.
set site_width 0.48
set row_height 4.20
set margin_x 0.96
set margin_y 0.84
set core_width [expr {$block_sites * $site_width}]
set core_height [expr {[llength $block_rows] * $row_height}]

# initialize_floorplan snaps the core corner to a whole row height from the origin, so the core starts
# at one row height and the die a margin below it
set core_x $margin_x
set core_y $row_height
set die_y [expr {$core_y - $margin_y}]
initialize_floorplan -site ug_core \
    -die_area [list 0 $die_y [expr {$core_width + 2 * $margin_x}] [expr {$core_y + $core_height + $margin_y}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
source $::env(BLOCK_DIR)/make_tracks.tcl

# the domain must come after initialize_floorplan, which would otherwise cut the rows around it
set low [lindex $switched_rows 0]
set high [lindex $switched_rows end]
create_voltage_domain SW -area [list $core_x [expr {$core_y + $low * $row_height}] \
    [expr {$core_x + $core_width}] [expr {$core_y + ($high + 1) * $row_height}]]

# taps and headers, fixed by the table
set block [ord::get_db_block]
set db [ord::get_db]
set fixed {}
foreach row $block_rows {
    set index [lindex $row 0]
    set orient [lindex $row 1]
    set next 0
    foreach entry [lrange $row 2 end] {
        lassign $entry name master_name site
        set master [$db findMaster $master_name]
        if {$master eq "NULL"} {
            error "placement: no LEF macro $master_name for $name"
        }
        if {$master_name ni {ug_tap ug_hdr_x4 ug_hdr_x16}} {
            error "placement: $name is a $master_name; the table fixes taps and headers only"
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
        set width [expr {round([ord::dbu_to_microns [$master getWidth]] / $site_width)}]
        if {$site < $next || $site + $width > $block_sites} {
            error "placement: $name at site $site overlaps its neighbour or the row end in row $index"
        }
        set x [expr {$core_x + $site * $site_width}]
        set y [expr {$core_y + $index * $row_height}]
        place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
        lappend fixed $name
        set next [expr {$site + $width}]
    }
}
foreach inst [$block getInsts] {
    if {[$inst getName] ni $fixed && [$inst isPlaced]} {
        error "placement: [$inst getName] is placed before the placer runs"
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

# The VSS via stacks on the outer rails reach 0.35 um beyond the core on Metal2, and place_pins does not
# see them, so no pin goes within 0.62 um of a VSS strap's centre on the top and bottom edges (half the
# via pad, the Metal2 space and half a pin).
set pin_exclusions {}
foreach strap $vss_straps {
    set centre [expr {$core_x + [lindex $strap 0]}]
    foreach edge {bottom top} {
        lappend pin_exclusions -exclude [format "%s:%.2f-%.2f" $edge [expr {$centre - 0.62}] [expr {$centre + 0.62}]]
    }
}

# placement of every other cell, then the pins, then placement again towards the pins. The automatic
# grid of 8 by 2 bins leaves the top-level overflow at 0.29 whatever the density once the region is
# in, and gpl then diverges, so the grid is set to 4 by 4 bins, one row high.
# The placer's tables are not OpenROAD messages, so they go to 2_place.log to keep them out of the
# PDN step's log, which the floorplan checks read line by line.
utl::redirectFileBegin $::env(BLOCK_DIR)/2_place.log
set failed [catch {
    global_placement -skip_io -density 0.70 -bin_grid_count 4
    place_pins -hor_layers Metal3 -ver_layers Metal2 {*}$pin_exclusions
    global_placement -density 0.70 -bin_grid_count 4
    detailed_placement
    check_placement -verbose

    # fills
    filler_placement $fill_masters
    check_placement -verbose
} message options]
utl::redirectFileEnd
if {$failed} {
    return -options $options "placement: $message (see 2_place.log)"
}
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
        error "placement: [$inst getName] is not placed"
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

# A fill takes the supply of the row it stands in, which only its position tells. The rules above put
# every fill on VDD, so the fills inside the region are moved to VDDV.
set region_box [lindex [[$block findRegion SW] getBoundaries] 0]
set vddv [$block findNet VDDV]
set fills 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "CORE_SPACER"} {
        continue
    }
    set box [$inst getBBox]
    set inside [expr {[$box xMin] >= [$region_box xMin] && [$box xMax] <= [$region_box xMax]
                      && [$box yMin] >= [$region_box yMin] && [$box yMax] <= [$region_box yMax]}]
    set outside [expr {[$box xMax] <= [$region_box xMin] || [$box xMin] >= [$region_box xMax]
                       || [$box yMax] <= [$region_box yMin] || [$box yMin] >= [$region_box yMax]}]
    if {!$inside && !$outside} {
        error "placement: fill [$inst getName] lies across the edge of region SW"
    }
    if {$inside} {
        [$inst findITerm VDD] connect $vddv
    }
    incr fills
}
if {$fills == 0} {
    error "placement: filler_placement placed no fill"
}

source $::env(BLOCK_SOURCE)/pdn.tcl
write_db $::env(BLOCK_DIR)/3_pdn.odb
