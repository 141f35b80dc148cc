.subckt replica ibias iref chop strobe swing_cmp vdd vss

* gate at the high level of the main mux output
Rgate vdd gate {112*res_scale} $ one load of the ten-slice main mux

* slice of 16 units, one side of the driver pair
Nin drain gate tail vss nmos_slvt nfin=96 l=20n asej=1.344e-13 adej=1.344e-13 psej=9.984e-6 pdej=9.984e-6 $ 6 fins a unit as in the driver, so the tail node sits where the driver's does
Nunit_0 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ the driver's tail unit
Nunit_1 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_2 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_3 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_4 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_5 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_6 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_7 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_8 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_9 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_10 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_11 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_12 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_13 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_14 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit
Nunit_15 tail ibias vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-6 pdej=2.496e-6 $ as the first unit

* load
* Four times the 37.5 ohm that the driver's on side sees with the far end (50 ohm beside 150 ohm), so the
* drain sits at the driver's low level and the drop is a quarter-scale copy of I times the on-die load.
Rload vdd drain {150*res_scale} $ four times 37.5 ohm for a quarter of the units

* target
Xreference ref iref vdd vss swing_reference

* chopped comparator
Xcompare ref drain chop strobe swing_cmp vdd vss swing_comparator

* wire loads
Cw_gate gate vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_drain drain vss {0.15f*cap_scale}
.ends

.subckt swing_reference ref iref vdd vss

* divider of vdd with a mirror of iref drawn through it
* Four fifths of the 0.3 V drop aimed at tt follow vdd and one fifth follows iref times res_scale, so the
* trained current falls by less at ss than with a plain divider, which keeps the ss launch swing near 0.35 Vppd.
Rtop vdd ref {4.29k*res_scale} $ with Rbottom, 0.343 of vdd below vdd
Rbottom ref vss {8.22k*res_scale} $ 2.82 kohm seen from ref with Rtop
Nsink ref iref vss vss nmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-6 pdej=1.664e-6 $ about 20 uA from the tail_dac reference's 1.25 uA a fin
Cref ref vss {1p*cap_scale} $ holds ref against the comparator's kickback
Cw_ref ref vss {0.15f*cap_scale}
.ends

.subckt swing_comparator ref drain chop strobe out vdd vss

* chopper
* With chop low, out is high when the replica drain is below ref, so its drop exceeds the target.
Xchop_inv chop chop_n vdd vss replica_inv
Xstraight_p ref inp chop_n chop vdd vss replica_tgate
Xstraight_n drain inn chop_n chop vdd vss replica_tgate
Xswapped_p drain inp chop chop_n vdd vss replica_tgate
Xswapped_n ref inn chop chop_n vdd vss replica_tgate

* strongarm latch, outputs high while strobe is low
Ntail common strobe vss vss nmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-7 pdej=8.32e-7 $ sets the integration current
Nin_p side_p inp common vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-7 pdej=8.32e-7 $ slvt, inputs sit near 0.4 V
Nin_n side_n inn common vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-7 pdej=8.32e-7 $ matches its partner
Nlatch_p out_n out_p side_p vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ regenerates
Nlatch_n out_p out_n side_n vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ matches its partner
Nup_p out_n out_p vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ regenerates
Nup_n out_p out_n vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ matches its partner
Nreset_p out_p strobe vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ precharge
Nreset_n out_n strobe vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ precharge
Nreset_side_p side_p strobe vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ clears the last decision's memory
Nreset_side_n side_n strobe vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ clears the last decision's memory

* set-reset latch holds the decision until the next strobe
* Inverters load out_p and out_n alike whatever the latch holds, because a latch gate on them would favour its own state.
Xset_inv out_n set vdd vss replica_inv
Xclear_inv out_p clear vdd vss replica_inv
Xset set held held_n vdd vss replica_nor
Xclear clear held_n held vdd vss replica_nor
Xout held_n out vdd vss replica_inv

* wire loads
Cw_chop_n chop_n vss {0.15f*cap_scale}
Cw_inp inp vss {0.15f*cap_scale}
Cw_inn inn vss {0.15f*cap_scale}
Cw_common common vss {0.15f*cap_scale}
Cw_side_p side_p vss {0.15f*cap_scale}
Cw_side_n side_n vss {0.15f*cap_scale}
Cw_out_p out_p vss {0.15f*cap_scale}
Cw_out_n out_n vss {0.15f*cap_scale}
Cw_set set vss {0.15f*cap_scale}
Cw_clear clear vss {0.15f*cap_scale}
Cw_held held vss {0.15f*cap_scale}
Cw_held_n held_n vss {0.15f*cap_scale}
.ends

.subckt replica_nor a b y vdd vss
Np_a stack a vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ small, static between strobes
Np_b y b stack vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ small, static between strobes
Nn_a y a vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ minimum
Nn_b y b vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ minimum
Cw_stack stack vss {0.15f*cap_scale}
.ends

.subckt replica_inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ drives the logic input
Nn y a vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ drives the logic input
.ends

.subckt replica_tgate a y on off vdd vss
Nn a on y vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ passes levels near 0.4 V with the pmos
Np a off y vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ carries the level above about 0.35 V
.ends
