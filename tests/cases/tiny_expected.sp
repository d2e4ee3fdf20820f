.subckt tiny_gates
+ clk rst_n a sel0 sel1 q k z nb2 nb3 vdd vss
Xg mux_y vss a sel0 vdd vss sg13g2_mux2_1
Xu_ff q clk mux_y rst_n vdd vss sg13g2_dfrbpq_1
Xg_2 n11 vdd vss sg13g2_tielo
Xg_3 nb2 n11 sel1 vdd vss sg13g2_nand2b_1
Xg_4 nb3 n12 q vdd vss sg13g2_nor2b_1
Xg_5 n12 sel1 vdd vss sg13g2_inv_1
Xtie_k k vdd vss sg13g2_tiehi
Xbuf_z z a vdd vss sg13g2_buf_1
.ends tiny_gates
