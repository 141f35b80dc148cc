ck_buf
======

Complement late
---------------

The first cut made clk_n with an inverter and a 4-fin pass gate in place of the
true phase's predriver. clock_path at tt put clk_n 4.4 ps behind clk_p on one
edge and 2.3 ps on the other, because the complement's first inverter drove the
output stage through the pass gate while the true phase had a predriver of its
own.

The complement's first inverter is now 12/20 fins, the pass gate 8 fins n and
14 fins p, and the true phase's first inverter was cut to 3/4 fins. A 4-fin
cross-coupled pair ties the two predriver nodes, and both output stages grew to
28/36 fins for the edge rate. clock_path gives a crossing skew of 0.09 ps at tt,
0.29 ps at ss and 0.30 ps at ff.

Undersized for the real load
----------------------------

The output stages were sized for 15 fF a phase. With the three mux tails, six
tap latches, the first divider and the reset synchroniser in clock_path in
place of capacitors, the 20-80% edges at tt were 18.0 to 21.0 ps, clk_n crossed
5.0 ps after clk_p on both edges, and the duty error at code 64 was +4.3 ps.

Every stage was first scaled by three (output 108 fins p and 84 n). In a run of
clock_path at tt restricted to code 64, both outputs then rose about 1.8 ps
sooner after their input edge than they fell, which left a crossing skew of
1.8 ps and 1.9 ps and a duty error of +1.2 ps. The output stages are now 128
fins p and 132 n. The pull-down above the pull-up lowers the trip point and
brings the falling output level with the rising one. A further step to 144 p and
148 n, with a 44/34-fin predriver, sped the clk_n rise at ss by only 0.4 ps and
raised the skew there to 0.6 ps, so it was dropped.

The schematic figures from clock_path with lvt devices were:

====================  =======  =======  =======
Figure                tt       ss       ff
====================  =======  =======  =======
clk_p_rise_ps         8.49     11.09    6.78
clk_p_fall_ps         5.83     7.44     4.75
clk_n_rise_ps         9.78     12.76    7.78
clk_n_fall_ps         6.62     8.56     5.36
skew_rise_ps          0.15     0.02     0.09
skew_fall_ps          -0.22    -0.27    0.04
duty_error_c64_ps     -0.79    -3.51    -0.10
clock_power_mw        1.00     0.83     1.24
====================  =======  =======  =======

The power is that of the receiver, corrector and buffer together, against
0.65 mW at tt before the resize. The slowest edge is the clk_n rise at ss, which
follows the fall of compb through the pass gate. Most of the duty error at ss
comes before the buffer, because the corrector's output is already at -2.99 ps
there.

Narrow phases lost at ss
------------------------

With lvt devices the buffer needed a 34 ps phase at ck_dcc at ss before the
divider, the even main tap latch and the reset synchroniser all worked
(phase_limit of gialt/corrector.py, ``signoff sim signoff/gialt.toml dcc_curve
--corner ss``). A width deck with clk_p and clk_n saved showed why: a 30 ps high
phase at ck_dcc left 25.2 ps at clk_p and 24.0 ps at clk_n, and a 26 ps phase left
17.1 ps and 6.0 ps. Each of the first three stages took 1 to 2 ps off the phase,
because at 0.665 V and 85 C an lvt stage with a fanout of four does not reach full
swing within a phase that short. Scaling every stage by 1.5 or 2 kept the fanouts
and gained under 1 ps.

Every device is now slvt, and the input stage grew to 27/18 fins, so that it
drives both phases with a fanout under three. The skew that this left (clk_p
rising 0.79 ps after clk_n fell at tt, 1.08 ps at ss) was trimmed with the true
phase's first inverter at 16/11 fins and the complement's first pull-down at 40
fins. Raising that pull-down to 48 fins with a 12-fin true pull-down passed
28 ps low phases but lost 28 ps high phases and put clk_p's fall 0.82 ps after
clk_n's rise at ss. An 18-fin cross-coupled pair moved the rising skew at ff to
-0.59 ps. Both were dropped.

The loads themselves set the floor. In the width deck at ss with widths stepped
by 1 ps, the tap latch passed a 25.6 ps low phase at clk_n and lost a 24.2 ps one,
and the synchroniser passed a 27.8 ps low phase at clk_p and lost a 26.7 ps one.
The buffer now loses 1 to 2 ps of a 29 ps phase, so a ck_dcc phase of 28 ps high
and 29 ps low is the least that clocks the loads at ss.

The narrowest ck_dcc phase that the loads need, from phase_limit in the dcc_curve
bench at each corner (widths 40, 34, 30, 28 ps and then by 2 ps), is:

===================  ===========  ===========
Corner               lvt, before  slvt, now
===================  ===========  ===========
tt, high / low (ps)  24 / 26      22 / 22
ss, high / low (ps)  34 / 34      28 / 30
ff, high / low (ps)  20 / 20      18 / 18
===================  ===========  ===========

The figures from clock_path (``signoff sim signoff/gialt.toml clock_path
--corner tt``, then ``ss`` and ``ff``) are now:

====================  =======  =======  =======
Figure                tt       ss       ff
====================  =======  =======  =======
clk_p_rise_ps         7.75     9.96     6.33
clk_p_fall_ps         5.33     6.71     4.42
clk_n_rise_ps         8.80     11.26    7.18
clk_n_fall_ps         6.13     7.83     5.05
skew_rise_ps          0.15     0.08     0.07
skew_fall_ps          0.21     0.22     0.37
duty_error_c64_ps     -0.27    -0.05    0.15
clock_power_mw        1.06     0.88     1.32
====================  =======  =======  =======
