replica
=======

The replica is a quarter-scale slice of the driver with taps off. Sixty-four
tail units of 6 nmos_lvt fins, each a quarter of the driver's 24-fin unit at
the same current density, hang on the shared ibias line and feed a pair of
sixteen 6-fin nmos_slvt units a side, which is the driver's 6 pair fins for
each 24 tail fins. Every unit is an instance of its own, so threshold mismatch
averages over the array (see Mismatch mend). The on side's gate is tied to vdd
through one load of the ten-slice main mux (112 ohm times res_scale), which is
the high level of a mux output. The off side's gate goes through an equal
resistor to mux_low, a DC copy of the mux output's low level. The slice thus
sees the driver pair's own input levels, and its tail node sits where the
driver's does.

The on side drains into 150 ohm times res_scale. That is four times the 37.5 ohm
that the driver's on side sees with 50 ohm on die beside 150 ohm through the far
end, so the drain sits at the driver's on-side low level and its drop is a
quarter-scale copy of I times the on-die load. The off side drains into a load
of its own, and the target divider hangs from that drain (see Off side in the
target).

The target is a divider (4.10k and 8.41k, both times res_scale) from the off
side's drain with sixteen one-fin mirrors of iref drawing about 20 uA through
it. At tt the drop aimed at is 0.3 V, of which about four fifths follows the
supply and one fifth follows iref times res_scale. A plain divider of vdd
trained 6.66 mA at ss, which launched only 0.334 Vppd, and left little room for
the mismatch row. The iref part raises the ss current. The divider is
compensated (0.672 pF across the top resistor and 0.328 pF across the bottom
one, both times cap_scale), so ref follows the off side's drain at once and at
the divider's ratio, and 1 pF in all holds ref against the comparator's
kickback.

Off side in the target
~~~~~~~~~~~~~~~~~~~~~~

The driver launches (I_on − I_off) times 25 ohm differentially (50 ohm on die
beside the 100 ohm far end, half on each side), so every unit of off-side
current takes two units of swing away: one that the on side no longer carries
and one that the off side pulls from the high pad. The slice carries the off
side's current out of its own tail, which gives the first unit. The second is
given by the off side's load, 150 ohm over the divider's ratio (223.1 ohm
times res_scale), so the off current moves ref down by exactly 150 ohm times
itself. The comparator, which sees ref against the on side's drain, then trips
where 150 ohm times (I_on − I_off) of the slice meets the target, which is
the launched swing at quarter scale. The divider's own current (about 75 uA)
also flows in the off side's load, and that part is a fixed share of the
target, which the divider values take up (4.29k and 8.22k before).

Until the final muxes carry the swing reference (cell cml_bias), the front end
drives mux_low from a stand-in divider of vdd_cal (60.15k and 39.85k, both
times res_scale), which puts it 0.4 V times vdd/0.665 under vdd.

A chopper of four transmission gates feeds a StrongARM latch. With chop low the
output is high when the drain is under the reference, that is when the
replica's drop (swing) exceeds the target. With chop high the inputs are
swapped. The latch's input pair is sixteen one-fin nmos_slvt units a side, and
its regenerating pairs are eight one-fin nmos_lvt and four one-fin pmos_lvt
units a side. The latch is precharged while strobe is low, and a NOR set-reset
latch behind two inverters holds the decision until the next strobe. The
replica draws about 2.1 mA at tt (1.5 mW).

===========  ======================================================
Port         Use
===========  ======================================================
ibias        shared tail bias from tail_dac
iref         gate of the tail_dac reference diode, for the target
chop         swing_chop from the logic, swaps the comparator inputs
strobe       swing_strobe from the logic, decides on its rising edge
swing_cmp    decision, held until the next rising strobe
mux_low      DC copy of a mux output's low level, for the off side
===========  ======================================================

Characterisation
----------------

