* behavioural stand-in of the CML front end: ideal muxes with a 10 ps pole and a three-tap current driver

.subckt frontend pre_d0 pre_d0b pre_d1 pre_d1b main_d0 main_d0b main_d1 main_d1b post_d0 post_d0b post_d1 post_d1b
+ clk_p clk_n pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 main0 main1 main2 main3 main4
+ tail0 tail1 tail2 tail3 tail4 tail5 iref rst_n swing_chop swing_strobe swing_cmp pad_p pad_n vdd vdd_mux vdd_cal vss
bsel sel vss v = 0.5*(1+tanh(20*(v(clk_p)-v(clk_n))))
bpre pre_sel vss v = (v(sel)*(v(pre_d0)-v(pre_d0b))+(1-v(sel))*(v(pre_d1)-v(pre_d1b)))/{vdd}
bmain main_sel vss v = (v(sel)*(v(main_d0)-v(main_d0b))+(1-v(sel))*(v(main_d1)-v(main_d1b)))/{vdd}
bpost post_sel vss v = (v(sel)*(v(post_d0)-v(post_d0b))+(1-v(sel))*(v(post_d1)-v(post_d1b)))/{vdd}
rpre pre_sel pre_q 1k
cpre pre_q vss 10f
rmain main_sel main_q 1k
cmain main_q vss 10f
rpost post_sel post_q 1k
cpost post_q vss 10f
bunits_pre upre vss v = (v(pre0)+2*v(pre1)+4*v(pre2)+8*v(pre3)+16*v(pre4))/{vdd}
bunits_post upost vss v = (v(post0)+2*v(post1)+4*v(post2)+8*v(post3)+16*v(post4))/{vdd}
bunits_main umain vss v = 42+(v(main0)+2*v(main1)+4*v(main2)+8*v(main3)+16*v(main4))/{vdd}
bsteer x vss v = (v(umain)*v(main_q)-v(upre)*v(pre_q)-v(upost)*v(post_q))/64
bout_p pad_p vss i = 4m*(1-v(x))
bout_n pad_n vss i = 4m*(1+v(x))
rload_p vdd pad_p 50
rload_n vdd pad_n 50
cpad_p pad_p vss 250f
cpad_n pad_n vss 250f
rref iref vss 10k
.ends frontend
