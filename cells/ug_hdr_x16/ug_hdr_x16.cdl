* ug_hdr_x16: PMOS sleep header, sixteen fingers from the VDD pillar to the VDDV rail, off while SLEEP is high.
* The SLEEP buffer and the NWell run from the pillar VDD, so SLEEPOUT follows SLEEP while VDDV is off.

.SUBCKT ug_hdr_x16 SLEEP SLEEPOUT VDD VDDV VSS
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
MP_H5 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H6 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H7 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H8 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H9 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H10 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H11 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H12 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H13 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H14 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H15 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
MP_H16 VDDV SLEEPOUT VDD VDD sg13_hv_pmos w=1.21u l=0.40u ng=1
.ENDS ug_hdr_x16
