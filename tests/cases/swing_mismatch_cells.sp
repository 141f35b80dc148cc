* cells for the swing_mismatch rewrite
.subckt tail_dac iref ibias vdd vss
Nref iref iref vss vss nmos_lvt nfin=32 l=20n $ reference
Nmirror ibias iref vss vss nmos_lvt nfin=44 l=20n
.ends

.subckt drv_tap_switch gate code ibias vdd vss
Npass gate code ibias vss nmos_lvt nfin=2 l=20n
.ends

.subckt drv_tap in_p in_n out_p out_n s0 ibias vdd vss params: fixed=0
Nfixed_p out_n in_p tail_fixed vss nmos_slvt m={min(fixed,1)} nfin=6 l=20n $ pair
Nunit_f0 tail_fixed ibias vss vss nmos_lvt m={min(fixed,1)} nfin=24 l=20n $ tail unit
Nunit_f1 tail_fixed ibias vss vss nmos_lvt m={min(max(fixed-1,0),1)} nfin=24
+ l=20n $ continued
Xswitch0 gate0 s0 ibias vdd vss drv_tap_switch
Nunit_s0_0 tail0 gate0 vss vss nmos_lvt nfin=24 l=20n
Cw_tail0 tail0 vss {0.15f*cap_scale*wire_scale}
.ends

.subckt replica ibias iref chop strobe swing_cmp vdd vss
Rgate vdd gate {112*res_scale}
Nin drain gate tail vss nmos_slvt nfin=96 l=20n $ slice
Nunit_0 tail ibias vss vss nmos_lvt nfin=24 l=20n
Nunit_1 tail ibias vss vss nmos_lvt nfin=24 l=20n
Rload vdd drain {150*res_scale}
Xreference ref iref vdd vss swing_reference
Xcompare ref drain chop strobe swing_cmp vdd vss swing_comparator
.ends

.subckt swing_reference ref iref vdd vss
Rtop vdd ref {4.29k*res_scale}
Nsink ref iref vss vss nmos_lvt nfin=16 l=20n
.ends

.subckt swing_comparator ref drain chop strobe out vdd vss
Xchop_inv chop chop_n vdd vss replica_inv
Nin_p side_p ref common vss nmos_slvt nfin=8 l=20n
Nin_n side_n drain common vss nmos_slvt nfin=8 l=20n
Xout side_p out vdd vss replica_inv $ buffer
.ends

.subckt replica_inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=20n
Nn y a vss vss nmos_lvt nfin=2 l=20n
.ends
