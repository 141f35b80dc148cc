.subckt ck_rx ck8_p ck8_n ck vdd vss

* self-biased complementary pair
* the left branch makes its own bias, which sets both tails so that the
* branch currents balance at the input common mode
Ntailp tailp bias vdd vdd pmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ carries both branches with headroom at 0.665 V
Nleftp bias ck8_p tailp vdd pmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ small, keeps the input capacitance low
Nleftn bias ck8_p tailn vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ small, keeps the input capacitance low
Nrightp amp ck8_n tailp vdd pmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ mirror of the bias branch
Nrightn amp ck8_n tailn vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ mirror of the bias branch
Ntailn tailn bias vss vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ carries both branches

* restore to full swing
Nrestoreap ckb amp vdd vdd pmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ light load on amp, trips near the bias level
Nrestorean ckb amp vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ light load on amp, trips near the bias level
Nrestorebp ck ckb vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ drives the corrector input
Nrestorebn ck ckb vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ drives the corrector input

* wire loads
Cw_tailp tailp vss {0.15f*cap_scale}
Cw_tailn tailn vss {0.15f*cap_scale}
Cw_bias bias vss {0.15f*cap_scale}
Cw_amp amp vss {0.15f*cap_scale}
Cw_ckb ckb vss {0.15f*cap_scale}
Cw_ck ck vss {0.15f*cap_scale}
.ends ck_rx