``gialt.replica.characterise`` makes the swing part of the model parameters at
a corner. It sweeps tail_code from 0 to 63 in one dc sweep of the front end
(taps off, main mux output high, 100 ohm across the pads), runs the comparator
alone with its own reference in both chop states, and steps the front end from
tail_code 24 to 40 and back, holding each code for 6.0 ns. In the sweep one
swept source sets the six code bits through piecewise-linear behavioural
sources in the bench (see Code sweep), and every row prints the code that its
bit sources applied, the driver's current, ref and both drains of the slice. The off side's current moves ref with the code, so the
target (target_mv) is the mean drop of ref under the supply over the sweep, and
the replica's level (swing_mv) at each code is that target plus ref less the
on side's drain. swing_mv less target_mv is then exactly the comparator's input
at every code. The comparator run holds the divider's top at the mean level of
the off side's drain, so its reference sits at the same level. Each chop state takes one comparator
run. It first decides at alternating overdrives of 4 and 2 mV around the
target, and then searches for its trip by successive approximation. The
search starts at the target and moves by 3.2 mV, then 1.6 mV and so on down to
0.1 mV, each move away from the last decision, so seven decisions bracket a
trip within 6.3 mV of the target between two levels 0.1 mV apart. These are
the levels of the earlier 0.1 mV staircases, and the trip is the middle of
the bracket. The run fails if every search decision falls on one side, if the
bracket is wider than one step, or if a strobe saw a level more than 2% of a
step from the one that the decisions call for. The latency is that of the
slowest decision in either run. The half difference of the two trip
points is the chopped offset, and their mean moves the target. tau_ns is the
larger of the 63% time and a third of the 95% time of either step, and the run
fails if the level still moves by more than 0.2% of the step over the last
tenth of a hold. Figures at each corner and crossed condition on the present
cells (``signoff sim signoff/gialt.toml replica``, folders
``build/v5_replica_CONDITION`` and ``build/v6_replica_ss``, schematic; the v5
runs held each code for 4.0 ns, which tt, ff and the crossed conditions passed):

============================= ====== ====== ====== ======= ====== =============== ================
Figure                        tt     ss     ff     ss_cold ff_hot ss_passives_low ff_passives_high
============================= ====== ====== ====== ======= ====== =============== ================
target_mv                     299.22 303.33 301.46 294.29  280.16 281.96          319.86
aim_current_ma                7.950  7.002  9.440  6.811   8.764  10.208          7.417
code at the target            23.1   13.3   36.7   16.5    27.3   42.7            13.9
replica level at code 0 (mV)  227.9  262.6  201.2  239.9   206.5  195.0           270.2
replica level at code 63 (mV) 382.2  362.1  367.1  385.2   341.9  295.5           458.8
current at code 0 (mA)        6.04   5.92   6.31   5.54    6.40   6.00            6.26
current at code 63 (mA)       10.65  9.92   11.49  9.43    11.38  11.63           10.84
largest current step (%)      1.41   1.41   1.39   1.42    1.39   1.51            1.36
tau_ns                        0.385  0.715  0.305  0.435   0.345  0.615           0.335
comparator offset_mv          0.0    0.0    0.0    0.0     0.0    0.0             0.0
comparator latency_ns         0.077  0.100  0.055  0.107   0.073  0.103           0.054
============================= ====== ====== ====== ======= ====== =============== ================

The target lies inside the replica's range at every condition. tau_ns is
longer than before (0.255, 0.325 and 0.195 ns at tt, ss and ff) because the
bias diode now sits under a pair copy, which lowers the conductance that
ibias sees where the tail units near triode. The swing loop's wait follows
tau_ns. At ss with low passives the largest step is 1.51%, at code 0, where
the driver's off side is large (see the driver note).

Code sweep
----------

The sweep visits the codes in Gray order (0, 1, 3, 2, 6 and so on), so exactly
one bit changes from one code to the next, and that bit's line moves from one
level to the other over ten sweep points (``SWEEP_RAMP``). Each point then
starts Newton's method from a solution a tenth of a bit away, and only the
points that hold a code are read, in the order of the codes. The sampled sweep
of the mismatch bench (codes 0, 9, 18 and so on) flips the bits that differ
between two sampled codes one after the other in the same way. A bit that
jumped from one level to the other moved a tail_dac cascode gate by about
0.3 V, and every point fell back to gmin stepping. Several bits ramped together
met points that gmin and source stepping could not solve. The sweep needs
tail_dac's Rbleed, without which 16 of the 631 points still fell back at tt.

Against the sweep of jumping codes on the same cells, the rows of the Gray sweep
differ by 0.75 uA (1.2e-4 of the current) and 24 uV at most. With Rbleed the
current at code 63 is 0.05% lower. The test ``tests/test_replica.py`` checks that
the deck reads every code in order, that one bit moves at a time by a tenth of
vdd at most, and the paths themselves.

================ ========================== ==========================
Condition        Points on gmin stepping    Sweep CPU seconds
================ ========================== ==========================
tt               1 of 631 (64 of 64 before) 8.6
ss               2                          9.9
ff               1                          8.7
ss_cold          1                          8.1
ff_hot           1                          7.4
ss_passives_low  3                          10.4
ff_passives_high 1                          8.3
================ ========================== ==========================

