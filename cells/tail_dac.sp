.subckt tail_dac iref t0 t1 t2 t3 t4 t5 rst_n ibias vdd vss

* reference diode
Nref iref iref vss vss nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-6 pdej=3.328e-6 $ 1.25 uA a fin at 40 uA iref

* pmos reference leg
* The diode is taken below the cascode, so the reference device's drain sits at vc plus one cascode
* gate drive, where every dac step's drain sits.
Nsink prime iref vss vss nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-6 pdej=3.328e-6 $ 41 to 44 uA, since its drain sits above the reference diode's
Nprime_top prime_drain prime vdd vdd pmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ the dac step density, 1.3 to 1.4 uA a fin
Nprime_cascode prime vc prime_drain vdd pmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ same density as the step cascodes

* dac, 67 fixed steps and six binary bits, each with its own cascode
* A cascode in every step holds the step's drain at the reference's level whatever ibias does, so
* the steps keep their ratio over the whole code range.
Nfixed_top fixed_drain prime vdd vdd pmos_lvt nfin=134 l=20n asej=1.876e-13 adej=1.876e-13 psej=1.394e-05 pdej=1.394e-05 $ 67 steps of two fins keep every step under 1.5%
Nfixed_cascode ibias vc fixed_drain vdd pmos_lvt nfin=134 l=20n asej=1.876e-13 adej=1.876e-13 psej=1.394e-05 pdej=1.394e-05 $ as the reference cascode
Xbit0 ibias t0 prime vc vdd vss tail_dac_part steps=1
Xbit1 ibias t1 prime vc vdd vss tail_dac_part steps=2
Xbit2 ibias t2 prime vc vdd vss tail_dac_part steps=4
Xbit3 ibias t3 prime vc vdd vss tail_dac_part steps=8
Xbit4 ibias t4 prime vc vdd vss tail_dac_part steps=16
Xbit5 ibias t5 prime vc vdd vss tail_dac_part steps=32

* bias diode under a copy of the driver pair
* The copy's gate is at a mux output's high level, so the diode's drain sits where the driver's tail
* node does. The copy's drain is ibias, not the driver's low level, so the tail units still run
* 4% over the diode's density at code 0 and 5% under it at code 63 at tt.
Ncopy ibias vdd copy_tail vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ 8 pair fins for each 24 tail fins, as in the driver
Nbias copy_tail ibias vss vss nmos_lvt nfin=48 l=20n asej=6.72e-14 adej=6.72e-14 psej=4.992e-06 pdej=4.992e-06 $ puts the trained code between 13 and 43 at every corner and crossed condition
Cbias ibias vss {0.5p*cap_scale} $ holds ibias against kicks from the tail nodes

* cascode bias
* A diode at four times the step density puts the cascodes' sources 0.07 to 0.10 V under vdd, which
* leaves the most room above ibias for the cascodes.
Nvc vc vc vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-7 pdej=8.32e-7 $ 5 uA a fin, four times the step density
Nvc_sink vc iref vss vss nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-6 pdej=3.328e-6 $ 40 uA

* start-up
* While rst_n is low a leg four times the dac at code 32 charges ibias into a diode four times the
* bias diode, under its own pair copy, whose gate is the reset line. The leg matches the dac only at
* code 32, the reset code, and leaves ibias 10% high at code 0 and low at code 63.
Ninv_p reset rst_n vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ drives three gates
Ninv_n reset rst_n vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ drives three gates
Nboost_top boost_drain prime vdd vdd pmos_lvt nfin=792 l=20n asej=1.109e-12 adej=1.109e-12 psej=8.236e-05 pdej=8.236e-05 $ four times the dac at code 32
Nboost_cascode ibias boost_gate boost_drain vdd pmos_lvt nfin=792 l=20n asej=1.109e-12 adej=1.109e-12 psej=8.236e-05 pdej=8.236e-05 $ as the step cascodes
Nboost_pass boost_gate reset vc vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ vc while in reset
Nboost_off boost_gate reset vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ vdd once released
Nboost_copy ibias reset boost_sink vss nmos_slvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ four times the copy, and the leg's switch
Nboost_diode boost_sink ibias vss vss nmos_lvt nfin=192 l=20n asej=2.688e-13 adej=2.688e-13 psej=1.997e-05 pdej=1.997e-05 $ four times the bias diode

* wire loads
Cw_prime prime vss {0.15f*cap_scale}
Cw_prime_drain prime_drain vss {0.15f*cap_scale}
Cw_fixed_drain fixed_drain vss {0.15f*cap_scale}
Cw_vc vc vss {0.15f*cap_scale}
Cw_copy_tail copy_tail vss {0.15f*cap_scale}
Cw_ibias ibias vss {0.15f*cap_scale*wire_scale} $ the gate line of every driver tail unit, with the driver's wire loads
Cw_reset reset vss {0.15f*cap_scale}
Cw_boost_drain boost_drain vss {0.15f*cap_scale}
Cw_boost_gate boost_gate vss {0.15f*cap_scale}
Cw_boost_sink boost_sink vss {0.15f*cap_scale}
.ends

.subckt tail_dac_part out code prime vc vdd vss params: steps=1

* dac step, switched at its cascode's gate
* The cascode's gate goes to vc while the bit is set and to vdd otherwise, and the step device stays
* on its shared gate. While the bit line passes mid-rail both switches are off, and Rbleed keeps the
* gate node driven there, because the tail_code sweep otherwise falls back to gmin stepping.
Nstep drain prime vdd vdd pmos_lvt nfin={2*steps} l=20n asej={2*1.4e-15*steps} adej={2*1.4e-15*steps} psej={2*1.04e-7*steps} pdej={2*1.04e-7*steps} $ two fins a step
Ncascode out gate drain vdd pmos_lvt nfin={2*steps} l=20n asej={2*1.4e-15*steps} adej={2*1.4e-15*steps} psej={2*1.04e-7*steps} pdej={2*1.04e-7*steps} $ two fins a step, as the reference cascode
Npass gate code vc vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ static
Noff gate code vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ static
Rbleed vdd gate {10meg*res_scale} $ 35 nA through the pass device, which lowers the dac current at code 63 by 0.05%
Cw_drain drain vss {0.15f*cap_scale}
Cw_gate gate vss {0.15f*cap_scale}
.ends
