.subckt pair clk rst_n a y vdd vss
Xu_nand _abc_1_n8 a data_0 vdd vss sg13g2_nand2b_1
Xu_inv data_1 _abc_1_n8 vdd vss sg13g2_inv_1
Xu_nor data_0 data_1 a vdd vss sg13g2_nor2b_1
Xu_ff y nc_u_ff_Q_N clk data_1 rst_n vdd vss sg13g2_dfrbp_1
.ends pair
