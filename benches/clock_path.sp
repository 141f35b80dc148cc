clock path from the bench source to clk_p and clk_n at code 64: power, edges and skew

.include netlists/clock.sp

.param clk_duty=0.5
.param code=64
.param period=125p
.param edge=20p
.param swing=0.2

Vsupply vdd 0 {vdd}

* bench source, 0.8 Vppd about vdd/2 through 50 ohm a side
Vsourcep sourcep 0 pulse({vdd/2-swing} {vdd/2+swing} 0 {edge} {edge} {clk_duty*period-edge} {period})
Vsourcen sourcen 0 pulse({vdd/2+swing} {vdd/2-swing} 0 {edge} {edge} {clk_duty*period-edge} {period})
Rsourcep sourcep ck8_p 50
Rsourcen sourcen ck8_n 50

* corrector code, static levels
Vcode0 c0 0 {vdd*(code-2*floor(code/2))}
Vcode1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vcode5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vcode6 c6 0 {vdd*floor(code/64)}

Xclock ck8_p ck8_n c0 c1 c2 c3 c4 c5 c6 clk_p clk_n vdd 0 clock

* final muxes
* the loads have a supply of their own, which keeps them out of clock_power_mw. d0 is held
* high and d1 low, so the mux outputs switch on every clock edge as they do in use. Their tail
* bias comes from a 40 uA reference diode as in tail_dac.
Vload vdd_load 0 {vdd}
Xpre_mux vdd_load 0 0 vdd_load clk_p clk_n pre_p pre_n mux_bias vdd_load 0 cml_mux slices=4
Xmain_mux vdd_load 0 0 vdd_load clk_p clk_n main_p main_n mux_bias vdd_load 0 cml_mux slices=10
Xpost_mux vdd_load 0 0 vdd_load clk_p clk_n post_p post_n mux_bias vdd_load 0 cml_mux slices=4
Imux_ref vdd_load mux_iref 40u
Nmux_ref mux_iref mux_iref 0 0 nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-6 pdej=3.328e-6
Xmux_bias mux_iref mux_bias mux_low vdd_load 0 cml_bias

* tap latches, static data
Xpre_d0 vdd_load clk_n pre_d0b pre_d0 vdd_load 0 tap_latch
Xpre_d1 0 clk_p pre_d1b pre_d1 vdd_load 0 tap_latch
Xmain_d0 vdd_load clk_n main_d0b main_d0 vdd_load 0 tap_latch
Xmain_d1 0 clk_p main_d1b main_d1 vdd_load 0 tap_latch
Xpost_d0 vdd_load clk_n post_d0b post_d0 vdd_load 0 tap_latch
Xpost_d1 0 clk_p post_d1b post_d1 vdd_load 0 tap_latch

* reset synchroniser and first divider, out of reset
Xrst_sync vdd_load clk_p div_rst_n vdd_load 0 rst_sync
Xdiv_4g clk_p clk_n div_rst_n clk4g_i clk4g_ib clk4g_q vdd_load 0 div2

* duty detector, idle
Xdetector clk_p clk_n 0 0 det_out vdd_load 0 duty_det

Cw_clk_p clk_p 0 {0.15f*cap_scale}
Cw_clk_n clk_n 0 {0.15f*cap_scale}

.save v(vdd) v(clk_p) v(clk_n) v(xclock.ck) v(xclock.ck_dcc) i(vsupply)

.control
set num_threads=1
let periods = 8
tran 0.25p 2.1n 0 0.5p
let vh = v(vdd)[0]/2
let v20 = v(vdd)[0]*0.2
let v80 = v(vdd)[0]*0.8

* high time of clk_p averaged over whole periods after 1 ns
meas tran t0 when v(clk_p)=$&vh rise=1 td=1n
let tstart = t0 - 1p
let tend = t0 + periods*125p
let i = 1
let highsum = 0
while i <= periods
  meas tran rise_at when v(clk_p)=$&vh rise=$&i td=$&tstart
  meas tran fall_at when v(clk_p)=$&vh fall=$&i td=$&tstart
  let highsum = highsum + fall_at - rise_at
  let i = i + 1
end
let error = (highsum/periods - 62.5p)*1e12
echo "duty_error_c64_ps = $&error"

* power over whole periods
meas tran supply_current avg i(vsupply) from=$&t0 to=$&tend
let power = -supply_current*v(vdd)[0]*1e3
echo "clock_power_mw = $&power"

* duty after the receiver and after the corrector
meas tran rx_rise when v(xclock.ck)=$&vh rise=1 td=$&tstart
meas tran rx_fall when v(xclock.ck)=$&vh fall=1 td=$&rx_rise
let rx_error = (rx_fall - rx_rise - 62.5p)*1e12
echo "rx_duty_error_ps = $&rx_error"
meas tran dcc_rise when v(xclock.ck_dcc)=$&vh rise=1 td=$&tstart
meas tran dcc_fall when v(xclock.ck_dcc)=$&vh fall=1 td=$&dcc_rise
let dcc_error = (dcc_fall - dcc_rise - 62.5p)*1e12
echo "dcc_out_duty_error_c64_ps = $&dcc_error"

* crossing skew of the two phases
let window = t0 - 30p
meas tran n_fall when v(clk_n)=$&vh fall=1 td=$&window
meas tran p_fall when v(clk_p)=$&vh fall=1 td=$&t0
let window = p_fall - 30p
meas tran n_rise when v(clk_n)=$&vh rise=1 td=$&window
let skew_rise = (t0 - n_fall)*1e12
let skew_fall = (p_fall - n_rise)*1e12
echo "skew_rise_ps = $&skew_rise"
echo "skew_fall_ps = $&skew_fall"
let skew = abs(skew_rise)
if abs(skew_fall) gt skew
  let skew = abs(skew_fall)
end
echo "clock_skew_ps = $&skew"

* 20-80 edges at the loads
let window = t0 - 40p
meas tran clk_p_rise trig v(clk_p) val=$&v20 rise=1 td=$&window targ v(clk_p) val=$&v80 rise=1 td=$&window
meas tran clk_p_fall trig v(clk_p) val=$&v80 fall=1 td=$&window targ v(clk_p) val=$&v20 fall=1 td=$&window
meas tran clk_n_rise trig v(clk_n) val=$&v20 rise=1 td=$&window targ v(clk_n) val=$&v80 rise=1 td=$&window
meas tran clk_n_fall trig v(clk_n) val=$&v80 fall=1 td=$&window targ v(clk_n) val=$&v20 fall=1 td=$&window
let clk_p_rise_ps = clk_p_rise*1e12
let clk_p_fall_ps = clk_p_fall*1e12
let clk_n_rise_ps = clk_n_rise*1e12
let clk_n_fall_ps = clk_n_fall*1e12
echo "clk_p_rise_ps = $&clk_p_rise_ps"
echo "clk_p_fall_ps = $&clk_p_fall_ps"
echo "clk_n_rise_ps = $&clk_n_rise_ps"
echo "clk_n_fall_ps = $&clk_n_fall_ps"
.endc

.end
