duty_det
========

The detector compares the mean levels of clk_p and clk_n. A 1 ps longer high
phase of clk_p raises its mean by vdd/125 and lowers that of clk_n by the same
amount, so the difference moves by about 11 mV/ps at 0.7 V. Each phase is
averaged by two RC sections in series. The first (4 kohm, 0.1 pF) takes the
8 GHz ripple down to about 27 mV, and the second (11 kohm, 0.5 pF) leaves about
0.1 mV, which is far below the ripple budget at any strobe phase. The two
sections give a step response with 63% of its change after 8.0 ns at tt. The
only load on clk8g is the 4 kohm resistor and its wire, with no gate on it.

Four transmission gates after the averages pass them to the comparator straight
while chop is low and swapped while it is high. The switches sit after the
filter, so a chop change needs no new settling. The comparator is a StrongARM
latch with an slvt input pair, which keeps its gain at the 0.33 V common mode of
the slow corner. Its decision nodes drive two equal inverters and a NOR
set-reset latch, which holds det_out from one strobe to the next. det_out is
high when the straight average of clk_p is above that of clk_n, so it rises
when clk_p's high phase is too long.

====================  =========  =================================================
Port                  Direction  Function
====================  =========  =================================================
clk_p, clk_n          in         the clock buffer's outputs, as the final muxes see them
chop                  in         low: straight, high: averages swapped
strobe                in         the comparator decides on its rising edge
det_out               out        decision, valid latency_ns after the strobe's rise
vdd, vss              supply
====================  =========  =================================================

Measurement
-----------

``gialt/detector.py`` measures the figures that the logic's model reads in four
short decks, which take about half a CPU minute a corner.

- The gain comes from the loaded clock path of benches/clock_path.sp with the
  detector in place, at the code whose corrector error is nearest zero, with the
  input duty 2% below and then 2% above the bench's own. Because no dc current
  leaves the averages, each settles on the mean of its phase, and the gain is
  the change of the difference of the two means over the change of the duty
  error at clk_p. The deck powers up from zero with the averages preset at
  vdd/2, and runs with a 1.5 ps step limit, as the corrector's curve does.
- The ripple is the difference at the comparator's inputs at each strobe's rise,
  less the averages' slow drift from their preset. The drift is fitted clear of
  the kickback that follows each strobe edge.
- The time constant is the time to 63% of a 40 mV step of the sources that
  drive the phases' mean levels through 100 ohm. The deck ends 21 ns after the
  step, twice the time constant at ss. From 18 ns after the step it strobes the
  detector straight and swapped, and fails unless det_out follows the sign of
  the step and then its opposite.
- The offset is minus the comparator's trip point at the comparator alone. A
  first deck ramps a differential input up and down in 1 mV steps, and a second
  ramps it across each change of det_out in 0.25 mV steps, from one step before
  the two coarse inputs about the change to one step after them.
- The latency is the longest delay from the strobe's rise to det_out over four
  alternating inputs of 1 mV, in the first comparator deck.
- The duty error of a found code is clk_p's mean high time less half the period
  over the four periods from 1.0 ns, in the loaded clock path at a 1 ps step
  limit.

The figures at a 45% input duty and code 64, from ``python -m gialt.detector
0.45`` run as a command bench on the schematic, are:

=====================  ======  ======  ======
Figure                 tt      ss      ff
=====================  ======  ======  ======
gain_mv_per_ps         11.13   10.59   11.69
offset_mv              0.0     0.0     0.0
tau_ns                 8.00    10.11   6.13
latency_ns             0.104   0.142   0.077
ripple_mv              0.16    0.02    0.13
=====================  ======  ======  ======

The nominal comparator is exactly symmetric, so its offset is zero within the
ramp's step. Its offset under mismatch is left to the mismatch bench. At ss the
time constant is close to the 10.6 ns that the logic's reset wait of 64 clk2g
cycles allows for three time constants.

Comparator with a memory
------------------------

In the first cut the StrongARM's decision nodes drove a NAND set-reset latch
directly. In the comparator deck at tt the output stayed high through the
alternating 1 mV inputs, and along the ramps it changed at +3.9 mV going up and
-3.9 mV going down. The gate capacitance that each decision node saw in the NAND
depended on the state of the latch, so the last decision loaded the two sides
unequally. Two equal inverters now isolate the decision nodes from a NOR latch,
and the same deck gives a trip point within one 0.25 mV step of zero both ways.

