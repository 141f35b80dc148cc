driver
======

The driver bench (``gialt/driver.py``) runs the front end of
``netlists/frontend.sp`` as the lane holds it, without the swing replica: the
three CML muxes, the three driver taps, the loads with their pads and tail_dac.
The decks place ``frontend_bench``, which ``bench_frontend`` makes from the
front end's own lines less the replica's instance, so the two cannot drift
apart (see Bench findings for why the replica is left out). The far end is
the ideal bench load, 100 ohm across the pads and 150 fF on each pad, with no
res_scale. The half-rate clock comes through the bench's CMOS buffers from
50 ohm, and every mux data input is a PWL source with 12 ps edges through
50 ohm. A data input changes in the middle of the slot before its bit and holds
for two slots, pre leads main by one slot and post trails it, as the tap latches
give them.

The tail code is found in the bench itself. ``gialt.replica.characterise``
measures the replica at the corner, and the logic trains on that model with the
1 m preset (``gialt.train``). The duty half of the model parameters is a neutral
stand-in (a straight corrector curve and a clean detector), because only
tail_code and the taps are read from the training.

Every post setting from 0 to 22 runs with pre off and main = 64 − post, so the
main tap's segments hold 22 − post units beyond its fixed 42, the code that the
logic drives. Each setting is
one transient of 20 bits from its own operating point: two zeros, eight ones,
eight zeros and two ones. The clock starts 20 ps after the operating point,
and the step limit is 2 ps. The settings run one after another in one deck of
alter loops on one thread, since signoff counts the bench as one core.

Measurement
-----------

De-emphasis is 20·log10 of the peak of the first bit after a transition over the
settled level of a run of eight or more equal bits. The bench finds the bits
from the differential zero crossings, which must lie on the UI grid. For each
crossing that ends a run of eight or more, the first bit is the unit interval
after the crossing, and its peak is the largest (or, falling, the smallest)
sample there. The settled level is the mean over two bits, one clock period, so
the half-rate ripple of the mux tails averages out. That window ends one and a
half bits before the crossing, because the half-rate input of the next bit
changes half a bit ahead of its slot and kicks the pads by up to 15 mV through
the mux (about 15 mV at every corner). Rising and falling first bits are kept apart.

=========================== ==================================================
Figure                      Taken as
=========================== ==================================================
launch_swing_vppd           settled high less settled low level at post 0
deemph_max_db               post 22, the smaller of rising and falling
deemph_step_db              largest change between adjacent settings, either
                            polarity
deemph_zero_db              magnitude at post 0, the larger polarity
launch_swing_op_vppd        operating points of both data states, clocks held
run_droop_mv                largest change of a run's level between its
                            settled window and the two bits before it
deemph_error_max_db         largest difference from 20·log10(64/(64 − 2·post))
tail_code_margin            the smaller of tail_code and 63 − tail_code
tail_span                   driver current at tail_code 63 over code 0, taps
                            off, from the replica's tail_code sweep
driver_off_side_pct         off side's share of the main pair's current at
                            the trained code, taps off
=========================== ==================================================

driver_off_side_pct comes from one operating point of the front end with taps
off, main data high and the clock held, so main_p and main_n sit at the final
mux's own high and low levels. Each side's current is read from its load: the
current of the 50 ohm termination (times res_scale) at its drain plus or minus
the current through the 100 ohm far end. The share is the off side over the sum
of both. ``off_side(header, netlist, folder, tail_code)``,
``tail_span(swing)`` and ``code_margin(tail_code)`` in ``gialt/driver.py`` give
the three figures to other benches.

``gialt.driver.launch_swing(header, netlist, folder, tail_code)`` runs the post 0
transient of this bench alone (15 CPU seconds at tt at a load average near 5)
and returns its launch swing. It serves benches that pass a copy of
the cells with mismatch added.

Results
-------

