* behavioural stand-in of the serialiser: the planes are read in turn through time windows, with no clock

.subckt serialiser p0 p1 p2 p3 p4 p5 p6 p7 rst_n clk_p clk_n
+ pre_d0 pre_d0b pre_d1 pre_d1b main_d0 main_d0b main_d1 main_d1b post_d0 post_d0b post_d1 post_d1b
+ clk2g vdd vdd_gbx vss
vwin0 win0 vss pulse(0 1 {standin_t0+0*standin_ui-2.5p} 5p 5p {standin_ui-5p} {standin_word})
vwin1 win1 vss pulse(0 1 {standin_t0+1*standin_ui-2.5p} 5p 5p {standin_ui-5p} {standin_word})
vwin2 win2 vss pulse(0 1 {standin_t0+2*standin_ui-2.5p} 5p 5p {standin_ui-5p} {standin_word})
vwin3 win3 vss pulse(0 1 {standin_t0+3*standin_ui-2.5p} 5p 5p {standin_ui-5p} {standin_word})
vwin4 win4 vss pulse(0 1 {standin_t0+4*standin_ui-2.5p} 5p 5p {standin_ui-5p} {standin_word})
vwin5 win5 vss pulse(0 1 {standin_t0+5*standin_ui-2.5p} 5p 5p {standin_ui-5p} {standin_word})
vwin6 win6 vss pulse(0 1 {standin_t0+6*standin_ui-2.5p} 5p 5p {standin_ui-5p} {standin_word})
vwin7 win7 vss pulse(0 1 {standin_t0+7*standin_ui-2.5p} 5p 5p {standin_ui-5p} {standin_word})
bpre pre vss v = v(p0)*v(win0)+v(p1)*v(win1)+v(p2)*v(win2)+v(p3)*v(win3)+v(p4)*v(win4)+v(p5)*v(win5)+v(p6)*v(win6)+v(p7)*v(win7)
bpreb preb vss v = {vdd} - v(pre)
tmain pre vss main vss z0=50 td={standin_ui} rel=10
* the second line is the first one's only load, so both stay matched
tpost main vss post vss z0=50 td={standin_ui} rel=10
rpost post vss 50
bmainb mainb vss v = {vdd} - v(main)
bpostb postb vss v = {vdd} - v(post)
rd0 pre pre_d0 2k
rd1 pre pre_d1 2k
rd0b preb pre_d0b 2k
rd1b preb pre_d1b 2k
rm0 main main_d0 2k
rm1 main main_d1 2k
rm0b mainb main_d0b 2k
rm1b mainb main_d1b 2k
ro0 post post_d0 2k
ro1 post post_d1 2k
ro0b postb post_d0b 2k
ro1b postb post_d1b 2k
vclk2g clk2g vss pulse(0 {vdd} {standin_t0+standin_word/2} 10p 10p {standin_word/2-10p} {standin_word})
beven even vss v = v(pre)
bodd odd vss v = v(pre)
.ends serialiser
