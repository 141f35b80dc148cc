cml_mux output time constant and idle-pair kick into the main driver tap

.param ui=62.5p
.param edge=12p

* bench supplies
Vmux vdd_mux 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vdac vdd_dac 0 {vdd}

.subckt bench_inv a y vdd vss params: n=2 p=3
Np y a vdd vdd pmos_lvt nfin={p} l=20n asej={1.4e-15*p} adej={1.4e-15*p} psej={1.04e-7*p} pdej={1.04e-7*p}
Nn y a vss vss nmos_lvt nfin={n} l=20n asej={1.4e-15*n} adej={1.4e-15*n} psej={1.04e-7*n} pdej={1.04e-7*n}
.ends

.subckt bench_buffer in out vdd vss params: n=6 p=9
Rsource in a 50
X1 a b vdd vss bench_inv n={n/3} p={p/3}
X2 b out vdd vss bench_inv n={n} p={p}
.ends

* half-rate clock, ck_p rising from 100 ps
Vck_p ck_p_src 0 pulse(0 {vdd} 100p {edge} {edge} {ui-edge} {2*ui})
Vck_n ck_n_src 0 pulse({vdd} 0 100p {edge} {edge} {ui-edge} {2*ui})
Xck_p ck_p_src ck_p vdd_bench 0 bench_buffer n=30 p=45
Xck_n ck_n_src ck_n vdd_bench 0 bench_buffer n=30 p=45

* data from tap latches wired as in the lane
* Each pair's latch opens with the other pair's clock, so the idle data changes one latch delay after
* the launching crossing, at the corner's own latch delay. The mux takes the latch's qb rail, so the
* sources carry the complement of the bits, which by slot from the first ck_p crossing are 0 for 9
* slots, 1 for 4, 0 for 5, 1 for 4 and 0 for 4. Each source changes mid-slot while its latch is shut.
Vd0_in d0_in 0 pwl(0 {vdd} 631p {vdd} 643p 0 881p 0 893p {vdd} 1131p {vdd} 1143p 0 1381p 0 1393p {vdd})
Vd1_in d1_in 0 pwl(0 {vdd} 568.5p {vdd} 580.5p 0 818.5p 0 830.5p {vdd} 1193.5p {vdd} 1205.5p 0 1443.5p 0 1455.5p {vdd})
Xlatch_d0 d0_in ck_n d0_n d0_p vdd_bench 0 tap_latch
Xlatch_d1 d1_in ck_p d1_n d1_p vdd_bench 0 tap_latch

* next latches on the q rails
Xnext_d0 d0_n ck_p next_d0 next_d0b vdd_bench 0 tap_latch
Xnext_d1 d1_n ck_n next_d1 next_d1b vdd_bench 0 tap_latch

* input wire loads
Cw_d0_p d0_p 0 {0.15f*cap_scale*wire_scale}
Cw_d0_n d0_n 0 {0.15f*cap_scale*wire_scale}
Cw_d1_p d1_p 0 {0.15f*cap_scale*wire_scale}
Cw_d1_n d1_n 0 {0.15f*cap_scale*wire_scale}
Cw_ck_p ck_p 0 {0.15f*cap_scale*wire_scale}
Cw_ck_n ck_n 0 {0.15f*cap_scale*wire_scale}

* device under test
Xmux d0_p d0_n d1_p d1_n ck_p ck_n q_p q_n mux_bias vdd_mux 0 cml_mux
Vmux_bias vdd_mux_bias 0 {vdd}
Xbias iref mux_bias mux_low vdd_mux_bias 0 cml_bias
Cw_mux_bias mux_bias 0 {0.15f*cap_scale*wire_scale}
Cw_mux_low mux_low 0 {0.15f*cap_scale}

