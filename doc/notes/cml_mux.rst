cml_mux
=======

The final muxes are CML 2:1 muxes whose swing is set by cml_bias, a replica of
half a mux slice held at a target that tracks the load resistor. There are
three of them, pre and post with four slices and main with ten, and one
cml_bias serves all three on vdd_mux.

Circuit
-------

Each branch stacks a clocked switch on its data device, so an idle pair's data
change moves only its own inner node and draws nothing from the outputs. The
data devices of both pairs meet at one tail node ``s`` with one current source
on ``bias``. A one-fin pMOS on each inner node, driven with its data device's
gate, holds an off branch's inner node at vdd, so its switch draws nothing from
the high output when the pair is launched.

The data inputs are buffered inside the cell. Each rail drives an inverter, and
each inverter drives the data device and hold pMOS of the other rail's branch,
so the logic function is unchanged. The tap latch then drives 5 fins a slice in
place of 29.

============ ==================== =============================================
Device       Drain, gate, source  Size and type, a slice
============ ==================== =============================================
Rload_p      vdd, q_p             load, 1100 ohm times res_scale
Nck0_p       q_n, ck_p, m0_p      clocked switch, 30 slvt fins
Nd0_p        m0_p, g0_p, s        data device, 28 slvt fins
Nhold0_p     m0_p, g0_p, vdd      inner-node hold, 1 lvt pMOS fin
Nbuf0_p_up   g0_p, d0_n, vdd      data buffer, 3 lvt pMOS fins
Nbuf0_p_down g0_p, d0_n, vss      data buffer, 2 lvt fins
Nsource      s, bias, vss         tail current source, 160 slvt fins
Cs           s, vss               20 fF times cap_scale
============ ==================== =============================================

Rload_n is the same on q_n, and the other three branches are the same (Nck0_n
and Nd0_n to q_p on ck_p, Nck1_p and Nd1_p to q_n on ck_n, Nck1_n and Nd1_n to
q_p on ck_n). Every local net carries its wire load of 0.15 fF times cap_scale
and wire_scale.

Bias
----

=========== ===================================================================
Port        Use
=========== ===================================================================
iref        40 uA diode node of tail_dac, which sets the amplifier current
bias        gate line of every mux tail source
low         replica output, brought out for the benches
vdd, vss    vdd_mux and ground
=========== ===================================================================

The replica is half a mux slice with its clock switch and data device held on
(15, 14 and 80 fins, 2.2 kohm times res_scale). A divider of two res_scale
resistors sets the target at 0.4 of vdd, so the swing is 0.6 of vdd whatever
the resistor spread. A pMOS-input amplifier with an nMOS mirror load drives
``bias`` so that ``low`` meets the target. Its tail is 80 lvt fins from a 2-fin
diode on a 10 uA mirror of iref. A follower from vdd, gated by ``low``, charges
``bias`` in the first few hundred ps after power-up and is off once the replica
carries current. ``bias`` carries 50 fF times cap_scale besides the mux tail
gates.

The target fraction was chosen from the driver's off side. An operating point
of the main tap at ss with low passives and tail code 63, its inputs at vdd and
vdd less the swing, gives the following off-side shares.

===================== ========== ========== ========== ========== ==========
Mux swing (V)         0.25       0.30       0.35       0.38       0.40
===================== ========== ========== ========== ========== ==========
code 21 (%)           5.7        1.9        0.47       not run    0.10
code 42 (%)           9.6        4.3        1.3        not run    0.33
code 63 (%)           15.5       8.9        3.9        2.0        1.2
===================== ========== ========== ========== ========== ==========

The driver bench trains code 63 at ss with low passives, so at least 0.38 V is
needed there, and 0.6 of 0.665 V gives 0.399 V before the amplifier's offset.
At the measured 0.391 V the share is 1.5%.

Headroom
--------

An operating point of the main mux with cml_bias, one pair on and its data
high, gives the following for the conducting branch at the swing's low level.
vdsat is the model's vdssat.

=============== ======= ============== ============== ==============
Condition       q_n (V) Nck0_p vds /   Nd0_p vds /    Nsource vds /
                        vdsat (V)      vdsat (V)      vdsat (V)
=============== ======= ============== ============== ==============
ss              0.249   0.097 / 0.271  0.088 / 0.333  0.064 / 0.115
ss_cold         0.257   0.084 / 0.236  0.077 / 0.294  0.096 / 0.086
ss_passives_low 0.273   0.131 / 0.278  0.112 / 0.358  0.029 / 0.182
=============== ======= ============== ============== ==============

