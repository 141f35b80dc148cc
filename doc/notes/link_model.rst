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
