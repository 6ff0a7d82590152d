* stand-in for ug_hdr_x4 whose SLEEPOUT is tied to VSS, while VDDV still charges once SLEEP falls
.SUBCKT ug_hdr_x4 SLEEP SLEEPOUT VDD VDDV VSS
VTIE SLEEPOUT VSS 0
EHEADER open VSS VDD SLEEP 1
RHEADER open VDDV 1k
.ENDS ug_hdr_x4