Operating point with preset averages
------------------------------------

The first path deck preset the averages to vdd/2 with .ic. The operating point of
the whole clock path then failed at tt with a time step too small, although the
same deck without the .ic converged. Bench switches that held the detector's
inputs at vdd/2 for the operating point worked until the corrector's cell was
revised, after which the operating point at ff ended in a singular matrix at one
of the corrector's load nodes. The path deck now powers up from zero with uic,
as the corrector's own sweep does, and the .ic on the averages holds as their
initial condition. The clock path settles within 0.25 ns at ff.

Locked loop bench
-----------------

The dcc bench (``gialt/dcc_bench.py``) runs at clk_duty 0.45 and 0.55 at each
corner. It measures the corrector's short curve at that input duty (see the
corrector's notes), measures the detector at the measured code whose error is
nearest zero, trains the logic on the model of both, and simulates the code that
the logic wrote with the detector strobed on the loaded clock path. It fails if
the logic wrote a code that the curve interpolated or compared one near its
decision's turn. duty_error_ps is the magnitude of clk_p's high time less half
the period at the final muxes. The bench then runs the corrector's phase sweep
over every code at 35% input in the 0.45 run and at 65% input in the 0.55 run,
and prints the narrowest phase at the corrector output, so the two runs of a
corner cover both extremes with one extra run each. A swallowed pulse gives a
narrowest phase of zero, which fails dcc_narrowest_phase, and the loop is still
trained. A flagged duty loop still prints its figures, and duty_flags counts its
flags. Every simulation runs on its own, one after another.

The loop's part of the bench, up to the simulation of the code found, gave the
following on the schematic. The model's error is the corrector sweep's at that
code. The tt run at 0.45 is the whole bench under ``signoff sim``, which also
gave a narrowest phase of 26.6 ps at 35% input. It took 10 CPU minutes, of
which the two corrector sweeps took 9.

======  ==========  ========  ===========  ==============  =====
Corner  Input duty  dcc_code  Model (ps)   Simulated (ps)  Flags
======  ==========  ========  ===========  ==============  =====
tt      0.45        94        +0.16        +0.21           none
tt      0.55        41        +0.14        +0.16           none
ss      0.45        92        +0.05        +0.07           none
ff      0.55        40        +0.16        +0.21           none
======  ==========  ========  ===========  ==============  =====

With the bits of dcc_code wired to the corrector in reverse order (the patch
tests/faults/fault_dcc_code_reversed.patch), the corrector's curve at tt with a
45% input is no longer monotonic. The logic's search dithered between codes 126
and 127 in both chop states and wrote 127, with no flag raised. The bench gave a
duty error of 8.11 ps there (8.02 ps in the model), which fails duty_error.

