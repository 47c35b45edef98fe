* pin order of a few kit cells, copied from the kit's sg13g2_stdcell.spice
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
.ends
