frontend launch swing, de-emphasis, tail current under switching and bias start-up

.include netlists/frontend.sp

.param ui=62.5p
.param edge=12p
.param run_length=625p

* supplies
Vfront vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* res_scale as a node voltage, for the code search
Vscale scale 0 {res_scale}

.subckt bench_inv a y vdd vss params: n=2 p=3
Np y a vdd vdd pmos_lvt nfin={p} l=20n asej={1.4e-15*p} adej={1.4e-15*p} psej={1.04e-7*p} pdej={1.04e-7*p}
Nn y a vss vss nmos_lvt nfin={n} l=20n asej={1.4e-15*n} adej={1.4e-15*n} psej={1.04e-7*n} pdej={1.04e-7*n}
.ends

.subckt bench_buffer in out vdd vss params: n=6 p=9
Rsource in a 50
X1 a b vdd vss bench_inv n={n/3} p={p/3}
X2 b out vdd vss bench_inv n={n} p={p}
.ends

* half-rate clock, clk_p high in even bit times
Vclk_p clk_p_src 0 pulse(0 {vdd} 100p {edge} {edge} {ui-edge} {2*ui})
Vclk_n clk_n_src 0 pulse({vdd} 0 100p {edge} {edge} {ui-edge} {2*ui})
Xclk_p clk_p_src clk_p vdd_bench 0 bench_buffer n=54 p=81
Xclk_n clk_n_src clk_n vdd_bench 0 bench_buffer n=54 p=81

* data as the tap latches give it
* The stream is ten ones and ten zeros. Bit k is sent in bit time k from 106 ps. d0 carries even bits and changes
* mid clk_p low, d1 carries odd bits and changes mid clk_p high. Pre leads main by one bit and post trails it.
.param pattern={20*ui}
.param pulse_width={run_length-edge}
Vpre_d0 pre_d0_src 0 pulse(0 {vdd} {100p+9.5*ui} {edge} {edge} {pulse_width} {pattern})
Vpre_d0b pre_d0b_src 0 pulse({vdd} 0 {100p+9.5*ui} {edge} {edge} {pulse_width} {pattern})
Vpre_d1 pre_d1_src 0 pulse(0 {vdd} {100p+8.5*ui} {edge} {edge} {pulse_width} {pattern})
Vpre_d1b pre_d1b_src 0 pulse({vdd} 0 {100p+8.5*ui} {edge} {edge} {pulse_width} {pattern})
Vmain_d0 main_d0_src 0 pulse(0 {vdd} {100p+9.5*ui} {edge} {edge} {pulse_width} {pattern})
Vmain_d0b main_d0b_src 0 pulse({vdd} 0 {100p+9.5*ui} {edge} {edge} {pulse_width} {pattern})
Vmain_d1 main_d1_src 0 pulse(0 {vdd} {100p+10.5*ui} {edge} {edge} {pulse_width} {pattern})
Vmain_d1b main_d1b_src 0 pulse({vdd} 0 {100p+10.5*ui} {edge} {edge} {pulse_width} {pattern})
Vpost_d0 post_d0_src 0 pulse(0 {vdd} {100p+11.5*ui} {edge} {edge} {pulse_width} {pattern})
Vpost_d0b post_d0b_src 0 pulse({vdd} 0 {100p+11.5*ui} {edge} {edge} {pulse_width} {pattern})
Vpost_d1 post_d1_src 0 pulse(0 {vdd} {100p+10.5*ui} {edge} {edge} {pulse_width} {pattern})
Vpost_d1b post_d1b_src 0 pulse({vdd} 0 {100p+10.5*ui} {edge} {edge} {pulse_width} {pattern})
Xpre_d0 pre_d0_src pre_d0 vdd_bench 0 bench_buffer
Xpre_d0b pre_d0b_src pre_d0b vdd_bench 0 bench_buffer
Xpre_d1 pre_d1_src pre_d1 vdd_bench 0 bench_buffer
Xpre_d1b pre_d1b_src pre_d1b vdd_bench 0 bench_buffer
Xmain_d0 main_d0_src main_d0 vdd_bench 0 bench_buffer
Xmain_d0b main_d0b_src main_d0b vdd_bench 0 bench_buffer
Xmain_d1 main_d1_src main_d1 vdd_bench 0 bench_buffer
Xmain_d1b main_d1b_src main_d1b vdd_bench 0 bench_buffer
Xpost_d0 post_d0_src post_d0 vdd_bench 0 bench_buffer
Xpost_d0b post_d0b_src post_d0b vdd_bench 0 bench_buffer
Xpost_d1 post_d1_src post_d1 vdd_bench 0 bench_buffer
Xpost_d1b post_d1b_src post_d1b vdd_bench 0 bench_buffer

