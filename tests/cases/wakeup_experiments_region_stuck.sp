* stand-in wake-up region whose trickle switch never turns on, so VDDV never reaches 95 %
.subckt wakeup_region VDD VSS TRICKLE_SLEEP MAIN_SLEEP SW_CLK DIN SW_RST_B Q5
STRICKLE VDD rail_a VDD TRICKLE_SLEEP header_trickle
RAB rail_a rail_b 1
RBC rail_b rail_c 1
CA rail_a VSS 1p
CB rail_b VSS 1p
CC rail_c VSS 1p
RSTATIC rail_c VSS 100k
RDIN DIN VSS 10G
RRST SW_RST_B VSS 20G
RQ Q5 VSS 1G
.model header_trickle sw vt=10 vh=0 ron=500 roff=20meg
.ends
