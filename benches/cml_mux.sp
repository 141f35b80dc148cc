cml_mux output time constant into the main driver tap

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

* data as the tap latches give it
* d1 rises and falls mid ck_p high, d0 mid ck_p low, so q rises at a ck_n edge and falls at a ck_p edge.
Vd0_p d0_p_src 0 pwl(0 0 693.75p 0 705.75p {vdd} 1068.75p {vdd} 1080.75p 0)
Vd0_n d0_n_src 0 pwl(0 {vdd} 693.75p {vdd} 705.75p 0 1068.75p 0 1080.75p {vdd})
Vd1_p d1_p_src 0 pwl(0 0 631.25p 0 643.25p {vdd} 1131.25p {vdd} 1143.25p 0)
Vd1_n d1_n_src 0 pwl(0 {vdd} 631.25p {vdd} 643.25p 0 1131.25p 0 1143.25p {vdd})
Xd0_p d0_p_src d0_p vdd_bench 0 bench_buffer
Xd0_n d0_n_src d0_n vdd_bench 0 bench_buffer
Xd1_p d1_p_src d1_p vdd_bench 0 bench_buffer
Xd1_n d1_n_src d1_n vdd_bench 0 bench_buffer

* device under test
Xmux d0_p d0_n d1_p d1_n ck_p ck_n q_p q_n vdd_mux 0 cml_mux

* main tap at taps off, m = 22
Vlogic_high high 0 {vdd}
Xtap q_p q_n out_p out_n 0 high high 0 high ibias vdd_drv 0 drv_tap fixed=42
Xload out_p out_n pad_p pad_n vdd_drv 0 drv_load
Rfar pad_p pad_n 100
Cfar_p pad_p 0 150f
Cfar_n pad_n 0 150f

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

tran 0.2p 1.5n 0 0.5p
let vq = v(q_p) - v(q_n)

* rise and fall time constants
* The end levels are read mid-bit, clear of the clock-crossing glitches and of the kicks from the idle data pair.

meas tran t_rise when vq=0 rise=1 from=600p
let t_before = t_rise - 94p
let t_after = t_rise + 156p
let t_start = t_rise - 40p
meas tran v_low find vq at=$&t_before
meas tran v_high find vq at=$&t_after
let v10 = v_low + 0.1*(v_high - v_low)
let v90 = v_low + 0.9*(v_high - v_low)
meas tran t10 when vq=$&v10 rise=1 from=$&t_start
meas tran t90 when vq=$&v90 rise=1 from=$&t_start
let tau_rise = (t90 - t10)/ln(9)

meas tran t_fall when vq=0 fall=1 from=1000p
let u_before = t_fall - 94p
let u_after = t_fall + 156p
let u_start = t_fall - 40p
meas tran w_high find vq at=$&u_before
meas tran w_low find vq at=$&u_after
let w90 = w_low + 0.9*(w_high - w_low)
let w10 = w_low + 0.1*(w_high - w_low)
meas tran s90 when vq=$&w90 fall=1 from=$&u_start
meas tran s10 when vq=$&w10 fall=1 from=$&u_start
let tau_fall = (s10 - s90)/ln(9)

let tau = tau_rise
if tau_fall > tau
  let tau = tau_fall
end
let cml_tau_ps = tau*1e12
print cml_tau_ps

* swing and headroom at settled points
meas tran qp_high find v(q_p) at=$&t_after
meas tran qp_low find v(q_p) at=$&t_before
meas tran qn_high find v(q_n) at=$&t_before
meas tran qn_low find v(q_n) at=$&t_after
let cml_swing_v = qp_high - qp_low
if qn_high - qn_low < cml_swing_v
  let cml_swing_v = qn_high - qn_low
end
print cml_swing_v
meas tran out_low find v(out_n) at=$&t_after
meas tran tail_node find v(xtap.tail_fixed) at=$&t_after
let headroom_v = out_low - tail_node
print headroom_v out_low tail_node

* currents and clock edge
meas tran i_mux avg i(Vmux) from=300p to=1300p
meas tran i_drv avg i(Vdrv) from=300p to=1300p
meas tran i_dac avg i(Vdac) from=300p to=1300p
meas tran ibias_v find v(ibias) at=500p
let mux_current_ma = -i_mux*1e3
let driver_current_ma = -i_drv*1e3
let unit_current_ua = driver_current_ma*1e3/64
let dac_current_ua = -i_dac*1e6
print mux_current_ma driver_current_ma unit_current_ua dac_current_ua ibias_v
meas tran supply find v(vdd_bench) at=100p
let ck_20 = 0.2*supply
let ck_80 = 0.8*supply
meas tran ck_rise_20 when v(ck_p)=$&ck_20 rise=3
meas tran ck_rise_80 when v(ck_p)=$&ck_80 rise=3
let clock_edge_ps = (ck_rise_80 - ck_rise_20)*1e12
print clock_edge_ps
.endc
.end
