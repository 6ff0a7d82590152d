* ug_nand2_1 stand-in cut off inside its gate line, with no .ends
.subckt ug_nand2_1 A B Y VDD VNW VSS
BY Y VSS V = V(VDD, VSS) - V(A, VSS)*