With the short curve and the phase sweep, the runs at clk_duty 0.45 and 0.55 at
tt, ss and ff (``build/duty/final2_dcc_<corner><duty>``) gave the codes, duty
errors, detector figures and narrowest phases of CI's run of 021c960, and took
5.9 to 7.2 CPU minutes each on one core of the shared machine, where the old
bench took 14.9 (the comparison is in the corrector's notes). The fault patch
was not run with the short curve. The model case of tests/test_short_curve.py
with the code bits reversed trains to code 127 on the short and the full curve.

Mismatch bench
--------------

The dcc_mismatch bench (``gialt/dcc_mismatch.py``) gives the detector's offset
under mismatch before and after the logic's chopped trim. It runs at the
corner that signoff gives it, and its rows are judged at tt. Each of the seeds
1 to 20 draws one threshold offset for every device of duty_det and of
duty_det_cmp, which only duty_det instantiates, from
``numpy.random.default_rng(seed)`` with a sigma of 15 mV. The values are added
as the BSIM-CMG instance parameter delvtrand to the device lines of a copy of
the cells' netlist. Each seed's folder (``seeds/seedNN``) holds that copy, the
values in ``delvtrand.json`` and the offsets found in ``offsets.json``.

Each seed gets one short ngspice run of the detector alone. Its inputs are dc
levels about vdd/2 through 100 ohm, the clock buffer's output resistance as in
``gialt/detector.py``, and det_out carries the same 1 fF. The operating point
then puts the averages exactly on their settled level, so no time constant is
simulated. The lane's loads on clk_p and clk_n shape the clock's edges, which
the nominal gain and curve hold, and are left out here. Every trial is a
transient of 0.46 ns with one strobe at 0.2 ns. The control block bisects the
averages' difference straight over ±256 mV in 11 steps, to 0.25 mV, and then
swapped over minus the straight result ±16 mV in 7 steps, on the same grid,
because the two trip points differ by twice the chopped part (under 4 mV in
every seed). The ends of a bracket are not simulated, and a search in which
det_out never changes fails with its trip point outside the bracket. The offset
of each state is read in the sense of the logic's model.

===================  ==========================================================
Figure               Definition
===================  ==========================================================
straight_mv          minus the trip point of avg_p − avg_n with chop low
swapped_mv           the trip point of avg_p − avg_n with chop high
offset_mv            mean of the two, which the chopped loop cancels
chopped_mv           half their difference, which the chop inverts
===================  ==========================================================

The chopped part is inverted by the chop as the averages' ripple is, so the
model carries it added to ripple_mv, and offset_mv replaces the detector's
nominal offset. With the eight chop switches left nominal, seed 6 gave equal
offsets in both states (4.62 mV), so the chopped part comes from the switches.

The seed run serves both input duties. The detector sees the corrector's
output, whose duty lies within a few ps of 50% once the loop has trimmed it,
whatever the input duty. The nominal characterisation at 45% and 55% input
gave a gain of 11.139 and 11.126 mV/ps and a ripple of 0.151 and 0.146 mV,
so the detector's input does not depend on the input duty. The bench measures
the nominal detector once, at 55% input and the code of that curve nearest zero
error, and uses its figures at both input duties.

The rest of the model comes from the nominal blocks at the same corner, as in
the dcc bench. The seeds run first. At 55% input the bench then runs the
corrector's coarse pass and its fine pass about zero error, and the detector at
the code nearest zero. At each input duty the short curve then takes every code
about the rest points of the nominal loop and of each seed's loop in one fine
pass (at 45% input with the codes about zero error as well). The swing part is
the dcc bench's stand-in. For each seed and input duty the logic is trained
on the model with that seed's offsets, and the found code's duty error is read
from the nominal curve. A training with no offset at each input duty is printed
as a reference. Every seed run, curve pass, characterisation and training runs
on its own, one after another.

=========================  ======  ======  ======  ======================================
Figure                     tt      ss      ff      Meaning
=========================  ======  ======  ======  ======================================
offset_before_trim_ps      6.29    6.68    5.94    worst seed, abs(offset_mv) / gain, both input duties
offset_after_trim_ps       0.273   0.253   0.327   worst seed, abs(error_ps) at the trained code
end_code_flags             0       0       0       seed runs on an end code or flagged
offset_mean_mv             3.65    3.68    3.60    mean offset_mv over the seeds
offset_sigma_mv            25.0    25.3    24.8    its standard deviation
offset_worst_mv            70.0    70.5    69.5    seed 4
chopped_offset_worst_mv    1.87    1.75    1.88    largest abs(chopped_mv)
after_trim_no_offset_ps    0.133   0.006   0.055   the loop with no offset, worse input duty
=========================  ======  ======  ======  ======================================

The figures come from ``signoff sim signoff/gialt.toml dcc_mismatch --corner
tt`` (and ``--corner ss`` and ``ff``) on the schematic. Only tt is judged. At
tt the trained codes lie within one code of the nominal loop's (92 at 45% and
39 at 55% input) for every seed. The worst error after trim (seeds 2, 6 and 14
at 55% input, code 40) lies one 0.25 ps code step from the nominal loop's. The
residual is the loop's quantisation together with the chopped part, which is
at most 0.17 ps.

The tt run took 7.6 minutes on three workers and 19.5 CPU minutes, against the
10 minutes of the plan's CPU table. Other runs took 18.8 to 21.3 CPU minutes
on the same machine. Each of the four corrector halves ran for 3.9 to 4.3
minutes, each seed for 10 to 14 s, each characterisation for about a minute
and each training for about 1.5 s, so the two corrector sweeps take most of
the time.