Sweeps run by hand on the cells of the front end (``build/diag/fs_gb_*.log``,
schematic, with the machine's load average near 3). The whole characterisation,
run by hand on the headers and cells of the replica bench runs before
(``build/b0_replica_CORNER``) and after (``build/f_replica_CORNER``), gives:

========================= ============= ============= ============= =============
Figure                    tt before     tt after      ss before     ss after
========================= ============= ============= ============= =============
target_mv                 299.22        299.21        303.33        303.31
aim_current_ma            7.94991       7.94993       7.00213       7.00214
code at the target        23.052        23.088        13.290        13.311
largest current step (%)  1.4061        1.4044        1.4100        1.4068
tau_ns                    0.385         0.385         0.715         0.705
comparator offset_mv      0.0           0.0           0.0           0.0
comparator latency_ns     0.076962      0.076953      0.100204      0.100202
CPU seconds               124.0         25.5          113.7         41.6
========================= ============= ============= ============= =============

The code at the target and the largest step move with Rbleed's 0.05% at the top
codes. tau_ns at ss is the 95% time of the step back over three, which moved by
one 10 ps time step of the step run, and the two waveforms lie on each other
(``build/diag/step_ss_before_after.png``). A driver bench run at tt took 237 s
of wall time against 300 s before, and the mismatch bench at ss
(``build/f_swing_mismatch_ss``) gave launch_swing_mismatch 0.33652 Vppd
(0.33656 before) with no flag in 618 s against 729 s.

Bench time
----------

The characterisation runs once a corner in each of the model, lane, driver and
driver_rl benches, one simulation at a time, so its length counts four times
in CI. At tt it took 168 CPU seconds: 78 s for a sweep of 64 operating points,
each found by gmin stepping from scratch, 38 and 40 s for two comparator runs
of 107 strobes, and 11 s for the step run. The decks took these times with the
machine's load average between 7 and 8.5 on its 8 cores, where identical decks
differ by up to 40% in CPU time:

=============================== ============= =============
Deck (tt, CPU seconds)          before        after
=============================== ============= =============
tail_code sweep                 78            12
comparator, chop 0              38            5 + 13
comparator, chop 1              40            9 + 20
code step                       11            8
whole characterisation          168           62 to 68
=============================== ============= =============

At ff the sweep took 130 s before and 34 s after, because direct Newton from
the last code failed at 12 of the 64 codes there and each of those points
fell back to gmin stepping. A larger dc iteration limit (itl2=200) gave the
same 13 gmin steppings and took longer.

The trip points and the target are unchanged at tt, ss and ff and at ff with
res_scale 1.15 and cap_scale 1.10 (320.76 mV, 7.4502 mA). A row of the dc sweep
differs from the operating point of the same code by 0.6 uV and 7.5 nA at most
at tt, under the 1 uV and 10 nA to which the rows are printed, and
aim_current_ma is the same to six digits at tt and ss and moves by 1e-6 of
itself at ff (9.494532 to 9.494540 mA). tau_ns is the same at every corner.
The latency moved from 0.1144 to 0.1155 ns at ss and by 0.05 ps or less at the
other corners. It is the decision time of the strobe just past the trip, at an
overdrive of 0.05 mV or less, which the strobes before it move by a few ps. On
the first version of the fine run, which held its start level for 10 strobes
in place of the 2 mV lead, it read 0.1170 ns at ss, and a 7 ps step limit moved
the trip of that strobe by a whole 0.1 mV step. The comparator deck therefore
keeps its 5 ps limit, and a 10 ps limit stopped on "timestep too small" at
iref. The decision of that strobe and the step run at ss before and after are
plotted in ``build/swing/replica_ss_checks.png``: the output falls about 1 ps
later in the fine run, and the level has settled to 1e-3 of the step by 2.0 ns
into either hold.

Runs before (the earlier code): ``build/swing/base_replica_tt`` and
``base_replica_ss`` (``signoff sim``), ``build/swing/old_replica_ff`` and
``old_replica_ff_highpass`` (by hand at the headers that signoff wrote for
``new_replica_ff`` and ``new_replica_ff_highpass``). Runs after:
``build/swing/new_replica_ff``, ``new_replica_ff_highpass`` (``signoff sim``),
``new2_replica_tt`` and ``new2_replica_ss`` (by hand, with the CPU time of
every deck in the ``.jsonl`` file beside each folder), and the replica runs
inside the bench runs listed in the driver note.

Comparator search
~~~~~~~~~~~~~~~~~

The staircases took 54 strobes a chop state in two runs, and each strobe
costs about 0.4 CPU seconds. The search takes 11 strobes in one run. In its
deck the drain level is the target less a fixed part (the latency overdrives)
and the voltage of a 1 F node. A behavioural current source charges that
node by the size of each move in a 20 ps window 200 ps after each strobe, in
the direction that the held decision on out gives, so the level follows the
decisions inside one transient. The ramps of each window are 0.1 ps, because
ramps of 1 ps left the first move 2.3e-4 of its size short. The run writes the
level that each strobe saw, and the bench compares it with the level that the
decisions call for. The step run holds each code for 2.0 ns in place of 2.5
ns, which gave the same tau_ns at tt and ss when the earlier waveforms were
cut to 2.0 ns.

Against the staircases (runs ``build/swing/b3_replica_tt`` and
``b3_replica_ss`` before, ``n2_replica_tt`` and ``n2_replica_ss`` after, all
``signoff sim``) the sweep, tau_ns and the offset (0.0 mV) are unchanged, and
the target and the latency moved as follows:

=============================== ================ ================
Figure                          tt               ss
=============================== ================ ================
target shift (mV)               -1.05, unchanged -0.85 to -0.75
target_mv                       299.23           295.16 to 295.26
aim_current_ma                  7.982            6.9383 to 6.9409
code at the target              28.494           26.792 to 26.858
latency_ns                      0.0756 to 0.0771 0.1155 to 0.0993
CPU seconds of the run          67.5 to 38.7     76.7 to 33.3
=============================== ================ ================

At ss the search decided 0 at -0.8 mV, where the staircase had decided 1 after
20 strobes of 0 decisions, so the trip lies close to that level and the
history of the reference's kickback decides on which side. The search's decisions alternate as the loop's do. The latency is the
decision time at the smallest overdrive met, which is set by how near a level
falls to the trip. The runs before took place on an idle machine, the runs
after at a load average of 6.4 to 6.8. At ff (``build/swing/n2_replica_ff``,
61 CPU seconds, 12 codes of the sweep falling back to gmin stepping) every
figure is that of the table before, and the latency moved from 0.054 to
0.055 ns. At ff with res_scale 1.15 and cap_scale 1.10
(``build/swing/n2_replica_ff_highpass`` against ``new_replica_ff_highpass``)
the target moved by one step, from 320.76 to 320.86 mV, aim_current_ma from
7.4502 to 7.4525 mA and the latency from 0.056 to 0.054 ns. The logic's loop
on the model wrote tail_code 29, 27 and 39 at tt, ss and ff on the new figures,
with no flag.

Chopper wired the wrong way round
---------------------------------

The first comparator run of ``gialt.replica`` at tt decided 0 at +8 mV and 1 at
-8 mV with chop low. Each straight transmission gate had its nMOS gate on chop,
so it conducted with chop high. The straight gates now take chop_n on their nMOS
and the swapped gates take chop.

Decisions held by the output latch
----------------------------------

After that fix the same run decided 1 at -4 mV, and every later decision stayed
at 1. The StrongARM outputs drove a NAND set-reset latch directly, and the
latch gate on the side that was low held an nMOS with its source on vss, which
loads the node more than the gate on the other side. The slower output lost,
which favoured the state already held by more than 4 mV. Equal inverters now
buffer both outputs and drive a NOR latch. The run then gave the decisions
expected down to 1 mV and a single flip on each staircase.

Reference kicked by the comparator
----------------------------------

With the divider at 30k and 40k and 200 fF, each strobe pulled the comparator's
inputs down by about 20 mV, and the reference side, at 17k, recovered far more
slowly than the drain side at 150 ohm. The reference is now near 3 kohm with
1 pF, which left a -0.65 mV common shift at tt with the first comparator. The comparator bench uses
the same reference subcircuit (swing_reference), so the shift is measured and
not assumed.

Singular matrix in the code sweep
---------------------------------

The tail_code sweep at ff (-30 C) logged "singular matrix" at code 30, and with
the reference mirror added the sweep at tt logged it at code 27, naming the gate
nodes of tail_dac's switched steps. gmin stepping converged both times, but the
warning voids a run. tail_dac now switches its steps in their drains (see its
note), and every operating point of the sweep started with gmin stepping
(``.option noopiter``). The sweep is now one dc sweep, whose first point starts
with gmin stepping and whose later points fall back to it where Newton's method
from the last code fails. No such warning has come back at the three corners or
at ff with high passives.

Target shift beyond the latency overdrives
------------------------------------------

At ff with res_scale 1.15 and cap_scale 1.10 (``signoff sim ... replica --corner
ff --at res_scale=1.15 --at cap_scale=1.10``) the comparator run decided 1 at
-1 mV, and the characterisation stopped. The kickback shift of the target had
grown past 1 mV, so the smallest latency overdrives no longer had a known
answer. The latency overdrives now stop at 2 mV, and the staircase spanned 5 mV
each way (the search now reaches 6.3 mV). The same run then gave code 11.6 at
the target, and the sign-off corners gave the figures above unchanged.

Mismatch bench
--------------

Bench ``swing_mismatch`` (``python -m gialt.swing_mismatch``) closes the
chopped swing loop on 20 seeds of threshold mismatch at ss and holds the
launch swing at the code found against the specification's 0.32 Vppd (row
launch_swing_mismatch, worst seed). The project's own row swing_mismatch_flags
counts the seeds whose loop raised swing_range or swing_timeout, and must be 0.

