* behavioural stand-in of the clock path, for debugging the lane outside every sign-off bench

.subckt clock ck8_p ck8_n c0 c1 c2 c3 c4 c5 c6 clk_p clk_n vdd vss
bclk_p clk_p_ideal vss v = {vdd}/2*(1+tanh(30*(v(ck8_p)-v(ck8_n))))
bclk_n clk_n_ideal vss v = {vdd}/2*(1-tanh(30*(v(ck8_p)-v(ck8_n))))
rclk_p clk_p_ideal clk_p 2k
rclk_n clk_n_ideal clk_n 2k
cin_p ck8_p vss 2f
cin_n ck8_n vss 2f
.ends clock

* the duty detector's load on the clock, and an output that never changes
.subckt duty_det clk_p clk_n chop strobe det_out vdd vss
rin_p clk_p vss 1meg
rin_n clk_n vss 1meg
rout det_out vss 1meg
.ends duty_det
