dcc
===

The corrector is a chain of four loaded lines, taken in turn: a rise line, a fall
line, a second rise line and a second fall line, with an inverter between each
line and the next. A line is an inverter with a strong pull-up (16 fins) and a
weak pull-down (3 fins), loaded by nmos_slvt gate capacitance, followed by a
restoring inverter. The load slows the falling line edge, so a rise line delays
the rising edge of the clock and shortens its high phase, and a fall line, which
sees the clock inverted, delays the falling edge and lengthens it. The fast reset
edge depends little on the load.

The rise lines carry the loads of the zero bits and the fall lines those of the
one bits, so a higher code lengthens the high phase at ck_out and at clk_p. Each
load is turned off by taking its channel side to vdd through a code inverter of
one fin a fin of load. Bit 0 (one fin) sits on the first line of each kind. Every
other weight is split evenly between the two lines of its kind, so the
code-to-duty curve is a staircase whose steps alternate between the gains of the
first and the second pair of lines, and a carry adds no step of its own. The
fixed delays of the rise and fall lines cancel, and the chain does not invert.

The inverter between the first fall line and the second rise line is a minimum
phase stage. It is a C-element whose second input is its own output (held) taken
through four inverters, so held follows the clock only once it has kept its level
for the loop delay. A phase wider than the loop passes with the stage's fixed
delay, and a narrower one leaves the stage at the loop width, about 45 ps high at
ss and 34 ps at tt. The stage sits ahead of the second rise line because that line
swallowed the narrow high phases at ss (see the section on the minimum phase
stage below).

======  =========  ===============================================
Port    Direction  Function
======  =========  ===============================================
ck_in   in         clock from ck_rx
c0..c6  in         dcc_code, c0 least significant, static
ck_out  out        corrected clock to ck_buf
vdd     supply     0.7 V
vss     supply     ground
======  =========  ===============================================

Measurement
-----------

gialt/corrector.py gives the curve that the model and the dcc bench use. It runs
the clock path of netlists/clock.sp with the lane's loads on clk_p and clk_n (the
three cml_mux tails, six tap latches, the first divider, rst_sync and the idle
duty detector), fed through 50 ohm with 20 ps edges at the given input duty. The
codes are stepped by PWL sources through 100 ohm, each held for 2.5 periods and
judged over the last whole period by the time that clk_p spends above vdd/2. The
detector's averaging capacitors start at vdd/2, because their settling of several
time constants would otherwise drift the clk_p load through the sweep. A curve of
every code is one run of 40 ns, which costs about 4.5 CPU minutes at tt on an idle
machine at a 1.5 ps step limit. At a 2 ps limit single steps moved by up to
0.05 ps at ff against a 0.5 ps run. The benches that train the logic use the short
curve of the next section, and the narrowest phase at 35% and 65% input comes from
a sweep of one period a code (see Phase sweep below).

The same module finds the narrowest phase at ck_dcc that still clocks the loads.
It drives ck_buf through 50 ohm with blocks of six periods whose high (then low)
phase narrows from 40 to 12 ps, the main even tap latch taking the divider output
as data and a second reset synchroniser being reset at the start of every block.
A width passes when the divider and the latch toggle in every period and the
synchroniser releases.

The design bench is dcc_curve (``signoff sim signoff/gialt.toml dcc_curve
--corner tt``). It prints the phase limit and, for clk_duty 0.35, 0.45, 0.55 and
0.65, the range from code 64 each way, the worst step, the number of falling
steps, the error at code 64, the narrowest ck_dcc phase, the number of codes that
swallow a pulse, and the margin of the narrowest phase over the limit. The
clock_path bench gives the power, edges and skew at code 64.

Short training curve
--------------------

The benches that train the logic (lane, model, dcc and dcc_mismatch) take the
corrector's curve from ``corrector.short_curve``, because the trained code
depends only on the codes that the logic's search and dither compare. The curve
is two runs of the deck above, one after the other:

- a coarse pass over every 8th code and code 127, which holds every trial of the
  binary search down to its fourth bit;
- a fine pass over every code within 2 codes of each point where the
  interpolated coarse curve crosses a level at which the loop's decision turns.

The levels come from the detector's figures (``corrector.rest_points``). With
chop low the logic reads a code as high where gain × error + ripple + offset > 0,
and with chop high where gain × error + ripple > offset. The trained code lies
near the mean of the two levels, which is the third. Each code of the fine pass
starts at the phase of the first divider that it has in a sweep of every code
(see the note below), its values replace the coarse ones, and the codes between
measured codes are interpolated linearly. ``measured_codes`` in the bench's
``curve.json`` lists the codes that were simulated.

