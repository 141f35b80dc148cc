.subckt drv_tap in_p in_n out_p out_n s0 s1 s2 s3 s4 ibias vdd vss params: fixed=0

* always-on units
* Every slice of the tap has its own tail node and 8 pair fins for each of its units, so an on unit sees
* the same tail node whatever the code or the tap split. Taps without fixed units are drv_tap_side.
Nfixed_p out_n in_p tail_fixed vss nmos_slvt m={min(fixed,1)} nfin={8*max(fixed,1)} l=20n asej={1.4e-15*8*max(fixed,1)} adej={1.4e-15*8*max(fixed,1)} psej={1.04e-7*8*max(fixed,1)} pdej={1.04e-7*8*max(fixed,1)} $ 8 fins a unit keep the off side under 2% of the tail at a 0.39 V input swing
Nfixed_n out_p in_n tail_fixed vss nmos_slvt m={min(fixed,1)} nfin={8*max(fixed,1)} l=20n asej={1.4e-15*8*max(fixed,1)} adej={1.4e-15*8*max(fixed,1)} psej={1.04e-7*8*max(fixed,1)} pdej={1.04e-7*8*max(fixed,1)} $ matches its partner
Nunit_f0 tail_fixed ibias vss vss nmos_lvt m={min(fixed,1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ 24 fins hold 125 uA at about 0.34 V gate, saturated from about 0.15 V drain
Nunit_f1 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-1,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f2 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-2,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f3 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-3,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f4 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-4,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f5 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-5,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f6 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-6,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f7 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-7,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f8 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-8,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f9 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-9,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f10 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-10,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f11 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-11,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f12 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-12,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f13 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-13,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f14 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-14,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f15 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-15,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f16 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-16,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f17 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-17,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f18 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-18,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f19 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-19,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f20 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-20,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f21 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-21,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f22 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-22,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f23 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-23,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f24 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-24,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f25 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-25,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f26 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-26,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f27 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-27,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f28 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-28,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f29 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-29,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f30 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-30,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f31 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-31,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f32 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-32,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f33 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-33,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f34 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-34,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f35 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-35,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f36 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-36,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f37 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-37,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f38 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-38,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f39 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-39,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f40 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-40,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_f41 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-41,0),1)} nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit

* segment 0, 1 unit
Xswitch0 gate0 s0 ibias vdd vss drv_tap_switch
Nseg0_p out_n in_p tail0 vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ 8 fins a unit
Nseg0_n out_p in_n tail0 vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ matches its partner
Nunit_s0_0 tail0 gate0 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit

* segment 1, 2 units
Xswitch1 gate1 s1 ibias vdd vss drv_tap_switch
Nseg1_p out_n in_p tail1 vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ 8 fins a unit
Nseg1_n out_p in_n tail1 vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ matches its partner
Nunit_s1_0 tail1 gate1 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s1_1 tail1 gate1 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit

* segment 2, 4 units
Xswitch2 gate2 s2 ibias vdd vss drv_tap_switch
Nseg2_p out_n in_p tail2 vss nmos_slvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ 8 fins a unit
Nseg2_n out_p in_n tail2 vss nmos_slvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ matches its partner
Nunit_s2_0 tail2 gate2 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s2_1 tail2 gate2 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s2_2 tail2 gate2 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s2_3 tail2 gate2 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit

* segment 3, 8 units
Xswitch3 gate3 s3 ibias vdd vss drv_tap_switch
Nseg3_p out_n in_p tail3 vss nmos_slvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ 8 fins a unit
Nseg3_n out_p in_n tail3 vss nmos_slvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ matches its partner
Nunit_s3_0 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_1 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_2 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_3 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_4 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_5 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_6 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_7 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit

* segment 4, 16 units
Xswitch4 gate4 s4 ibias vdd vss drv_tap_switch
Nseg4_p out_n in_p tail4 vss nmos_slvt nfin=128 l=20n asej=1.792e-13 adej=1.792e-13 psej=1.331e-05 pdej=1.331e-05 $ 8 fins a unit
Nseg4_n out_p in_n tail4 vss nmos_slvt nfin=128 l=20n asej=1.792e-13 adej=1.792e-13 psej=1.331e-05 pdej=1.331e-05 $ matches its partner
Nunit_s4_0 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_1 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_2 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_3 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_4 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_5 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_6 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_7 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_8 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_9 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_10 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_11 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_12 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_13 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_14 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s4_15 tail4 gate4 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit

* wire loads
Cw_out_p out_p vss {0.15f*cap_scale*wire_scale}
Cw_out_n out_n vss {0.15f*cap_scale*wire_scale}
Cw_tail_fixed tail_fixed vss {0.15f*cap_scale*wire_scale}
Cw_tail0 tail0 vss {0.15f*cap_scale*wire_scale}
Cw_tail1 tail1 vss {0.15f*cap_scale*wire_scale}
Cw_tail2 tail2 vss {0.15f*cap_scale*wire_scale}
Cw_tail3 tail3 vss {0.15f*cap_scale*wire_scale}
Cw_tail4 tail4 vss {0.15f*cap_scale*wire_scale}
Cw_gate0 gate0 vss {0.15f*cap_scale*wire_scale}
Cw_gate1 gate1 vss {0.15f*cap_scale*wire_scale}
Cw_gate2 gate2 vss {0.15f*cap_scale*wire_scale}
Cw_gate3 gate3 vss {0.15f*cap_scale*wire_scale}
Cw_gate4 gate4 vss {0.15f*cap_scale*wire_scale}
.ends

.subckt drv_tap_switch gate code ibias vdd vss

* gate switches
Npass gate code ibias vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ static, carries no current once settled
Noff gate code_n vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ holds the gate at vss, static
Ninv_p code_n code vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, static code
Ninv_n code_n code vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, static code

* wire loads
Cw_code_n code_n vss {0.15f*cap_scale*wire_scale}
.ends
