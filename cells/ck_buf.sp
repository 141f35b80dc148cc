.subckt ck_buf ck_in clk_p clk_n vdd vss

* shared input stage
* slvt throughout, because lvt stages at ss shortened a 30 ps phase by 5 ps and the loads lost it
Nfirstp inb ck_in vdd vdd pmos_slvt nfin=27 l=20n asej=3.78e-14 adej=3.78e-14 psej=2.808e-06 pdej=2.808e-06 $ fanout under three, so a narrow phase at ss reaches full swing
Nfirstn inb ck_in vss vss nmos_slvt nfin=18 l=20n asej=2.52e-14 adej=2.52e-14 psej=1.872e-06 pdej=1.872e-06 $ fanout under three, so a narrow phase at ss reaches full swing

* true phase
Ntrueap truea inb vdd vdd pmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ small, slows the true phase to match the complement
Ntruean truea inb vss vss nmos_slvt nfin=11 l=20n asej=1.54e-14 adej=1.54e-14 psej=1.144e-06 pdej=1.144e-06 $ small, slows the true phase to match the complement
Ntruebp trueb truea vdd vdd pmos_slvt nfin=39 l=20n asej=5.46e-14 adej=5.46e-14 psej=4.056e-06 pdej=4.056e-06 $ predriver, fanout of about four
Ntruebn trueb truea vss vss nmos_slvt nfin=30 l=20n asej=4.2e-14 adej=4.2e-14 psej=3.12e-06 pdej=3.12e-06 $ predriver, fanout of about four
Ntruecp clk_p trueb vdd vdd pmos_slvt nfin=128 l=20n asej=1.792e-13 adej=1.792e-13 psej=1.331e-05 pdej=1.331e-05 $ mux tails, latches and divider in 10 ps at tt
Ntruecn clk_p trueb vss vss nmos_slvt nfin=132 l=20n asej=1.848e-13 adej=1.848e-13 psej=1.373e-05 pdej=1.373e-05 $ above the pull-up, so the output falls as early as it rises

* complement, a pass gate in place of one inverter
Ncompap compa inb vdd vdd pmos_slvt nfin=60 l=20n asej=8.4e-14 adej=8.4e-14 psej=6.24e-06 pdej=6.24e-06 $ strong, sets the complement's fall against the true rise
Ncompan compa inb vss vss nmos_slvt nfin=40 l=20n asej=5.6e-14 adej=5.6e-14 psej=4.16e-06 pdej=4.16e-06 $ drives the output stage through the pass gate
Npassp compb vss compa vdd pmos_slvt nfin=42 l=20n asej=5.88e-14 adej=5.88e-14 psej=4.368e-06 pdej=4.368e-06 $ wide, passes the rising edge
Npassn compb vdd compa vss nmos_slvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ passes the falling edge
Ncompcp clk_n compb vdd vdd pmos_slvt nfin=128 l=20n asej=1.792e-13 adej=1.792e-13 psej=1.331e-05 pdej=1.331e-05 $ same as the true output
Ncompcn clk_n compb vss vss nmos_slvt nfin=132 l=20n asej=1.848e-13 adej=1.848e-13 psej=1.373e-05 pdej=1.373e-05 $ same as the true output

* cross-coupled pair pulls the two phases together
Ncrossap compb trueb vdd vdd pmos_slvt nfin=12 l=20n asej=1.68e-14 adej=1.68e-14 psej=1.248e-06 pdej=1.248e-06 $ weak against the predrivers
Ncrossan compb trueb vss vss nmos_slvt nfin=12 l=20n asej=1.68e-14 adej=1.68e-14 psej=1.248e-06 pdej=1.248e-06 $ weak against the predrivers
Ncrossbp trueb compb vdd vdd pmos_slvt nfin=12 l=20n asej=1.68e-14 adej=1.68e-14 psej=1.248e-06 pdej=1.248e-06 $ weak against the predrivers
Ncrossbn trueb compb vss vss nmos_slvt nfin=12 l=20n asej=1.68e-14 adej=1.68e-14 psej=1.248e-06 pdej=1.248e-06 $ weak against the predrivers

* wire loads
Cw_inb inb vss {0.15f*cap_scale}
Cw_truea truea vss {0.15f*cap_scale}
Cw_trueb trueb vss {0.15f*cap_scale}
Cw_compa compa vss {0.15f*cap_scale}
Cw_compb compb vss {0.15f*cap_scale}
Cw_clk_p clk_p vss {0.15f*cap_scale}
Cw_clk_n clk_n vss {0.15f*cap_scale}
.ends ck_buf
