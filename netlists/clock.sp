.subckt clock ck8_p ck8_n c0 c1 c2 c3 c4 c5 c6 clk_p clk_n vdd vss
Xreceiver ck8_p ck8_n ck vdd vss ck_rx
Xcorrector ck c0 c1 c2 c3 c4 c5 c6 ck_dcc vdd vss dcc
Xbuffer ck_dcc clk_p clk_n vdd vss ck_buf
.ends clock
