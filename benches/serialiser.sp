serialiser development bench

* The kit's flops find no operating point at ss and -30 C once their outputs carry their wire loads,
* and a 1 Gohm shunt on every node (0.7 nA at 0.7 V) lets them converge where 10 Gohm does not.
.option rshunt=1e9

.include netlists/serialiser.sp

.subckt clock_driver in out vdd vss
Np out in vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-7 pdej=6.24e-7 $ about 15 ps edges into the serialiser's clock load
Nn out in vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-7 pdej=4.16e-7 $ matches the pull-up
.ends

* supplies
Vdd vdd 0 {vdd}
Vdd_gbx vdd_gbx 0 {vdd}
Vbench vdd_bench 0 {vdd}

* 8 GHz clock, trapezoid sources through 50 ohm into bench inverters
Vclock_p clock_p_source 0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)
Rclock_p clock_p_source clock_p_in 50
Xclock_p clock_p_in clk_p vdd_bench 0 clock_driver
Vclock_n clock_n_source 0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)
Rclock_n clock_n_source clock_n_in 50
Xclock_n clock_n_in clk_n vdd_bench 0 clock_driver

* reset released at a falling edge of clk_p, far from the synchroniser's sampling edge
Vrst rst_source 0 pwl(0 0 487p 0 507p {vdd})
Rrst rst_source rst_n 100

* bit planes, PRBS-7 (x^7+x^6+1, seed 0x35) split so that flop j takes bit 8k+j in cycle k
* each plane changes at a falling edge of clk2g, whose first rising edge is at about 0.87 ns
Vp0 p0_source 0 pwl(0 {vdd} 1625p {vdd} 1645p 0 2125p 0 2145p {vdd} 2625p {vdd} 2645p 0 3125p 0 3145p {vdd} 3625p {vdd} 3645p 0 4625p 0 4645p {vdd})
Rp0 p0_source p0 100
Vp1 p1_source 0 pwl(0 0 2125p 0 2145p {vdd} 3625p {vdd} 3645p 0 5125p 0 5145p {vdd})
Rp1 p1_source p1 100
Vp2 p2_source 0 pwl(0 {vdd} 1125p {vdd} 1145p 0 1625p 0 1645p {vdd} 2625p {vdd} 2645p 0 3125p 0 3145p {vdd} 3625p {vdd} 3645p 0 4125p 0 4145p {vdd} 5125p {vdd} 5145p 0)
Rp2 p2_source p2 100
Vp3 p3_source 0 pwl(0 {vdd} 1125p {vdd} 1145p 0 2625p 0 2645p {vdd} 3625p {vdd} 3645p 0 4125p 0 4145p {vdd} 4625p {vdd} 4645p 0)
Rp3 p3_source p3 100
Vp4 p4_source 0 pwl(0 {vdd} 2125p {vdd} 2145p 0 3125p 0 3145p {vdd} 4125p {vdd} 4145p 0 5125p 0 5145p {vdd})
Rp4 p4_source p4 100
Vp5 p5_source 0 pwl(0 {vdd} 3625p {vdd} 3645p 0)
Rp5 p5_source p5 100
Vp6 p6_source 0 pwl(0 0 1625p 0 1645p {vdd} 2625p {vdd} 2645p 0 4625p 0 4645p {vdd} 5125p {vdd} 5145p 0)
Rp6 p6_source p6 100
Vp7 p7_source 0 pwl(0 {vdd} 1625p {vdd} 1645p 0 2625p 0 2645p {vdd} 3125p {vdd} 3145p 0 4625p 0 4645p {vdd} 5125p {vdd} 5145p 0)
Rp7 p7_source p7 100

Xdut p0 p1 p2 p3 p4 p5 p6 p7 rst_n clk_p clk_n pre_d0 pre_d0b pre_d1 pre_d1b main_d0 main_d0b
+ main_d1 main_d1b post_d0 post_d0b post_d1 post_d1b clk2g vdd vdd_gbx 0 serialiser

