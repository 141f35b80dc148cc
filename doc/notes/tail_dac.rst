tail_dac
========

The reference diode takes iref (40 uA) at 1.25 uA a fin, and a second nMOS of
the same size draws about 40 uA through the pMOS reference leg. That leg is a
32-fin pMOS under a 32-fin pMOS cascode, with the diode connection taken below
the cascode, and its gate line (prime) sets the step density of the DAC. The DAC is a pMOS
array on prime of 67 fixed steps and six binary bits, two fins a step, so the
sum runs from 67 to 130 steps and no step exceeds 1.5%. Every step has its own
cascode of the same size, whose gate is taken to vc while its bit is set and to
vdd otherwise, so a step's drain sits at vc plus one cascode gate drive, which
is where the reference device's drain sits, whatever ibias does. vc comes from
an 8-fin pMOS diode at 40 uA, four times the step density, which puts the
steps' drains about 0.1 V under vdd (0.617 V at tt, 0.562 V at ss and
0.586 V at ss_cold).

The DAC's current flows into ibias, through a 12-fin nmos_slvt copy of the
driver pair with its gate on vdd (a mux output's high level), and into the
48-fin bias diode, whose gate is ibias. The copy has the driver's 6 pair fins
for each 24 tail fins, so the diode's drain sits at a copy of the driver's tail
node and not at ibias. 0.5 pF holds ibias against kicks from the tail nodes.
A step carries 1.3 to 1.4 uA a fin (41 to 44 uA in the reference leg, whose
sink's drain sits above the reference diode's), so the diode carries about 180
to 350 uA.

While rst_n is low, a pMOS leg four times the DAC at code 32 drives ibias into a
diode four times the bias diode under a pair copy four times the copy. The
copy's gate is the reset line, so the copy is also the leg's switch, and the
pMOS leg's cascode gate goes from vc to vdd when rst_n rises.

========= ======================================================
Port      Use
========= ======================================================
iref      40 uA from the chip's bias block, into the reference
t0 to t5  tail_code, t0 least significant
rst_n     start-up legs on while low
ibias     gate line of every tail unit and of the replica
========= ======================================================

Bias still rising when the lane was compared
--------------------------------------------

In the first lane the ibias node (10-fin diode at about 55 uA, 1 pF) charged
from zero through the mirror alone. A start-up deck of the first front end at
tail_code 31 (supplies from zero in 100 ps, data and clocks static) gave ibias
60% under its final value at 2 ns and 20% under at 4.5 ns at tt, and 30% under
at 4.5 ns at ss. ibias came within 0.5% only after 9.6 ns at tt, 11.0 ns at ss
and 7.6 ns at ff. Runs: ``build/full_bias/startup_before``.

The diode now carries four times the current in 4.4 times the fins, the node
has half the capacitance, and the start-up legs described above charge it
during reset. The same deck with the new blocks and rst_n released at 0.5 ns
gives:

====== ======================= ======================= ==================
Corner ibias within 0.5% after tail current within 0.5% ibias error at 2 ns
====== ======================= ======================= ==================
tt     1.00 ns                 1.41 ns                 0.002%
ss     1.23 ns                 1.74 ns                 0.028%
ff     0.86 ns                 1.19 ns                 0.003%
====== ======================= ======================= ==================

Runs: ``build/full_bias/startup_after``, tail_code 31. The frontend bench
repeats the start-up at tail_code 0 and 63 with its data and clocks running,
and compares ibias, averaged over the clock period around 2 ns, with the
operating point at the same code. Its switching run gives the deepest kick of
ibias at a data edge, which lasts a few ps.

====== ================= ================== ================== ===============
Corner Code 0 error at   Code 63 error at   Largest overshoot  Kick at a data
       2 ns              2 ns               after release      edge
====== ================= ================== ================== ===============
tt     0.002%            0.005%             0.18%              0.48%
ss     0.046%            0.016%             0.10%              0.24%
ff     0.014%            0.014%             0.26%              0.83%
====== ================= ================== ================== ===============

Runs: ``signoff sim signoff/gialt.toml frontend --corner`` at each corner, logs
in ``build/full_bias/after``. The overshoot column holds the highest ibias from
0.5 ns to 2.5 ns against the operating point, kicks included.

Start-up read during a kick
---------------------------

The first version of the frontend bench read ibias at exactly 2 ns and gave an
error of 0.93% at tail_code 0 at ff. A start-up run of the same deck with its
waveform (``build/full_bias/startup_ff``) showed ibias settled within 0.05% by
1.4 ns and a dip of about 1.3% lasting a few ps at each data edge of the bench's
ten-bit runs, one of which fell on 2 ns. The bench now averages ibias over the
clock period around 2 ns and reports the kick on its own.

Trained code too high at ff
---------------------------

With the mirror at 16 to 32 fins and the replica's target a plain divider of
vdd, gialt.replica put the code at the target at 31.7 at tt, 23.2 at ss and
47.6 at ff, so ff sat on the edge of the range wanted (16 to 48). The mirror
output went to 33 fins, which moved the codes to 28.4, 20.0 and 43.8. The
replica's target now follows vdd for four fifths of its drop only (see the
replica's note), which brings the codes to 28.7, 27.0 and 39.0. Runs:
``python -m gialt.replica`` at each corner in ``build/full_bias/char_*`` and
``build/full_bias/char2_*``, then ``signoff sim signoff/gialt.toml replica``.

Singular matrix at the step gates
---------------------------------

Each step was first switched at its gate, by a pass device to the reference and
a pull-down, so an on step's gate hung on the reference through a pass device at
no current. The replica's tail_code sweep met "singular matrix" at those gate
nodes at tt and ff, and the tail_code step in the same run showed a dip of
about 7 mV in the replica's level as the gates shared their charge with iref.
The steps now sit on the reference gate and are switched in their drains, which
removes the gate nodes. The sweep runs clean at every corner, and tau_ns at tt
fell from 0.305 ns to 0.255 ns.

Start-up with the cascoded DAC
------------------------------

The frontend bench (``signoff sim signoff/gialt.toml frontend``, schematic)
repeats the start-up at tail_code 0 and 63 with rst_n released at 0.5 ns.

=========================== ======= =======
Figure                      tt      ss
=========================== ======= =======
code 0 error at 2 ns        0.034%  0.25%
code 63 error at 2 ns       0.074%  4.93%
code 0 highest ibias        +9.0%   +9.8%
code 63 highest ibias       +0.04%  −3.1%
kick at a data edge         0.45%   0.23%
tail_code of its search     23      13
CPU seconds                 462     438
=========================== ======= =======

The start-up leg is four times the DAC at code 32, the code that the lane holds
while the logic is in reset, so it leaves ibias near its final level only near
that code. At code 0 it drives ibias 9 to 10% high during reset, which settles
by 2 ns. At code 63 at ss it leaves ibias low, and ibias then comes up with the
slow time constant of a driver near triode, 4.9% low at 2 ns. A start-up leg
that follows the code (a boost step beside every DAC step, on while both its
bit and the reset line are set) would remove that, and was not built. ff was
not run. Runs: ``build/v7_frontend_tt`` and ``build/v7_frontend_ss``. The first
run (``build/v6_frontend_tt``) failed at its end because the deck reads the
start-up leg's sink node by name, boost_sink, which the new leg had renamed;
the node carries that name again.

Span compressed by its own mirrors
----------------------------------

The review of the built lane found the driver current at ss with low passives
going from 5.68 mA at code 0 to 8.55 mA at code 63, 1.50 to 1 against the
1.94 that 130 over 67 steps give. An operating point of that front end at both
codes (``build/diag/probe.sp``, schematic) split the loss over three mirrors.
The nMOS DAC's step drains fell from 0.288 to 0.209 V with the code while the
reference diode sat at 0.264 V, which cost 4.2% at code 63. The pMOS mirror's
input diode went from 0.377 to 0.456 V of drain drop while its output went
from 0.334 to 0.290 V, so the output-to-input ratio fell from 2.010 to 1.818.
The bias diode's drain sat at ibias (0.331 to 0.375 V) while the tail units'
drains sat at the driver's tail node (0.232 to 0.155 V), and the tail units'
density fell from 0.956 to 0.859 of the diode's. The same sweep gave 1.56 to 1
at tt (6.14 to 9.58 mA). Runs: ``build/before_replica_ss_plow`` and
``build/before_driver_tt``.

The DAC is now a pMOS array with a cascode in every step and in the reference
leg, so every step's drain sits at the reference's level, and the bias diode
sits under a copy of the driver pair. With the mirrors mended the DAC keeps its
ratio within 1.3% over the code range at tt, ff and the crossed conditions
other than the two at 85 C on ss transistors. There the DAC loses 6% at code
63, because ibias rises to 0.48 V and leaves the step cascodes about 0.08 V.

Span at the driver
------------------

The span from code 0 to 63 at the driver (the replica bench's code sweep,
driver current with taps off, schematic) is still short of 1.9 everywhere but
at ss with low passives.

================ ============ ============= =====
Condition        Code 0 (mA)  Code 63 (mA)  Span
================ ============ ============= =====
tt               6.04         10.65         1.76
ss               5.92         9.93          1.68
ff               6.31         11.49         1.82
ss_cold          5.54         9.43          1.70
ff_hot           6.40         11.38         1.78
ss_passives_low  6.00         11.63         1.94
ff_passives_high 6.26         10.84         1.73
================ ============ ============= =====

The rest of the loss is at the driver end, and the copy under the bias diode
cannot remove it. The copy's drain is ibias (0.32 V at code 0 and 0.38 V at
code 63 at tt), while the driver pair's drains sit at the driver's low output
level (0.47 V falling to 0.31 V). At code 0 the copy runs with 0.11 V across it
and holds its source 70 mV under the driver's tail node, so the tail units
carry 3.9% more than the diode's density. At code 63 the pair runs near triode
and its tail node (0.116 V) falls 15 mV under the copy's, and the units carry
4.7% less. At 85 C with low passives the final mux's 0.26 V swing leaves the
driver's off side at 20%, which lifts the driver's tail node and cancels the
DAC's loss by chance. The copy's drain would have to follow the driver's low
level, which falls while ibias rises. That needs a loaded copy whose drain an
amplifier holds at the DAC's drop, or the replica's tail node brought into
tail_dac through a port of its own, which benches/cml_mux.sp would have to
follow. Neither is done. The codes that the swing loop trains stay well inside
the range (see the replica note), because the loop closes on ibias through the
replica and does not depend on tail_dac's linearity.