After training, the dcc and dcc_mismatch benches fail if the logic wrote a code
that was not measured, or compared an interpolated code whose error lies within
0.25 ps of the level of its chop state (``corrector.unsafe_codes``). That is about
twice the largest difference between a short curve and the full curve in the runs
below, 0.13 ps at code 8 at ss with a 45% input, where the coarse pass's step of
8 codes settles less than a step of one. Of the search's last three trials only
the one 3 or 4 codes from the turn can be interpolated.

The lane and model benches measure the detector first, at code 64, and the short
curve then reaches its rest points. The dcc bench runs the coarse pass and a fine
pass about zero error, measures the detector at the measured code nearest zero,
and adds any code that the detector's own rest points need. In the runs below
that was code 37 at ss with a 55% input, where code 40 reads 0.010 ps and the
rest point lies at -0.013 ps. dcc_mismatch runs its 20 seeds first and then adds,
at each input duty, the codes about every seed's rest points.

The short curve was compared with the full sweep at each bench's own input
duty. The lane's reference is a full lane bench run at 50% input
(``build/base_lane/spec/lane/<corner>``), and the short curve ran on that run's
own header and netlist with its detector figures (``build/duty/final_lane_<corner>``).
The reference of the dcc and dcc_mismatch benches is a sweep of every code as
the old benches ran it, two runs of 64 codes, on the header and netlist of the
dcc runs (``build/duty/old_dcc_tt45``, ``old_full_tt55``, ``old_full_ss45``,
``old_full_ss55``, ``old_full_ff45``, ``old_full_ff55``). The logic was trained
on both curves with the same detector figures (``gialt.train``).

At 50% input (lane and model benches, nominal detector):

=======================================  =============  =============  =============
Figure                                   tt             ss             ff
=======================================  =============  =============  =============
dcc_code, full / short curve             66 / 66        66 / 66        65 / 65
duty error at that code (ps)             0.174 / 0.180  0.142 / 0.133  0.057 / 0.039
largest difference, measured codes (ps)  0.026          0.050          0.026
largest difference, any code (ps)        0.067          0.065          0.069
codes measured                           22             22             22
short curve, ngspice CPU (s)             90             105            119
=======================================  =============  =============  =============

The duty error at the trained code is the model's, read from each curve. The
logic made the same decisions on both curves at every corner. At ff it compared
one interpolated code (68), 0.86 ps from the turn. The narrowest phase that the
lane's params.json carries at 50% input now covers the measured codes only, and
moved from 46.53 to 46.33 ps at ss (a phase of the coarse pass); the model does
not use it.

At 45% and 55% input (dcc bench, ``build/duty/final2_dcc_<corner><duty>``):

=======================================  ======  ======  ======  ======  ======  ======
Figure                                   tt 45%  tt 55%  ss 45%  ss 55%  ff 45%  ff 55%
=======================================  ======  ======  ======  ======  ======  ======
dcc_code, full curve                     92      39      91      40      91      39
dcc_code, short curve                    92      39      91      40      91      39
duty_error_ps, simulated                 0.133   0.028   0.013   0.069   0.106   0.083
model duty error, full curve (ps)        0.133   0.018   -0.006  0.001   0.055   0.055
model duty error, short curve (ps)       0.135   0.024   -0.004  0.010   0.057   0.058
largest difference, fine codes (ps)      0.002   0.008   0.004   0.022   0.002   0.005
largest difference, any code (ps)        0.059   0.079   0.133   0.057   0.043   0.099
codes measured                           23      22      23      23      22      22
tau_ns                                   8.00    8.00    10.11   10.11   6.13    6.13
=======================================  ======  ======  ======  ======  ======  ======

The detector was measured at the same code as on the full curve at every point,
and the logic made the same decisions on both curves. The codes, duty errors and
time constants are those of CI's run of 021c960 (92/39, 91/40 and 91/39; 0.13/0.03,
0.01/0.07 and 0.11/0.08 ps; 8.0, 10.1 and 6.1 ns). At tt with a 45% input the
simulated duty error (0.13268 ps), the gain and the ripple are those of the old
bench's run (``build/duty/old_dcc_tt45``) to 1e-5 ps and 1e-6 mV.

For dcc_mismatch at tt (``build/duty/final_mismatch_tt``) the seeds' offsets are
those of the old bench, and every one of the 20 seeds trained to the same code on
the short and on the full curve at both input duties (``build/duty/ref_train``,
summed up in ``build/duty/ref_train_mismatch.json``).
The figures moved only through the curve's value at the trained code:

===========================  ===========  ============
Figure                       Full curve   Short curve
===========================  ===========  ============
offset_before_trim_ps        6.2917       6.2917
offset_after_trim_ps         0.2733       0.2782
end_code_flags               0            0
after_trim_no_offset_ps      0.1333       0.1353
codes measured, 45% / 55%    128 / 128    57 / 57
===========================  ===========  ============

The worst seed after trim is seed 2 at 55% input on code 40, where the fine pass
reads 0.005 ps more than the sweep of every code.

Phase sweep
-----------

The dcc bench takes the narrowest phase at 35% and 65% input from
``corrector.phase_sweep``, one run over every code in order. Codes 4 to 123 are
held one period each, and the first and last four codes 2.5 periods as in a sweep
of every code, because the narrowest phases lie there. At tt and ff, and at ss
with a 65% input, the narrowest phase is the settled one of the end code. At ss
with a 35% input it is a high phase just after the code steps from 0 to 1
(35.17 ps, against 35.28 ps settled at code 0). A phase of ck_dcc or clk_p longer
than 0.9 periods counts as a swallowed pulse, and every code held while it
lasted is listed. The run is 140 periods after a 0.5 ns start, against 320 for
the two sweeps of 64 codes that the bench ran before. Its deck holds the
receiver, the corrector and ck_buf with the wire loads of clk_p and clk_n, and
none of the lane loads (see Shorter runs below). The table is from the deck
with the lane loads and a 1 ns start.

=====================================  ========  ========  ========  ========  ========  ========
Narrowest ck_dcc phase (ps)            tt 35%    tt 65%    ss 35%    ss 65%    ff 35%    ff 65%
=====================================  ========  ========  ========  ========  ========  ========
old deck, two runs of 64 codes         28.3268   28.9567   35.1708   33.9318   27.5218   28.5982
phase sweep                            28.3268   28.9557   35.1708   33.9317   27.5218   28.5975
codes that swallow a pulse, both       0         0         0         0         0         0
old deck, ngspice CPU (s)              396       404       427       419       529       556
phase sweep, ngspice CPU (s)           196       199       188       158       216       231
=====================================  ========  ========  ========  ========  ========  ========

The old deck ran on the dcc runs' own header and netlist with the corrector module
as committed (``build/duty/old_dcc_tt45`` at tt with a 35% input, and
``old_extreme_<corner><duty>``), the phase sweep in the dcc bench
(``build/duty/final2_dcc_<corner><duty>``). The largest move is -0.001 ps, at tt
with a 65% input. The CPU times were taken at different times on the shared
machine, whose speed moved by about a third through the day.

A dcc run with the short curve and the phase sweep took 352 to 433 s of CPU time
(user and system, nearly all of it ngspice) and 5.9 to 7.2 minutes of wall time
on one core of the shared machine (``build/duty/final2_dcc_<corner><duty>``). The
phase sweep takes about half of that, the short curve a quarter (59 to 76 s for
the coarse pass, 28 to 39 s for the fine pass), the detector 54 to 72 s and the
simulation of the found code 23 to 31 s. The old bench took 895 s there at tt
with a 45% input, two simulations at a time (``build/duty/old_dcc_tt45``),
against about 10 CPU minutes in CI's run of 021c960. The short curve of a lane
corner took 90 to 119 s of ngspice CPU (``build/duty/final_lane_<corner>``).

Fine pass off a sweep of every code
-----------------------------------

The first fine passes started their first code 1 ns into the run whatever the
code, and read codes up to 0.013 ps off the old dcc bench's sweep at tt with a
45% input, in a pattern that repeated every four codes (``build/duty/dcc_tt45``).
In a sweep of every code the codes start 2.5 periods apart, so their phase against
the first divider (two periods) repeats every four codes. With each code of the
fine pass started at that phase the difference fell to 0.002 ps
(``build/duty/dcc_tt45b``). Against the lane's single run of 128 codes the fine
passes still differ by up to 0.03 ps in a pattern of four codes, whose cause was
not found. No trained code moved with either.

The first phase sweeps held every code one period and the last code one period
more. At tt with a 65% input the run ended inside the last code's settled low
phase, and the narrowest phase came out at 29.18 ps against the old deck's 28.96
(``build/duty/dcc_tt55``). At ss with a 35% input they gave 35.23 ps at code 2,
0.055 ps over the old deck's transient at code 1 (``build/duty/dcc_ss45``,
``old_extreme_ss35``), because every code step then fell at the same phase of
the clock. Holding the first and last four codes 2.5 periods gives the old deck's
phases (``build/duty/final2_dcc_<corner><duty>``).