* tap codes, taps off to start (main 22)
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vpre2 pre2 0 0
Vpre3 pre3 0 0
Vpre4 pre4 0 0
Vpost0 post0 0 0
Vpost1 post1 0 0
Vpost2 post2 0 0
Vpost3 post3 0 0
Vpost4 post4 0 0
Vmain0 main0 0 0
Vmain1 main1 0 {vdd}
Vmain2 main2 0 {vdd}
Vmain3 main3 0 0
Vmain4 main4 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Iref vdd_bench iref 40u

* reset released, swing comparator strobed at 2 GHz with chop low
Vrst rst_src 0 {vdd}
Rrst rst_src rst_n 100
Vchop swing_chop 0 0
Vstrobe strobe_src 0 pulse(0 {vdd} 250p 20p 20p 230p 500p)
Rstrobe strobe_src swing_strobe 100
Xcmp_load swing_cmp cmp_load vdd_bench 0 bench_inv

Xfront pre_d0 pre_d0b pre_d1 pre_d1b main_d0 main_d0b main_d1 main_d1b post_d0 post_d0b post_d1 post_d1b clk_p clk_n
+ pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 main0 main1 main2 main3 main4 t0 t1 t2 t3 t4 t5 iref
+ rst_n swing_chop swing_strobe swing_cmp pad_p pad_n vdd vdd vdd 0 frontend

* far end at the pads
Rfar pad_p pad_n 100
Cfar_p pad_p 0 150f
Cfar_n pad_n 0 150f

.control
set num_threads=1

* tail code search on the replica, as the swing loop trains it
* A bit stays set while the replica's drop is at most the target, so the search ends on the
* highest code at or under the target.
op
let supply = v(vdd_bench)
set supply = "$&supply"
alter vt5 dc=$supply
op
if v(xfront.xreplica.drain) < v(xfront.xreplica.ref)
  alter vt5 dc=0
end
alter vt4 dc=$supply
op
if v(xfront.xreplica.drain) < v(xfront.xreplica.ref)
  alter vt4 dc=0
end
alter vt3 dc=$supply
op
if v(xfront.xreplica.drain) < v(xfront.xreplica.ref)
  alter vt3 dc=0
end
alter vt2 dc=$supply
op
if v(xfront.xreplica.drain) < v(xfront.xreplica.ref)
  alter vt2 dc=0
end
alter vt1 dc=$supply
op
if v(xfront.xreplica.drain) < v(xfront.xreplica.ref)
  alter vt1 dc=0
end
alter vt0 dc=$supply
op
if v(xfront.xreplica.drain) < v(xfront.xreplica.ref)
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
let tail_current_ma = (2*v(vdd) - v(xfront.out_p) - v(xfront.out_n))/(50*v(scale))*1e3
let replica_current_ma = (v(vdd) - v(xfront.xreplica.drain))/(150*v(scale))*1e3
let replica_ratio = tail_current_ma/replica_current_ma
let target_mv = (v(vdd) - v(xfront.xreplica.ref))*1e3
let unit_current_ua = tail_current_ma/64*1e3
let startup_drain_v = v(xfront.xtail.boost_drain)
let startup_sink_v = v(xfront.xtail.boost_sink)
let ibias_settled = v(xfront.ibias)
set ibias_settled = "$&ibias_settled"
set tail_ma = "$&tail_current_ma"
print tail_code tail_current_ma replica_ratio target_mv unit_current_ua startup_drain_v startup_sink_v