Runs: ``build/v5_replica_CONDITION`` (``signoff sim signoff/gialt.toml replica``)
and the operating points of ``build/diag/probe.py`` at codes 0 and 63.

With Rbleed in every step (see Code sweep falling back to gmin stepping) the
driver bench (``signoff sim signoff/gialt.toml driver``, schematic, folders
``build/f_driver_CONDITION``) gives these figures. They differ from those of the
cell without Rbleed by 0.001 of the span at most.

================ ========== ========= ============= ============
Condition        tail_span  tail_code Code margin   Wall seconds
================ ========== ========= ============= ============
tt               1.7636     24        24            237
ss               1.6773     14        14            198
ff               1.8199     37        26            259
ss_cold          1.7023     17        17            243
ff_hot           1.7770     28        28            218
ss_passives_low  1.9384     43        20            237
ff_passives_high 1.7309     14        14            237
================ ========== ========= ============= ============

tail_dac draws 186, 246 and 303 uW at tail_code 0, 32 and 63 at tt, with or
without Rbleed (``build/diag/probe_pw.py``).

Held copy of the driver's low level (tried, not built)
------------------------------------------------------

The second attempt at the span row tried the first option above. The DAC drove a
node of its own (dac_out) into the copy and the bias unit, and a loaded copy of
one driver tail unit in 128 (a 12-fin nmos_lvt unit on ibias, a 3-fin nmos_slvt
copy of the pair with its gate on vdd, and 4.8 kohm times res_scale to vdd) put
its drain (load) at the driver's low output level. A five-transistor amplifier
(nmos_slvt pair on dac_out and load, pmos_lvt mirror, tail on iref) drove ibias
so that dac_out sat at load, and a resistor from dac_out to load (Rlink) kept
dac_out from being a second slow pole. The bias unit grew from 48 to 52 fins
(copy 13 fins, start-up diode 208 fins), which lowers the current at code 0 by
8% so that code 63 stays within the driver's reach at ss. Operating points of
the front end at codes 0 and 63 (schematic, taps off) gave these spans:

================ ============= ============== ====== =====
Condition        Rlink 5 kohm  Rlink 20 kohm  Before Row
================ ============= ============== ====== =====
tt               2.022         2.045          1.765  1.9
ss               2.001                        1.678  1.9
ff               1.902         1.943          1.821  1.9
ss_cold          2.084                        1.703  1.9
ff_hot           1.985                        1.778  1.9
ss_passives_low  2.353                        1.939  1.9
ff_passives_high 2.014                        1.731  1.9
================ ============= ============== ====== =====

The driver bench at tt on this cell (``build/a1_driver_tt``) gave tail_span
2.043, tail_code 34 and a margin of 29, and the replica bench at tt
(``build/a1_replica_tt``) the same aim_current_ma (7.9499 mA) with tau_ns 0.575
in place of 0.385. The cell was not kept, for three reasons:

* At ss the replica's code step did not settle within its 6 ns hold
  (``build/a1_replica_ss``). ibias must move by 50 mV there, and the amplifier,
  whose output current is limited to its 22 uA tail, charges the ibias line
  (0.5 pF and every tail unit gate) slowly and then creeps in. Three times the
  amplifier current made the tt step ring and still left a creep at ss.
* The amplifier's output (ibias, 0.29 to 0.65 V) sits below its inputs (0.21 to
  0.55 V), so the output device runs near triode at the low codes, and at ff
  the amplifier's gain falls to about one. The residual of 10 to 50 mV between dac_out
  and load then drives a few uA through Rlink, which costs up to 2% of the
  span at ff.
