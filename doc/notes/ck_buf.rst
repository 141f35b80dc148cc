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

The schematic figures from clock_path are:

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