For each seed (1 to 20) numpy's ``default_rng(seed)`` draws a threshold offset
of 15 mV sigma for every nMOS and pMOS of the replica, its reference and its
comparator, and for every tail unit of the three driver taps. The offset is
set as the BSIM-CMG instance parameter delvtrand. Each inverter, gate and NOR
of the comparator gets a copy of its subcircuit, and each tap instance of the
front end (drv_tap, or drv_tap_side) a copy of its cell in a copy of the
front end, so no two instances share a draw. That gives 332 devices a seed
with the present front end (96 in the replica slice with its off side, 16 in
its reference, 85 in the comparator and its gates, 73 tail units in the main
tap and 31 in each side tap), and the values
are kept in ``seedNN/delvtrand.json``. The draws are made in that order, so a
side tap placed as drv_tap_side, without the 42 fixed units, changes no value
of the replica or the main tap.
tail_dac, the muxes and the driver's pairs and gate switches keep nominal
devices. Each seed then runs four steps:

1. The front end at tail codes 0, 9, 18 and so on to 63, in one dc sweep as in
   the characterisation, for the replica level, the target and the driver's
   current.
2. The comparator alone with its reference in both chop states, one run
   each. The search of the characterisation, on a 0.25 mV grid with moves
   from 32 mV down, brackets the trip in nine decisions, and a trip beyond
   63.75 mV (over thirteen times the offset sigma) fails the run. The search
   then moves onto the middle of the bracket, and overdrives of 4 mV each way
   around it are checked against their known answers.
