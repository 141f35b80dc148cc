.subckt div2 ck ckb rst_n q_i q_ib q_q vdd vss

* master open while ck is low, fed back from the complement of q_i
Xmaster q_ib ckb ck rst_n q_q vdd vss div2_part
Xslave q_q ck ckb rst_n q_i vdd vss div2_part

* complement of q_i, for the master and the next divider
Nq_ib_p q_ib q_i vdd vdd pmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ master input and four clocked gates of the next divider
Nq_ib_n q_ib q_i vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-7 pdej=3.12e-7 $ matches the pull-up

Cw_q_ib q_ib vss {0.15f*cap_scale}
.ends

* static latch, open while clk is high, q held low while rst_n is low
.subckt div2_part d clk clkb rst_n q vdd vss

* clocked input inverter, pull-down cut off in reset
Nin_p pull_up d vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ state carries the 16-fin output driver
Nin_pc state clkb pull_up vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ in series with the data device
Nin_nc state clk pull_down vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ stack of three, as wide as the pull-up
Nin_n pull_down d reset_down vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ stack of three
Nin_nr reset_down rst_n vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ stack of three

* reset pull-up
Nreset state rst_n vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ twice the keeper, which it may meet when rst_n falls

* output driver
Nout_p q state vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-7 pdej=8.32e-7 $ clk2g fans out to eight gearbox flops and four ddr_mux, about 6 fF
Nout_n q state vss vss nmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-7 pdej=8.32e-7 $ matches the pull-up

* clocked keeper
Nkeep_p keep_up q vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ smallest device, only holds state
Nkeep_pc state clk keep_up vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ off while the input writes
Nkeep_nc state clkb keep_down vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ off while the input writes
Nkeep_n keep_down q vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-7 pdej=1.04e-7 $ smallest device, only holds state

Cw_pull_up pull_up vss {0.15f*cap_scale}
Cw_pull_down pull_down vss {0.15f*cap_scale}
Cw_reset_down reset_down vss {0.15f*cap_scale}
Cw_state state vss {0.15f*cap_scale}
Cw_keep_up keep_up vss {0.15f*cap_scale}
Cw_keep_down keep_down vss {0.15f*cap_scale}
Cw_q q vss {0.15f*cap_scale}
.ends
