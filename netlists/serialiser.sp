.subckt serialiser p0 p1 p2 p3 p4 p5 p6 p7 rst_n clk_p clk_n pre_d0 pre_d0b pre_d1 pre_d1b main_d0 main_d0b
+ main_d1 main_d1b post_d0 post_d0b post_d1 post_d1b clk2g vdd vdd_gbx vss

* reset and dividers
Xrst_sync rst_n clk_p div_rst_n vdd vss rst_sync
Xdiv_4g clk_p clk_n div_rst_n clk4g_i clk4g_ib clk4g_q vdd vss div2
Xdiv_2g clk4g_i clk4g_ib div_rst_n clk2g clk2g_b clk2g_q vdd vss div2

* gearbox output flops
Xgbx0 p0 clk2g gbx0 vdd_gbx vss gbx_flop
Xgbx1 p1 clk2g gbx1 vdd_gbx vss gbx_flop
Xgbx2 p2 clk2g gbx2 vdd_gbx vss gbx_flop
Xgbx3 p3 clk2g gbx3 vdd_gbx vss gbx_flop
Xgbx4 p4 clk2g gbx4 vdd_gbx vss gbx_flop
Xgbx5 p5 clk2g gbx5 vdd_gbx vss gbx_flop
Xgbx6 p6 clk2g gbx6 vdd_gbx vss gbx_flop
Xgbx7 p7 clk2g gbx7 vdd_gbx vss gbx_flop

* 8:4, stream k carries bits k and k+4 of each cycle
Xmux_stream0 gbx0 gbx4 clk2g stream0 vdd vss ddr_mux
Xmux_stream1 gbx1 gbx5 clk2g stream1 vdd vss ddr_mux
Xmux_stream2 gbx2 gbx6 clk2g stream2 vdd vss ddr_mux
Xmux_stream3 gbx3 gbx7 clk2g stream3 vdd vss ddr_mux

* 4:2, odd on the master phase leads even by a quarter period
Xmux_odd stream0 stream2 clk4g_q odd vdd vss ddr_mux
Xmux_even stream1 stream3 clk4g_i even vdd vss ddr_mux

* tap alignment, data arrives inverted so qb is the true rail
Xpre_d0 even clk_n pre_d0b pre_d0 vdd vss tap_latch
Xpre_d1 odd clk_p pre_d1b pre_d1 vdd vss tap_latch
Xmain_d0 pre_d1b clk_n main_d0b main_d0 vdd vss tap_latch
Xmain_d1 pre_d0b clk_p main_d1b main_d1 vdd vss tap_latch
Xpost_d0 main_d1b clk_n post_d0b post_d0 vdd vss tap_latch
Xpost_d1 main_d0b clk_p post_d1b post_d1 vdd vss tap_latch
.ends
