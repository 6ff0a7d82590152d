# rows of 270 sites; taps and headers are fixed here, by row, orientation and site from the left core edge,
# and the placer puts every other cell around them
set block_sites 270
set block_rows {
    {0 R0 {tap_r0_0 ug_tap 14} {tap_r0_1 ug_tap 74} {tap_r0_2 ug_tap 134} {tap_r0_3 ug_tap 194}
          {tap_r0_4 ug_tap 254}}
    {1 MX {tap_r1_0 ug_tap 14} {tap_r1_1 ug_tap 74} {tap_r1_2 ug_tap 134} {tap_r1_3 ug_tap 194}
          {tap_r1_4 ug_tap 254}}
    {2 R0 {u_hdr_t0 ug_hdr_x4 0} {sw_tap_r2_0 ug_tap 14} {sw_tap_r2_1 ug_tap 74} {sw_tap_r2_2 ug_tap 134}
          {sw_tap_r2_3 ug_tap 194} {u_hdr_m0 ug_hdr_x16 208} {sw_tap_r2_4 ug_tap 254}}
    {3 MX {sw_tap_r3_0 ug_tap 14} {sw_tap_r3_1 ug_tap 74} {sw_tap_r3_2 ug_tap 134}
          {sw_tap_r3_3 ug_tap 194} {u_hdr_m1 ug_hdr_x16 208} {sw_tap_r3_4 ug_tap 254}}
}

# The tap columns stand 60 sites apart, which leaves 58 sites between taps, exactly a ug_sync2rbp_1
# or ug_rstsync_1. The latch-up check wants each Activ shape wholly within 20 um of one tie, so a long
# shape in the middle of a gap is the worst case. The 11.21 um N+Activ of the flops then lies at most
# 19.815 um from a tie wherever the placer puts it; with columns 62 sites apart it would not. A gap
# takes one flop or synchroniser, because two flops need 64 sites.

# The trickle header sits at the left end of row 2. The two main headers stand one above the other in the
# middle of the last gap of rows 2 and 3, so one VDD strap serves both pillars, and the other six gaps of
# the region take the six region flops.

# switched region: rows 2 and 3, bounded by the VSS rails at their outer edges
set switched_rows {2 3}

# filler masters, widest first
set fill_masters {ug_fill_4 ug_fill_1}

# vertical Metal4 straps, centre and width in um from the left core edge. VDD straps stand over every
# tap and header pillar column; the header columns cross the always-on VDD rail where no pillar is.
# VSS straps keep clear of every pillar column, because their via stacks to the rails would land on a pillar.
set vdd_straps {
    {4.06 0.96}
    {7.20 0.96}
    {36.00 0.96}
    {64.80 0.96}
    {93.60 0.96}
    {108.58 0.96}
    {122.40 0.96}
}
set vss_straps {
    {16.80 0.96}
    {26.40 0.96}
    {45.60 0.96}
    {55.20 0.96}
    {74.40 0.96}
    {84.00 0.96}
    {103.20 0.96}
    {112.80 0.96}
}
