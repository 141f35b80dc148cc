* whole lane: clock path, serialiser and front end
* supplies by block group: driver and pads, final muxes, clock path, serialiser, calibration;
* vdd_gbx feeds the gearbox output flops alone

.subckt lane ck8_p ck8_n rst_n p0 p1 p2 p3 p4 p5 p6 p7
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 tail0 tail1 tail2 tail3 tail4 tail5
+ pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 main0 main1 main2 main3 main4
+ iref det_chop det_strobe det_out swing_chop swing_strobe swing_cmp pad_p pad_n clk2g
+ vdd_drv vdd_mux vdd_clk vdd_ser vdd_cal vdd_gbx vss

xclock ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 clk_p clk_n vdd_clk vss clock
xdetector clk_p clk_n det_chop det_strobe det_out vdd_cal vss duty_det

xser p0 p1 p2 p3 p4 p5 p6 p7 rst_n clk_p clk_n
+ pre_d0 pre_d0b pre_d1 pre_d1b main_d0 main_d0b main_d1 main_d1b post_d0 post_d0b post_d1 post_d1b
+ clk2g vdd_ser vdd_gbx vss serialiser

xfe pre_d0 pre_d0b pre_d1 pre_d1b main_d0 main_d0b main_d1 main_d1b post_d0 post_d0b post_d1 post_d1b
+ clk_p clk_n pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 main0 main1 main2 main3 main4
+ tail0 tail1 tail2 tail3 tail4 tail5 iref rst_n swing_chop swing_strobe swing_cmp pad_p pad_n vdd_drv vdd_mux vdd_cal vss frontend

* wire loads between blocks
* the final muxes' clock and data inputs multiply wire_scale with the muxes and the driver
cw_clk_p clk_p vss {0.15f*cap_scale*wire_scale}
cw_clk_n clk_n vss {0.15f*cap_scale*wire_scale}
cw_pre_d0 pre_d0 vss {0.15f*cap_scale*wire_scale}
cw_pre_d0b pre_d0b vss {0.15f*cap_scale*wire_scale}
cw_pre_d1 pre_d1 vss {0.15f*cap_scale*wire_scale}
cw_pre_d1b pre_d1b vss {0.15f*cap_scale*wire_scale}
cw_main_d0 main_d0 vss {0.15f*cap_scale*wire_scale}
cw_main_d0b main_d0b vss {0.15f*cap_scale*wire_scale}
cw_main_d1 main_d1 vss {0.15f*cap_scale*wire_scale}
cw_main_d1b main_d1b vss {0.15f*cap_scale*wire_scale}
cw_post_d0 post_d0 vss {0.15f*cap_scale*wire_scale}
cw_post_d0b post_d0b vss {0.15f*cap_scale*wire_scale}
cw_post_d1 post_d1 vss {0.15f*cap_scale*wire_scale}
cw_post_d1b post_d1b vss {0.15f*cap_scale*wire_scale}
cw_clk2g clk2g vss {0.15f*cap_scale}
cw_det_out det_out vss {0.15f*cap_scale}
cw_swing_cmp swing_cmp vss {0.15f*cap_scale}
.ends lane
