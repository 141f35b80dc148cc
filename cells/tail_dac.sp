.subckt tail_dac iref t0 t1 t2 t3 t4 t5 ibias vdd vss

* reference diode
Nref iref iref vss vss nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-6 pdej=3.328e-6 $ 1.25 uA a fin at 40 uA iref, the dac step

* dac, 67 fixed steps and six binary bits
Nfixed sum iref vss vss nmos_lvt nfin=67 l=20n asej=9.38e-14 adej=9.38e-14 psej=6.968e-6 pdej=6.968e-6 $ 67 steps keep every step under 1.5%
Xbit0 sum t0 iref vdd vss tail_dac_part steps=1
Xbit1 sum t1 iref vdd vss tail_dac_part steps=2
Xbit2 sum t2 iref vdd vss tail_dac_part steps=4
Xbit3 sum t3 iref vdd vss tail_dac_part steps=8
Xbit4 sum t4 iref vdd vss tail_dac_part steps=16
Xbit5 sum t5 iref vdd vss tail_dac_part steps=32

* pmos mirror, two to one
Nsum sum sum vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-6 pdej=1.664e-6 $ about 0.4 V drop at 110 uA, so the dac drains sit near the reference diode
Nmirror ibias sum vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-7 pdej=8.32e-7 $ half the dac sum saves current

* bias diode
Nbias ibias ibias vss vss nmos_lvt nfin=10 l=20n asej=1.4e-14 adej=1.4e-14 psej=1.04e-6 pdej=1.04e-6 $ 10 fins against 24 a unit put the typical code near 21, with room both ways
Cbias ibias vss {1p*cap_scale} $ holds ibias against kicks from the tail nodes

* wire loads
Cw_sum sum vss {0.15f*cap_scale}
Cw_ibias ibias vss {0.15f*cap_scale}
.ends

.subckt tail_dac_part sum code iref vdd vss params: steps=1

* gate switches
Npass gate code iref vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ static, carries no current once settled
Noff gate code_n vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ holds the gate at vss, static
Ninv_p code_n code vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ minimum, static code
Ninv_n code_n code vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ minimum, static code

* dac step
Nstep sum gate vss vss nmos_lvt nfin={steps} l=20n asej={1.4e-15*steps} adej={1.4e-15*steps} psej={1.04e-7*steps} pdej={1.04e-7*steps} $ one fin a step
Cw_gate gate vss {0.15f*cap_scale}
Cw_code_n code_n vss {0.15f*cap_scale}
.ends