Runs: ``signoff sim signoff/gialt.toml driver --corner tt`` (and ss, ff), copied
to ``build/driver/runs/driver_<corner>``. The rows hold at every corner.

=============================== ====== ====== ====== ================
Figure                          tt     ss     ff     Limit
=============================== ====== ====== ====== ================
tail_code found by the logic    29     27     40
aim_current_ma                  7.99   6.95   9.51
launch_swing_vppd               0.397  0.348  0.438  0.32 or more
deemph_max_db                   9.83   9.62   9.87   9.0 or more
deemph_step_db                  0.831  0.827  0.831  1.0 or less
deemph_zero_db                  0.054  0.138  0.117  0.5 or less
deemph_post11_db                3.42   3.26   3.50
deemph_error_max_db             0.275  0.482  0.241
launch_swing_op_vppd            0.396  0.341  0.438
launch_swing_op_error_pct       0.17   1.92   0.04
run_droop_mv                    0.53   0.29   0.85
=============================== ====== ====== ====== ================

These runs were made before the replica's matching devices became unit arrays
(doc/notes/replica.rst). CI's sign-off run on the later tree gives the same
figures at tt and ss to the digits shown. At ff the logic then trains tail_code
39, and the launch swing is 0.435 Vppd, deemph_zero_db 0.119 dB and the return
loss 11.10 dB, every row still met.

The settled swing follows 64 − 2·post units of the post 0 swing to within
0.6% at tt and ff and 1.1% at ss. The de-emphasis falls short of the ideal by
up to 0.28, 0.48 and 0.24 dB at tt, ss and ff, nearly evenly over the upper
half of the settings, because the first bit has not reached the full 64-unit
level within its unit interval (at post 22 its peak is 0.192 V at tt against
0.198 V settled at post 0). The worst step therefore stays near the ideal
0.83 dB. Rising and falling figures agree to 0.013 dB or better.

The bench's time is in the section below.

Off side, span and code margin
------------------------------

With tail_dac's cascoded DAC, the bias diode under a pair copy and the
replica's off side (mux_low from the front end's stand-in at 0.4 V times
vdd/0.665 under vdd), the bench gives the figures below on the schematic. Runs:
``signoff sim signoff/gialt.toml driver`` at each condition, folders
``build/v5_driver_CONDITION``, with ``build/v6_driver_ss`` and
``build/v6_driver_ff_phigh`` for ss and ff with high passives, whose v5 runs
failed (see the replica note). The v5 runs held the replica's code step for
4.0 ns, the v6 runs for 6.0 ns.

=================== ===== ===== ===== ======= ====== =============== ================
Figure              tt    ss    ff    ss_cold ff_hot ss_passives_low ff_passives_high
=================== ===== ===== ===== ======= ====== =============== ================
tail_code           24    14    37    17      28     43              14
tail_code_margin    24    14    26    17      28     20              14
aim_current_ma      7.95  7.00  9.44  6.81    8.76   10.21           7.42
tail_span           1.765 1.678 1.821 1.703   1.778  1.939           1.731
driver_off_side_pct 0.29  4.19  0.01  0.14    1.47   19.7            0.00
launch_swing_vppd   0.398 0.351 0.433 0.364   0.394  0.305           0.396
deemph_max_db       9.83  9.61  9.87  9.84    9.77   9.49            9.80
deemph_step_db      0.831 0.827 0.831 0.835   0.826  0.792           0.834
deemph_zero_db      0.053 0.153 0.118 0.006   0.124  0.927           0.126
CPU seconds         299   304   260   277     215    277             356
=================== ===== ===== ===== ======= ====== =============== ================

The final muxes still set their own swing, so the driver's off side follows
their low level (0.26 V of swing at ss with low passives, where it takes 19.7%
of the tail current). At that condition the replica trains for a 2.9% off side
on the stand-in level, and the driver launches 0.305 Vppd, under the 0.32 Vppd
limit, with 0.93 dB of overshoot at post 0. At ss the off side is 4.2%. Both
fall once the muxes follow the swing reference. tail_span is under 1.9 at every
condition but ss with low passives, for the reason given in the tail_dac note.