With the short curves and one simulation at a time, the tt run
(``build/duty/final_mismatch_tt``) gave offset_after_trim_ps = 0.2782 and
after_trim_no_offset_ps = 0.1353, the other figures as above, and every seed's
trained code equal to its code on the old bench's full curves (see the
corrector's notes). It took 14.6 minutes and 14.4 CPU minutes on one core, of
which ngspice took 13.4: 3.6 for the seeds, 7.9 for the six curve passes (57
codes at each input duty) and 1.9 for the two characterisations. That was on the
shared machine under a load of 5 to 9, where one run of the old dcc bench took
14.9 CPU minutes against about 10 in CI's run of 021c960. It is over the 12 CPU
minutes of the plan's table on that machine.

Ramp deck
~~~~~~~~~

The first seed deck drove the detector's inputs with a ramp up and down
through the averages, with chop toggled between strobes, and read the trip
points along it. Each decision cost about 0.23 CPU seconds at a 2 ps step
limit, and a 10 ps limit moved the trip points by 2 to 3 mV and stopped one
run with a time step too small. A ramp of ±100 mV in 4 mV steps took 45 s a
seed. Seed 4, whose offset is 70 mV, failed on the ramp down, which ended at
−64 mV at the averages because they lag the input by about 30 mV at that
slope. The bisection deck reaches ±256 mV at 0.25 mV in about 10 s.

Singular operating points
~~~~~~~~~~~~~~~~~~~~~~~~~

