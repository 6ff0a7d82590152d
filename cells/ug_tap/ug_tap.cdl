* ug_tap: NWell tie to the VNW pillar on Metal2, substrate tie to the VSS rail.
* The VDD rail only passes through. The ties are wires, so the cell has no devices.

.SUBCKT ug_tap VDD VNW VSS
*.PININFO VDD:B VNW:B VSS:B
.ENDS ug_tap
