Link model
==========

Reset never asserted in the pulse run
-------------------------------------

The first pulse deck gave rst_n a dc value of vdd so that its ac analysis would
see the running state, with a PWL from 0 for the transient. ngspice took the dc
value for the transient operating point as well ("vrst: dc value used for op
instead of transient time=0 value" in the log), so the run started with the bias
already settled and tail_dac's start-up was never used. The source now has a dc
value of 0, the transient starts in reset and releases it at 0.1 ns, and the
control block raises the dc value to the supply before the ac analysis. The held
level was the same to 0.01 mV. Runs: the model's pulse run at tt before and after
the change.

Pulse area above the held level
-------------------------------

At tt with the 1 m preset, half the summed areas of the three isolated-bit pulses
at the pads is 74.8 mV, while the held level of all zeros is 68.9 mV, so a
linear model built from these pulses sits 9% high on long runs. After every
pulse the pad voltage returns past the held level toward zero and creeps back
over several UI (2.5 mV one UI after a post pulse of −100 mV, falling by about a
third each UI), whichever way the pulse went. With ones held instead of zeros the
pulses and their tails change sign exactly, so the tail follows the held data and
not the bit that was toggled: the output's magnitude stays low for a few UI after
any switching. A linear model can only carry this as post-cursor ISI, which
continuous data does not show to the same degree (see the Checks section of the
link model manual), so the model reads low on eye height. Runs: the model's pulse
run at tt with zeros held and with ones held.

Step limit and resampling of the pulse run
------------------------------------------

The pulse run took about 130 CPU seconds at a 1 ps step limit, nearly all of it
in the 5.7 ns transient (the ac sweep and its operating point take about 6 s),
and the model bench runs it twice at tt. At a 2 ps limit the transient takes
about 75 s, but the eye at 1e-12 read 0.09 mV low at tt. Most of that was the
linear resampling of the waveform onto 64 points a UI: resampling the 1 ps
waveform from every other point alone gave 0.07 mV of it. ``pulses.cut`` now
resamples with a shape-preserving cubic (scipy's PCHIP) through the run's own
points, and the deck runs at 2 ps.

========================================== ========== ========== ==========
Figure                                     1 ps,      2 ps,      2 ps,
                                           linear     linear     cubic
========================================== ========== ========== ==========
tt, 1 m, eye_height_1e12 (mVppd)           51.393     51.303     51.395
tt, 1 m, PRBS-7 eye height (mVppd)         78.645     78.560     78.622
tt, 18 dB preset, eye_height_1e12 (mVppd)  21.501     21.450     21.503
ss, 1 m, eye_height_1e12 (mVppd)           37.929                37.906
ss, 1 m, eye_width_1e12 (UI)               0.5938                0.5977
ss, 1 m, PRBS-7 eye height (mVppd)         63.884                63.866
========================================== ========== ========== ==========

The rows at tt read 51.4 and 21.5 mVppd as before. At ss, where no row reads
the estimate, the eye at 1e-12 fell by 0.02 mV and its width moved up by one
phase step of the statistical eye (1/256 UI). The PRBS-7 height, which the lane
holds against the transistors, moved by 0.03% at either corner. The tail of
each pulse matters more than its resampling: cutting the span from 21 to 19 UI
raised the eye at 1e-12 at tt by 0.08 mV, so the windows were left as they are.
A tighter truncation-error tolerance (trtol=1) at 2 and 4 ps gave 51.335 and
51.320 mVppd with linear resampling, and took longer than the plain 2 ps run.

In the model bench at tt (``signoff sim signoff/gialt.toml model --corner tt``,
folder ``build/swing/new_model_tt``, 377 CPU seconds in all with the
corrector, detector and training) the two pulse runs took 74 and 75 s by the
file times of their logs and the replica 62 s, against 139, 126 and 168 s
before, and the bench printed 51.395 and 21.503 mVppd. The replica and the 1 m
pulse run, which are all that the other corners run of these, take about
136 s together. At tt the 18 dB run puts them at about 211 s, over the 150 s
aimed at for a corner.

Runs, all at the headers that signoff writes: ``build/swing/base_pulses_tt``
(1 ps, linear, 1 m and 18 dB), ``build/swing/exp/pA`` and ``build/swing/exp/p18A``
(2 ps, read both ways), ``build/swing/exp/pC`` and ``pD`` (trtol), and
``build/swing/exp/pss_base`` and ``pss_new`` at ss.

Shorter pulse run
-----------------

The pulse run was cut down for CI's time. It now runs at a 2.5 ps step limit
with windows of 22 slots in place of 24, sweeps the port at 401 points and
carries the admittance onto the 10 MHz grid by a cubic spline, starts its
operating points at gmin stepping (``.option noopiter``), and leaves out the
replica's comparator (``pulses.IDLE_BLOCK``). The comparator loads only the
replica's own reference and drain nodes, and its strobe is held low in this
bench, so the deck includes a copy of the cells netlist without that one
instance. ``pulses.without_idle_block`` fails unless it finds exactly one.
Each pulse is still cut 21 UI long, so the record has the same layout. The
first window now starts 32 slots in, as the next section explains.

Each change was checked alone on the same deck at tt with the 1 m preset.

=============================================== ============== =================================
Change                                          Eye at 1e-12   Run
=============================================== ============== =================================
none, 2 ps, 24-slot windows (old deck)          51.3954        ``build/pulses/exp/tt_1m_old``
comparator left out                             51.3953        ``build/pulses/exp/tt_1m_nocmp``
operating points from gmin stepping             51.3954        ``build/pulses/exp/tt_1m_noopiter``
22-slot windows                                 51.4104        ``build/pulses/exp/tt_1m_w22``
3 ps step                                       51.3870        ``build/pulses/exp/tt_1m_step3``
4 ps step                                       51.4489        ``build/pulses/exp/tt_1m_step4``
first window at 8 slots                         49.3812        ``build/pulses/exp/tt_1m_lead8``
=============================================== ============== =================================

Every size of sweep was checked on the old run's own 4000 points, taking
every tenth (or fewer) and interpolating. At 401 points the admittance is
within 2e-7 of the full sweep and the eye within 0.0001 mV, and at 101 points
the eye moved by 0.002 mV.

The figures of the old and new decks, in mVppd and UI, are:

=================================== ========== ========== ==========
Figure                              Old deck   New deck   Difference
=================================== ========== ========== ==========
tt, 1 m, eye_height_1e12            51.395     51.393     -0.002
tt, 1 m, eye_width_1e12             0.6172     0.6172     0
tt, 1 m, PRBS-7 eye height          78.622     78.605     -0.017
tt, 18 dB preset, eye_height_1e12   21.503     21.514     +0.011
tt, 18 dB preset, eye_width_1e12    0.5156     0.5117     -0.0039
tt, 18 dB preset, PRBS-7 height     47.585     47.587     +0.002
ss, 1 m, eye_height_1e12            37.906     37.889     -0.016
ss, 1 m, eye_width_1e12             0.5977     0.5977     0
ss, 1 m, PRBS-7 eye height          63.866     63.847     -0.019
ff, 1 m, eye_height_1e12            60.628     60.689     +0.061
ff, 1 m, eye_width_1e12             0.6289     0.6250     -0.0039
ff, 1 m, PRBS-7 eye height          87.140     87.199     +0.058
=================================== ========== ========== ==========

The width of the 18 dB preset moved by one phase step of the statistical eye
(1/256 UI). The lane bench's AMI eye is built from the IBIS file and does not
read this record. The pulses of the two decks differ only near their edges (up to
1.0 mV on the 256 mV main pulse), and their tails agree to 1e-6 V beyond 8 UI,
except the post pulse's, which agree to 7e-6 V at tt. With the other changes
in place, a 3 ps step read 0.007 mV high at tt but 0.06 mV low at ss
(``build/pulses/exp/tt_1m_combo1``, ``build/pulses/exp/ss_1m_w24``), so the
step stops at 2.5 ps. At ff the 2.5 ps step reads 0.06 mV high, with the post
pulse's tail 3e-5 V below the old deck's, and at 2 ps the new deck reads the
old deck's eye to 0.004 mV (``build/pulses/exp/ff_1m_step2``). No row reads
the estimate at ff, and the lane's agreement figures there move by less than
0.1% of the PRBS-7 height. The 18 dB preset was run at ss with the taps of tt (pre
1, post 21) and the tail code of ss (27), because the bench trains it at tt
alone. Neither deck gives a pulse there (see below).

The old deck's runs are ``build/pulses/exp/tt_1m_old``, the model bench's
``build/pulses/base_tt/spec/model/tt/model/pulses_18db`` and
``build/pulses/exp/ss_1m_old``, and the new deck's are ``tt_1m``, ``tt_18db``
and ``ss_1m`` in ``build/pulses/new``, and at ff ``build/pulses/exp/ff_1m_old``
and ``build/pulses/new/ff_1m``. With the machine at a load average of 6
to 7, the 1 m run at tt took 58 CPU seconds against 88 for the old deck, and
65 against 105 at ss. It takes 2764 time points and 9239 Newton iterations of
508 transistors, against 3439 points and 11502 iterations of 593, and its ac
sweep 0.2 s against 2.6 s. The old run took 64 s in the model bench run
``build/pulses/base_tt``, on a lightly loaded machine, and by the ratio of the
CPU times above the new one would take about 42 s there, which is still over
the 24 s aimed at. The side taps without their m=0 devices (``drv_tap_side``)
will take out another 88 transistors once the front end places them.

The time points of the run are set by the step limit and by the clock sources'
breakpoints, which add about three points at each of four corners a clock
period. A clock from a smooth source with no breakpoints cut the iterations by
another 16% and read the eye 0.007 mV low, but it moved every pulse by about a
picosecond and put spikes of 3e-5 V at the clock edges into the tails, so it
was not kept (``build/pulses/exp/tt_1m_sine``). The windows were not cut to
TAIL_LIMIT: the pulses fall below it within 2 UI of their peak, but the eye
still reads tails of 1e-5 V (see the span in the section above).

Runs: a script outside the repository (``build/pulses/exp.py``) that calls
``pulses.measure``, on the header, cells and codes of
``build/pulses/base_tt`` (``signoff sim signoff/gialt.toml model --corner
tt``) and of ``build/pulses/base_ss``, whose model bench failed in the
detector's checks after writing them, with the codes of the lane run
``build/base_lane`` at ss (tail code 27, pre 2, post 18). The ff runs took
that lane run's header at ff and its codes (tail code 39), with the cells of
``build/pulses/base_ss``. Every run used the
same copy of ``netlists/frontend.sp``, with the side taps as drv_tap.

Bias creep under the first window
---------------------------------

After reset the held level creeps toward its settled value for about 30 slots
(0.27 mV at tt, with a time constant of about 5 slots), and the first window,
which starts 16 slots in, still sees part of it. Since the baseline is taken
before the pulse, the creep reads as a tail on the pre pulse: 0.03 mV at the
end of the window at tt and 0.2 mV at ss. The eye at 1e-12 follows it closely.
On the new deck, starting the first window at 24 slots raised the 1 m eye at
tt from 51.393 to 51.732 mVppd and starting it at 32 to 51.771
(``build/pulses/exp/tt_1m_new_lead24`` and ``tt_1m_new_lead32``), so the
figure reads about 0.38 mV low at tt, and more at ss, where the creep is
larger. On the old deck 24 slots gave 51.734 (``build/pulses/exp/tt_1m_lead24``)
and 8 slots 49.381.
At ss the creep is larger than TAIL_LIMIT allows for the 18 dB preset's pre
pulse (0.22 mV left of a 5.6 mV peak), so ``pulses.cut`` refuses that run in
both decks (``build/pulses/exp/ss_18db_old``, ``build/pulses/new/ss_18db``).
The first window now starts at 32 slots, which lengthens the deck by about 20%
and raises the eye at 1e-12 by about 0.38 mV at tt, on the side of the
transistor lane's eye. The model bench with it was not run by hand; its
figures are those of the next CI run.