* bias start-up with the tail gates of all three muxes
* A second cml_bias on a supply of its own ramps from zero in 100 ps, as in the lane, while the main
* mux above runs from the operating point. Its muxes have static inputs, so only the start-up is seen.
Vstart vdd_start 0 pwl(0 0 100p {vdd})
Istart_ref vdd_start start_iref 40u
Nstart_ref start_iref start_iref 0 0 nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-6 pdej=3.328e-6
Xstart_bias start_iref start_bias start_low vdd_start 0 cml_bias
Xstart_pre vdd_start 0 0 vdd_start vdd_start 0 start_pre_p start_pre_n start_bias vdd_start 0 cml_mux slices=4
Xstart_main vdd_start 0 0 vdd_start vdd_start 0 start_main_p start_main_n start_bias vdd_start 0 cml_mux slices=10
Xstart_post vdd_start 0 0 vdd_start vdd_start 0 start_post_p start_post_n start_bias vdd_start 0 cml_mux slices=4
Cw_start_bias start_bias 0 {0.15f*cap_scale*wire_scale}

* the same static main mux on the settled bias, for the start-up's final level
Vsettled vdd_settled 0 {vdd}
Xsettled vdd_settled 0 0 vdd_settled vdd_settled 0 settled_p settled_n mux_bias vdd_settled 0 cml_mux

* main tap at taps off, m = 22
Vlogic_high high 0 {vdd}
Xtap q_p q_n out_p out_n 0 high high 0 high ibias vdd_drv 0 drv_tap fixed=42
Xload out_p out_n pad_p pad_n vdd_drv 0 drv_load
Rfar pad_p pad_n 100
Cfar_p pad_p 0 150f
Cfar_n pad_n 0 150f

* reference paths for the kick
* Each copy of the path has clock buffers of its own on the same sources, because buffers shared with
* the main path slowed its clock and moved cml_tau_ps. It has its own supply and its own 40 uA
* reference diode, so the main path's supply currents and the code search's iref are untouched, and
* only its driver tap shares ibias. The static mux keeps its mux_bias loaded as the main one is.
.subckt reference_path d0_in d1_in ck_p_src ck_n_src q_p q_n pad_p pad_n ibias
Vsupply supply 0 {vdd}
Xck_p ck_p_src ck_p supply 0 bench_buffer n=30 p=45
Xck_n ck_n_src ck_n supply 0 bench_buffer n=30 p=45
Xlatch_d0 d0_in ck_n d0_n d0_p supply 0 tap_latch
Xlatch_d1 d1_in ck_p d1_n d1_p supply 0 tap_latch
Xnext_d0 d0_n ck_p next_d0 next_d0b supply 0 tap_latch
Xnext_d1 d1_n ck_n next_d1 next_d1b supply 0 tap_latch
Cw_d0_p d0_p 0 {0.15f*cap_scale*wire_scale}
Cw_d0_n d0_n 0 {0.15f*cap_scale*wire_scale}
Cw_d1_p d1_p 0 {0.15f*cap_scale*wire_scale}
Cw_d1_n d1_n 0 {0.15f*cap_scale*wire_scale}
Cw_ck_p ck_p 0 {0.15f*cap_scale*wire_scale}
Cw_ck_n ck_n 0 {0.15f*cap_scale*wire_scale}
Xmux d0_p d0_n d1_p d1_n ck_p ck_n q_p q_n mux_bias supply 0 cml_mux
Iref supply iref 40u
Nref iref iref 0 0 nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-6 pdej=3.328e-6
Xbias iref mux_bias mux_low supply 0 cml_bias
Cw_mux_bias mux_bias 0 {0.15f*cap_scale*wire_scale}
Cw_mux_low mux_low 0 {0.15f*cap_scale}
Xsettled supply 0 0 supply supply 0 settled_p settled_n mux_bias supply 0 cml_mux
Xtap q_p q_n out_p out_n 0 supply supply 0 supply ibias supply 0 drv_tap fixed=42
Xload out_p out_n pad_p pad_n supply 0 drv_load
Rfar pad_p pad_n 100
Cfar_p pad_p 0 150f
Cfar_n pad_n 0 150f
.ends