3. The logic's training on the model (``gialt.train``) with the seed's curve,
   target, offset and latency. The duty part is a neutral stand-in that only
   lets the duty step finish.
4. ``gialt.driver.launch_swing`` at the code written, on the seed's cells and
   front end: the settled levels of a transient with taps off into 100 ohm
   and 150 fF a side.

The seed's curve over every code is the corner's nominal curve, swept once a
run, times the seed's ratio to it at the eight codes, interpolated. This holds
because every drawn device sits downstream of ibias, which the nominal
tail_dac sets. On seed 2 at ss, with the replica's single devices of the
first runs, a sweep of all 64 codes differed from the
interpolated curve by 0.011 mV and 0.003% of current at most, and moved the
code at the target by 0.002. The path's time constant is the nominal one from
the replica's step run, since the ibias node that sets it holds no drawn
device.

The bench also splits each seed's launch current, against nominal devices at
the nominal code at the target, into three causes. The replica error is the
move of the code at the target (replica slice, reference, kickback), the loop
error is the trained code against that code, and the driver error is the
seed's own tail units at the trained code.

Figures at ss on the present cells, from ``signoff sim signoff/gialt.toml
swing_mismatch --corner ss`` with the staircases (``build/swing/b3_sm_ss``) and
with the search (``build/swing/n2_sm_ss``):

