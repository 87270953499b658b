* port lines of four sg13g2_stdcell subcircuits, bodies left out
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
