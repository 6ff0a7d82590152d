* ug_nand2_1 stand-in: each input reaches the gate through its own matched line (A 300 ps, B 100 ps), and Y is
* VDD less the product of the delayed inputs over VDD, so with the other input high Y is the delayed complement
.subckt ug_nand2_1 A B Y VDD VNW VSS
TA A VSS na VSS z0=50 td=300p
RA na VSS 50
TB B VSS nb VSS z0=50 td=100p
RB nb VSS 50
BY Y VSS V = V(VDD, VSS) - V(na, VSS)*V(nb, VSS)/V(VDD, VSS)
.ends ug_nand2_1