The clocked switch and the data device are switches in triode at every slow
condition, so the plan's wish for the data pair and the clocked switch in
saturation at 0.665 V is not met. The source is saturated at ss_cold, just in
triode at ss, and a gate-controlled resistor at ss with low passives, where the
loop still holds the swing with ``bias`` at 0.38 V. The amplifier stays in its
range at every condition (``bias`` from 0.22 to 0.38 V, where a pinned
amplifier was seen at 0.43 V and above).

Choices
-------

A current source is kept because the swing would otherwise follow vdd and the
devices' strength, from 0.25 V at ss with low passives to 0.50 V at ff with the
vdd-limited mux. The data device cannot serve as the source, because its gate
is driven rail to rail. That would need the buffers' high level set by the
loop, with a supply that carries the charge of 280 gate fins every bit.

The pMOS-input amplifier was kept. Its output reaches 0.43 to 0.47 V at ss with
low passives, and the sized stack needs 0.38 V there. An nMOS-input stage would
have to sense a tap of the replica load near 0.45 V, and it was not built.

A wider driver pair was checked as the other way to the 2% bound. With 12 fins
a unit in place of 6, 2% is reached at about 0.34 V at code 63, and 18 fins
gain little more. The pair would add about 26 fF of gate to each mux output
(about 0.069 fF a fin from the operating point), which is about 40% of the
output's present load and would take the time constant at ss to about 12 ps by
that estimate. It would also add about 23 fF of drain at each pad against the
100 fF budget. The mux was widened instead.

Measurement
-----------

The cml_mux bench drives the mux from four tap_latch instances wired as in the
lane, so the idle data changes at the corner's own latch delay, and two more
latches load the q rails as the next taps do. The bit pattern holds the active
data while each pair's idle data switches up and down, and it has rising and
falling edges launched by each pair. A second cml_bias on a supply that ramps
from zero in 100 ps drives static copies of all three muxes, and a static main
mux on the settled ``mux_bias`` gives its final level. Two reference copies of
the whole path (clock buffers, tap latches, mux with its own cml_bias and static
mux, main tap, load and far end, on the same clock sources and ibias) carry the
same active bits, one with no idle change in the held slots 8, 12, 17 and 21,
the other with none in the launch slots 9, 13, 18 and 22.

================ ==============================================================
Figure           Taken as
================ ==============================================================
cml_tau_ps       (t90 − t10)/ln 9 of q_p − q_n, slowest of four edges, searched
                 from the launching clock's 10% point to the next crossing
cml_kick_pct     largest difference of q_p − q_n from a reference path's, less
                 its value at the slot's crossing, from the crossing to 8 ps
                 before the next, over four held and four launch slots, in % of
                 the differential swing (kick_toward_pct, kick_away_pct,
                 kick_held_pct and kick_launch_pct give each part)
pad_kick_pct     diagnostic, the same at the main tap's pads
cml_crossing_pct diagnostic, largest deviation over whole slots with no edge
                 and no idle data change, crossing glitches included
latch_d0_ps      opening crossing to the crossing of the mux inputs
latch_margin_ps  idle mux input at 90% of its change to the 10% point of its
                 own pair's clock, smallest of four changes
mux_bias_v       bias, replica output and target in mid-bit, and their
                 difference as replica_error_mv
bias_settle_ps   last time the start-up mux's swing is more than 1% from the
                 settled mux's, averaged over its last 0.4 ns
================ ==============================================================

Any failed measurement leaves its figure unprinted.

Results
-------

All runs are on the schematic by ``signoff sim``, with the crossed conditions'
``at`` settings. Each took 35 to 45 CPU s.

================ ====== ====== ====== ====== ====== ====== ====== ====== ======
Condition        tau    kick   cross  swing  mux    latch  margin bias   settle
                 (ps)   (%)    (%)    (V)    (mA)   (ps)   (ps)   (V)    (ps)
================ ====== ====== ====== ====== ====== ====== ====== ====== ======
tt               6.55   2.71   8.21   0.433  4.06   22.4   21.1   0.242  346
ss               8.64   2.25   14.0   0.415  3.40   29.2   8.79   0.253  614
ff               4.99   2.76   7.02   0.450  4.96   17.5   30.0   0.246  264
ss_cold          7.80   3.06   16.9   0.411  3.30   26.7   15.9   0.263  416
ff_hot           6.19   2.46   4.52   0.414  4.61   21.2   22.6   0.223  366
ss_passives_low  7.60   3.08   13.8   0.391  4.29   28.9   9.76   0.377  1098
ff_passives_high 5.92   2.68   9.23   0.448  3.71   17.7   29.5   0.232  285
================ ====== ====== ====== ====== ====== ====== ====== ====== ======

