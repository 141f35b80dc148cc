.subckt frontend pre_d0 pre_d0b pre_d1 pre_d1b main_d0 main_d0b main_d1 main_d1b post_d0 post_d0b post_d1 post_d1b clk_p clk_n pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 main0 main1 main2 main3 main4 tail0 tail1 tail2 tail3 tail4 tail5 iref
+ rst_n swing_chop swing_strobe swing_cmp pad_p pad_n vdd vdd_mux vdd_cal vss

* final muxes
* pre and post drive taps of at most 22 units, so four slices give about the pole of the main ten.
Xpre_mux pre_d0 pre_d0b pre_d1 pre_d1b clk_p clk_n pre_p pre_n mux_bias vdd_mux vss cml_mux slices=4
Xmain_mux main_d0 main_d0b main_d1 main_d1b clk_p clk_n main_p main_n mux_bias vdd_mux vss cml_mux slices=10
Xpost_mux post_d0 post_d0b post_d1 post_d1b clk_p clk_n post_p post_n mux_bias vdd_mux vss cml_mux slices=4

* mux tail bias
Xmux_bias iref mux_bias mux_low vdd_mux vss cml_bias
Cw_mux_bias mux_bias vss {0.15f*cap_scale*wire_scale}
Cw_mux_low mux_low vss {0.15f*cap_scale}

* driver taps, pre and post crosswise so their weights subtract
Xmain_tap main_p main_n out_p out_n main0 main1 main2 main3 main4 ibias vdd vss drv_tap fixed=42
Xpre_tap pre_p pre_n out_n out_p pre0 pre1 pre2 pre3 pre4 ibias vdd vss drv_tap_side
Xpost_tap post_p post_n out_n out_p post0 post1 post2 post3 post4 ibias vdd vss drv_tap_side

* loads and pads
Xload out_p out_n pad_p pad_n vdd vss drv_load

* tail reference
Xtail iref tail0 tail1 tail2 tail3 tail4 tail5 rst_n ibias vdd_cal vss tail_dac

* swing replica on the shared bias
Xreplica ibias iref swing_chop swing_strobe swing_cmp mux_low vdd_cal vss replica
.ends
