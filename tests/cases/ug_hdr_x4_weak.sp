* stand-in for ug_hdr_x4 whose VDDV settles at 0.8 x VDD once SLEEP falls, short of the wake threshold
.SUBCKT ug_hdr_x4 SLEEP SLEEPOUT VDD VDDV VSS
ESLEEPOUT buffered VSS SLEEP VSS 1
RSLEEPOUT buffered SLEEPOUT 10k
EHEADER open VSS VDD SLEEP 0.8
RHEADER open VDDV 1k
.ENDS ug_hdr_x4