* CML mux data inputs
Cpre_d0 pre_d0 0 {2f*cap_scale}
Cpre_d0b pre_d0b 0 {2f*cap_scale}
Cpre_d1 pre_d1 0 {2f*cap_scale}
Cpre_d1b pre_d1b 0 {2f*cap_scale}
Cmain_d0 main_d0 0 {2f*cap_scale}
Cmain_d0b main_d0b 0 {2f*cap_scale}
Cmain_d1 main_d1 0 {2f*cap_scale}
Cmain_d1b main_d1b 0 {2f*cap_scale}
Cpost_d0 post_d0 0 {2f*cap_scale}
Cpost_d0b post_d0b 0 {2f*cap_scale}
Cpost_d1 post_d1 0 {2f*cap_scale}
Cpost_d1b post_d1b 0 {2f*cap_scale}

.tran 0.5p 5.5n 0 1p

.control
set num_threads=1
run

* reset, first clk2g edge and supply power over four clk2g cycles
let threshold = v(vdd)[0]/2
meas tran rst_rise when v(rst_n)=$&threshold rise=1
meas tran clk2g_rise when v(clk2g)=$&threshold rise=1
let first_clk2g_ns = clk2g_rise*1e9
let clk2g_after_reset_ps = (clk2g_rise - rst_rise)*1e12
let power_start = clk2g_rise + 1.5e-9
let power_stop = clk2g_rise + 3.5e-9
meas tran supply_current avg i(Vdd) from=$&power_start to=$&power_stop
let serialiser_power_mw = -supply_current*v(vdd)[0]*1e3

* clock edges, taken late when the bench clock has settled
meas tran d0_open when v(clk_p)=$&threshold rise=1 td=4n
meas tran d0_close when v(clk_p)=$&threshold fall=1 td=4n
meas tran d1_open when v(clk_n)=$&threshold rise=1 td=4n
meas tran d1_close when v(clk_n)=$&threshold fall=1 td=4n

* crossings of even and odd, each placed by its phase after the closing edge of its first tap latch
* samples that are no crossing are set to 1 s so that vecmin passes over them
let period = 125e-12
let points = length(time)
let t0 = time[0,points-2]
let t1 = time[1,points-1]
let late = t0 gt (clk2g_rise + 0.5e-9)

let v0 = v(xdut.even)[0,points-2]
let v1 = v(xdut.even)[1,points-1]
let crossing = ((v0 gt threshold) ne (v1 gt threshold)) and late
let moment = t0 + (threshold - v0)*(t1 - t0)/(v1 - v0 + 1 - crossing)
let phase = (moment - d1_close) - period*floor((moment - d1_close)/period)
let hold_even_ps = vecmin(phase*crossing + (1 - crossing))*1e12
let setup_even_ps = vecmin((period - phase)*crossing + (1 - crossing))*1e12

let v0 = v(xdut.odd)[0,points-2]
let v1 = v(xdut.odd)[1,points-1]
let crossing = ((v0 gt threshold) ne (v1 gt threshold)) and late
let moment = t0 + (threshold - v0)*(t1 - t0)/(v1 - v0 + 1 - crossing)
let phase = (moment - d0_close) - period*floor((moment - d0_close)/period)
let hold_odd_ps = vecmin(phase*crossing + (1 - crossing))*1e12
let setup_odd_ps = vecmin((period - phase)*crossing + (1 - crossing))*1e12

let setup_ps = (setup_even_ps + setup_odd_ps - abs(setup_even_ps - setup_odd_ps))/2
let hold_ps = (hold_even_ps + hold_odd_ps - abs(hold_even_ps - hold_odd_ps))/2