* The held reference carries the main path's bits one slot later. It leaves out the idle changes of
* slots 8, 12, 17 and 21, where its bit and the bit before are the main path's.
Vref_held_d0_in ref_held_d0_in 0 pwl(0 {vdd} 631p {vdd} 643p 0 881p 0 893p {vdd} 1256p {vdd} 1268p 0 1506p 0 1518p {vdd})
Vref_held_d1_in ref_held_d1_in 0 pwl(0 {vdd} 693.5p {vdd} 705.5p 0 943.5p 0 955.5p {vdd} 1193.5p {vdd} 1205.5p 0 1443.5p 0 1455.5p {vdd})
Xref_held ref_held_d0_in ref_held_d1_in ck_p_src ck_n_src ref_held_q_p ref_held_q_n ref_held_pad_p ref_held_pad_n ibias reference_path

* The launch reference carries the main path's bits with slots 10, 14, 19 and 23 inverted. It leaves out
* the idle changes of slots 9, 13, 18 and 22, which launch the main path's edges from the same idle
* history.
Vref_launch_d0_in ref_launch_d0_in 0 pwl(0 {vdd} 756p {vdd} 768p 0 1006p 0 1018p {vdd} 1131p {vdd} 1143p 0 1381p 0 1393p {vdd})
Vref_launch_d1_in ref_launch_d1_in 0 pwl(0 {vdd} 568.5p {vdd} 580.5p 0 818.5p 0 830.5p {vdd} 1318.5p {vdd} 1330.5p 0 1568.5p 0 1580.5p {vdd})
Xref_launch ref_launch_d0_in ref_launch_d1_in ck_p_src ck_n_src ref_launch_q_p ref_launch_q_n ref_launch_pad_p ref_launch_pad_n ibias reference_path

* tail reference, code set below as the swing loop would
Iref vdd_bench iref 40u
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Xdac iref t0 t1 t2 t3 t4 t5 high ibias vdd_dac 0 tail_dac
* res_scale as a node voltage, for the code search
Vscale scale 0 {res_scale}

.control
set num_threads=1

* tail code search, 0.4 V across the on-die load
op
let supply = v(vdd_bench)
let target = 0.4/(50*v(scale))
set supply = "$&supply"
set target = "$&target"
alter vt5 dc=$supply
op
if -i(vdrv) > $target
  alter vt5 dc=0
end
alter vt4 dc=$supply
op
if -i(vdrv) > $target
  alter vt4 dc=0
end
alter vt3 dc=$supply
op
if -i(vdrv) > $target
  alter vt3 dc=0
end
alter vt2 dc=$supply
op
if -i(vdrv) > $target
  alter vt2 dc=0
end
alter vt1 dc=$supply
op
if -i(vdrv) > $target
  alter vt1 dc=0
end
alter vt0 dc=$supply
op
if -i(vdrv) > $target
  alter vt0 dc=0
end
op
let tail_code = 0
if v(t5) > 0.5*v(vdd_bench)
  let tail_code = tail_code + 32
end
if v(t4) > 0.5*v(vdd_bench)
  let tail_code = tail_code + 16
end
if v(t3) > 0.5*v(vdd_bench)
  let tail_code = tail_code + 8
end
if v(t2) > 0.5*v(vdd_bench)
  let tail_code = tail_code + 4
end
if v(t1) > 0.5*v(vdd_bench)
  let tail_code = tail_code + 2
end
if v(t0) > 0.5*v(vdd_bench)
  let tail_code = tail_code + 1
end
print tail_code

tran 0.2p 1.7n 0 0.5p

* figures
let vq = v(q_p) - v(q_n)
let ckd = v(ck_p) - v(ck_n)
meas tran vdd_level find v(vdd_bench) at=100p