* taps off
* Settled levels are read 2.5 bits before the next transition, where neither the pre nor the post tap acts.
tran 0.25p 2.75n 0 0.5p
let vd = v(pad_p) - v(pad_n)
meas tran t_rise when vd=0 rise=2
meas tran t_fall when vd=0 fall=2
let t_low = t_rise - 2.5*62.5p
let t_high = t_fall - 2.5*62.5p
let t_rise_bit = t_rise + 62.5p
let t_fall_bit = t_fall + 62.5p
meas tran settled_low find vd at=$&t_low
meas tran settled_high find vd at=$&t_high
meas tran peak_high max vd from=$&t_rise to=$&t_rise_bit
meas tran peak_low min vd from=$&t_fall to=$&t_fall_bit
let launch_swing_vppd = settled_high - settled_low
let deemph_zero_db = abs(10*log10(peak_high*peak_low/(settled_high*settled_low)))
let t_end = t_rise + 20*62.5p
meas tran i_front avg i(vfront) from=$&t_rise to=$&t_end
let frontend_power_mw = -i_front*v(vdd_bench)[0]*1e3
meas tran out_low find v(xfront.out_n) at=$&t_high
meas tran tail_node find v(xfront.xmain_tap.tail_fixed) at=$&t_high
let headroom_v = out_low - tail_node
meas tran main_mux_low find v(xfront.main_n) at=$&t_high
meas tran main_mux_high find v(xfront.main_p) at=$&t_high
let main_mux_swing_v = main_mux_high - main_mux_low
print launch_swing_vppd deemph_zero_db frontend_power_mw headroom_v main_mux_swing_v

* post 11, main 11
alter vmain0 dc=$supply
alter vmain1 dc=$supply
alter vmain2 dc=0
alter vmain3 dc=$supply
alter vmain4 dc=0
alter vpost0 dc=$supply
alter vpost1 dc=$supply
alter vpost3 dc=$supply
tran 0.25p 2.75n 0 0.5p
let vd = v(pad_p) - v(pad_n)
meas tran t_rise when vd=0 rise=2
meas tran t_fall when vd=0 fall=2
let t_low = t_rise - 2.5*62.5p
let t_high = t_fall - 2.5*62.5p
let t_rise_bit = t_rise + 62.5p
let t_fall_bit = t_fall + 62.5p
meas tran settled_low find vd at=$&t_low
meas tran settled_high find vd at=$&t_high
meas tran peak_high max vd from=$&t_rise to=$&t_rise_bit
meas tran peak_low min vd from=$&t_fall to=$&t_fall_bit
let deemph_post11_db = 10*log10(peak_high*peak_low/(settled_high*settled_low))
print deemph_post11_db

* post 22, main 0
alter vmain0 dc=0
alter vmain1 dc=0
alter vmain3 dc=0
alter vpost0 dc=0
alter vpost1 dc=$supply
alter vpost2 dc=$supply
alter vpost3 dc=0
alter vpost4 dc=$supply
tran 0.25p 2.75n 0 0.5p
let vd = v(pad_p) - v(pad_n)
meas tran t_rise when vd=0 rise=2
meas tran t_fall when vd=0 fall=2
let t_low = t_rise - 2.5*62.5p
let t_high = t_fall - 2.5*62.5p
let t_rise_bit = t_rise + 62.5p
let t_fall_bit = t_fall + 62.5p
meas tran settled_low find vd at=$&t_low
meas tran settled_high find vd at=$&t_high
meas tran peak_high max vd from=$&t_rise to=$&t_rise_bit
meas tran peak_low min vd from=$&t_fall to=$&t_fall_bit
let deemph_post22_db = 10*log10(peak_high*peak_low/(settled_high*settled_low))
meas tran main_tail find v(xfront.xmain_tap.tail_fixed) at=$&t_high
meas tran post_tail find v(xfront.xpost_tap.tail4) at=$&t_high
print deemph_post22_db main_tail post_tail