The bench took 215 to 356 CPU seconds a run against 141 s at tt before
(``build/before_driver_tt``, load average near 1.5, against 4 to 6 for the new
runs). About 80 s of the rise is the replica's code sweep, which now falls
back to gmin stepping at every code (tail_dac note). The off-side run adds
about 1 s.

Return loss
-----------

The driver_rl bench (``python -m gialt.driver driver_rl``) biases the front end
at the tail code that the logic trains on the corner's replica, with the 1 m
preset's taps from the same training (pre 2, post 18 at every corner), data held
high and the clock held with clk_p high, the replica left out as in the driver
bench. An ac current between the pads with no
far-end load gives the differential output impedance Z, and the bench prints
the smallest −20·log10|(Z − 100)/(Z + 100)| from 10 MHz to 8 GHz in 10 MHz
steps. Runs: ``signoff sim signoff/gialt.toml driver_rl --corner tt`` (and ss,
ff), copied to ``build/driver/runs/driver_rl_<corner>``.

=============================== ====== ====== ====== ================
Figure                          tt     ss     ff     Limit
=============================== ====== ====== ====== ================
return_loss_db                  10.84  10.35  11.08  8.0 or more
frequency of the worst point    8 GHz  8 GHz  8 GHz
resistance at 10 MHz (ohm)      97.2   104.5  83.5
=============================== ====== ====== ====== ================

The return loss falls with frequency over the whole band, so the worst point is
the band edge, where the pads and the driver's drains shunt the 50 ohm loads.

Bench time
----------

Both benches first run the replica's characterisation and the training (about
40 CPU seconds at tt on the tree of these runs), and then their own decks one
simulation at a time. ngspice spends about 90% of a setting in evaluating the
devices, so a setting costs its time points times its Newton iterations times
its devices: for post 0 at tt, 837 time points and 2,899 iterations, 154 of
them in the operating point. KLU gave the same figures to six digits, and its
time could not be told from Sparse's. Three changes cut the deck, none of
which moves a figure by 0.001 dB:

- The swing replica is left out (``bench_frontend``). Its 181 devices were 40%
  of the deck once the side taps lose their m=0 devices.
- The side taps become drv_tap_side, without drv_tap's m=0 fixed slice
  (doc/notes/drv_tap.rst). This waits on signoff/gialt.toml, and the runs
  through signoff below still hold the m=0 devices.
- The clock starts 20 ps after the operating point, not 100 ps. The circuit is
  at rest there, and the figures agree to every digit printed.

The same three settings (posts 0, 11 and 22, tail code 29, tt, load average
near 8) took 63.9 CPU seconds on the earlier deck, 53.5 with drv_tap_side, 31.5
without the replica as well and 30.9 with the clock at 20 ps as well. All
23 settings of the new deck with drv_tap_side took 224.8 CPU seconds
(``build/driver/exp/full_2ps_tt``).

CPU and wall time of each ``signoff sim`` run (earlier code against the code of
this note, side taps still with m=0 devices):

============= ============== ============== ======== =====================================
Run           CPU (s)        wall (s)       load     folder
============= ============== ============== ======== =====================================
driver tt     513            516            1.6 to 8 ``build/driver/old_driver_tt``, earlier
driver tt     319            321            about 7  ``build/driver/final_driver_tt``
driver ss     321            323            about 7  ``build/driver/final_driver_ss``
driver_rl tt  42             45             about 7  ``build/driver/new_driver_rl_tt``
driver_rl ss  37             37             about 7  ``build/driver/new_driver_rl_ss``
============= ============== ============== ======== =====================================