The runs are in build/f_tt, f_ss, f_ff, f_sscold, f_ffhot, f_sspl and f_ffph.
The replica error runs from −16.3 mV at ss to +7.0 mV at ss with low passives.
It comes from the amplifier's mirror, whose two drains sit at different
voltages as ``bias`` moves from 0.22 to 0.38 V, so the swing is 0.415 to 0.433 V
where the target is 0.399 to 0.420 V. With this mux the driver bench at tt
launches 0.398 Vppd, with 9.87 dB of de-emphasis at most, a worst step of
0.829 dB and 0.007 dB at zero (build/f_driver), against 0.394 Vppd, 9.85 dB, 0.828 dB
and 0.022 dB with the first merge (build/b_driver). The clock_path bench at tt gives
1.086 mW clock power, 0.256 ps skew and clk_p edges of 6.43 and 5.21 ps
(build/f_clock), against 1.015 mW, 0.785 ps and 5.64 and 4.60 ps with the first
merge (build/b_clock), because the clocked switches are wider.

Design failures
---------------

Runs under build/probe are hand runs of the bench deck in ngspice with the
cells under trial, at the condition named, and are on the schematic.

Output time constant over budget at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The main mux was first built with 180 ohm loads and clocked tails as wide as
the data devices, and it gave 11.5 ps at ss against 10 ps. With 4 ps clock
edges it gave 8.0 ps, so the current commuted over most of the clock edge and
the mux drains were a large share of the load. Tails of about three times the
data devices and ten slices gave 9.7 ps.

Idle-pair kick
~~~~~~~~~~~~~~

With the clock on the tail, an idle pair's tail node floated at the level of
the output that its gate-high data device reached. When the tap latch changed
the idle data, the tail node moved with charge drawn from that output. At ff
with high passives the high output dipped by 75 mV, 8.8% of the differential
swing in mid-bit (design review B1), and the same charge slowed edges launched
right after an idle change. A keeper on the idle tail conducted backward into
the low output and left 4.1%, and lvt or rvt data devices or a narrower tail
gave 4 to 6% at the cost of swing. The clocked switches were moved above the
data devices, with the inner-node holds. Without the holds, the kick moved to
the launching crossing and dipped the high output by 8% of the swing. That mux
had no current source and gave at most 4.53% kick and 9.66 ps, with 0.321 V of
swing at ss and 0.253 V at ss with low passives.

Stack that could not carry the current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first merge with cml_bias (22, 16 and 80 fins a slice, 1000 ohm, a target
of 0.53 of vdd) gave 0.279 V of swing and 12.7 ps at ss with low passives
(/work/wt/lead/build/m1_sspl). The amplifier sat at 0.558 V with ``low`` 78 mV
above its target, and with ``bias`` forced to vdd the mux still drew only
3.26 mA. The clocked switch's source rides on the data device and source, so its
gate drive is vdd less about 0.2 V, and the data device in triode dropped
0.17 V. The clocked switch went to 30 fins, the data device to 28 and the source
to 160, and the load to 1100 ohm, which needs 9% less current for the same swing.

Tap latch too slow for the wider data devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 16-fin data devices on the latch's rails, the latch's 3-fin pMOS output
took about 150 ps to raise them at ss (build/probe/C2_ss). With 28 fins, at ss
with low passives, the time constant was 21.0 ps and the latch delay 51.5 ps,
and the idle data reached 90% 118 ps after its pair's clock had turned on
(build/probe/W_sspl_latch). The data devices
already set 12.7 ps with 16 fins, because an edge launched from a half-risen
data gate creeps to its level. The inverters inside the cell fixed this, with a
latch delay of 28.9 ps and a margin of 9.9 ps (build/probe/B_sspl).

Source for each pair
~~~~~~~~~~~~~~~~~~~~

