* stand-in wake-up region: headers as switches, a rail of two segments, one clocked load and fixed leakage
* trickle switch 500 Ohm, main 100 Ohm, both 20 MOhm off; they turn on where SLEEP falls through 50 % of 3.3 V
.subckt wakeup_region VDD VSS TRICKLE_SLEEP MAIN_SLEEP SW_CLK DIN SW_RST_B Q5
STRICKLE VDD rail_a VDD TRICKLE_SLEEP header_trickle
SMAIN VDD rail_a VDD MAIN_SLEEP header_main
RAB rail_a rail_b 1
RBC rail_b rail_c 1
CA rail_a VSS 1p
CB rail_b VSS 1p
CC rail_c VSS 1p
* the cell at rail_c draws 1 mA through 3.3 kOhm while SW_CLK is high
SLOAD rail_c VSS SW_CLK VSS clocked_load
RSTATIC rail_c VSS 100k
RDIN DIN VSS 10G
RRST SW_RST_B VSS 20G
RQ Q5 VSS 1G
.model header_trickle sw vt=1.65 vh=0 ron=500 roff=20meg
.model header_main sw vt=1.65 vh=0 ron=100 roff=20meg
.model clocked_load sw vt=1.65 vh=0 ron=3.3k roff=1e12
.ends
