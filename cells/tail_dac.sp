.subckt tail_dac iref t0 t1 t2 t3 t4 t5 rst_n ibias vdd vss

* reference diode
Nref iref iref vss vss nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-6 pdej=3.328e-6 $ 1.25 uA a fin at 40 uA iref, the dac step

* dac, 67 fixed steps and six binary bits
Nfixed sum iref vss vss nmos_lvt nfin=67 l=20n asej=9.38e-14 adej=9.38e-14 psej=6.968e-6 pdej=6.968e-6 $ 67 steps keep every step under 1.5%
Xbit0 sum t0 iref vss tail_dac_part steps=1
Xbit1 sum t1 iref vss tail_dac_part steps=2
Xbit2 sum t2 iref vss tail_dac_part steps=4
Xbit3 sum t3 iref vss tail_dac_part steps=8
Xbit4 sum t4 iref vss tail_dac_part steps=16
Xbit5 sum t5 iref vss tail_dac_part steps=32

* pmos mirror, 16 to 33
Nsum sum sum vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-6 pdej=1.664e-6 $ about 0.4 V drop at 160 uA, so the dac drains sit near the reference diode
Nmirror ibias sum vdd vdd pmos_lvt nfin=33 l=20n asej=4.62e-14 adej=4.62e-14 psej=3.432e-6 pdej=3.432e-6 $ about twice the dac sum keeps ibias stiff, and the odd fin puts the trained code near 20 at ss and 44 at ff

* bias diode
Nbias ibias ibias vss vss nmos_lvt nfin=44 l=20n asej=6.16e-14 adej=6.16e-14 psej=4.576e-06 pdej=4.576e-06 $ same current density as a 24-fin tail unit
Cbias ibias vss {0.5p*cap_scale} $ holds ibias against kicks from the tail nodes

* start-up
* While rst_n is low a leg four times the mirror charges ibias into a diode four times the bias diode. Both
* run at the bias diode's own current density, so ibias is within a few percent of its final level when they let go.
Ninv_p reset rst_n vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ drives two switch gates
Ninv_n reset rst_n vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ drives two switch gates
Nboost_mirror boost_drain sum vdd vdd pmos_lvt nfin=132 l=20n asej=1.848e-13 adej=1.848e-13 psej=1.3728e-5 pdej=1.3728e-5 $ four times the mirror
Nboost_on ibias rst_n boost_drain vdd pmos_lvt nfin=48 l=20n asej=6.72e-14 adej=6.72e-14 psej=4.992e-6 pdej=4.992e-6 $ small drop at 1 mA, open once rst_n is high
Nboost_diode boost_sink ibias vss vss nmos_lvt nfin=176 l=20n asej=2.464e-13 adej=2.464e-13 psej=1.83e-05 pdej=1.83e-05 $ four times the bias diode
Nboost_sink ibias reset boost_sink vss nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-6 pdej=3.328e-6 $ in the drain, so its drop leaves the boost diode's gate at ibias

* wire loads
Cw_sum sum vss {0.15f*cap_scale}
Cw_ibias ibias vss {0.15f*cap_scale}
Cw_reset reset vss {0.15f*cap_scale}
Cw_boost_drain boost_drain vss {0.15f*cap_scale}
Cw_boost_sink boost_sink vss {0.15f*cap_scale}
.ends

.subckt tail_dac_part sum code iref vss params: steps=1

* dac step, switched in its drain
* A gate switch left the step's gate on two pass devices at no current, where the operating point of a
* code sweep met a singular matrix, and it kicked iref on every code change.
Nstep drain iref vss vss nmos_lvt nfin={steps} l=20n asej={1.4e-15*steps} adej={1.4e-15*steps} psej={1.04e-7*steps} pdej={1.04e-7*steps} $ one fin a step
Nswitch sum code drain vss nmos_lvt nfin={steps} l=20n asej={1.4e-15*steps} adej={1.4e-15*steps} psej={1.04e-7*steps} pdej={1.04e-7*steps} $ one fin a step keeps the drop equal for every bit
Cw_drain drain vss {0.15f*cap_scale}
.ends