========================= ================================== ==================================
Figure                    staircases                         search
========================= ================================== ==================================
launch_swing_min_vppd     0.339106 (seed 13, tail_code 23)   0.339149 (seed 13, tail_code 23)
launch_swing_nominal_vppd 0.34773 (nominal devices, code 27) 0.34778 (nominal devices, code 27)
launch_swing_mean_vppd    0.35085                            0.35091
launch_swing_sigma_pct    1.379                              1.380
tail codes written        23 to 38                           23 to 38, each seed's the same
swing_flags               0                                  0
comparator offset sigma   4.750 mV (largest 13.375 mV)       4.772 mV (largest 13.5 mV)
target sigma              5.1 mV (287.5 to 309.3 mV)         5.1 mV (287.6 to 309.3 mV)
replica error sigma       2.33% (-2.73 to +5.15%)            2.33% (-2.73 to +5.15%)
largest driver error      2.3%                               2.3%
comparator latency        0.131 ns at most                   0.121 ns at most
========================= ================================== ==================================

Both rows are met. Every seed's target lies on its curve, which spans 241.8 to
330.8 mV at ss with nominal devices, and the nominal target is 296.0 mV. The
worst seed 13 has a replica error of -2.7% and a driver error of -1.3%.

Of the 40 trip points, 36 are the same. Four moved by one 0.25 mV step (seeds
1, 5 and 19 in chop 0, seed 9 in chop 1), which moved those seeds' targets by
0.125 mV and their codes at the target by up to 0.10, and no seed's tail_code.
Every launch swing rose by 0.04 to 0.06 mV. That move comes from the driver
bench's launch deck, which changed in the same tree (no replica beside the
driver, a 3 ps step limit and an earlier clock), and not from this bench:
``driver.launch_swing`` on seed 13's netlists of the run before and its code
23 gave 0.339149 Vppd, the value of the run after.

The run with the search took 579 CPU seconds in 588 s (load average 6.3 to
6.6 on 8 cores), against 1,293 CPU seconds in 1,311 s for the staircases at a
load average rising from 0.4 to 6.3. Per seed it spent about 12 s in the two
comparator runs (11 strobes each, against 39 in three runs each), 10 s
in the launch transient and 3.4 s in the sweep, and 29 s went to the nominal
runs. A launch run with 6-bit runs in place of 8 (and a 3 ps step limit) read
seed 13 at 0.33860 Vppd against 0.33915, because the level still rises over
the first 300 ps of the run as the mux tails settle, so the bench keeps the
driver bench's launch run (``build/swing/x/l13_6_3e-12``, by hand).

Launch swing missed at ss
~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs at ss were made when the replica had sixteen 24-fin tail units,
one 96-fin pair device, one 16-fin sink and a comparator of single 8-fin input
and 4-fin latch devices (272 devices a seed). The run that took the launch
swing from operating points gave 0.2949 Vppd on seed 13, and the run with the
driver's transient gave these figures:

=============================== =================================
Figure                          ss
=============================== =================================
launch_swing_min_vppd           0.2971 (seed 13, tail_code 0)
launch_swing_min_unflagged_vppd 0.3139 (seed 18, tail_code 10)
launch_swing_mean_vppd          0.3492
launch_swing_sigma_pct          6.32
tail codes written              0 to 63
swing_flags                     6 (seeds 6, 8, 9, 13, 14, 15)
comparator offset sigma         21.6 mV (largest 39.1 mV)
target sigma                    22.4 mV
largest driver error            2.3%
=============================== =================================

The driver's own tail was not the cause. Its 64 units kept its current within
2.3% of nominal, and the launch swing of every seed lay on one curve of the
code written. The code was wrong because of the replica side:

- The reference's sink works in weak inversion at about 1.25 uA a fin. A fit
  over the 20 seeds moved the target by 1.37 mV for each millivolt of its
  offset (2.4 mV rms left), which is 20.6 mV sigma, 7% of the target. Seeds 8
  and 15 put the target beyond code 63.
- The comparator's offset followed its input pair one to one, and a fit gave
  0.28 mV for each millivolt of the latch's nMOS pair and 0.09 mV for its pMOS
  pair. Near the target the curve rises by only 1.3 to 2.3 mV a code at ss, so
  an offset of about 35 mV drove one chop state's search to an end code even
  with the target well inside the curve (seed 14, -33.5 mV). Chopping cancels
  the offset only to first order, because the loop averages codes and the
  curve is compressive. The mean code then lay above the code at the target,
  by up to 6.5% of current (seed 16, 39.1 mV).
- The replica's 16 units moved its level by about 2 mV for each millivolt of
  their mean offset, 2.5% sigma. Seed 18, which trained clean, had a unit mean
  of +8.5 mV and a target 10 mV low, and launched 0.3139 Vppd.

