.subckt duty_det clk_p clk_n chop strobe det_out vdd vss

* two-section average of each phase
* the first section takes the 8 GHz ripple down to about 27 mV, and the second, far slower, leaves
* about 0.1 mV, so the comparator sees no ripple at whatever phase the logic strobes it
R1_p clk_p mid_p {4k*res_scale} $ about 90 uA peak from the clock buffer and no gate on clk8g
C1_p mid_p vss {0.1p*cap_scale} $ first pole near 0.3 ns
R2_p mid_p avg_p {11k*res_scale} $ with C2 gives 63% of a step in 8.0 ns at tt, 10.1 ns at ss and 6.1 ns at ff
C2_p avg_p vss {0.5p*cap_scale} $ swamps the comparator's kickback and the chop switches' charge
R1_n clk_n mid_n {4k*res_scale} $ same as the true phase
C1_n mid_n vss {0.1p*cap_scale} $ same as the true phase
R2_n mid_n avg_n {11k*res_scale} $ same as the true phase
C2_n avg_n vss {0.5p*cap_scale} $ same as the true phase

* chop complement
Nchopb_p chopb chop vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ four switch gates, the chop changes between strobes
Nchopb_n chopb chop vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ matches the pull-up

* chop switches, straight while chop is low
Nstraight_pn cmp_p chopb avg_p vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ passes vdd/2 with the pMOS beside it, no dc current
Nstraight_pp cmp_p chop avg_p vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ same as the nMOS, so their charge cancels
Nstraight_nn cmp_n chopb avg_n vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ same as the true side
Nstraight_np cmp_n chop avg_n vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ same as the true side
Nswap_pn cmp_p chop avg_n vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ same as the straight switches
Nswap_pp cmp_p chopb avg_n vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ same as the straight switches
Nswap_nn cmp_n chop avg_p vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ same as the straight switches
Nswap_np cmp_n chopb avg_p vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ same as the straight switches

Xcomparator cmp_p cmp_n strobe det_out vdd vss duty_det_cmp

Cw_mid_p mid_p vss {0.15f*cap_scale}
Cw_mid_n mid_n vss {0.15f*cap_scale}
Cw_avg_p avg_p vss {0.15f*cap_scale}
Cw_avg_n avg_n vss {0.15f*cap_scale}
Cw_chopb chopb vss {0.15f*cap_scale}
Cw_cmp_p cmp_p vss {0.15f*cap_scale}
Cw_cmp_n cmp_n vss {0.15f*cap_scale}
.ends

* strongarm latch and nor set-reset latch, det_out high when in_p is above in_n at the strobe's rise
.subckt duty_det_cmp in_p in_n strobe det_out vdd vss

* strobe buffer
Nstrobeb_p strobeb strobe vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ one fin of load on the logic
Nstrobeb_n strobeb strobe vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ matches the pull-up
Nfire_p fire strobeb vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ tail and four reset gates, about 12 fins
Nfire_n fire strobeb vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ fast rise of the tail gate sets the latency

* input pair and tail
Ntail tail fire vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-7 pdej=6.24e-7 $ wider than the pair, so the pair sees most of the gate drive
Nin_p drain_p in_p tail vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ slvt for gain at a 0.33 V common mode at ss
Nin_n drain_n in_n tail vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ mirror of the true side

* regenerative pairs
Nlatch_np decide_p decide_n drain_p vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ regenerates once the drains fall a threshold
Nlatch_nn decide_n decide_p drain_n vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ mirror of the true side
Nlatch_pp decide_p decide_n vdd vdd pmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ restores the winning side to vdd
Nlatch_pn decide_n decide_p vdd vdd pmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ mirror of the true side

* precharge while the strobe is low
Nreset_dp decide_p fire vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ resets within the low half of a 2 GHz strobe
Nreset_dn decide_n fire vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ mirror of the true side
Nreset_sp drain_p fire vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ clears the drain so no decision carries over
Nreset_sn drain_n fire vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ mirror of the true side

* inverters keep the latch's state off the decision nodes, which would otherwise load the two sides
* unequally and give the comparator a memory of its last decision
Nsense_pp set decide_p vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ light, equal load on both decision nodes
Nsense_pn set decide_p vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ light, equal load on both decision nodes
Nsense_np clear decide_n vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ mirror of the true side
Nsense_nn clear decide_n vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ mirror of the true side

* nor set-reset latch holds the decision while both sides are precharged
Nset_pa set_stack set vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ stack of two, twice the pull-down
Nset_pb heldb held set_stack vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ stack of two, twice the pull-down
Nset_na heldb set vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ a set pulls heldb down against the stack
Nset_nb heldb held vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ holds the state
Nclear_pa clear_stack clear vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ mirror of the set side
Nclear_pb held heldb clear_stack vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ mirror of the set side
Nclear_na held clear vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ mirror of the set side
Nclear_nb held heldb vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ mirror of the set side

* output buffer, with a dummy on heldb so the two sides stay balanced
Nout_ap outb held vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ one fin of load on the latch
Nout_an outb held vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ one fin of load on the latch
Nout_bp det_out outb vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ a flop input of the logic and its wire
Nout_bn det_out outb vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ matches the pull-up
Ndummy_p dummy heldb vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ same as the output buffer's first stage
Ndummy_n dummy heldb vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ same as the output buffer's first stage

Cw_strobeb strobeb vss {0.15f*cap_scale}
Cw_fire fire vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_drain_p drain_p vss {0.15f*cap_scale}
Cw_drain_n drain_n vss {0.15f*cap_scale}
Cw_decide_p decide_p vss {0.15f*cap_scale}
Cw_decide_n decide_n vss {0.15f*cap_scale}
Cw_set set vss {0.15f*cap_scale}
Cw_clear clear vss {0.15f*cap_scale}
Cw_held held vss {0.15f*cap_scale}
Cw_heldb heldb vss {0.15f*cap_scale}
Cw_set_stack set_stack vss {0.15f*cap_scale}
Cw_clear_stack clear_stack vss {0.15f*cap_scale}
Cw_outb outb vss {0.15f*cap_scale}
Cw_dummy dummy vss {0.15f*cap_scale}
.ends
