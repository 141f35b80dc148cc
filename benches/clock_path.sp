clock path from the bench source to clk_p and clk_n, corrector code sweep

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
* high and d1 low, so the mux outputs switch on every clock edge as they do in use.
Vload vdd_load 0 {vdd}
Xpre_mux vdd_load 0 0 vdd_load clk_p clk_n pre_p pre_n vdd_load 0 cml_mux slices=4
Xmain_mux vdd_load 0 0 vdd_load clk_p clk_n main_p main_n vdd_load 0 cml_mux slices=10
Xpost_mux vdd_load 0 0 vdd_load clk_p clk_n post_p post_n vdd_load 0 cml_mux slices=4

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

Cw_clk_p clk_p 0 {0.15f*cap_scale}
Cw_clk_n clk_n 0 {0.15f*cap_scale}

.save v(vdd) v(clk_p) v(clk_n) v(xclock.ck) v(xclock.ck_dcc) i(vsupply)

.control
set num_threads=1
let periods = 8

* every code, high time of clk_p averaged over whole periods after 1 ns
foreach c 64 0 1 32 60 61 62 63 65 66 67 68 96 126 127
  alterparam code = $c
  reset
  tran 0.25p 2.1n 0 0.5p
  let vh = v(vdd)[0]/2
  meas tran t0 when v(clk_p)=$&vh rise=1 td=1n
  let tstart = t0 - 1p
  let i = 1
  let highsum = 0
  while i <= periods
    meas tran rise_at when v(clk_p)=$&vh rise=$&i td=$&tstart
    meas tran fall_at when v(clk_p)=$&vh fall=$&i td=$&tstart
    let highsum = highsum + fall_at - rise_at
    let i = i + 1
  end
  let error = (highsum/periods - 62.5p)*1e12
  set error_{$c} = "$&error"
  echo "duty_error_c{$c}_ps = $&error"

  if $c = 64
    let tend = t0 + periods*125p
    let v20 = v(vdd)[0]*0.2
    let v80 = v(vdd)[0]*0.8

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
  end
  destroy all
end

* range and steps
let range_lo = $error_64 - $error_0
let range_hi = $error_127 - $error_64
echo "dcc_range_lo_ps = $&range_lo"
echo "dcc_range_hi_ps = $&range_hi"
let steps = vector(8)
let steps[0] = $error_61 - $error_60
let steps[1] = $error_62 - $error_61
let steps[2] = $error_63 - $error_62
let steps[3] = $error_64 - $error_63
let steps[4] = $error_65 - $error_64
let steps[5] = $error_66 - $error_65
let steps[6] = $error_67 - $error_66
let steps[7] = $error_68 - $error_67
let step_max = vecmax(steps)
let step_min = vecmin(steps)
echo "dcc_step_ps = $&step_max"
echo "dcc_step_min_ps = $&step_min"
let step_low_end = $error_1 - $error_0
let step_high_end = $error_127 - $error_126
echo "dcc_step_low_end_ps = $&step_low_end"
echo "dcc_step_high_end_ps = $&step_high_end"

* monotonic over every sampled code
let rises = vector(14)
let rises[0] = $error_1 - $error_0
let rises[1] = $error_32 - $error_1
let rises[2] = $error_60 - $error_32
let rises[3] = $error_61 - $error_60
let rises[4] = $error_62 - $error_61
let rises[5] = $error_63 - $error_62
let rises[6] = $error_64 - $error_63
let rises[7] = $error_65 - $error_64
let rises[8] = $error_66 - $error_65
let rises[9] = $error_67 - $error_66
let rises[10] = $error_68 - $error_67
let rises[11] = $error_96 - $error_68
let rises[12] = $error_126 - $error_96
let rises[13] = $error_127 - $error_126
let monotonic = vecmin(rises) gt 0
echo "dcc_monotonic = $&monotonic"

.endc

.end
