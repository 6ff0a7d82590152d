* ug_hdr_x4: PMOS sleep header, four fingers from the VDD pillar to the VDDV rail, off while SLEEP is high.
* The SLEEP buffer and the NWell run from the pillar VDD, so SLEEPOUT follows SLEEP while VDDV is off.

.SUBCKT ug_hdr_x4 SLEEP SLEEPOUT VDD VDDV VSS
*.PININFO SLEEP:I SLEEPOUT:O VDD:B VDDV:B VSS:B

* SLEEP buffer
MN_B1 sleep_n SLEEP VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MP_B1 sleep_n SLEEP VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1
MN_B2 SLEEPOUT sleep_n VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1
MP_B2 SLEEPOUT sleep_n VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1

* header fingers
MP_H1 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H2 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H3 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H4 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
.ENDS ug_hdr_x4