* The loaded copy carries no off side, while the driver pair's off side
  carries 9% of the tail current at code 63 at tt and more at 85 C with low
  passives, which lifts the driver's tail node above the copy's. The driver's
  units then run 3 to 20% over the bias unit at code 63 and the span overshoots
  the 1.94 of the DAC. A copy with an off side needs mux_low inside tail_dac,
  which is not one of its ports.

At ss the driver itself limits the span. At code 63 its tail units run with
0.05 V across them, and the amplifier had to raise ibias to 0.63 to 0.65 V, a
few tens of mV under vdd, to reach 10.6 mA. With 48 bias fins, code 0 gives
5.74 mA at ss, so the row needs 10.9 mA at code 63, and the highest ibias that
the amplifier reached (0.651 V with a mirror of 32 fins) gave 10.59 mA. A pair with more fins in drv_tap lowers the pair's gate drive and gives
the tail units more room, at the cost of more capacitance on the final muxes'
outputs and the pads. The draft drew 228, 303 and 377 uW at tail_code 0, 32
and 63 at tt. Runs and decks: ``build/diag`` (``held_copy.txt``,
``td_held_copy.sp``, ``probe.py`` and the ``p_*.sp`` decks, the step plots
``step_h11.png``, ``step_a1_ss.png`` and ``step_h12both.png``).

