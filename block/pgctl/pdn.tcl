# rails and straps only; headers are instances of the netlist, so no power switch is inserted here
# add_pdn_stripe takes -offset as the centre line of the strap here, and -allow_out_of_core lets a
# strap reach the core edge, which the width check before it refuses
set_voltage_domain -name CORE -power VDD -ground VSS
set_voltage_domain -name SW -region SW -power VDDV -ground VSS -secondary_power VDD

define_pdn_grid -name core -voltage_domains CORE -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -followpins -width 1.0
foreach strap $vdd_straps {
    lassign $strap centre width
    add_pdn_stripe -grid core -layer Metal4 -width $width -offset $centre \
        -pitch $core_width -number_of_straps 1 -nets {VDD} -allow_out_of_core
}
foreach strap $vss_straps {
    lassign $strap centre width
    add_pdn_stripe -grid core -layer Metal4 -width $width -offset $centre \
        -pitch $core_width -number_of_straps 1 -nets {VSS} -allow_out_of_core
}
add_pdn_connect -grid core -layers {Metal1 Metal4}

define_pdn_grid -name switched -voltage_domains SW
add_pdn_stripe -grid switched -layer Metal1 -followpins -width 1.0

# via stacks from the VDD straps onto the tap and header pillars. A stack is held to two rows of cuts,
# because one of the pillar's full height leaves no horizontal Metal3 track across the pillar column.
set pillars {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] in {ug_tap ug_hdr_x4 ug_hdr_x16}} {
        lappend pillars [$inst getName]
    }
}
define_pdn_grid -macro -name pillars -instances $pillars -grid_over_boundary
add_pdn_connect -grid pillars -layers {Metal2 Metal4} -max_rows 2

pdngen

# The core grid's straps cross the region but get vias only to rails of their own grid, and straps
# of the switched grid would cut the VDD straps off above the pillars. So the region's top VSS rail
# takes copies of the VSS via stacks that pdngen dropped on its bottom VSS rail.
set block [ord::get_db_block]
set bottom [ord::microns_to_dbu [expr {$core_y + $low * $row_height}]]
set top [ord::microns_to_dbu [expr {$core_y + ($high + 1) * $row_height}]]
set copied 0
foreach swire [[$block findNet VSS] getSWires] {
    foreach box [$swire getWires] {
        if {![$box isVia] || [$box getBlockVia] eq "NULL"} {
            continue
        }
        lassign [$box getViaXY] x y
        if {$y == $bottom} {
            odb::dbSBox_create $swire [$box getBlockVia] $x $top STRIPE
            incr copied
        }
    }
}
if {$copied == 0} {
    error "pdn: no VSS via stack on the region's bottom rail to copy"
}