Shorter runs
------------

Two changes cut the CPU time of the corrector runs that the benches make. Every
deck of the curve, the short curve and the phase sweep now starts its first code
0.5 ns after power-up in place of 1 ns. The count of periods must stay even, so
that the first divider meets each code at the phase that it had before: a start
of three periods moved alternate coarse codes by about 0.02 ps at tt. The width
deck of phase_limit keeps 1 ns, because its warm-up periods start before it.

The phase sweep also drops the lane loads and the idle detector, which leaves
136 devices of 351. The loads move ck_dcc very little: in a sweep of 16 codes at
tt with a 35% input, every ck_dcc edge moved by 0.007 ps or less without them,
while the clk_p edges moved by up to 3 ps (``build/corrector/exp2/tt35_phase_*``). An unloaded ck_buf passes pulses
that the loads could swallow, and the narrowest pulses are lost first, so the
four codes that end the narrowest ck_dcc phases of the sweep run again, each
held a code period, in the deck with every lane load and the idle detector,
and a pulse lost at clk_p there counts as swallowed as well
(``corrector.narrowest_codes``, ``corrector.loaded_swallows``). At tt with a
35% input these were codes 0 to 3, none swallowed, in 16 s of wall time; the
whole dcc run took 235 CPU s at a load of about 6, with dcc_code 92, a duty
error of 0.130 ps and a narrowest phase of 28.332 ps
(``build/lead/dcc_loaded_tt45``). What the loaded buffer passes is also given
by phase_limit (22, 28/30 and 18 ps at tt, ss and ff), which every narrowest
phase below clears. The dcc_curve bench's sweeps of every
code also start at 0.5 ns, and that bench was not run again.

The new runs took the header and netlist of the dcc runs of the Phase sweep
section (``build/duty/final2_dcc_<corner><duty>``) and that run's detector
figures, and trained the logic on the new short curve (``gialt.train``). They are
``build/corrector/new_<corner><duty>``, and the old runs are the final2 runs.

=====================================  =======  =======  =======  =======  =======  =======
Figure                                 tt 45%   tt 55%   ss 45%   ss 55%   ff 45%   ff 55%
=====================================  =======  =======  =======  =======  =======  =======
narrowest ck_dcc phase, old (ps)       28.3268  28.9557  35.1708  33.9317  27.5218  28.5975
narrowest ck_dcc phase, new (ps)       28.3324  28.9594  35.1750  33.9287  27.5218  28.5996
codes that swallow a pulse, both       0        0        0        0        0        0
dcc_code, old / new                    92 / 92  39 / 39  91 / 91  40 / 40  91 / 91  39 / 39
largest move, measured codes (ps)      0.014    0.010    0.034    0.027    0.007    0.005
largest move, trained code (ps)        0.0005   0.0004   0.0052   0.0023   0.0001   0.0002
=====================================  =======  =======  =======  =======  =======  =======

The narrowest phases are those of 35% input in the 45% runs and of 65% in the
55% runs. Every code moved by less than 0.05 ps and was measured in both runs.
The largest moves are at the first code of each pass (code 0, and the first code
of a fine pass), which now has four periods less to settle, and they fall below
0.005 ps by the fourth code. The model's duty error at the trained code moved by
0.005 ps at most. At 50% input on the header and netlist of the lane's reference
run at tt, with the detector figures of ``build/duty/final_lane_tt``, the new
short curve measured the same 22 codes, moved them by 0.014 ps at most (code 0)
and trained dcc_code 66 as before (``build/corrector/lane_tt``). The lane at ss
and ff and dcc_mismatch were not run again.

The short curve takes the same runs as before with 4 periods less each, 0.89 of
the old count of time points. The phase sweep evaluates 136 devices at 0.97 of
the old time points, 0.38 of the old device evaluations. On the shared machine
at a load of 7 to 8 on its 8 cores, the short curve took 88 to 113 s of CPU time
and the phase sweep 68 to 88 s, against 59 to 76 s for the coarse pass, 28 to
39 s for the fine pass and 158 to 231 s for the phase sweep before, which were
measured at a lower load. Run one after another on the same machine at a load
of 4 to 5, the decks of tt with a 45% input took 218.5 s (old) and 63.6 s (new)
for the phase sweep, 77.4 and 68.7 s for the coarse pass and 35.1 and 29.2 s for
the fine pass (``build/corrector/ab``). A whole dcc run at tt with a 45% input
(``build/corrector/bench_tt45``, ``signoff sim``, with the detector's runs as they
stood in the working tree) took 255 s of CPU time and 4.3 minutes of wall time,
of which the coarse pass took 69 s, the fine pass 31 s, the detector 46 s, the
found code 28 s and the phase sweep 85 s (wall times from its files), against
400 s and 6.8 minutes for ``build/duty/final2_dcc_tt45``. Its dcc_code (92) and
narrowest phase (28.3324 ps) are those of the table, and its duty error of
0.130 ps (0.133 ps before) comes from the detector's runs.