In the first sign-off run of the bisection deck, one trial of seed 5 logged
``Warning: singular matrix`` at the comparator's output buffer, and the bench
stopped. With the strobe low both states of the NOR set-reset latch are
solutions, and the operating point converges toward its balanced point
(held and heldb both near vdd/2, as in the step deck's operating point), where
ngspice then resolves it by gmin stepping. The latch falls to one side within
100 ps, before the strobe. Presetting held low or high with .ic gave the same
offsets for seed 6 to 0.25 mV, so the trials do not depend on the latch's
previous state, and the presets made the warnings more frequent. The seed run
now accepts a singular matrix that gmin or source stepping resolves in the
lines that follow, and fails on any other error as ``spice.run`` does. In the
sign-off run four of the 20 seeds logged such a warning.

Shorter runs
------------

The detector's decks, the found code's run and the dcc_mismatch bench were cut
for CI's time, where ``detector.characterise`` ran in every lane, model, dcc and
dcc_mismatch run (about 1.65 CPU minutes each under CI's load). The changes are:

- The comparator's 0.25 mV ramps of 33 strobes each way became a 1 mV ramp of 9
  strobes each way and a second deck of 7 strobes across each change, with four
  alternating inputs in place of eight. The trip points, and so the offset, come
  from the same 0.25 mV grid as before.
- The step deck ends at 22 ns in place of 40 ns, with a 10 ps step limit in
  place of 5 ps, and the time constant is read against the sources' level in
  place of the input nodes' level at the end of the run, which still carried
  the current into the averages.
- The path deck runs with a 1.5 ps step limit in place of 1 ps.
- The found code's run reads the four periods from 1.0 ns and ends at 1.5 ns in
  place of 1.75 ns, still with a 1 ps step limit.
- Each mismatch seed searches the swapped trip point over ±16 mV about minus the
  straight one in 7 steps, tries no bracket ends, and stops 40 ps earlier, so a
  seed takes 18 transients in place of 26.
- dcc_mismatch measures the nominal detector once, at 55% input, and the 45%
  curve takes one fine pass for the codes about zero error and every seed's
  rest together.

Figures at 45% input and code 91 on the schematic, from the old and the new
module on the same netlist, with the duty error in ps (folders under
``build/detector``: ``old_char_tt``, ``new_char_tt``, ``old_char_ff`` and
``new_char_ff``, and for the duty error ``v3_found_old``, ``new2_char_tt``,
``old_char_ff`` and ``new2_char_ff``):

=========================  ==========  ==========  ==========  ==========
Figure                     tt old      tt new      ff old      ff new
=========================  ==========  ==========  ==========  ==========
gain_mv_per_ps             11.1389     11.1434     11.7001     11.6929
offset_mv                  0.0         0.0         0.0         0.0
tau_ns                     8.00067     8.00134     6.13333     6.13353
latency_ns                 0.103924    0.103924    0.077429    0.077429
ripple_mv                  0.1511      0.1514      0.1092      0.1047
found code's duty error    -0.1025     -0.1050     0.1055      0.1047
=========================  ==========  ==========  ==========  ==========

The gain and the ripple moved with the path deck's step limit, and the time
constant with its reference level. The found code's duty error moved with its
window. Its high phases alternate by about 0.02 ps with the divider's load and
drift by about 0.01 ps over 0.5 ns (``build/detector/check.png``), and the new
window starts 0.25 ns earlier. A 1.5 ps step limit there moved the duty error at
ff by 0.045 ps (0.1055 to 0.0610 ps), so the found code keeps 1 ps.

On the shared machine (load average 6 to 7), the old and the new module at ff
took these CPU seconds, one run after the other. ngspice's accepted time points
(the rows of each log) are the same at tt and ff.

=====================  ==========  ==========  ============  ============
Run at ff              old (s)     new (s)     old points    new points
=====================  ==========  ==========  ============  ============
comparator decks       18.8        9.8         20,085        10,154
step deck              8.2         2.6         8,082         2,283
path deck              37.3        28.6        2,804         1,948
characterise           64.3        41.0
found code             32.0        18.4        1,959         1,680
20 seeds               277         182         26 runs each  18 runs each
=====================  ==========  ==========  ============  ============

Every seed's offsets in both chop states were equal on the old and the new
deck, at tt (``build/detector/mismatch_tt`` against
``build/duty/final_mismatch_tt``) and at ff (``build/detector/s_old_ff`` and
``s_new_ff``).

The dcc_mismatch bench on the schematic, run as signoff runs it with the
corrector module of commit f14d2bd, gave every seed's offsets and every trained
code as before, at tt (``build/detector/clean_new_tt`` against
``build/duty/final_mismatch_tt``) and at ff (``build/detector/clean_new_ff``
against ``clean_old_ff``). The 55% curve was the same, and the 45% curve, now
one fine pass in place of two, moved by at most 0.003 ps at a measured code, so
the error at a trained code moved by at most 0.002 ps.

=========================  ==========  ==========  ==========  ==========
Figure                     tt old      tt new      ff old      ff new
=========================  ==========  ==========  ==========  ==========
offset_before_trim_ps      6.2917      6.2904      5.9412      5.9436
offset_after_trim_ps       0.2782      0.2782      0.3288      0.3276
end_code_flags             0           0           0           0
after_trim_no_offset_ps    0.1353      0.1335      0.0584      0.0584
CPU minutes                14.3        13.1        12.7        12.8
=========================  ==========  ==========  ==========  ==========

offset_before_trim_ps moved with the gain of the 55% characterisation (11.1257 to
11.1279 mV/ps at tt), which now serves both input duties. The CPU times are from
the shared machine at load averages of 5 to 9, and the same curve pass took 53
to 75 CPU seconds from one run to the next, so they compare only roughly. At tt
the new run took 3.0 CPU minutes for the 20 seeds (3.6 before), 0.65 for the one
characterisation (1.9 for two), 8.5 for the five curve passes (7.9 for six
before) and 1.3 for the 42 trainings. The bench is still over the 7 CPU minutes
that were aimed at, because of the curve passes.

Where the time goes
~~~~~~~~~~~~~~~~~~~

In CI's run of ed2e13b the bench took 18.3 CPU minutes, of which the nominal
part at both input duties took about 14 under CI's load. A dcc run at tt does
the same part (coarse pass, fine pass about zero error, characterisation) in
about 3 CPU minutes, and its second fine pass has no code left to take. The
mismatch bench does it twice and adds a fine pass at each input duty over every
code within two codes of each seed's straight and swapped turn (40 and 39 codes
at tt), so each curve measures 57 codes against the 23 of a dcc run. The seeds'
turns spread over ±6.3 ps (seed 4's offset of 70 mV), so those codes span about
50 codes of each curve. The five curve passes now take about 65% of the bench's
CPU time, at the corrector's cost of 3.5 to 4 CPU seconds a code on the shared
machine, which this bench does not set.