* clock crossings, slot k starts at crossing k+1
meas tran c6 when ckd=0 cross=7
meas tran c7 when ckd=0 cross=8
meas tran c8 when ckd=0 cross=9
meas tran c9 when ckd=0 cross=10
meas tran c10 when ckd=0 cross=11
meas tran c11 when ckd=0 cross=12
meas tran c12 when ckd=0 cross=13
meas tran c13 when ckd=0 cross=14
meas tran c14 when ckd=0 cross=15
meas tran c15 when ckd=0 cross=16
meas tran c16 when ckd=0 cross=17
meas tran c17 when ckd=0 cross=18
meas tran c18 when ckd=0 cross=19
meas tran c19 when ckd=0 cross=20
meas tran c20 when ckd=0 cross=21
meas tran c21 when ckd=0 cross=22
meas tran c22 when ckd=0 cross=23
meas tran c23 when ckd=0 cross=24
meas tran c24 when ckd=0 cross=25
let slot = c9 - c8

* settled levels, mean over the middle half of slots where no input changes
let from7 = c7 + slot/4
let to7 = c7 + 3*slot/4
let from11 = c11 + slot/4
let to11 = c11 + 3*slot/4
let from15 = c15 + slot/4
let to15 = c15 + 3*slot/4
let from16 = c16 + slot/4
let to16 = c16 + 3*slot/4
let from20 = c20 + slot/4
let to20 = c20 + 3*slot/4
let from24 = c24 + slot/4
let to24 = c24 + 3*slot/4
meas tran low7 avg vq from=$&from7 to=$&to7
meas tran high11 avg vq from=$&from11 to=$&to11
meas tran low15 avg vq from=$&from15 to=$&to15
meas tran low16 avg vq from=$&from16 to=$&to16
meas tran high20 avg vq from=$&from20 to=$&to20
meas tran low24 avg vq from=$&from24 to=$&to24

* time constants from the launching clock edge
* The search for each edge runs from its launching clock's 10% point to the next crossing. The
* clocked devices start to conduct a few ps before the crossing, so a fast edge can pass its 10%
* level at the crossing itself.
let ck_10 = 0.1*vdd_level
meas tran launch9 when v(ck_n)=$&ck_10 rise=1 from=$&c8
meas tran launch13 when v(ck_n)=$&ck_10 rise=1 from=$&c12
meas tran launch18 when v(ck_p)=$&ck_10 rise=1 from=$&c17
meas tran launch22 when v(ck_p)=$&ck_10 rise=1 from=$&c21

let r10 = low7 + 0.1*(high11 - low7)
let r90 = low7 + 0.9*(high11 - low7)
meas tran rise_d1_t10 when vq=$&r10 rise=1 from=$&launch9 to=$&c10
meas tran rise_d1_t90 when vq=$&r90 rise=1 from=$&launch9 to=$&c10
let tau_rise_d1 = (rise_d1_t90 - rise_d1_t10)/ln(9)

let f90 = low15 + 0.9*(high11 - low15)
let f10 = low15 + 0.1*(high11 - low15)
meas tran fall_d1_t90 when vq=$&f90 fall=1 from=$&launch13 to=$&c14
meas tran fall_d1_t10 when vq=$&f10 fall=1 from=$&launch13 to=$&c14
let tau_fall_d1 = (fall_d1_t10 - fall_d1_t90)/ln(9)

let s10 = low16 + 0.1*(high20 - low16)
let s90 = low16 + 0.9*(high20 - low16)
meas tran rise_d0_t10 when vq=$&s10 rise=1 from=$&launch18 to=$&c19
meas tran rise_d0_t90 when vq=$&s90 rise=1 from=$&launch18 to=$&c19
let tau_rise_d0 = (rise_d0_t90 - rise_d0_t10)/ln(9)

let g90 = low24 + 0.9*(high20 - low24)
let g10 = low24 + 0.1*(high20 - low24)
meas tran fall_d0_t90 when vq=$&g90 fall=1 from=$&launch22 to=$&c23
meas tran fall_d0_t10 when vq=$&g10 fall=1 from=$&launch22 to=$&c23
let tau_fall_d0 = (fall_d0_t10 - fall_d0_t90)/ln(9)