These were tried and not taken:

- A 3 ps step limit moved the ck_dcc phases of the 16-code sweep by 0.30 ps, and
  6 ps by 6.8 ps (``build/corrector/exp1``). A 2 ps limit moved the coarse pass by
  up to 0.18 ps at ff (``build/corrector/exp2/ff45_coarse_s500s2``).
- ngspice 45 applies a subcircuit's m to its resistors and capacitors but not to
  its OSDI devices (an op of one transistor and 1 kohm, m=3 on the instance,
  ``build/corrector/mtest``), so the identical tap latches and the pre and post
  muxes can't share an instance.
- A coarse pass of every 32nd code, each held 4.5 periods, read within 0.044 ps
  of the sweep of every code at ss with a 45% input and took 26.5 periods in
  place of 46.5, but it trained the reversed-bit curve of
  fault_dcc_code_reversed to code 125 in place of 127
  (tests/test_short_curve.py). Held 2.5 periods, its codes read up to 0.34 ps
  off at ss, and every 16th code held 2.5 periods up to 0.23 ps off
  (``build/corrector/exp3``).

Results
-------

Every figure below is from the dcc_curve bench on the schematic with the slvt
clock buffer and the minimum phase stage, one run a corner (``signoff sim
signoff/gialt.toml dcc_curve --corner tt``, then ``ss`` and ``ff``). Range is taken from code 64 each way, and a
step is the rise in duty error from one code to the next. No curve at any corner
or input duty has a falling step. Those runs swept each curve as two runs of 64
codes side by side, which the bench now takes as one run of 128, and the bench was
not run again since.

=====================================  ======  ======  ======  ======  ======  ======
Figure                                 tt 45%  tt 55%  ss 45%  ss 55%  ff 45%  ff 55%
=====================================  ======  ======  ======  ======  ======  ======
range below code 64 (ps)               15.44   15.28   15.36   15.76   15.58   15.66
range above code 64 (ps)               15.07   15.09   15.50   15.54   15.51   15.65
worst step (ps)                        0.273   0.267   0.276   0.297   0.279   0.300
duty error at code 64 (ps)             -6.54   6.02    -6.66   5.89    -6.51   6.16
narrowest ck_dcc phase (ps)            40.5    41.6    40.9    41.2    40.2    41.0
=====================================  ======  ======  ======  ======  ======  ======

With the lvt clock buffer the worst step at ss with a 45% input was 0.408 ps (code
1 to 2), over the 0.35 ps limit. The corrector is unchanged, so part of that step
came from the buffer. See also the section on the second rise line below.

The loads on clk_p and clk_n need a phase at ck_dcc of at least
22 ps high and 22 ps low at tt, 28 ps high and 30 ps low at ss and
18 ps high and 18 ps low at ff (phase_limit, same runs, widths stepped by 2 ps
between 12 and 30 ps and by 4 to 6 ps above). The narrowest phases at the extreme
input duties, the two limits and the margin of the narrowest phase over the larger
limit are:

==================================  ======  ======  ======
Figure                              tt      ss      ff
==================================  ======  ======  ======
narrowest ck_dcc phase, 35% (ps)    28.3    35.2    27.5
narrowest ck_dcc phase, 65% (ps)    29.0    33.9    28.6
codes that lose a pulse, 35%        0       0       0
codes that lose a pulse, 65%        0       0       0
loads' limit, high/low (ps)         22/22   28/30   18/18
margin at 35% (ps)                  6.3     5.2     9.5
margin at 65% (ps)                  7.0     3.9     10.6
==================================  ======  ======  ======

Every code passes every pulse from 35% to 65% input at every corner, and the
narrowest phase clears the loads' limit by at least 3.9 ps (ss, 65% input). The
30 ps of the dcc_narrowest_phase row is met at ss but not at tt and ff, where the
narrowest phases are 27.5 to 29.0 ps (see the section on the minimum phase stage
below).

The receiver, corrector and buffers draw 1.10 mW at tt at code 64 with a 50%
input, against 4 mW in the budget and 1.06 mW before the minimum phase stage
(clock_path, ``signoff sim signoff/gialt.toml clock_path --corner tt``). The same
run gives a duty error of -0.38 ps at clk_p, 0.21 ps of skew between clk_p and
clk_n, and 20-80% edges of 5.3 to 8.8 ps.