Fewer fixed steps (tried, not built)
------------------------------------

The third attempt at the span row lowered the current at code 0 in place of
raising it at code 63. The DAC kept its six bits and had 50 fixed steps in place
of 67, which raises the designed span from 1.94 to 2.26. The bias diode went
from 48 to 45 fins with a 15-fin copy, so the copy kept the driver's 8 pair fins
for each 24 tail fins. The start-up leg followed as four times the DAC at code
32 (656 fins), with a 180-fin diode and a 60-fin copy.

With F fixed steps and a bias diode of B fins, code c gives the driver the
current of (F + c)·48/B steps of the built cell. The swing loop's aims at the
seven conditions need 79 (ss) to 104 (ff) of those steps, a range of 1.31 to 1,
so a diode can be found for any F up to about 140 that keeps both end codes 8
away. The span is set by the driver, which compresses the top of the range, most
at ss. On the present driver the built cell gives 1.61 at ss against 1.94
designed, as in CI's run of 7bf0276 (1.68 in Span at the driver). Replica
sweeps of the front end over F and B (schematic, code at the aim current in
place of the trained code) gave:

=== === ======== ======= ====================== ============= ============
F   B   Designed Span at Nearest code to an     Codes at the  Largest step
        span     ss      end (condition)        aim           (%)
=== === ======== ======= ====================== ============= ============
67  48  1.94     1.61    12.4 (ss)              12 to 37      1.42
60  51  2.05     1.79    12.7 (ff)              24 to 50      1.60
55  48  2.15     1.85    14.2 (ff)              24 to 49      1.74
52  45  2.21     1.87    17.7 (ff)              22 to 45      1.84
52  48  2.21     1.93    11.2 (ff)              27 to 52      1.84
50  39  2.26     1.79    14.5 (ss)              14 to 34      1.91
50  45  2.26     1.93    15.7 (ff)              24 to 47      1.92
50  48  2.26     1.98    9.2 (ff)               29 to 54      1.92
45  42  2.40     2.02    17.2 (ff)              24 to 46      2.13
40  33  2.58     1.94    14.5 (ss)              14 to 31      2.39
=== === ======== ======= ====================== ============= ============

ss has the lowest span in every row. A designed span of 2.15 leaves ss at 1.85.
A diode that keeps the codes where they were (B of 39 at F of 50) gains little,
because the step current and with it the current at code 63 rise and the driver
compresses more. Moving the codes up by about 12 lowers the current at both
ends. 50 fixed steps with a 45-fin diode were taken, because they reach 1.9 at
ss with 15 codes of margin and a smaller first step than 45 fixed steps. The
driver bench on that cell gave:

================ ========= ========= =========== ========== ============
Condition        tail_span tail_code Code margin Span built Largest step
                                                            (%)
================ ========= ========= =========== ========== ============
tt               2.0779    35        28          1.766      1.88
ss               1.9256    25        25          1.611      1.87
ff               2.1073    48        15          1.816      1.87
ss_cold          2.0486    29        29          1.714      1.92
ff_hot           2.0594    39        24          1.757      1.85
ss_passives_low  2.0670    47        16          1.746      1.89
ff_passives_high 2.0394    26        26          1.748      1.84
================ ========= ========= =========== ========== ============

The current rises with every code at every condition, and the launch
swing, off side and de-emphasis rows of the driver bench were met at all seven.
The replica's step from code 24 to 40 at ss settled cleanly within its hold.
The replica and frontend benches on the built cell and on the tried cell, both
on the same driver, gave:

