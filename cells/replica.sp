.subckt replica ibias iref chop strobe swing_cmp mux_low vdd vss

* gates at the high and low levels of the main mux output
Rgate vdd gate {112*res_scale} $ one load of the ten-slice main mux
Rgate_off mux_low gate_off {112*res_scale} $ as the on side

* slice of 64 units, a quarter of the driver pair
* Each tail unit is a quarter of a driver tail unit at its current density, and the pair is split in
* the same way. Every unit is its own instance, so that threshold mismatch averages over the array.
Nin_0 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ 8 pair fins for each 24 tail fins as in the driver, so the tail node sits where the driver's does
Nin_1 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_2 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_3 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_4 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_5 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_6 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_7 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_8 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_9 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_10 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_11 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_12 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_13 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_14 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Nin_15 drain gate tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first pair unit
Noff_0 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ off side, as the first pair unit
Noff_1 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_2 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_3 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_4 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_5 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_6 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_7 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_8 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_9 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_10 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_11 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_12 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_13 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_14 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Noff_15 drain_off gate_off tail vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ as the first off unit
Nunit_0 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ a quarter of the driver's 24-fin unit
Nunit_1 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_2 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_3 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_4 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_5 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_6 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_7 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_8 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_9 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_10 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_11 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_12 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_13 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_14 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_15 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_16 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_17 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_18 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_19 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_20 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_21 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_22 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_23 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_24 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_25 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_26 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_27 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_28 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_29 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_30 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_31 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_32 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_33 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_34 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_35 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_36 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_37 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_38 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_39 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_40 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_41 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_42 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_43 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_44 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_45 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_46 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_47 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_48 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_49 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_50 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_51 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_52 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_53 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_54 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_55 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_56 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_57 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_58 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_59 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_60 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_61 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_62 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit
Nunit_63 tail ibias vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ as the first unit

* loads
* Four times the 37.5 ohm that the driver's on side sees with the far end (50 ohm beside 150 ohm), so the
* drain sits at the driver's low level and the drop is a quarter-scale copy of I times the on-die load.
* The target divider hangs from the off side's drain, and that drain's load is 150 ohm over the
* divider's ratio, so the off side's current moves ref exactly as far as it lowers the launched swing.
Rload vdd drain {150*res_scale} $ four times 37.5 ohm for a quarter of the units
Rload_off vdd drain_off {223.1*res_scale} $ 150 ohm times 12.51k over 8.41k

* target
Xreference ref iref drain_off vss swing_reference

* chopped comparator
Xcompare ref drain chop strobe swing_cmp vdd vss swing_comparator

* wire loads
Cw_gate gate vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_drain drain vss {0.15f*cap_scale}
Cw_gate_off gate_off vss {0.15f*cap_scale}
Cw_drain_off drain_off vss {0.15f*cap_scale}
.ends

.subckt swing_reference ref iref top vss

* divider of top with a mirror of iref drawn through it
* Four fifths of the 0.3 V drop aimed at tt follow the supply and one fifth follows iref times res_scale, so
* the trained current falls by less at ss than with a plain divider, which keeps the ss launch swing near 0.35 Vppd.
Rtop top ref {4.10k*res_scale} $ with Rbottom, 0.328 of top below top
Rbottom ref vss {8.41k*res_scale} $ 2.76 kohm seen from ref with Rtop

* sink of 16 one-fin mirrors of the tail_dac reference, each its own instance
* The sinks run in weak inversion at 1.25 uA each, where a millivolt of threshold moves the target by
* more than a millivolt, so the array averages their mismatch.
Nsink_0 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ one reference fin, 1.25 uA
Nsink_1 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_2 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_3 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_4 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_5 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_6 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_7 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_8 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_9 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_10 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_11 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_12 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_13 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_14 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink
Nsink_15 ref iref vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first sink

* The divider is compensated, so ref follows a move of top at once and at the divider's own ratio.
* A plain 1 pF to vss gave the off side's effect on ref a 2 ns time constant.
Cref_top top ref {0.672p*cap_scale} $ with Cref_bottom, 1 pF holds ref against the comparator's kickback
Cref_bottom ref vss {0.328p*cap_scale} $ Cref_top times 4.10k over 8.41k, so both arms have one time constant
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
* The input pair and the regenerating pairs are arrays of one-fin instances, because the offset follows
* each pair's threshold difference and averages over the array.
Ntail common strobe vss vss nmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ sets the integration current
Nin_p0 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ slvt, inputs sit near 0.4 V
Nin_p1 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p2 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p3 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p4 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p5 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p6 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p7 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p8 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p9 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p10 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p11 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p12 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p13 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p14 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_p15 side_p inp common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n0 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n1 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n2 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n3 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n4 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n5 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n6 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n7 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n8 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n9 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n10 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n11 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n12 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n13 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n14 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nin_n15 side_n inn common vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first input unit
Nlatch_p0 out_n out_p side_p vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ regenerates
Nlatch_p1 out_n out_p side_p vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_p2 out_n out_p side_p vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_p3 out_n out_p side_p vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_p4 out_n out_p side_p vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_p5 out_n out_p side_p vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_p6 out_n out_p side_p vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_p7 out_n out_p side_p vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_n0 out_p out_n side_n vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_n1 out_p out_n side_n vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_n2 out_p out_n side_n vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_n3 out_p out_n side_n vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_n4 out_p out_n side_n vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_n5 out_p out_n side_n vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_n6 out_p out_n side_n vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nlatch_n7 out_p out_n side_n vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first latch unit
Nup_p0 out_n out_p vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ regenerates
Nup_p1 out_n out_p vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first pull-up unit
Nup_p2 out_n out_p vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first pull-up unit
Nup_p3 out_n out_p vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first pull-up unit
Nup_n0 out_p out_n vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first pull-up unit
Nup_n1 out_p out_n vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first pull-up unit
Nup_n2 out_p out_n vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first pull-up unit
Nup_n3 out_p out_n vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ as the first pull-up unit
Nreset_p out_p strobe vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge
Nreset_n out_n strobe vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ precharge
Nreset_side_p side_p strobe vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ clears the last decision's memory
Nreset_side_n side_n strobe vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ clears the last decision's memory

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
