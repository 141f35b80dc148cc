.subckt other a b
R1 a b 1k
.ends

.subckt frontend main_p main_n post_p post_n m0 q0 iref swing_chop swing_strobe swing_cmp pad_p pad_n
+ vdd vss

* taps
Xmain_tap main_p main_n out_p out_n m0 ibias vdd vss drv_tap fixed=42
Xpost_tap post_p post_n out_n out_p q0 ibias vdd vss drv_tap_side
Xload out_p out_n pad_p pad_n vdd vss drv_load
Xtail iref ibias vdd vss tail_dac

* swing replica on the shared bias
Xreplica ibias iref swing_chop swing_strobe
+ swing_cmp vdd vss replica $ two lines
Xcopy ibias vdd vss replica_inv
.ends
