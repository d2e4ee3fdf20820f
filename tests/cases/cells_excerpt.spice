* Excerpt of the IHP sg13g2 standard-cell SPICE file (Apache-2.0): the
* .subckt lines of the cells used by tiny.json, bodies left out, the
* long ones split with continuation lines to exercise the parser.
.subckt sg13g2_mux2_1 X A0
+ A1 S
+ VDD VSS
.ends
.SUBCKT sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
