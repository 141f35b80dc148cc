.subckt ddr_mux d0 d1 ck q vdd vss

* local clock complements
* the mux select gets its own light inverter, because a rising output waits for it
Nckb_p ckb ck vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ six clocked latch gates, 9 fins
Nckb_n ckb ck vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ matches the pull-up
Nckb_mux_p ckb_mux ck vdd vdd pmos_slvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ two 4-fin mux gates only
Nckb_mux_n ckb_mux ck vss vss nmos_slvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ matches the pull-up

* d0 waits in a latch that is open while ck is low
Xfirst d0 ckb ck first vdd vss ddr_mux_part

* d1 is taken by a flop on the rising edge
Xmaster d1 ckb ck master vdd vss ddr_mux_part
Xsecond master ck ckb second vdd vss ddr_mux_part

* output mux, first while ck is high and second while ck is low
Nfirst_p first_up first vdd vdd pmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ pair with the clocked device below
Nfirst_pc select_b ckb_mux first_up vdd pmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ one output inverter of load
Nfirst_nc select_b ck first_down vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ one output inverter of load
Nfirst_n first_down first vss vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ pair with the clocked device above
Nsecond_p second_up second vdd vdd pmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ same as the first branch
Nsecond_pc select_b ck second_up vdd pmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ same as the first branch
Nsecond_nc select_b ckb_mux second_down vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ same as the first branch
Nsecond_n second_down second vss vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ same as the first branch

* output driver
Nq_p q select_b vdd vdd pmos_slvt nfin=5 l=20n asej=7e-15 adej=7e-15 psej=5.2e-7 pdej=5.2e-7 $ a tap latch or ddr_mux input and wire at 8 Gb/s
Nq_n q select_b vss vss nmos_slvt nfin=5 l=20n asej=7e-15 adej=7e-15 psej=5.2e-7 pdej=5.2e-7 $ matches the pull-up

Cw_ckb ckb vss {0.15f*cap_scale}
Cw_ckb_mux ckb_mux vss {0.15f*cap_scale}
Cw_first_up first_up vss {0.15f*cap_scale}
Cw_first_down first_down vss {0.15f*cap_scale}
Cw_second_up second_up vss {0.15f*cap_scale}
Cw_second_down second_down vss {0.15f*cap_scale}
Cw_select_b select_b vss {0.15f*cap_scale}
Cw_q q vss {0.15f*cap_scale}
.ends

* static latch, open while clk is high
.subckt ddr_mux_part d clk clkb q vdd vss

* clocked input inverter
Nin_p pull_up d vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ a few fins of load, 125 ps to settle
Nin_pc state clkb pull_up vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ in series with the data device
Nin_nc state clk pull_down vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ in series with the data device
Nin_n pull_down d vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ in series with the clocked device

* output inverter
Nout_p q state vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ keeper and one mux branch
Nout_n q state vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ matches the pull-up

* clocked keeper
Nkeep_p keep_up q vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ smallest device, only holds state
Nkeep_pc state clk keep_up vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ off while the input writes
Nkeep_nc state clkb keep_down vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ off while the input writes
Nkeep_n keep_down q vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ smallest device, only holds state

Cw_pull_up pull_up vss {0.15f*cap_scale}
Cw_pull_down pull_down vss {0.15f*cap_scale}
Cw_state state vss {0.15f*cap_scale}
Cw_keep_up keep_up vss {0.15f*cap_scale}
Cw_keep_down keep_down vss {0.15f*cap_scale}
Cw_q q vss {0.15f*cap_scale}
.ends