let tau_d1 = (tau_rise_d1 + tau_fall_d1 + abs(tau_rise_d1 - tau_fall_d1))/2
let tau_d0 = (tau_rise_d0 + tau_fall_d0 + abs(tau_rise_d0 - tau_fall_d0))/2
let cml_tau_ps = 1e12*(tau_d1 + tau_d0 + abs(tau_d1 - tau_d0))/2
print tau_rise_d1 tau_fall_d1 tau_rise_d0 tau_fall_d0
print cml_tau_ps

* latch delay from the crossing that opens the latch to the crossing of its mux inputs
let dd0 = v(d0_p) - v(d0_n)
let dd1 = v(d1_p) - v(d1_n)
meas tran switch8 when dd1=0 rise=1 from=$&c8
meas tran switch17 when dd0=0 rise=1 from=$&c17
let latch_d1_ps = (switch8 - c8)*1e12
let latch_d0_ps = (switch17 - c17)*1e12
print latch_d1_ps latch_d0_ps

* margin from the idle data's 90% point to the turn-on of its own pair's clock
let dd_90 = 0.8*vdd_level
let dd_10 = -0.8*vdd_level
meas tran settle8 when dd1=$&dd_90 rise=1 from=$&c8
meas tran settle12 when dd1=$&dd_10 fall=1 from=$&c12
meas tran settle17 when dd0=$&dd_90 rise=1 from=$&c17
meas tran settle21 when dd0=$&dd_10 fall=1 from=$&c21
let margin8 = launch9 - settle8
let margin12 = launch13 - settle12
let margin17 = launch18 - settle17
let margin21 = launch22 - settle21
let margin_d1 = (margin8 + margin12 - abs(margin8 - margin12))/2
let margin_d0 = (margin17 + margin21 - abs(margin17 - margin21))/2
let latch_margin_ps = 1e12*(margin_d1 + margin_d0 - abs(margin_d1 - margin_d0))/2
print margin8 margin12 margin17 margin21 latch_margin_ps

* idle-pair kick against the reference paths
* The kick in a slot is the main output less the reference's, taken from the slot's crossing to 8 ps
* before the next one, where one of the two paths launches. Its value at the crossing is taken off,
* because the copies' bias loops carry 15 to 20 mV of their different earlier bits.
let vq_held = v(ref_held_q_p) - v(ref_held_q_n)
let vq_launch = v(ref_launch_q_p) - v(ref_launch_q_n)
let kick_held = vq - vq_held
let kick_launch = vq - vq_launch
let vpad = v(pad_p) - v(pad_n)
let pad_held = vpad - (v(ref_held_pad_p) - v(ref_held_pad_n))
let pad_launch = vpad - (v(ref_launch_pad_p) - v(ref_launch_pad_n))

let end8 = c9 - 8e-12
let end9 = c10 - 8e-12
let end12 = c13 - 8e-12
let end13 = c14 - 8e-12
let end17 = c18 - 8e-12
let end18 = c19 - 8e-12
let end21 = c22 - 8e-12
let end22 = c23 - 8e-12

meas tran kick8_at find kick_held at=$&c8
meas tran kick8_min min kick_held from=$&c8 to=$&end8
meas tran kick8_max max kick_held from=$&c8 to=$&end8
meas tran kick9_at find kick_launch at=$&c9
meas tran kick9_min min kick_launch from=$&c9 to=$&end9
meas tran kick9_max max kick_launch from=$&c9 to=$&end9
meas tran kick12_at find kick_held at=$&c12
meas tran kick12_min min kick_held from=$&c12 to=$&end12
meas tran kick12_max max kick_held from=$&c12 to=$&end12
meas tran kick13_at find kick_launch at=$&c13
meas tran kick13_min min kick_launch from=$&c13 to=$&end13
meas tran kick13_max max kick_launch from=$&c13 to=$&end13
meas tran kick17_at find kick_held at=$&c17
meas tran kick17_min min kick_held from=$&c17 to=$&end17
meas tran kick17_max max kick_held from=$&c17 to=$&end17
meas tran kick18_at find kick_launch at=$&c18
meas tran kick18_min min kick_launch from=$&c18 to=$&end18
meas tran kick18_max max kick_launch from=$&c18 to=$&end18
meas tran kick21_at find kick_held at=$&c21
meas tran kick21_min min kick_held from=$&c21 to=$&end21
meas tran kick21_max max kick_held from=$&c21 to=$&end21
meas tran kick22_at find kick_launch at=$&c22
meas tran kick22_min min kick_launch from=$&c22 to=$&end22
meas tran kick22_max max kick_launch from=$&c22 to=$&end22