============================= ======== ======== ======== ========
Figure                        tt built tt tried ss built ss tried
============================= ======== ======== ======== ========
replica tau_ns                0.375    0.395    0.445    0.475
replica largest step          1.39%    1.88%    1.37%    1.87%
code 0 error at 2 ns          0.028%   0.072%   0.16%    0.31%
code 63 error at 2 ns         0.010%   0.008%   0.45%    0.25%
code 0 highest ibias          +9.1%    +11.8%   +9.9%    +12.8%
code 63 highest ibias         +0.09%   +0.08%   −0.16%   −0.06%
kick at a data edge           0.34%    0.35%    0.24%    0.24%
tail_code of its search       23       34       12       24
============================= ======== ======== ======== ========

The cell was not kept, for two reasons:

* Every step below code 11 to 14, by condition, is larger than the 1.5% that the
  architecture gives tail_dac, up to 1.84 to 1.92% at code 0. The trained codes
  sit where the step is 1.2% or less, about 8% coarser than the built cell's at
  the same current. On this driver a DAC that is linear in the code cannot meet
  both figures. The driver takes up to 17% off the span at ss, so the DAC must
  give about 2.3, and a first step of 1.5% at the driver needs about 64 fixed
  steps, which give 1.98 at most.
* At code 0 the start-up leg is 1.64 times the DAC in place of 1.48, and the
  error at 2 ns grew 2.6 times at tt and 1.9 times at ss, beyond the 0.034%
  and 0.25% recorded for the cascoded DAC, with the highest ibias about 3 points
  higher. The code 63 error fell.

Both figures could be met by a DAC whose step grows toward the top of the code
range, where the driver compresses, or by more room for the driver's tail units
at ss. Neither was tried.

Runs: ``build/td3/driver_CONDITION`` (``signoff sim signoff/gialt.toml driver``
at each condition, schematic), ``build/td3/replica_tt``, ``replica_ss``,
``frontend_tt`` and ``frontend_ss`` on the tried cell, and
``build/td3/base_replica_CONDITION``, ``base_frontend_tt`` and
``base_frontend_ss`` on the built cell. The replica run of the built cell at
ss_cold stopped at a singular matrix in its comparator's step run, after a
complete sweep. The size sweep of 48 fixed steps with a 45-fin diode stopped at
a singular matrix in a post-tap unit at ss_passives_low. The size sweeps are in
``build/td3/x`` (``explore.py``), the tried cell in ``tail_dac.f50_b45.sp``, and
the curves in ``curves.png`` and ``step_ss.png``.

Code sweep falling back to gmin stepping
----------------------------------------

With the cascode gates switched between vc and vdd, every point of the replica's
tail_code sweep fell back to gmin stepping (64 of 64 at tt, ss and both cold
conditions), and the sweep took 85 to 88 CPU seconds in place of 7 to 12. A
sweep holding the code still converges from point to point. A sweep whose bit
line moves in steps of 17.5 mV also converges, and so does one bit ramped from
0 to vdd in ten steps. Two or more bits ramped together failed at some points,
at some of them even after gmin and source stepping. Near mid-rail on its bit
line both of a step's gate switches are nearly off, and the cascode's gate is
held by neither. A 10 Mohm resistor (times res_scale) from each step's cascode gate
to vdd (Rbleed) keeps that node driven, and the replica's sweep now moves one
bit at a time over ten points (see the replica note). With both, the sweep of
all 64 codes needs gmin stepping only at its first point, and at one or two more
at ss and at ss with low passives, and takes 7 to 10 CPU seconds at the seven
conditions (``build/diag/fs_gb_*.log``). Rbleed draws 35 nA through the pass
device of every set bit, which lowers the current at code 63 by 0.05% at tt.
The frontend bench with Rbleed (``build/f_frontend_tt`` and ``f_frontend_ss``,
555 CPU seconds each) repeats the start-up figures of the cascoded DAC to 0.02
percentage points (the code 63 error at 2 ns at ss is 4.94% against 4.93%, the
kick at a data edge 0.455% and 0.233%).
The same sweep without Rbleed fell back at 16 of its 631 points at tt, and a
resistor to vc in place of vdd (tried on the held-copy cell) at 11 or more.
