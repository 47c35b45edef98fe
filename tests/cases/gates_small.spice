* small_gates: kit cells of small, from its gate netlist
.subckt small_gates clk rst_n data_1 data_0 q_1 q_0 ready spare vdd_logic vss
xclock_gate gated clk vdd_logic vdd_logic vss sg13g2_lgcp_1
x_1_ ready data_0 data_1 vdd_logic vss sg13g2_nand2_1
xstage_held_1__DFF_PN0_ q_0 gated ready rst_n vdd_logic vss sg13g2_dfrbpq_1
x_2_ q_1 q_0 vdd_logic vss sg13g2_inv_1
x_3_ unconnected_1 gated vss high vdd_logic vss sg13g2_dfrbpq_1
x_4_ high vdd_logic vss sg13g2_tiehi
x_5_ spare vdd_logic vss sg13g2_tielo
.ends small_gates