* toward the other level and away from it, as shares of the differential swing
let swing_d1 = high11 - low7
let swing_d0 = high20 - low16
let toward8 = (kick8_max - kick8_at)/swing_d1
let away8 = (kick8_at - kick8_min)/swing_d1
let toward9 = (kick9_at - kick9_min)/swing_d1
let away9 = (kick9_max - kick9_at)/swing_d1
let toward12 = (kick12_at - kick12_min)/swing_d1
let away12 = (kick12_max - kick12_at)/swing_d1
let toward13 = (kick13_max - kick13_at)/swing_d1
let away13 = (kick13_at - kick13_min)/swing_d1
let toward17 = (kick17_max - kick17_at)/swing_d0
let away17 = (kick17_at - kick17_min)/swing_d0
let toward18 = (kick18_at - kick18_min)/swing_d0
let away18 = (kick18_max - kick18_at)/swing_d0
let toward21 = (kick21_at - kick21_min)/swing_d0
let away21 = (kick21_max - kick21_at)/swing_d0
let toward22 = (kick22_max - kick22_at)/swing_d0
let away22 = (kick22_at - kick22_min)/swing_d0
let toward_held_d1 = (toward8 + toward12 + abs(toward8 - toward12))/2
let toward_held_d0 = (toward17 + toward21 + abs(toward17 - toward21))/2
let toward_held = (toward_held_d1 + toward_held_d0 + abs(toward_held_d1 - toward_held_d0))/2
let toward_launch_d1 = (toward9 + toward13 + abs(toward9 - toward13))/2
let toward_launch_d0 = (toward18 + toward22 + abs(toward18 - toward22))/2
let toward_launch = (toward_launch_d1 + toward_launch_d0 + abs(toward_launch_d1 - toward_launch_d0))/2
let away_held_d1 = (away8 + away12 + abs(away8 - away12))/2
let away_held_d0 = (away17 + away21 + abs(away17 - away21))/2
let away_held = (away_held_d1 + away_held_d0 + abs(away_held_d1 - away_held_d0))/2
let away_launch_d1 = (away9 + away13 + abs(away9 - away13))/2
let away_launch_d0 = (away18 + away22 + abs(away18 - away22))/2
let away_launch = (away_launch_d1 + away_launch_d0 + abs(away_launch_d1 - away_launch_d0))/2
let kick_held_pct = 100*(toward_held + away_held + abs(toward_held - away_held))/2
let kick_launch_pct = 100*(toward_launch + away_launch + abs(toward_launch - away_launch))/2
let kick_toward_pct = 100*(toward_held + toward_launch + abs(toward_held - toward_launch))/2
let kick_away_pct = 100*(away_held + away_launch + abs(away_held - away_launch))/2
let cml_kick_pct = (kick_toward_pct + kick_away_pct + abs(kick_toward_pct - kick_away_pct))/2
print toward8 toward9 toward12 toward13 toward17 toward18 toward21 toward22
print away8 away9 away12 away13 away17 away18 away21 away22
print kick_held_pct kick_launch_pct kick_toward_pct kick_away_pct
print cml_kick_pct