Cold ss and hot ff
------------------

One run each at 0.665 V with a 45% input (``signoff sim signoff/gialt.toml
dcc_curve --corner ss --at temp=-30 --at vdd=0.665 --at clk_duty=0.45``, and the
same with ``--corner ff --at temp=85``) gave, with the minimum phase stage:

=====================================  ==========  =========
Figure                                 ss, -30 C   ff, 85 C
=====================================  ==========  =========
range below code 64 (ps)               15.96       15.86
range above code 64 (ps)               15.57       15.72
worst step (ps)                        0.301       0.279
duty error at code 64 (ps)             -6.86       -6.35
narrowest ck_dcc phase (ps)            39.7        40.4
loads' phase limit, high / low (ps)    24 / 26     22 / 22
=====================================  ==========  =========

Both are monotonic and inside the limits. Because the kit is slower hot than cold
at 0.665 V, cold ss lies between tt and ss: its gain and its low-code steps are
smaller than at ss, and the loads accept 24 ps where ss needs 28 to 30 ps. Hot ff
at 0.665 V behaves much like tt. Before the stage the same runs gave ranges of
16.73/15.71 and 16.08/15.65 ps and worst steps of 0.306 and 0.293 ps.

One line a kind compressed the low codes at ss
----------------------------------------------

The first cut of this chain had one rise line with every zero-bit load and one
fall line with every one-bit load. A sweep of gialt/corrector.py at ss with
clk_duty = 0.45 and a 2 ps step limit gave a step of 0.67 ps from code 0 to 1 and about 0.5 ps a code up to code 8, against 0.26 ps
above code 64. With 127 fins on, the rise line had not finished its slow fall
when the next input edge reset it, so its reset came early and took a further
piece of the high phase. The loads are now split over two lines of each kind,
which halves the load on each.

Both rise lines ahead of the fall lines
---------------------------------------

The split lines were first placed as rise, rise, fall, fall. A sweep of
gialt/corrector.py at ss with clk_duty = 0.45 lost every pulse at codes 0 to 32, because the high phase passed
two rise lines, each with its own fixed loss, before any fall line gave it back.
Taking the lines in turn (rise, fall, rise, fall) cured it.

Carry step at code 64
---------------------

With bits 0 to 5 on the first pair of lines and bit 6 on the second, a full sweep
of gialt/corrector.py at ss with clk_duty = 0.45 fell by 0.25 ps from code 63 to
64. The step at a
carry there is 64 times the gain difference of the two pairs, and their gains
differ by several percent because the lines sit at different places in the
chain. Each weight above bit 0 is now split between both lines of its kind.

Second rise line gains too much at low codes (open)
---------------------------------------------------

At ss with a 45% input the steps below code 20 alternate between about 0.22 and
0.41 ps (dcc_curve at ss): the steps that add load to the second pair of lines are
the large ones. The second rise line sees a high phase already shortened by the
first, and with most of its loads on at low codes its line has not finished
falling when the next clock edge resets it. The reset then starts part way down
and ends the pulse early, which adds to the delay of every fin. A restoring gate
that ends the pulse from the line's own input (a NOR of the line and the stage
input's complement) would make the reset independent of the line. A first try of
it lost the pulses at codes 0 to 9 at ss with a 45% input, most likely because the
NOR and its extra load cost a further inverter delay of the phase, and it was not
pursued. Line pull-ups of 24 fins raised the large steps to 0.67 ps. Pull-ups of
12 and 10 fins cut them to 0.35 and 0.31 ps but took about 5% of the gain, and 12
fins with 5/4-fin restoring inverters left 14.5 ps above code 64 at tt (short
sweeps of codes 0 to 9 at ss and of codes 0, 64 and 127 at tt). A cure needs the
gain back by some other means than a weaker reset.

Code buffers slower than the sweep
----------------------------------

With a 4-fin first code inverter on bit 6 driving 128 fins, the change from code
63 to 64 reached clk_p only 2.7 periods later at ss, so a sweep of
gialt/corrector.py read code 64 before it had settled. The first code inverters are now 1 to 8 fins (bits 0 to 3
one fin, then 2, 4 and 8), and a change settles within 1.25 periods at ss.

Narrow phases at 35% input
--------------------------

At ss with a 35% input, codes 0 to 28 lose pulses: the corrector itself stops
below code 24, and ck_buf drops the high phases of 17 to 26 ps that it gives at
codes 24 to 28 (dcc_curve at ss). With a 65% input every code passes ck_buf, but the
narrowest low phase (27.7 ps) is under the 34 ps that the divider, tap latches and
synchroniser need at ss, so those codes would stop clk2g.

