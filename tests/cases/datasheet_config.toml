# the entries of signoff/ughvsync.toml that char/datasheet.py reads, for ug_dfrbp_1 and ug_hdr_x4

[library]
cells = ["ug_dfrbp_1", "ug_hdr_x4"]
schematic = "cells/{cell}/{cell}.cdl"

[[bench]]
name = "hdr_dc"
deck = "benches/hdr_dc.sp"

[[bench]]
name = "hdr_wake"
deck = "benches/hdr_wake.sp"

[[spec]]
name = "hdr_ron"
figure = "hdr_dc.ron_x4_ohm"
max = 1630
unit = "Ohm"

[[spec]]
name = "hdr_ioff"
figure = "hdr_dc.ioff_x4_na"
max = 0.15
unit = "nA"

[[spec]]
name = "hdr_wake"
figure = "hdr_wake.wake_x4_ns"
max = 11.0
unit = "ns"

[[spec]]
name = "hdr_sleepout"
figure = "hdr_wake.sleepout_x4_ns"
max = 0.75
unit = "ns"