* the same kick at the main tap's pads, either sign
meas tran pad_low7 avg vpad from=$&from7 to=$&to7
meas tran pad_high11 avg vpad from=$&from11 to=$&to11
meas tran pad_low16 avg vpad from=$&from16 to=$&to16
meas tran pad_high20 avg vpad from=$&from20 to=$&to20
let pad_swing_d1 = pad_high11 - pad_low7
let pad_swing_d0 = pad_high20 - pad_low16
meas tran pad8_at find pad_held at=$&c8
meas tran pad8_min min pad_held from=$&c8 to=$&end8
meas tran pad8_max max pad_held from=$&c8 to=$&end8
meas tran pad9_at find pad_launch at=$&c9
meas tran pad9_min min pad_launch from=$&c9 to=$&end9
meas tran pad9_max max pad_launch from=$&c9 to=$&end9
meas tran pad12_at find pad_held at=$&c12
meas tran pad12_min min pad_held from=$&c12 to=$&end12
meas tran pad12_max max pad_held from=$&c12 to=$&end12
meas tran pad13_at find pad_launch at=$&c13
meas tran pad13_min min pad_launch from=$&c13 to=$&end13
meas tran pad13_max max pad_launch from=$&c13 to=$&end13
meas tran pad17_at find pad_held at=$&c17
meas tran pad17_min min pad_held from=$&c17 to=$&end17
meas tran pad17_max max pad_held from=$&c17 to=$&end17
meas tran pad18_at find pad_launch at=$&c18
meas tran pad18_min min pad_launch from=$&c18 to=$&end18
meas tran pad18_max max pad_launch from=$&c18 to=$&end18
meas tran pad21_at find pad_held at=$&c21
meas tran pad21_min min pad_held from=$&c21 to=$&end21
meas tran pad21_max max pad_held from=$&c21 to=$&end21
meas tran pad22_at find pad_launch at=$&c22
meas tran pad22_min min pad_launch from=$&c22 to=$&end22
meas tran pad22_max max pad_launch from=$&c22 to=$&end22
let pad8 = (pad8_max - pad8_min + abs(pad8_max + pad8_min - 2*pad8_at))/2/pad_swing_d1
let pad9 = (pad9_max - pad9_min + abs(pad9_max + pad9_min - 2*pad9_at))/2/pad_swing_d1
let pad12 = (pad12_max - pad12_min + abs(pad12_max + pad12_min - 2*pad12_at))/2/pad_swing_d1
let pad13 = (pad13_max - pad13_min + abs(pad13_max + pad13_min - 2*pad13_at))/2/pad_swing_d1
let pad17 = (pad17_max - pad17_min + abs(pad17_max + pad17_min - 2*pad17_at))/2/pad_swing_d0
let pad18 = (pad18_max - pad18_min + abs(pad18_max + pad18_min - 2*pad18_at))/2/pad_swing_d0
let pad21 = (pad21_max - pad21_min + abs(pad21_max + pad21_min - 2*pad21_at))/2/pad_swing_d0
let pad22 = (pad22_max - pad22_min + abs(pad22_max + pad22_min - 2*pad22_at))/2/pad_swing_d0
let pad_d1_held = (pad8 + pad12 + abs(pad8 - pad12))/2
let pad_d1_launch = (pad9 + pad13 + abs(pad9 - pad13))/2
let pad_d0_held = (pad17 + pad21 + abs(pad17 - pad21))/2
let pad_d0_launch = (pad18 + pad22 + abs(pad18 - pad22))/2
let pad_d1 = (pad_d1_held + pad_d1_launch + abs(pad_d1_held - pad_d1_launch))/2
let pad_d0 = (pad_d0_held + pad_d0_launch + abs(pad_d0_held - pad_d0_launch))/2
let pad_kick_pct = 100*(pad_d1 + pad_d0 + abs(pad_d1 - pad_d0))/2
print pad8 pad9 pad12 pad13 pad17 pad18 pad21 pad22 pad_swing_d1 pad_swing_d0
print pad_kick_pct