This cannot be closed in the corrector alone. Any corrector with a range of 15 ps
leaves 43.75 - 15 = 28.75 ps at the end code with a 35% input, before the
receiver's own distortion, against the 34 ps that the loads behind ck_buf need at
ss. Either ck_buf must pass phases down to about 25 ps at ss, or the input duty
window must narrow to about 40% to 60% (which leaves 35 ps).

Inside the corrector, the second rise line is the limit. Its input high phase has
already lost the first rise line's delay, and its own slow edge at ss takes about
22 ps to reach the restoring inverter's trip point at code 10, which leaves a
pulse of about 12 ps that the restoring inverter does not pass (a diagnostic run
at ss with clk_duty = 0.35 at code 10). Four lines of each kind with a quarter of
the load each, and stronger restoring inverters (8/5 fins), both still lost the
pulses at codes 0 and 10 in the same diagnostic run.

ck_buf has since moved to slvt devices (see the ck_buf notes), which brought the
phase that the loads need at ck_dcc at ss from 34 ps to 28 ps high and 30 ps low.
The tap latch and the synchroniser set that floor themselves: at ss they need
phases of about 25 ps at clk_n and 27 ps at clk_p, so even a buffer that lost
nothing would leave a limit near 27 ps. The
corrector's range below code 64 at ss is 17.0 ps with a 45% input, so even a
corrector that lost no pulse would give about 43.75 - 17.0 = 26.7 ps at code 0
with a 35% input, under the loads' 30 ps.

With the slvt buffer the dcc_curve bench at ss gives:

====================================  ======  ======
Figure                                before  after
====================================  ======  ======
codes that lose a pulse, 35%          29      27
narrowest ck_dcc phase, 65% (ps)      27.7    27.5
loads' phase limit, high / low (ps)   34/34   28/30
margin at 65% (ps)                    -6.3    -2.5
====================================  ======  ======

At 35% the corrector still stops below code 23 (ck_dcc reaches 0.48 V at most at
code 23), and ck_buf drops the 12 to 20 ps phases at codes 24 to 26. A short
sweep at ss with a 35% input (codes 0, 12, 20, 24, 28, 32 and 64) with the line
restoring inverters and the output driver in slvt passed codes 24 and 28, which
the lvt gates lost in the same sweep, but still lost codes 0, 12 and 20. The jumps
between codes in a short sweep settle less than the single steps of a full one,
so its codes fail sooner. It was not
pursued, because the loads' floor leaves nothing to gain at code 0.

The requirement can be met at ss only with loads that take phases of about 22 ps
at clk_p (the divider, the tap latches and the synchroniser), or with an input
duty window of about 40% to 60%.

The minimum phase stage (next section) has since closed this at ss, though not
the 30 ps row at tt and ff.

Minimum phase stage
-------------------

At ss with a 35% input the high phase reached the second rise line with 32 to
41 ps over codes 0 to 64, and the second pair of lines collapsed it, to nothing
below code 24, while the first pair, fed with 42 ps, lost 10 ps at code 0 (short
sweeps of codes 0, 24, 30, 40 and 64 at ss with clk_duty = 0.35). The loss of a
pair grows steeply as its input narrows. With the minimum phase stage in place, a
pair fed with 41 ps left 23 ps at ck_dcc at code 0, and one fed with 45 ps left
33.5 ps. The loop width is therefore about 45 ps at ss, against the 48.5 ps that
the same node carries at code 0 with a 45% input.

The C-element's series pairs are 24 fins p and 18 fins n. Pairs of 20/20 and
18/22 fins took 3.9 and 7.5 ps off the high phase at ck_dcc at code 0 with a 45%
input at ss, because the second rise line's delay follows the rising edge at its
input, whereas 24/18 fins gave the curve of the old inverter within 0.3 ps. Most
of the loop delay is the 2-fin hold driver into the 42 fins of the pairs, and a
1-fin pull-up there moved the high loop width from 41 to 51 ps at ss. With a
2-fin hold pull-down the range above code 64 at ss with a 55% input was 14.96 ps,
because the low loop also touched the 55% curve (dcc_curve at ss), and the 3-fin
pull-down now shortens the low loop by about 3.5 ps.

The dcc_curve bench (``signoff sim signoff/gialt.toml dcc_curve --corner ss``,
then ``tt`` and ``ff``) gives, against the figures before the stage:

==================================  ============  ============  ============
Figure                              tt            ss            ff
==================================  ============  ============  ============
narrowest ck_dcc phase, 35% (ps)    28.3 (26.6)   35.2 (0)      27.5 (27.7)
narrowest ck_dcc phase, 65% (ps)    29.0 (28.5)   33.9 (27.5)   28.6 (28.1)
codes that lose a pulse, 35%        0 (0)         0 (27)        0 (0)
loads' limit, high / low (ps)       22 / 22       28 / 30       18 / 18
margin at 35% (ps)                  6.3           5.2           9.5
margin at 65% (ps)                  7.0           3.9           10.6
==================================  ============  ============  ============

While the clock has turned and the loop has not, held is kept by its keeper
alone, and the series node of the pair shares its charge with it. At ss with a
35% input held sags to about 0.5 V for some 10 ps at code 0 before the loop pulls
it down (a diagnostic run with held saved), and the second rise line still passes
the phase. Putting the clock's devices at the supply side of each pair would avoid
the sag, but it changes the stage's delay and sizing and was not tried.

At ss the row is met with both input duties. The 45% and 55% curves keep their
range, steps and monotonicity at every corner (see Results), but the knee takes
1.6 ps off the range below code 64 at ss with a 45% input, which leaves 0.36 ps
over the 15 ps limit. With a 65% input the curve at ss has seven falling steps
above code 64, where the stage holds the narrow low phase near the loop width.
The worst step at ff fell from 0.345 to 0.279 ps with a 45% input and from 0.341
to 0.300 ps with 55%.

At tt and ff the row is still not met. The loop width is a gate delay, and gate
delays spread by about 2 to 1 between ss and ff. Six inverters of 3/2 fins, each
loaded by the next and 0.6 fF, took the following in a diagnostic deck:

========  ========  ========  ========
Flavor    tt (ps)   ss (ps)   ff (ps)
========  ========  ========  ========
slvt      38.2      53.8      27.5
lvt       45.9      66.2      32.2
rvt       58.9      87.5      39.9
sram      77.4      119.3     50.3
========  ========  ========  ========

The loop is about 34 ps at tt and, by the table, 23 ps at ff, against the 35 ps
that held already carries at tt with a 35% input at code 0, so the stage lifts
the narrowest phase by 1.7 ps at tt and does not act at ff. For 30 ps at ck_dcc
at tt, held would have to reach about 38 ps at tt, and so about 53 ps at ss,
above the 48.5 ps of the 45% curve at code 0. A linear
corrector with a range of 15 ps leaves at most 43.75 - 15 = 28.75 ps with a 35%
input, so 30 ps at tt and ff needs a knee that holds within about 1.2 to 1 over
the corners. Only a width reference taken from the clock period can do that, for
example the averaged clock compared with a divided supply, driving an extra load.
It was not tried, because such a clamp settles over many periods and the curve
sweep holds each code for 2.5 periods. The loads need 22 ps at tt and 18 ps at
ff, so the phases there keep the margins in the table.

Loads that did not switch off
-----------------------------

In the first corrector, two pulse-shrinking stages that ANDed the clock with a
copy delayed by a loaded line, each load's channel was tied to vss through a
series nMOS switch. clock_path at tt gave a range of only ±4.8 ps, a step of 0.04
ps for the least significant bit and 0.31 ps from code 63 to 64. In a deck of
single loaded inverters at tt, 16 fins of load with the switch off still added
4.3 ps of the 5.3 ps that they added with it on. When the line fell, the floating
channel node was pulled below vss and the off switch conducted backwards. The
channel side has since been driven by an inverter to vss (on) or vdd (off), so an
off load never inverts.

Second line not reset at ss
---------------------------

In that same corrector, with a 6-fin pull-up on each line, a code sweep of the
receiver, corrector and buffers gave a duty error at code 64 of -5.2 ps at tt and
-13.9 ps at ss, because the second stage reset its line in the low phase that the
first stage had just shortened. The line pull-ups became 16 fins, which the lines
of the present chain keep.

First stage pulse too short at ss
---------------------------------

The AND stages removed the line's rise delay less the reference's fall delay from
the high phase, about 35 ps at code 64 and 47 ps at code 0 at ss. clock_path at
ss with clk_duty = 0.5 compressed the codes under about 30 (0.99 ps from code 0 to
1), and with clk_duty = 0.45 the output stopped at codes 0, 1 and 32. Because the
logic runs on clk2g, made from the corrected clock, a search that passed those
codes would have stopped the sequencer with nothing flagged. The AND stages were
replaced by the present chain, in which no line takes more than its own variable
delay and a fixed loss of a few ps from either phase.
