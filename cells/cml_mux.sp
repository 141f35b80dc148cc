.subckt cml_mux d0_p d0_n d1_p d1_n ck_p ck_n q_p q_n vdd vss params: slices=10

* loads
Rload_p vdd q_p {1120/slices*res_scale}
Rload_n vdd q_n {1120/slices*res_scale}

* d0 pair, on while ck_p is high
Nd0_p q_n d0_p tail0 vss nmos_slvt nfin={10*slices} l=20n asej={14e-15*slices} adej={14e-15*slices} psej={1.04e-6*slices} pdej={1.04e-6*slices} $ near full current density at 0.7 V gate, sets about 0.36 mA a slice with the load
Nd0_n q_p d0_n tail0 vss nmos_slvt nfin={10*slices} l=20n asej={14e-15*slices} adej={14e-15*slices} psej={1.04e-6*slices} pdej={1.04e-6*slices} $ matches its partner
Nck0 tail0 ck_p vss vss nmos_slvt nfin={32*slices} l=20n asej={44.8e-15*slices} adej={44.8e-15*slices} psej={3.328e-6*slices} pdej={3.328e-6*slices} $ three times the data device, so the current commutes near the clock crossing

* d1 pair, on while ck_n is high
Nd1_p q_n d1_p tail1 vss nmos_slvt nfin={10*slices} l=20n asej={14e-15*slices} adej={14e-15*slices} psej={1.04e-6*slices} pdej={1.04e-6*slices} $ as d0 pair
Nd1_n q_p d1_n tail1 vss nmos_slvt nfin={10*slices} l=20n asej={14e-15*slices} adej={14e-15*slices} psej={1.04e-6*slices} pdej={1.04e-6*slices} $ as d0 pair
Nck1 tail1 ck_n vss vss nmos_slvt nfin={32*slices} l=20n asej={44.8e-15*slices} adej={44.8e-15*slices} psej={3.328e-6*slices} pdej={3.328e-6*slices} $ as d0 tail

* wire loads
Cw_q_p q_p vss {0.15f*cap_scale*wire_scale}
Cw_q_n q_n vss {0.15f*cap_scale*wire_scale}
Cw_tail0 tail0 vss {0.15f*cap_scale*wire_scale}
Cw_tail1 tail1 vss {0.15f*cap_scale*wire_scale}
.ends