On seed 13 the sink's -27 mV offset put the target at 265.8 mV (code 5.7), and
the comparator's -32.6 mV offset sent the chop 1 search to code 0, which
raised swing_range and swing_timeout and left code 0.

Mismatch mend
-------------

The draw is 15 mV for a device of any size, so each device whose matching
sets the trained code is now an array of unit instances, in the manner of the
driver's tail:

================= ============================ ================================
Device            Before                       Now
================= ============================ ================================
slice tail        16 units of 24 fins          64 units of 6 fins
slice pair        one device of 96 fins        16 units of 6 fins
reference sink    one device of 16 fins        16 units of 1 fin
comparator input  one device of 8 fins a side  16 units of 1 fin a side
latch nMOS        one device of 4 fins a side  8 units of 1 fin a side
latch pMOS        one device of 4 fins a side  4 units of 1 fin a side
================= ============================ ================================

The fin counts, currents, divider and load are unchanged except for the
comparator's input pair (twice the fins) and latch nMOS (twice the fins). The
sink stays in weak inversion, because its gate is tail_dac's reference diode
and a stronger density would need a bias of its own. The gain is in the
number of instances alone, which is the project's mismatch model. Under area
scaling of the sigma the split would gain nothing, and only more fins would.

The replica's own figures barely moved (see Characterisation). Against the
single devices the target fell by 0.3 to 0.5 mV and the code at the target by
0.2. The reference's own level is unchanged (296.0 mV at ss), so the fall is a
larger kickback shift from the larger input pair. The comparator's latency at
ss went from 0.117 to 0.114 ns. The level at code 0 and at code 63 leaves at
least 35 mV beyond the target at every corner, about seven times the target's
and the comparator's sigma at ss.

A second run of the mismatch bench, with the slice's pair still one 96-fin
device, met both rows at 0.3350 Vppd (seed 13) and 1.70% sigma, but gave seed
13 a replica error of -5.3%. Its pair device had +27.4 mV, and a fit over the
seeds moved the level by 0.063% for each millivolt of the pair's offset (0.95%
sigma) against 0.70% for each millivolt of the units' mean (1.3% sigma). The
pair was then split as well, which gave the figures of the mismatch bench
above.

Singular matrix in the mismatch comparator run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first mismatch run on the unit arrays stopped at seed 2, whose comparator
run (``fine_chop0``) logged "singular matrix" at the stacked node of the set
NOR's pMOS before gmin stepping converged. The NOR latch is bistable at the
operating point, with strobe low and both NOR inputs low, and this seed's
draw left Newton's first pass singular. The bench's comparator deck now starts
its operating point with gmin stepping (``.option noopiter``), as the code
sweeps do, and the same deck then ran clean.

Crossed corner with low passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss with res_scale 0.85 and cap_scale 0.9 (``signoff sim signoff/gialt.toml
replica --corner ss --at res_scale=0.85 --at cap_scale=0.9``) the
characterisation still stops, as it did before the mend. The target is
278.0 mV and the replica spans 180.3 to 257.5 mV. Of the target, 228 mV comes
from the divider (0.343 of vdd) and the rest is the sinks' 21 uA times
2.82 kohm times res_scale.

By that split, a target under 247.5 mV at this corner that stays at 296 mV at
ss needs the sinks' part to be about 162 mV at res_scale 1 instead of 59 mV.
Its mismatch grows in proportion, so the same target sigma would take about
7.5 times as many sink units and their current, and the trained current at ff
would fall from 9.49 to about 8.1 mA. The cml_mux bench also runs out of
tail_code at this corner (see Crossed corners), so the reference is left as it
is and the remedy belongs to tail_dac's range at ss.

Singular start of a seed's sweep
--------------------------------

In CI's run of commit 6fba325 the dc sweep of swing_mismatch seed 18 at ss
logged a singular matrix at the thermal node of an off tail unit of the pre tap
(``xpre_tap.nunit_s4_11``), now a drv_tap_side, and gmin stepping then solved
the point. The sweep's rows were sound, but the log check took the warning as a
failure and the bench stopped. The replica's sweeps now judge their logs with
``gialt.spice.recovered``, which passes a singular matrix only where gmin or
source stepping then completed, as the dcc_mismatch seeds already did. The
bench then met both rows at ss, worst seed 0.33911 Vppd (``build/lead/sm_ss``).

Off side not seen
-----------------

