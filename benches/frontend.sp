frontend launch swing, de-emphasis and power into the far-end termination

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

Xfront pre_d0 pre_d0b pre_d1 pre_d1b main_d0 main_d0b main_d1 main_d1b post_d0 post_d0b post_d1 post_d1b clk_p clk_n
+ pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 main0 main1 main2 main3 main4 t0 t1 t2 t3 t4 t5 iref
+ pad_p pad_n vdd 0 frontend

* far end at the pads
Rfar pad_p pad_n 100
Cfar_p pad_p 0 150f
Cfar_n pad_n 0 150f

.control
set num_threads=1

* tail code search, 0.4 V across the on-die load with taps off
op
let supply = v(vdd_bench)
let target = 0.4/(50*v(scale))
set supply = "$&supply"
set target = "$&target"
alter vt5 dc=$supply
op
if (2*v(vdd) - v(xfront.out_p) - v(xfront.out_n))/(50*v(scale)) > $target
  alter vt5 dc=0
end
alter vt4 dc=$supply
op
if (2*v(vdd) - v(xfront.out_p) - v(xfront.out_n))/(50*v(scale)) > $target
  alter vt4 dc=0
end
alter vt3 dc=$supply
op
if (2*v(vdd) - v(xfront.out_p) - v(xfront.out_n))/(50*v(scale)) > $target
  alter vt3 dc=0
end
alter vt2 dc=$supply
op
if (2*v(vdd) - v(xfront.out_p) - v(xfront.out_n))/(50*v(scale)) > $target
  alter vt2 dc=0
end
alter vt1 dc=$supply
op
if (2*v(vdd) - v(xfront.out_p) - v(xfront.out_n))/(50*v(scale)) > $target
  alter vt1 dc=0
end
alter vt0 dc=$supply
op
if (2*v(vdd) - v(xfront.out_p) - v(xfront.out_n))/(50*v(scale)) > $target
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
let unit_current_ua = (2*v(vdd) - v(xfront.out_p) - v(xfront.out_n))/(50*v(scale))/64*1e6
print tail_code unit_current_ua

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
meas tran tail_node find v(xfront.xmain_tap.tail) at=$&t_high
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
meas tran main_tail find v(xfront.xmain_tap.tail) at=$&t_high
meas tran post_tail find v(xfront.xpost_tap.tail) at=$&t_high
print deemph_post22_db main_tail post_tail
.endc
.end
