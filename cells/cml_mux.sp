.subckt cml_mux d0_p d0_n d1_p d1_n ck_p ck_n q_p q_n bias vdd vss params: slices=10

* loads
Rload_p vdd q_p {1100/slices*res_scale} $ above 1000 ohm to cut the current that the stack must carry at ss, within the 10 ps pole
Rload_n vdd q_n {1100/slices*res_scale}

* data buffers
* Each rail is inverted onto the gates of the other rail's branch, so the function is unchanged. The
* tap latch then drives 5 fins a slice in place of 29, and its slow rising edge no longer sets the
* time constant of an edge launched right after it.
Nbuf0_p_up g0_p d0_n vdd vdd pmos_lvt nfin={3*slices} l=20n asej={4.2e-15*slices} adej={4.2e-15*slices} psej={3.12e-07*slices} pdej={3.12e-07*slices} $ the rising gate turns its branch on, so the pull-up is the wider
Nbuf0_p_down g0_p d0_n vss vss nmos_lvt nfin={2*slices} l=20n asej={2.8e-15*slices} adej={2.8e-15*slices} psej={2.08e-07*slices} pdej={2.08e-07*slices}
Nbuf0_n_up g0_n d0_p vdd vdd pmos_lvt nfin={3*slices} l=20n asej={4.2e-15*slices} adej={4.2e-15*slices} psej={3.12e-07*slices} pdej={3.12e-07*slices}
Nbuf0_n_down g0_n d0_p vss vss nmos_lvt nfin={2*slices} l=20n asej={2.8e-15*slices} adej={2.8e-15*slices} psej={2.08e-07*slices} pdej={2.08e-07*slices}
Nbuf1_p_up g1_p d1_n vdd vdd pmos_lvt nfin={3*slices} l=20n asej={4.2e-15*slices} adej={4.2e-15*slices} psej={3.12e-07*slices} pdej={3.12e-07*slices}
Nbuf1_p_down g1_p d1_n vss vss nmos_lvt nfin={2*slices} l=20n asej={2.8e-15*slices} adej={2.8e-15*slices} psej={2.08e-07*slices} pdej={2.08e-07*slices}
Nbuf1_n_up g1_n d1_p vdd vdd pmos_lvt nfin={3*slices} l=20n asej={4.2e-15*slices} adej={4.2e-15*slices} psej={3.12e-07*slices} pdej={3.12e-07*slices}
Nbuf1_n_down g1_n d1_p vss vss nmos_lvt nfin={2*slices} l=20n asej={2.8e-15*slices} adej={2.8e-15*slices} psej={2.08e-07*slices} pdej={2.08e-07*slices}

* The clocked switches sit between the outputs and the data devices. An idle pair's data change then
* moves only its own inner nodes and draws no charge from the outputs, as a floating shared tail did.

* d0 branches, on while ck_p is high
Nck0_p q_n ck_p m0_p vss nmos_slvt nfin={30*slices} l=20n asej={4.2e-14*slices} adej={4.2e-14*slices} psej={3.12e-06*slices} pdej={3.12e-06*slices} $ 30 fins carry the ss current with the output 0.4 V down, and each fin more loads the output
Nd0_p m0_p g0_p s vss nmos_slvt nfin={28*slices} l=20n asej={3.92e-14*slices} adej={3.92e-14*slices} psej={2.912e-06*slices} pdej={2.912e-06*slices} $ in triode, 28 fins keep its drop near 0.1 V at ss
Nhold0_p m0_p g0_p vdd vdd pmos_lvt nfin={slices} l=20n asej={1.4e-15*slices} adej={1.4e-15*slices} psej={1.04e-7*slices} pdej={1.04e-7*slices} $ keeps an off branch's inner node at vdd, so its switch draws nothing from the high output at launch
Nck0_n q_p ck_p m0_n vss nmos_slvt nfin={30*slices} l=20n asej={4.2e-14*slices} adej={4.2e-14*slices} psej={3.12e-06*slices} pdej={3.12e-06*slices}
Nd0_n m0_n g0_n s vss nmos_slvt nfin={28*slices} l=20n asej={3.92e-14*slices} adej={3.92e-14*slices} psej={2.912e-06*slices} pdej={2.912e-06*slices}
Nhold0_n m0_n g0_n vdd vdd pmos_lvt nfin={slices} l=20n asej={1.4e-15*slices} adej={1.4e-15*slices} psej={1.04e-7*slices} pdej={1.04e-7*slices}

* d1 branches, on while ck_n is high
Nck1_p q_n ck_n m1_p vss nmos_slvt nfin={30*slices} l=20n asej={4.2e-14*slices} adej={4.2e-14*slices} psej={3.12e-06*slices} pdej={3.12e-06*slices}
Nd1_p m1_p g1_p s vss nmos_slvt nfin={28*slices} l=20n asej={3.92e-14*slices} adej={3.92e-14*slices} psej={2.912e-06*slices} pdej={2.912e-06*slices}
Nhold1_p m1_p g1_p vdd vdd pmos_lvt nfin={slices} l=20n asej={1.4e-15*slices} adej={1.4e-15*slices} psej={1.04e-7*slices} pdej={1.04e-7*slices}
Nck1_n q_p ck_n m1_n vss nmos_slvt nfin={30*slices} l=20n asej={4.2e-14*slices} adej={4.2e-14*slices} psej={3.12e-06*slices} pdej={3.12e-06*slices}
Nd1_n m1_n g1_n s vss nmos_slvt nfin={28*slices} l=20n asej={3.92e-14*slices} adej={3.92e-14*slices} psej={2.912e-06*slices} pdej={2.912e-06*slices}
Nhold1_n m1_n g1_n vdd vdd pmos_lvt nfin={slices} l=20n asej={1.4e-15*slices} adej={1.4e-15*slices} psej={1.04e-7*slices} pdej={1.04e-7*slices}

* tail current from cml_bias
* Both pairs share one source. With a source for each pair, the idle pair's tail node fell to vss,
* and refilling it from the output at every launch dipped the low output by 5% of the swing at ff
* with high passives. The shared node instead takes the charge of an idle pair's inner node when its
* data changes, which Cs absorbs.
Nsource s bias vss vss nmos_slvt nfin={160*slices} l=20n asej={2.24e-13*slices} adej={2.24e-13*slices} psej={1.664e-05*slices} pdej={1.664e-05*slices} $ slvt and wide, so that it takes under 0.1 V of the stack at ss
Cs s vss {20f*slices*cap_scale} $ cut the kick at tt and ss_cold by about a third

* wire loads
Cw_q_p q_p vss {0.15f*cap_scale*wire_scale}
Cw_q_n q_n vss {0.15f*cap_scale*wire_scale}
Cw_m0_p m0_p vss {0.15f*cap_scale*wire_scale}
Cw_m0_n m0_n vss {0.15f*cap_scale*wire_scale}
Cw_m1_p m1_p vss {0.15f*cap_scale*wire_scale}
Cw_m1_n m1_n vss {0.15f*cap_scale*wire_scale}
Cw_g0_p g0_p vss {0.15f*cap_scale*wire_scale}
Cw_g0_n g0_n vss {0.15f*cap_scale*wire_scale}
Cw_g1_p g1_p vss {0.15f*cap_scale*wire_scale}
Cw_g1_n g1_n vss {0.15f*cap_scale*wire_scale}
Cw_s s vss {0.15f*cap_scale*wire_scale}
.ends