* tail current under switching, 1 m split (pre 2, post 18, main 44), at the searched code
* Every bit alternates: d0 holds the even bits and d1 the odd ones, so each mux toggles every bit time
* from static inputs, and pre and post carry the opposite of main.
alter vmain0 dc=0
alter vmain1 dc=$supply
alter vmain2 dc=0
alter vmain3 dc=0
alter vmain4 dc=0
alter vpre0 dc=0
alter vpre1 dc=$supply
alter vpost0 dc=0
alter vpost1 dc=$supply
alter vpost2 dc=0
alter vpost3 dc=0
alter vpost4 dc=$supply
op
let static_split_ma = (2*v(vdd) - v(xfront.out_p) - v(xfront.out_n))/(50*v(scale))*1e3
set static_split = "$&static_split_ma"
alter @vmain_d0[pulse] = [ $supply $supply 0 1p 1p 1n 2n ]
alter @vmain_d0b[pulse] = [ 0 0 0 1p 1p 1n 2n ]
alter @vmain_d1[pulse] = [ 0 0 0 1p 1p 1n 2n ]
alter @vmain_d1b[pulse] = [ $supply $supply 0 1p 1p 1n 2n ]
alter @vpre_d0[pulse] = [ 0 0 0 1p 1p 1n 2n ]
alter @vpre_d0b[pulse] = [ $supply $supply 0 1p 1p 1n 2n ]
alter @vpre_d1[pulse] = [ $supply $supply 0 1p 1p 1n 2n ]
alter @vpre_d1b[pulse] = [ 0 0 0 1p 1p 1n 2n ]
alter @vpost_d0[pulse] = [ 0 0 0 1p 1p 1n 2n ]
alter @vpost_d0b[pulse] = [ $supply $supply 0 1p 1p 1n 2n ]
alter @vpost_d1[pulse] = [ $supply $supply 0 1p 1p 1n 2n ]
alter @vpost_d1b[pulse] = [ 0 0 0 1p 1p 1n 2n ]
tran 1p 3.6n 0 1p
let tail = (2*v(vdd) - v(xfront.out_p) - v(xfront.out_n))/(50*v(scale))
let half = 0.5*v(vdd_bench)[0]
meas tran clock_first when v(clk_p)=$&half rise=4
meas tran clock_last when v(clk_p)=$&half rise=24
meas tran switching_tail avg tail from=$&clock_first to=$&clock_last
meas tran switching_ibias avg v(xfront.ibias) from=$&clock_first to=$&clock_last
meas tran switching_ibias_low min v(xfront.ibias) from=$&clock_first to=$&clock_last
let switching_split_ma = switching_tail*1e3
let static_split_ma = $static_split
let switching_rise_pct = (switching_split_ma/$tail_ma - 1)*100
let ibias_shift_mv = (switching_ibias - $ibias_settled)*1e3
let ibias_kick_pct = (1 - switching_ibias_low/$ibias_settled)*100
print static_split_ma switching_split_ma switching_rise_pct ibias_shift_mv ibias_kick_pct

* bias start-up at both end codes, supplies ramping from zero in 100 ps and rst_n released at 0.5 ns
* ibias is averaged over the clock period around 2 ns, because each data edge kicks it for a few ps.
alter @vfront[pwl] = [ 0 0 100p $supply ]
alter @vbench[pwl] = [ 0 0 100p $supply ]
alter @vrst[pwl] = [ 0 0 490p 0 510p $supply ]
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
alter vt4 dc=0
alter vt5 dc=0
op
let ibias_final = v(xfront.ibias)
set ibias_final = "$&ibias_final"
tran 1p 2.5n 0 2p uic
meas tran ibias_2ns avg v(xfront.ibias) from=1.9375n to=2.0625n
meas tran ibias_peak max v(xfront.ibias) from=0.5n to=2.5n
let startup_error_code0_pct = abs(ibias_2ns/$ibias_final - 1)*100
let startup_overshoot_code0_pct = (ibias_peak/$ibias_final - 1)*100
print startup_error_code0_pct startup_overshoot_code0_pct
alter vt0 dc=$supply
alter vt1 dc=$supply
alter vt2 dc=$supply
alter vt3 dc=$supply
alter vt4 dc=$supply
alter vt5 dc=$supply
op
let ibias_final = v(xfront.ibias)
set ibias_final = "$&ibias_final"
tran 1p 2.5n 0 2p uic
meas tran ibias_2ns avg v(xfront.ibias) from=1.9375n to=2.0625n
meas tran ibias_peak max v(xfront.ibias) from=0.5n to=2.5n
let startup_error_code63_pct = abs(ibias_2ns/$ibias_final - 1)*100
let startup_overshoot_code63_pct = (ibias_peak/$ibias_final - 1)*100
print startup_error_code63_pct startup_overshoot_code63_pct
.endc
.end
