.subckt drv_tap in_p in_n out_p out_n s0 s1 s2 s3 s4 ibias vdd vss params: fixed=0

* input pair
Nin_p out_n in_p tail vss nmos_slvt nfin={5*fixed+198} l=20n asej={7e-15*fixed+2.772e-13} adej={7e-15*fixed+2.772e-13} psej={5.2e-7*fixed+2.0592e-5} pdej={5.2e-7*fixed+2.0592e-5} $ 9 fins a switched unit and 5 a fixed unit match main at 42 units to a full post tap and keep the off side shut at 85 C
Nin_n out_p in_n tail vss nmos_slvt nfin={5*fixed+198} l=20n asej={7e-15*fixed+2.772e-13} adej={7e-15*fixed+2.772e-13} psej={5.2e-7*fixed+2.0592e-5} pdej={5.2e-7*fixed+2.0592e-5} $ matches its partner

* always-on units
* m=0 removes the device from taps without fixed units, because ngspice rejects nfin=0.
Nfixed tail ibias vss vss nmos_lvt nfin={24*max(fixed,1)} m={min(fixed,1)} l=20n asej={33.6e-15*max(fixed,1)} adej={33.6e-15*max(fixed,1)} psej={2.496e-6*max(fixed,1)} pdej={2.496e-6*max(fixed,1)} $ 24 fins a unit, as the segments

* binary segments
Xseg0 tail s0 ibias vdd vss drv_tap_part units=1
Xseg1 tail s1 ibias vdd vss drv_tap_part units=2
Xseg2 tail s2 ibias vdd vss drv_tap_part units=4
Xseg3 tail s3 ibias vdd vss drv_tap_part units=8
Xseg4 tail s4 ibias vdd vss drv_tap_part units=16

* wire loads
Cw_out_p out_p vss {0.15f*cap_scale}
Cw_out_n out_n vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
.ends

.subckt drv_tap_part tail code ibias vdd vss params: units=1

* gate switches
Npass gate code ibias vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ static, carries no current once settled
Noff gate code_n vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ holds the gate at vss, static
Ninv_p code_n code vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ minimum, static code
Ninv_n code_n code vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ minimum, static code

* tail units
Ntail tail gate vss vss nmos_lvt nfin={24*units} l=20n asej={33.6e-15*units} adej={33.6e-15*units} psej={2.496e-6*units} pdej={2.496e-6*units} $ 24 fins hold 125 uA at about 0.34 V gate, saturated from about 0.15 V drain

* wire loads
Cw_gate gate vss {0.15f*cap_scale}
Cw_code_n code_n vss {0.15f*cap_scale}
.ends
