* ug_fill_4: four-site fill with the rails, NWell, pSD and ThickGateOx and no devices

.SUBCKT ug_fill_4 VDD VNW VSS
*.PININFO VDD:B VNW:B VSS:B
.ENDS ug_fill_4
