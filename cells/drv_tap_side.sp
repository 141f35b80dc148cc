.subckt drv_tap_side in_p in_n out_p out_n s0 s1 s2 s3 s4 ibias vdd vss

* drv_tap's five segments without its fixed slice, for the pre and post taps. ngspice evaluates a
* device with m=0 at every iteration, so the side taps leave the slice out rather than zero it. Each
* segment's pair takes its inputs through its switch, which holds an off pair shut.

* segment 0, 1 unit
Xswitch0 gate0 pair_p0 pair_n0 in_p in_n s0 ibias vdd vss drv_tap_side_switch units=1
Nseg0_p out_n pair_p0 tail0 vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ 8 fins a unit
Nseg0_n out_p pair_n0 tail0 vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ matches its partner
Nunit_s0_0 tail0 gate0 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ 24 fins hold 125 uA at about 0.34 V gate, saturated from about 0.15 V drain

* segment 1, 2 units
Xswitch1 gate1 pair_p1 pair_n1 in_p in_n s1 ibias vdd vss drv_tap_side_switch units=2
Nseg1_p out_n pair_p1 tail1 vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ 8 fins a unit
Nseg1_n out_p pair_n1 tail1 vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ matches its partner
Nunit_s1_0 tail1 gate1 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s1_1 tail1 gate1 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit

* segment 2, 4 units
Xswitch2 gate2 pair_p2 pair_n2 in_p in_n s2 ibias vdd vss drv_tap_side_switch units=4
Nseg2_p out_n pair_p2 tail2 vss nmos_slvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ 8 fins a unit
Nseg2_n out_p pair_n2 tail2 vss nmos_slvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ matches its partner
Nunit_s2_0 tail2 gate2 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s2_1 tail2 gate2 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s2_2 tail2 gate2 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s2_3 tail2 gate2 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit

* segment 3, 8 units
Xswitch3 gate3 pair_p3 pair_n3 in_p in_n s3 ibias vdd vss drv_tap_side_switch units=8
Nseg3_p out_n pair_p3 tail3 vss nmos_slvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ 8 fins a unit
Nseg3_n out_p pair_n3 tail3 vss nmos_slvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ matches its partner
Nunit_s3_0 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_1 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_2 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_3 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_4 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_5 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_6 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit
Nunit_s3_7 tail3 gate3 vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ as the first unit

* segment 4, 16 units
Xswitch4 gate4 pair_p4 pair_n4 in_p in_n s4 ibias vdd vss drv_tap_side_switch units=16
Nseg4_p out_n pair_p4 tail4 vss nmos_slvt nfin=128 l=20n asej=1.792e-13 adej=1.792e-13 psej=1.331e-05 pdej=1.331e-05 $ 8 fins a unit
Nseg4_n out_p pair_n4 tail4 vss nmos_slvt nfin=128 l=20n asej=1.792e-13 adej=1.792e-13 psej=1.331e-05 pdej=1.331e-05 $ matches its partner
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

* drv_tap_switch with the pair's input gates added, under a name of its own because this file must
* stand alone and ngspice refuses a subcircuit defined twice
.subckt drv_tap_side_switch gate pair_p pair_n in_p in_n code ibias vdd vss params: units=1

* gate switches
Npass gate code ibias vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ static, carries no current once settled
Noff gate code_n vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ holds the gate at vss, static
Ninv_p code_n code vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, static code
Ninv_n code_n code vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, static code

* pair inputs
* An off segment's pair must not follow the data. With its gates switching, the pair hands its floating
* tail and the tail units' drains from one pad to the other on every change, which pulls the pads toward
* each other for half a bit. The gates are cut from the mux and held at vss instead.
Npass_pn pair_p code in_p vss nmos_lvt nfin={2*units} l=20n asej={2.8e-15*units} adej={2.8e-15*units} psej={2.08e-7*units} pdej={2.08e-7*units} $ 2 fins a unit, 1 and 4 gave a larger pre step at the pads in mid-bit
Npass_pp pair_p code_n in_p vdd pmos_lvt nfin={2*units} l=20n asej={2.8e-15*units} adej={2.8e-15*units} psej={2.08e-7*units} pdej={2.08e-7*units} $ passes the high level that the nMOS cannot
Npass_nn pair_n code in_n vss nmos_lvt nfin={2*units} l=20n asej={2.8e-15*units} adej={2.8e-15*units} psej={2.08e-7*units} pdej={2.08e-7*units} $ as its partner
Npass_np pair_n code_n in_n vdd pmos_lvt nfin={2*units} l=20n asej={2.8e-15*units} adej={2.8e-15*units} psej={2.08e-7*units} pdej={2.08e-7*units} $ as its partner
Nhold_p pair_p code_n vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static
Nhold_n pair_n code_n vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static

* wire loads
Cw_code_n code_n vss {0.15f*cap_scale*wire_scale}
Cw_pair_p pair_p vss {0.15f*cap_scale*wire_scale}
Cw_pair_n pair_n vss {0.15f*cap_scale*wire_scale}
.ends
