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
time constants would otherwise drift the clk_p load through the sweep. Two runs of
64 codes each cover the curve, and a curve costs 4 to 5.5 CPU minutes at a 1.5 ps
step limit. At a 2 ps limit single steps moved by up to 0.05 ps at ff against a
0.5 ps run.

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

Results
-------

Every figure below is from the dcc_curve bench on the schematic with the slvt
clock buffer, one run a corner (``signoff sim signoff/gialt.toml dcc_curve
--corner tt``, then ``ss`` and ``ff``). Range is taken from code 64 each way, and a
step is the rise in duty error from one code to the next. No curve at any corner
or input duty has a falling step.

=====================================  ======  ======  ======  ======  ======  ======
Figure                                 tt 45%  tt 55%  ss 45%  ss 55%  ff 45%  ff 55%
=====================================  ======  ======  ======  ======  ======  ======
range below code 64 (ps)               15.34   15.37   16.98   15.79   15.72   15.71
range above code 64 (ps)               15.07   15.39   15.70   15.65   15.49   15.38
worst step (ps)                        0.268   0.267   0.329   0.292   0.345   0.341
duty error at code 64 (ps)             -6.52   6.17    -6.46   6.25    -6.21   6.50
narrowest ck_dcc phase (ps)            40.7    41.1    39.5    40.8    40.4    40.9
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
narrowest ck_dcc phase, 35% (ps)    26.6    0       27.7
narrowest ck_dcc phase, 65% (ps)    28.5    27.5    28.1
codes that lose a pulse, 35%        0       27      0
codes that lose a pulse, 65%        0       0       0
loads' limit, high/low (ps)      22/22   28/30   18/18
margin at 35% (ps)                  4.6     -30.0   9.7
margin at 65% (ps)                  6.5     -2.5    10.1
==================================  ======  ======  ======

At tt and ff every code passes every pulse from 35% to 65% input, with 4.6 ps of
margin at tt with a 35% input. At ss the requirement is not met (see the open
section on narrow phases below).

The receiver, corrector and buffers draw 1.06 mW at tt at code 64 with a 50%
input, against 4 mW in the budget (clock_path, ``signoff sim signoff/gialt.toml
clock_path --corner tt``). The same run gives a duty error of -0.27 ps at clk_p,
0.21 ps of skew between clk_p and clk_n, and 20-80% edges of 5.3 to 8.8 ps.

Cold ss and hot ff
------------------

One run each at 0.665 V with a 45% input (``signoff sim signoff/gialt.toml
dcc_curve --corner ss --at temp=-30 --at vdd=0.665 --at clk_duty=0.45``, and the
same with ``--corner ff --at temp=85``) gave:

=====================================  ==========  =========
Figure                                 ss, -30 C   ff, 85 C
=====================================  ==========  =========
range below code 64 (ps)               16.73       16.08
range above code 64 (ps)               15.71       15.65
worst step (ps)                        0.306       0.293
duty error at code 64 (ps)             -7.17       -6.86
narrowest ck_dcc phase (ps)            39.6        40.1
loads' phase limit, high / low (ps)    28 / 30     24 / 24
=====================================  ==========  =========

Both are monotonic and inside the limits. Because the kit is slower hot than cold
at 0.665 V, cold ss lies between tt and ss: its gain and its low-code steps are
smaller than at ss, and the loads accept 28 ps where ss needs 34 ps. Hot ff at
0.665 V behaves much like tt.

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

Narrow phases at 35% input (open)
---------------------------------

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