* every tap rail must change between the closing and the next opening of its CML mux input, a negative
* figure is a change inside the window
let tap_settle_ps = 1e3
let tap_after_close_ps = 1e3
foreach rail pre_d0 pre_d0b main_d0 main_d0b post_d0 post_d0b
  let v0 = v($rail)[0,points-2]
  let v1 = v($rail)[1,points-1]
  let crossing = ((v0 gt threshold) ne (v1 gt threshold)) and late
  let moment = t0 + (threshold - v0)*(t1 - t0)/(v1 - v0 + 1 - crossing)
  let before_open = (d0_open - moment) - period*floor((d0_open - moment)/period)
  let after_close = (moment - d0_close) - period*floor((moment - d0_close)/period)
  let inside = (before_open + after_close) gt period
  let settle = vecmin(((1 - inside)*before_open - inside*(period - before_open))*crossing + (1 - crossing))*1e12
  let after = vecmin(((1 - inside)*after_close - inside*(period - after_close))*crossing + (1 - crossing))*1e12
  let tap_settle_ps = (tap_settle_ps + settle - abs(tap_settle_ps - settle))/2
  let tap_after_close_ps = (tap_after_close_ps + after - abs(tap_after_close_ps - after))/2
end
foreach rail pre_d1 pre_d1b main_d1 main_d1b post_d1 post_d1b
  let v0 = v($rail)[0,points-2]
  let v1 = v($rail)[1,points-1]
  let crossing = ((v0 gt threshold) ne (v1 gt threshold)) and late
  let moment = t0 + (threshold - v0)*(t1 - t0)/(v1 - v0 + 1 - crossing)
  let before_open = (d1_open - moment) - period*floor((d1_open - moment)/period)
  let after_close = (moment - d1_close) - period*floor((moment - d1_close)/period)
  let inside = (before_open + after_close) gt period
  let settle = vecmin(((1 - inside)*before_open - inside*(period - before_open))*crossing + (1 - crossing))*1e12
  let after = vecmin(((1 - inside)*after_close - inside*(period - after_close))*crossing + (1 - crossing))*1e12
  let tap_settle_ps = (tap_settle_ps + settle - abs(tap_settle_ps - settle))/2
  let tap_after_close_ps = (tap_after_close_ps + after - abs(tap_after_close_ps - after))/2
end

* bit order, sampled just inside both ends of every CML mux window, d0 while clk_p is high and d1 while
* clk_n is high. The first window after 2.5 ns carries stream bit 14 (bit 6 of cycle 1) at main, the
* next bit at pre and the one before at post.
compose prbs values 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1
meas tran first_window when v(clk_p)=$&threshold rise=1 td=2.5n
let windows = 44
let bits_checked = windows
let pre_errors = 0
let main_errors = 0
let post_errors = 0
let u = 0
while u < windows
  if u % 2 eq 0
    set rail = d0
    set complement = d0b
  else
    set rail = d1
    set complement = d1b
  end
  let opening = first_window + u*62.5e-12 + 5e-12
  let closing = first_window + u*62.5e-12 + 57.5e-12
  let k_open = floor(mean(time lt opening)*points)
  let k_close = floor(mean(time lt closing)*points)
  let bit_open = (v(pre_$rail)[k_open] - v(pre_$complement)[k_open]) gt 0
  let bit_close = (v(pre_$rail)[k_close] - v(pre_$complement)[k_close]) gt 0
  let expected = prbs[(u + 15) % 127]
  let pre_errors = pre_errors + ((bit_open ne expected) or (bit_close ne expected))
  let bit_open = (v(main_$rail)[k_open] - v(main_$complement)[k_open]) gt 0
  let bit_close = (v(main_$rail)[k_close] - v(main_$complement)[k_close]) gt 0
  let expected = prbs[(u + 14) % 127]
  let main_errors = main_errors + ((bit_open ne expected) or (bit_close ne expected))
  let bit_open = (v(post_$rail)[k_open] - v(post_$complement)[k_open]) gt 0
  let bit_close = (v(post_$rail)[k_close] - v(post_$complement)[k_close]) gt 0
  let expected = prbs[(u + 13) % 127]
  let post_errors = post_errors + ((bit_open ne expected) or (bit_close ne expected))
  let u = u + 1
end

print first_clk2g_ns clk2g_after_reset_ps serialiser_power_mw
print setup_even_ps hold_even_ps setup_odd_ps hold_odd_ps setup_ps hold_ps
print tap_settle_ps tap_after_close_ps
print bits_checked pre_errors main_errors post_errors
.endc
.end