CI's run of ed2e13b took 10.5 to 11.4 CPU minutes a driver run and 1.8 to 2.4
minutes of wall time a driver_rl run. driver_rl is now nearly all the replica's
characterisation and the training, because its ac deck takes about 2 CPU
seconds.

The de-emphasis table of the new deck lies within 0.0007 dB of the earlier
deck's at every post setting at tt and within 0.0002 dB at ss, and the launch
swing agrees to 0.00001 Vppd. At tt the sign-off run and the run with
drv_tap_side agree to 0.00001 dB. Row figures, earlier deck against new:

=============================== ============ ============ ============ ============
Figure                          tt earlier   tt new       ss earlier   ss new
=============================== ============ ============ ============ ============
tail_code                       29           29           27           27
launch_swing_vppd               0.39692      0.39693      0.34773      0.34773
deemph_max_db                   9.8336       9.8331       9.6210       9.6209
deemph_step_db                  0.83095      0.83092      0.82741      0.82740
deemph_zero_db                  0.05450      0.05486      0.13827      0.13834
largest change of one setting                0.0006                    0.0002
return_loss_db                  10.838       10.839       10.349       10.349
=============================== ============ ============ ============ ============

The earlier figures at tt are ``build/driver/old_driver_tt``, and at ss and for
the return loss CI's run of ed2e13b, whose deck is the earlier one. The return
loss rises by 0.001 dB at tt and 0.0004 dB at ss without the replica on
ibias.

Bench findings
--------------

Operating point of the front end
    The first deck took 8.8 s and about 3,850 Newton iterations for each
    operating point, against 20 s for the transient after it. With
    ``.option noopiter`` gmin stepping starts at once and the operating point
    takes about 160 iterations and 1 s at tt. The launch swing deck already had it.

Time step
    On a first version of the deck (data through CMOS buffers, 22 bits) at tt,
    post 22 gave 9.786 dB with a 1 ps step limit, 9.781 dB at 2 ps and 9.756 dB
    at 4 ps, in 35, 22 and 17 CPU seconds a setting. On the present deck a 3 ps
    limit took 75% of the time of 2 ps and moved post 22 by 0.004 dB at tt,
    but single settings by up to 0.011 dB at tt and 0.024 dB at ss (post 14),
    with the settled levels unchanged, so the first bit's peak is what moves. A
    4 ps limit took 60% of the time of 2 ps and moved post 22 by 0.014 dB. The
    bench keeps 2 ps. Runs: ``build/driver/exp/d_delay20``, ``e_step3`` and
    ``f_step4``, and the sign-off runs ``build/driver/new_driver_tt`` and
    ``new_driver_ss`` at 3 ps.

Swing replica in the decks
    The replica's 64 tail units hang on ibias, and its comparator sits idle with
    its chop and strobe at zero, so in the driver's decks it only loads the bias
    node. Left out, it moves the de-emphasis by at most 0.0007 dB at any
    setting, the launch swing by less than 0.00001 Vppd and the return loss by
    0.001 dB at tt. Runs: ``build/driver/exp/b_side`` and ``c_side_norep``, and
    the table above.

Isolated bits
    A first pattern held an isolated bit inside each run of ten. At taps off the
    isolated bit peaked 0.7% under the settled level, because the bit is still
    rising when the next transition starts, so a mean over both kinds of first bit
    mixed that loss into the figure. The pattern now holds
    only steps between runs of eight, and the first bit's peak is read in its own
    unit interval.

Launch swing at its operating point
    The operating points of the two data states with the clock held give a launch
    swing 1.9% under the transient's settled swing at ss (0.341 against
    0.348 Vppd), and 0.17% and 0.04% under at tt and ff. A running clock dips the
    mux outputs at every crossing, which shuts the driver pair's off side further
    than a held clock does, and at 85 C that side conducts several percent of the
    tail current. ``launch_swing`` therefore runs the transient, and the bench
    prints the operating-point figure beside it.
