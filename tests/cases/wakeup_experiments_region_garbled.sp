* stand-in wake-up region cut short: an element with too few nodes and no .ends
.subckt wakeup_region VDD VSS TRICKLE_SLEEP MAIN_SLEEP SW_CLK DIN SW_RST_B Q5
STRICKLE VDD rail_a VDD TRICKLE_SLEEP header_trickle
RAB rail_a
CA rail_a VSS 1p
