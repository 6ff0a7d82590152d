# row, orientation and cells from the left core edge, in sites; every row is filled edge to edge
set block_sites 128
set block_rows {
    {0 R0 {tap_r0_0 ug_tap} {u_rstsync ug_rstsync_1} {tap_r0_1 ug_tap} {u_reqsync ug_sync2rbp_1}
          {tap_r0_2 ug_tap} {tap_r0_3 ug_tap} {tap_r0_4 ug_tap} {tap_r0_5 ug_tap}}
    {1 MX {tap_r1_0 ug_tap} {u_acksync ug_sync2rbp_1} {tap_r1_1 ug_tap} {u_swrst_0 ug_dfrbp_1}
          {u_swrst_1 ug_dfrbp_1} {tap_r1_2 ug_tap}}
    {2 R0 {u_hdr_0 ug_hdr_x4} {sw_tap_r2_0 ug_tap} {sw_reg_0 ug_dfrbp_1} {sw_reg_1 ug_dfrbp_1}
          {sw_tap_r2_1 ug_tap} {sw_reg_2 ug_dfrbp_1} {u_hdr_1 ug_hdr_x4}}
    {3 MX {u_hdr_3 ug_hdr_x4} {sw_tap_r3_0 ug_tap} {sw_reg_5 ug_dfrbp_1} {sw_reg_4 ug_dfrbp_1}
          {sw_tap_r3_1 ug_tap} {sw_reg_3 ug_dfrbp_1} {u_hdr_2 ug_hdr_x4}}
}

# switched region: rows 2 and 3, bounded by the VSS rails at their outer edges
set switched_rows {2 3}

# vertical Metal4 straps, centre and width in um from the left core edge. VDD straps stand over every
# tap and header pillar column and cross the always-on VDD rail away from the pillars; VSS straps
# keep clear of every pillar column, because their via stacks to the rails would land on a pillar.
set vdd_straps {
    {0.48 0.96}
    {4.06 0.96}
    {7.20 0.96}
    {29.28 0.96}
    {38.88 0.96}
    {59.52 3.84}
}
set vss_straps {
    {14.40 0.96}
    {21.60 0.96}
    {46.08 0.96}
    {52.32 0.96}
}