The slice had no off side, and its drop was I times 150 ohm of the on side
alone, so the swing loop trained a current whatever share of it the driver's
off side took. At ss with low passives the target (278.0 mV) lay outside the
replica's range (180.3 to 257.5 mV), and the loop could not train at all
(``build/before_replica_ss_plow``). The slice now has its off side at mux_low,
and the target hangs from the off side's own drain (see Off side in the target).
With the stand-in at 0.4 V under vdd the off side carries 2.9% of the slice's
current at the trained code at ss with low passives, 0.4% at ff_hot and 0.1% or
less elsewhere (from the sweep rows of ``build/v5_replica_CONDITION``).

Reference slowed by the off side
--------------------------------

With ref held by 1 pF to vss, the first runs with the off side failed the step
at ss with low passives: the level crept by 0.5 mV over the second half of the
hold (``build/v3_driver_ss_plow``, plot ``build/diag/step_ss_plow_v3.png``).
The off side's current moves ref, and ref followed it through the divider's
2.3 kohm and 1 pF, a 2 ns time constant. The divider is now compensated, so
ref follows its top at once, and the same step settled
(``build/v4_replica_ss_plow``, plot ``build/diag/step_ss_plow_v4.png``).

Hold too short at ss
--------------------

At ss the step from code 24 to 40 reached 63% in about 0.6 ns and then crept
in on a tail of about 0.85 ns, which left the level 0.25% short over the last
tenth of a 4.0 ns hold (``build/v5_replica_ss``, ``build/v5_driver_ss``). Each
code is now held for 6.0 ns, and the step settles (``build/v6_replica_ss``,
plot ``build/diag/step_ss_v6.png``).

Singular matrix in the comparator run
-------------------------------------

At ff with high passives the comparator run's operating point met a singular
matrix at a sink of the reference on its first Newton pass, which gmin stepping
then resolved, and the runner voided the run (``build/v5_driver_ff_phigh``). The comparator runs now take the same judge
as the code sweep, under which a singular matrix that stepping resolves is no
failure.

Trained code against the mux's low level
----------------------------------------

The replica's code sweep was run by hand at ss with low passives with the
stand-in set for three levels of mux_low (``build/diag/mux_low_sweep.py`` on the
header and cells of ``build/v5_replica_ss_plow``, folders
``build/mux_low_300mv`` and ``build/mux_low_450mv``, schematic). The code at
the target is taken from the sweep alone, without the comparator's shift, and
the off side's share of the slice's current from its load less the divider's
current. The 0.40 V column is the sweep of ``build/v5_replica_ss_plow`` itself.

======================= ============== ============== ==============
mux_low under vdd       0.30 V         0.40 V         0.45 V
======================= ============== ============== ==============
target_mv               306.5          282.6          278.6
replica range (mV)      211.0 to 266.8 195.0 to 295.5 191.4 to 303.1
code at the target      none           43.3           37.9
aim current (mA)        none           10.27          9.74
off side at that code   none           2.87%          0.61%
off side at code 63     17.1%          4.68%          1.53%
======================= ============== ============== ==============

With 0.30 V of mux swing the off side takes so much of the slice's current
that the replica never reaches the target, and the swing loop would end on
code 63 with swing_range flagged. Going from 0.40 to 0.45 V moves the trained
code down by about 5 codes and the aim current by 5%.

Mismatch run with the off side
------------------------------

With the off side, the compensated reference and the cascoded tail_dac,
``signoff sim signoff/gialt.toml swing_mismatch --corner ss``
(``build/v6_swing_mismatch_ss``, schematic, 725 CPU seconds) gives:

============================== ========
Figure                         ss
============================== ========
launch_swing_min_vppd          0.3366
launch_swing_nominal_vppd      0.3513
launch_swing_sigma_pct         2.47
swing_flags                    0
tail_code_min, tail_code_max   8, 21
comparator_offset_sigma_mv     6.13
worst_replica_error_pct        -6.93
worst_loop_error_pct           0.59
worst_driver_error_pct         0.84
============================== ========

Both rows hold. The worst seed (16) trains tail_code 8, at the edge of the
margin that tail_dac keeps at the nominal ss code of 14. The draws now include
the off side's sixteen units, which shifts every later draw of a seed, so the
comparator's figures are not comparable seed by seed with the earlier runs. The
bench took 725 CPU seconds against about 7 CPU minutes before. The nominal
sweep (64 codes, each by gmin stepping) and step run took 86 seconds of it,
and every seed's eight-code sweep also falls back to gmin stepping at every
code.
