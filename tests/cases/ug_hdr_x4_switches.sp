* stand-in for ug_hdr_x4: SLEEPOUT and an inner node of 20 fF are switched to VDD while SLEEP is high and to
* VSS while it is low, so a rising SLEEPOUT draws exactly (20 fF + load) x VDD^2 from the supply
.SUBCKT ug_hdr_x4 SLEEP SLEEPOUT VDD VDDV VSS
SUP VDD SLEEPOUT SLEEP VSS closed_high
SDOWN SLEEPOUT VSS VSS SLEEP closed_low
SINNERUP VDD inner SLEEP VSS closed_high
SINNERDOWN inner VSS VSS SLEEP closed_low
CINNER inner VSS 20f
.model closed_high sw vt=1.5 vh=0.01 ron=10k roff=1e12
.model closed_low sw vt=-1.5 vh=0.01 ron=10k roff=1e12
.ENDS ug_hdr_x4
