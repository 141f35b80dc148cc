* cells for the dcc_mismatch netlist rewrite: the comparator comes before its parent, as signoff writes it

.subckt inv a y vdd vss
Ninv_p y a vdd vdd pmos_lvt nfin=1 l=20n
Ninv_n y a vss vss nmos_lvt nfin=1 l=20n
.ends

.subckt duty_det_cmp in_p in_n strobe det_out vdd vss
Nin_p drain_p in_p tail vss nmos_slvt nfin=4 l=20n $ input pair
Nin_n drain_n in_n tail vss nmos_slvt nfin=4 l=20n
+ asej=5.6e-15 adej=5.6e-15 $ continued
Ntail tail strobe vss vss nmos_lvt nfin=6 l=20n
Xbuffer drain_p det_out vdd vss inv
Cw_tail tail vss {0.15f*cap_scale}
.ends

.subckt duty_det clk_p clk_n chop strobe det_out vdd vss
R1_p clk_p avg_p {4k*res_scale}
Nswitch_p cmp_p chop avg_p vss nmos_lvt nfin=2 l=20n $ switch
nswitch_n cmp_n chop avg_n vss nmos_lvt nfin=2 l=20n
Xcomparator cmp_p cmp_n strobe det_out vdd vss duty_det_cmp
.ends

.subckt ck_buf ck_in clk_p clk_n vdd vss
Nbuf_p clk_p ck_in vdd vdd pmos_lvt nfin=8 l=20n $ not the detector's
Xinv ck_in clk_n vdd vss inv
.ends
