tail_dac
========

The reference mirrors iref (40 uA) at 1.25 uA a fin into a DAC of 67 fixed fins
and six binary bits, so the sum runs from 67 to 130 steps and no step exceeds
1.5%. Each bit's step devices sit on the reference gate and are switched in
their drains, by a switch of one fin a step fin. A pMOS mirror of 16 to 33 fins
doubles the sum into a 44-fin diode with 0.5 pF, which sets ibias at the current
density of a 24-fin tail unit. The diode carries about 200 to 340 uA, so the
ibias node settles with a time constant of about 0.3 ns.

While rst_n is low, a second pMOS leg four times the mirror charges ibias into a
second diode four times the bias diode. Both run at the bias diode's own current
density, so ibias is within a few percent of its final level when rst_n rises
and the two legs let go (3.0%, 5.6% and 2.4% low at tt, ss and ff). Each leg has
its switch in series with its drain, and with rst_n high both switches are open
and the legs carry no current. The frontend bench's operating point shows the
legs' drains at vdd and within 2 uV of vss.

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
