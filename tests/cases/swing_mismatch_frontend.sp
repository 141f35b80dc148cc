.subckt frontend main_p main_n pre_p pre_n post_p post_n m0 p0 q0 iref pad_p pad_n
+ vdd vss
Xmain_tap main_p main_n out_p out_n m0 ibias vdd vss drv_tap fixed=42
Xpre_tap pre_p pre_n out_n out_p p0 ibias vdd vss drv_tap fixed=0
Xpost_tap post_p post_n out_n out_p q0 ibias vdd vss drv_tap fixed=0
Xtail iref ibias vdd vss tail_dac
Xreplica ibias iref 0 0 cmp vdd vss replica
.ends
