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