The merge had a source for each pair, because a shared one takes the charge of
an idle pair's inner node. While a pair was idle its source emptied the tail
node and the on branch's inner node to vss, and at each launch they were
refilled from the low output. At ff with high passives this dipped the low
output by 5.01% of the swing (build/probe/B_ffph), and at ss with low passives
the start-up mux's swing was still more than 1% short at the end of the 1.7 ns
run (build/probe/B_sspl). With one shared source the worst kick was 4.33% at
ss_cold and 3.94% at tt, and the bias settled in 1.1 ns, because the tail gates
on ``bias`` were halved. Cs on the shared node brought the kick to 3.06% at
ss_cold and 2.71% at tt (build/probe/SC_sscold and SC_tt).

Kick against a reference path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's kick window opens after the launch, so it does not compare a bit
with and without an idle change over the whole bit. A hand run of the bench
deck added two reference copies of the whole path (tap latches, mux, a
cml_bias of its own, main tap, load, far end and clock buffers of their own,
on the same clock sources and ibias). The first carries the same active bits
as the bench with no idle change in the held slots 8, 12, 17 and 21, the
second with none in the launch slots 9, 13, 18 and 22. The difference of the
outputs, less its value at the slot's crossing, was taken from the crossing
to 8 ps before the next one (build/probe/kick at tt and build/probe/kick_ffph
at ff with high passives, schematic).

================ ============ ============ ============ ============
Condition        Mux, held    Mux, launch  Pads, held   Pads, launch
                 (mV)         (mV)         (mV)         (mV)
================ ============ ============ ============ ============
tt               27.4         25.7         0.14         1.10
ff_passives_high 37.6         24.7         0.26         1.20
================ ============ ============ ============ ============

The mux swing is 864 and 902 mV and the pad swing 394 and 369 mVppd, so the
kick is 3.2% at tt and 4.2% at ff with high passives at the mux, within the
5% bound, and at most 0.3% at the pads of the main tap. The driver pair is
fully switched, so the kick on the mux's low output does not reach the pads.
The 4.5 to 6% mid-bit dip that the lane showed at its pads therefore did not
come from the main mux's kick through the main tap. It came from the pre tap's
off segments (design notes of drv_tap, Off segments that followed the data),
and moving the main mux's idle data change to mid-slot moved the dip by 0.07
percentage points only.

Kick in the bench
~~~~~~~~~~~~~~~~~

The bench now holds both reference paths (``benches/cml_mux.sp``). Each copy
also has a static mux on its own bias line, as the main path has, because
without it the copies' bias line is lighter and the outputs differed by
0.72 mV peak to peak with equal bits, against 0.04 mV with it. The kick peaks
38 to 40 ps after the crossing, one latch delay and the mux's own buffers
later, and the difference is flat at the end of each window.

================ ====== ====== ======= ====== ======= =====
Condition        Held   Launch Toward  Away   Kick    Pads
                 (%)    (%)    (%)     (%)    (%)     (%)
================ ====== ====== ======= ====== ======= =====
tt               2.90   2.74   2.90    0.48   2.90    0.27
ss               2.29   2.73   2.73    0.38   2.73    0.49
ff               3.43   2.74   3.43    1.01   3.43    0.21
ff_passives_high 4.02   2.65   4.02    2.30   4.02    0.32
================ ====== ====== ======= ====== ======= =====

tt is ``signoff sim signoff/gialt.toml cml_mux --corner tt``; the other rows
are hand runs of that deck at each condition with the driver cells of commit
bbd8b8d (schematic). The deck takes about 76 s in place of 25 s.

The baseline at the crossing is not exact where the two copies' swings differ.
At ff with high passives they differ by about 2%, and their crossing glitches
by about 7 mV. The held slots then read 36 mV where a baseline taken 10 ps
before the crossing gives 30 mV, so they read high. In the launch slots the
level difference changes sign across the edge, so slots 13 and 22 read
20.6 mV away from the other level while the kick toward it (23 to 30 mV from
25 ps on) reads 5.5 mV. A reference scaled to the main path's level 8 ps before
the crossing reads 30.7 mV toward and 1.3 mV away in those slots. The figure is
still the held slots' 4.02% there, but the launch slots' share is not read
right at that condition. At tt the error is about 4 mV in slots 13 and 22.

Open points
-----------

The lane and the frontend bench have not been run with this mux, so its pulse
response, the lane's energy and its mid-bit dip at the pads are not known. The
mux current at tt rose from 3.80 to 4.06 mA in the main mux. The driver bench
ran at tt alone, and the off-side share was taken from an operating point, not
from the driver bench at ss with low passives. The latch margin is 8.8 ps at
ss, where the latch itself takes 29 ps. The bias settles in 1.1 ns at ss with
low passives, where the source is in triode and the loop gain is low.
