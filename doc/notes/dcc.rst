dcc
===

The corrector is two pulse-shrinking stages in series. Each stage ANDs its input
with a copy delayed by a line, an inverter loaded with binary-weighted nMOS gate
capacitance (1 to 64 fins of nmos_slvt). The first stage shortens the high phase
by the delay of its line and the second shortens the low phase by the delay of
its own. The first line has a load switched on for every code bit at 0 and the
second for every bit at 1, so the high time moves by twice the delay of one fin
for each code step, and the fixed delays of the two stages cancel. Each load is
turned off by taking its channel side to vdd through a code inverter sized at
one fin a fin of load, which keeps the weights exact and the code monotonic.

Loads that did not switch off
-----------------------------

In the first cut each load's channel was tied to vss through a series nMOS
switch. clock_path at tt gave a range of only ±4.8 ps, a step of 0.04 ps for the
least significant bit and 0.31 ps from code 63 to 64. In a deck of single loaded
inverters at tt, 16 fins of load with the switch off still added 4.3 ps of the
5.3 ps that they added with it on. When the line fell, the floating channel node
was pulled below vss and the off switch conducted backwards.

The channel side is now driven by an inverter to vss (on) or vdd (off), so an
off load never inverts. clock_path at tt then gave a uniform step of 0.13 ps with
the line driver of that cut.

Second line not reset at ss
---------------------------

With a 6-fin pull-up on each line, a code sweep of the receiver, corrector and
buffers gave a duty error at code 64 of -5.2 ps at tt and -13.9 ps at ss. The
second stage resets its line in the low phase that the first stage has just
shortened, and at ss the line did not return to vdd before its next fall.

The line pull-ups are now 16 fins. The second stage is driven by a copy of the
input buffer, its reference falls fast and rises slowly so that the NAND's
rising edge always comes from the reference, and two inverters square the
restored line edge. clock_path at ss gives -3.3 ps at code 64.

First stage pulse too short at ss (open)
----------------------------------------

The first stage removes the line's rise delay less the reference's fall delay
from the high phase. A diagnostic deck of the clock path at ss with
clk_duty = 0.5 left a low phase of 26 ps between the stages at code 64 and 14 ps
at code 0, so the first stage takes about 35 ps and 47 ps. At code 0 the second
line rose only to 0.59 V of 0.665 V in that time.

clock_path at ss with clk_duty = 0.5 is monotonic, but codes under about 30 are
compressed: the step from code 0 to 1 is 0.99 ps, and code 0 reaches -30.1 ps
against +14.5 ps at code 127. With clk_duty = 0.45 at ss the output stops for
codes 0, 1 and 32, the step near code 64 is 0.58 ps, and the error crosses zero
near code 108 with a step of about 0.32 ps. The same run at tt is linear (step
0.26 ps, -17.2 ps at code 0 and +16.0 ps at code 127 from code 64).

The first stage must spend less of the high phase. Even with every load off,
each line rises far slower than it resets, because of the 127 fins of off loads
and the pull-up drain on it, and the reference falls about 5 ps before the
line's reset at ss. A skewed input buffer (4 fins n, 2 fins p) that stretched
the high phase, tried together with 20-fin line pull-ups, narrowed the low phase
at code 0 to 12.7 ps in the same diagnostic deck and was dropped.
