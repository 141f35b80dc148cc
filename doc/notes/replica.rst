replica
=======

The replica is a quarter-scale slice of the driver with taps off. Sixteen tail
units, each its own 24-fin nmos_lvt instance as in the driver, hang on the shared
ibias line and feed one side of a pair of 96 fins, which is the driver's 6 fins a
unit. The pair's gate is tied to vdd through one load of the ten-slice main mux
(112 ohm times res_scale), which is the high level of a mux output, so the
slice's tail node sits where the driver's does (0.212 V against 0.212 V at tt).

The slice drains into 150 ohm times res_scale. That is four times the 37.5 ohm
that the driver's on side sees with 50 ohm on die beside 150 ohm through the far
end, so the drain sits at the driver's on-side low level and its drop is a
quarter-scale copy of I times the on-die load.

The target is a divider of vdd (4.29k and 8.22k, both times res_scale, with
1 pF) with a mirror of iref drawing about 20 uA through it. At tt the drop aimed
at is 0.3 V, of which 0.24 V follows vdd and 0.06 V follows iref times
res_scale. A plain divider of vdd trained 6.66 mA at ss, which launched only
0.334 Vppd because the off side of the pair conducts about 6% at 85 C, and left
little room for the mismatch row. The mirror raises the ss current to 6.95 mA.
This is the one input beyond the replica's own ports, and the front end has it.

A chopper of four transmission gates feeds a StrongARM latch. With chop low the
output is high when the drain is under the reference, that is when the
replica's drop (swing) exceeds the target. With chop high the inputs are
swapped. The latch is precharged while strobe is low, and a NOR set-reset latch
behind two inverters holds the decision until the next strobe. The replica
draws about 2.1 mA at tt (1.5 mW).

===========  ======================================================
Port         Use
===========  ======================================================
ibias        shared tail bias from tail_dac
iref         gate of the tail_dac reference diode, for the target
chop         swing_chop from the logic, swaps the comparator inputs
strobe       swing_strobe from the logic, decides on its rising edge
swing_cmp    decision, held until the next rising strobe
===========  ======================================================

Characterisation
----------------

``gialt.replica.characterise`` makes the swing part of the model parameters at
a corner. It sweeps tail_code from 0 to 63 with one operating point of the
front end each (taps off, main mux output high, 100 ohm across the pads), runs
the comparator alone with its own reference in both chop states, and steps the
front end from tail_code 24 to 40 and back. The comparator run reads the
decisions at alternating overdrives of 8 mV down to 2 mV for the latency, then a
staircase of 0.1 mV steps from -5 to +5 mV for the trip points. The half
difference of the two trip points is the chopped offset, and their mean moves
the target. tau_ns is the larger of the 63% time and a third of the 95% time of
either step. Figures from ``signoff sim signoff/gialt.toml replica --corner``
at each corner (folders ``build/full_bias/replica_final_*``):

================================ ====== ====== ======
Figure                           tt     ss     ff
================================ ====== ====== ======
target_mv                        299.63 295.46 303.70
aim_current_ma                   7.993  6.946  9.510
code at the target               28.7   27.0   39.0
current at code 0 (mA)           6.14   5.62   6.66
current at code 63 (mA)          9.58   8.00   10.97
largest current step (%)         1.16   1.04   1.19
tau_ns                           0.255  0.325  0.195
comparator offset_mv             0.0    0.0    0.0
comparator latency_ns            0.076  0.117  0.055
================================ ====== ====== ======

Each corner takes about 1.5 CPU minutes. The offset is zero on nominal devices,
and the mean of the two trip points moved the target by -0.65 mV at tt. With
these figures the logic's chopped loop on the model (``python -m gialt.train``)
wrote tail_code 29, 27 and 40 at tt, ss and ff, where the driver carries 0.2%,
0.0% and 0.7% more than aim_current_ma with taps off.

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
1 pF, which leaves the -0.65 mV common shift above. The comparator bench uses
the same reference subcircuit (swing_reference), so the shift is measured and
not assumed.

Singular matrix in the code sweep
---------------------------------

The tail_code sweep at ff (-30 C) logged "singular matrix" at code 30, and with
the reference mirror added the sweep at tt logged it at code 27, naming the gate
nodes of tail_dac's switched steps. gmin stepping converged both times, but the
warning voids a run. tail_dac now switches its steps in their drains (see its
note), and every operating point of the sweep starts with gmin stepping
(``.option noopiter``). No such warning has come back at the three corners or at
ff with high passives.

Target shift beyond the latency overdrives
------------------------------------------

At ff with res_scale 1.15 and cap_scale 1.10 (``signoff sim ... replica --corner
ff --at res_scale=1.15 --at cap_scale=1.10``) the comparator run decided 1 at
-1 mV, and the characterisation stopped. The kickback shift of the target had
grown past 1 mV, so the smallest latency overdrives no longer had a known
answer. The latency overdrives now stop at 2 mV and the staircase spans 5 mV
each way. The same run then gave code 11.6 at the target, and the sign-off
corners gave the figures above unchanged.
