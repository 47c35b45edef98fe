* small_gates: 7 kit cells of small, written by flow/gates_to_spice.py
* from gates_small.v through Yosys write_spice, without physical-only cells
.subckt small_gates clk rst_n data.1 data.0 q.1 q.0 ready spare vdd_logic vss
X0 spare vdd_logic vss sg13g2_tielo
X1 high vdd_logic vss sg13g2_tiehi
X2 unconnected_1 gated vss high vdd_logic vss sg13g2_dfrbpq_1
X3 q.1 q.0 vdd_logic vss sg13g2_inv_1
X4 q.0 gated ready rst_n vdd_logic vss sg13g2_dfrbpq_1
X5 ready data.0 data.1 vdd_logic vss sg13g2_nand2_1
X6 gated clk vdd_logic vdd_logic vss sg13g2_lgcp_1
.ends small_gates
