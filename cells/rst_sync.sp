.subckt rst_sync rst_n clk div_rst_n vdd vss

* local clock complement
Nclkb_p clkb clk vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ eight clocked gates, 12 fins
Nclkb_n clkb clk vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ matches the pull-up

* two flops shift a high into outputs that rst_n holds low
Xfirst_master vdd clkb clk rst_n first_master vdd vss rst_sync_part
Xfirst_slave first_master clk clkb rst_n first vdd vss rst_sync_part
Xsecond_master first clkb clk rst_n second_master vdd vss rst_sync_part
Xsecond_slave second_master clk clkb rst_n div_rst_n vdd vss rst_sync_part

Cw_clkb clkb vss {0.15f*cap_scale}
.ends

* static latch, open while clk is high, q held low while rst_n is low
.subckt rst_sync_part d clk clkb rst_n q vdd vss

* clocked input inverter, pull-down cut off in reset
Nin_p pull_up d vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ a few fins of load, 62 ps to settle
Nin_pc state clkb pull_up vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ in series with the data device
Nin_nc state clk pull_down vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ stack of three, as wide as the pull-up
Nin_n pull_down d reset_down vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ stack of three
Nin_nr reset_down rst_n vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ stack of three

* reset pull-up
Nreset state rst_n vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ twice the keeper, which it may meet when rst_n falls

* output driver
Nout_p q state vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ at most the reset inputs of both dividers, 24 fins, with over 60 ps to spare
Nout_n q state vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ matches the pull-up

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