* crossing glitch in slots with no edge and no idle change, whole slot from crossing to crossing
meas tran cmin7 min vq from=$&c7 to=$&c8
meas tran cmax7 max vq from=$&c7 to=$&c8
meas tran cmin10 min vq from=$&c10 to=$&c11
meas tran cmax10 max vq from=$&c10 to=$&c11
meas tran cmin15 min vq from=$&c15 to=$&c16
meas tran cmax15 max vq from=$&c15 to=$&c16
meas tran cmin19 min vq from=$&c19 to=$&c20
meas tran cmax19 max vq from=$&c19 to=$&c20
let glitch7 = (abs(cmax7 - low7) + abs(cmin7 - low7) + abs(abs(cmax7 - low7) - abs(cmin7 - low7)))/2/swing_d1
let glitch10 = (abs(cmax10 - high11) + abs(cmin10 - high11) + abs(abs(cmax10 - high11) - abs(cmin10 - high11)))/2/swing_d1
let glitch15 = (abs(cmax15 - low16) + abs(cmin15 - low16) + abs(abs(cmax15 - low16) - abs(cmin15 - low16)))/2/swing_d0
let glitch19 = (abs(cmax19 - high20) + abs(cmin19 - high20) + abs(abs(cmax19 - high20) - abs(cmin19 - high20)))/2/swing_d0
let glitch_low = (glitch7 + glitch15 + abs(glitch7 - glitch15))/2
let glitch_high = (glitch10 + glitch19 + abs(glitch10 - glitch19))/2
let cml_crossing_pct = 100*(glitch_low + glitch_high + abs(glitch_low - glitch_high))/2
print glitch7 glitch10 glitch15 glitch19
print cml_crossing_pct

* swing and headroom at settled points
let before = (from7 + to7)/2
let after = (from11 + to11)/2
meas tran qp_high find v(q_p) at=$&after
meas tran qp_low find v(q_p) at=$&before
meas tran qn_high find v(q_n) at=$&before
meas tran qn_low find v(q_n) at=$&after
let cml_swing_v = qp_high - qp_low
if qn_high - qn_low < cml_swing_v
  let cml_swing_v = qn_high - qn_low
end
print cml_swing_v

* bias loop range
meas tran mux_bias_v find v(mux_bias) at=$&after
meas tran mux_low_v find v(mux_low) at=$&after
meas tran mux_target_v find v(xbias.target) at=$&after
let replica_error_mv = 1e3*(mux_low_v - mux_target_v)
print mux_bias_v mux_low_v mux_target_v replica_error_mv

* bias settling from power-up, last time the start-up mux's swing is 1% away from the settled one
* The settled mux shares mux_bias with the switching mux, so its swing is averaged over the last 0.4 ns.
let start_swing = v(start_main_p) - v(start_main_n)
let settled_swing = v(settled_p) - v(settled_n)
meas tran settled_v avg settled_swing from=1.25n to=1.65n
let start_error = abs(start_swing - settled_v)/settled_v
meas tran bias_settle_time when start_error=0.01 cross=last
let bias_settle_ps = bias_settle_time*1e12
print bias_settle_ps
meas tran out_low find v(out_n) at=$&after
meas tran tail_node find v(xtap.tail_fixed) at=$&after
let headroom_v = out_low - tail_node
print headroom_v out_low tail_node

* currents over eight clock periods, and clock edge
meas tran i_mux avg i(Vmux) from=$&c6 to=$&c22
meas tran i_drv avg i(Vdrv) from=$&c6 to=$&c22
meas tran i_dac avg i(Vdac) from=$&c6 to=$&c22
meas tran ibias_v find v(ibias) at=500p
let mux_current_ma = -i_mux*1e3
let driver_current_ma = -i_drv*1e3
let unit_current_ua = driver_current_ma*1e3/64
let dac_current_ua = -i_dac*1e6
print mux_current_ma driver_current_ma unit_current_ua dac_current_ua ibias_v
let ck_20 = 0.2*vdd_level
let ck_80 = 0.8*vdd_level
meas tran ck_rise_20 when v(ck_p)=$&ck_20 rise=3
meas tran ck_rise_80 when v(ck_p)=$&ck_80 rise=3
let clock_edge_ps = (ck_rise_80 - ck_rise_20)*1e12
print clock_edge_ps
.endc
.end
