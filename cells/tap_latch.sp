.subckt tap_latch d ck q qb vdd vss

* input complement
Nin_p db d vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-7 pdej=6.24e-7 $ drives one 14-fin write gate
Nin_n db d vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-7 pdej=6.24e-7 $ matches the pull-up

* clocked write pair
Nclk tail ck vss vss nmos_slvt nfin=20 l=20n asej=2.8e-14 adej=2.8e-14 psej=2.08e-6 pdej=2.08e-6 $ shared by both sides, wider than either data device so the stack stays fast
Nset x d tail vss nmos_slvt nfin=14 l=20n asej=1.96e-14 adej=1.96e-14 psej=1.456e-6 pdej=1.456e-6 $ beats the 6-fin keeper pull-up by about two to one through the stack
Nreset y db tail vss nmos_slvt nfin=14 l=20n asej=1.96e-14 adej=1.96e-14 psej=1.456e-6 pdej=1.456e-6 $ mirror of the set side

* cross-coupled keeper
Nkeep_px x y vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-7 pdej=6.24e-7 $ raises the released side quickly and still loses to the write stack
Nkeep_nx x y vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ holds the low side while ck is low
Nkeep_py y x vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-7 pdej=6.24e-7 $ mirror of the x side
Nkeep_ny y x vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ mirror of the x side

* output drivers
* the side of x and y that is released rises slower than the other falls, so each driver has the
* stronger pull-down to bring q and qb back into line
Nq_p q x vdd vdd pmos_lvt nfin=5 l=20n asej=7e-15 adej=7e-15 psej=5.2e-7 pdej=5.2e-7 $ CML mux input and the next latch, holds the input against the mux tail's kickback
Nq_n q x vss vss nmos_lvt nfin=9 l=20n asej=1.26e-14 adej=1.26e-14 psej=9.36e-7 pdej=9.36e-7 $ falls after the slow rise of x
Nqb_p qb y vdd vdd pmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ CML mux input only
Nqb_n qb y vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-7 pdej=6.24e-7 $ falls after the slow rise of y

Cw_db db vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_x x vss {0.15f*cap_scale}
Cw_y y vss {0.15f*cap_scale}
Cw_q q vss {0.15f*cap_scale}
Cw_qb qb vss {0.15f*cap_scale}
.ends
