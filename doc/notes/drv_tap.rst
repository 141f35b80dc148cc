drv_tap
=======

Tail node too low at ss
-----------------------

With an input pair of 4 fins a unit, the main tail node fell to 0.09 V in the
cml_mux bench at ss. The tail units left saturation and the code search needed
tail code 57 of 63 to reach the calibrated current. The pair was widened and the
tail units were made 24 fins, which saturate from about 0.15 V. The same bench
now finds code 18 at ss with the tail node at 0.17 V.

De-emphasis short at post = 22
------------------------------

With 5 fins a unit in every tap, the frontend bench at tt gave 9.1 dB at
post = 22 against 10.1 dB ideal. The full post tap ran at a higher current
density than main at 42 units, so its tail node sat lower and its units gave less
current. The pair is now 9 fins a switched unit and 5 a fixed unit, which puts
the two at the same density. The frontend bench gives 9.74 dB at tt and 9.55 dB
at ss.

Launch swing short at ss
------------------------

With a 322 fin main pair, the frontend bench at ss gave 0.324 Vppd with taps off,
against 0.371 Vppd for the calibrated current. At 85 C and 0.33 V of mux swing,
the off side of the slvt pair saw about 0.2 V gate to source and carried an estimated
6% of the tail current. The main pair was widened to 408 fins, which lowers the
on side's gate voltage, raises the tail node and shuts the off side. The main mux
went from eight to ten slices to hold its pole. The frontend bench gives
0.347 Vppd at ss.

Tail units as one instance
--------------------------

The main tap's 42 always-on units were one 1008-fin device and each binary
segment one device, so a threshold offset on one instance moved many units
together. Every tail unit is now a 24-fin instance of its own: 42 in the main
tap's fixed slice and 1, 2, 4, 8 and 16 in the segments of each tap, which is
135 units in all, of which any legal tap setting turns on exactly 64. The units
of a segment share its gate switch.

Tail current that depended on the tap split
-------------------------------------------

The first lane at tt was read as carrying about 9.5 mA at tail_code 21 (far-end
common mode 463 mV), against 7.96 mA in the cml_mux bench with every unit on
main and 8.34 mA in an operating point of the front end with the 2/44/18 split.
Three runs at tt, all with the first blocks unless stated, separate the causes:

- The front end with PRBS-7 on all three muxes, the 2/44/18 split and tail_code
  21 carried 8.22 mA from 1.1 to 11 ns against 8.34 mA at its operating point,
  and ibias moved by 0.1 mV. Switching lowers the current a little and does not
  raise it. Run: ``build/full_bias/l2/prbs_tt``.
- A 12 ns cut of the lane with ibias preset showed 17.4 mA through the loads at
  11 ns, and the far-end common mode still rising through 448 mV. Run:
  ``build/full_bias/lane_study/run_tt_before``.
- The front end with the channel and static data, powered up from zero, sent
  10.2 mA into the line's common mode until the wave came back from the open far
  end at 12 ns, then 1.3 mA at 20 ns and 0.38 mA at 80 ns. The current read from
  the near-end common mode was 9.1 mA at 20 ns and 8.3 mA at 80 ns, against
  7.93 mA at the operating point, where no current flows into the channel. Run:
  ``build/full_bias/channel_cm`` (new blocks, tail_code 31).

The rise seen in the lane is the channel's common mode still charging through
the 25 ohm of the two loads, not tail current. Any tail current read from a common
mode before the channel has settled must subtract the current into the channel.

The charging current also crushes the driver. A 10 ns cut of the lane with the
new blocks at tail_code 29, powered up from zero, held out_p and out_n near
0.27 V from 5 to 10 ns, the main tail node at 0.12 V, and 7.24 mA of tail current
once the 10.0 mA into the channel is subtracted, against 8.0 mA at that code in
the replica's sweep. Run: ``build/full_bias/lane_study/run_tt_new``, with bench
ammeters at the channel's inputs. A lane judged in its first tens of
nanoseconds therefore sees a smaller, slower driver than the settled one.

What was real is the split. Each tap had one input pair for all its units, so
the pre tap with 2 units on 198 fins had its tail node at 0.475 V and main at
0.293 V, against 0.221 V at taps off. A 24-fin unit carries 123 uA at 0.2 V of
drain, 130 uA at 0.3 V and 135 uA at 0.4 V (run: ``build/full_bias/unit``), so
the split gave 4.8% more current than taps off. Each slice now has its own tail
node and 6 pair fins for each of its units, so an on unit sees the same tail node
whatever the code or the split. The same PRBS-7 run with the new blocks at the
codes that the logic trains on the model gives:

====== ==== =============== ========================= =====================
Corner Code Taps off (mA)   Split, operating point    Split, PRBS-7 (mA)
                            (mA)
====== ==== =============== ========================= =====================
tt     29   8.01            8.13                      7.99
ss     27   6.95            7.07                      6.91
====== ==== =============== ========================= =====================

aim_current_ma is 7.99 mA at tt and 6.95 mA at ss. Runs:
``build/full_bias/l2/new_prbs_tt_29_2_18`` and ``new_prbs_ss_27_2_18``. The
1.5% left at the operating point comes from the pair itself: with pre and post
subtracting, the on side's drain sits higher and its tail node rises by about
20 mV (0.212 V to 0.231 V at tt). Under data it is offset by the tail nodes'
dips at each transition.

Figures before and after
------------------------

The first blocks' figures come from the frontend bench of that time, which set
the tail code for 0.4 V across the on-die load with taps off, and from the
cml_mux bench. The new figures come from the frontend bench, which now sets the
code by the replica as the swing loop does, and from the same cml_mux bench.
Runs: ``signoff sim signoff/gialt.toml frontend --corner`` and ``cml_mux`` at
each corner (first blocks in ``build/full_bias/before``, new in
``build/full_bias/after``).

======================================== ===== ===== ===== ===== ===== =====
Figure                                   tt    ss    ff    tt    ss    ff
                                         first first first new   new   new
======================================== ===== ===== ===== ===== ===== =====
tail_code                                21    18    29    28    27    39
tail current, taps off (mA)              7.98  6.92  9.36  7.95  6.95  9.51
launch swing, taps off (Vppd)            0.396 0.347 0.428 0.394 0.343 0.435
de-emphasis, taps off (dB)               0.075 0.132 0.141 0.052 0.150 0.114
de-emphasis, post 11 (dB)                3.56  3.48  3.61  3.40  3.21  3.49
de-emphasis, post 22 (dB)                9.74  9.55  9.74  9.76  9.54  9.81
headroom, out low to tail node (V)       0.180 0.205 0.157 0.190 0.216 0.166
front-end power, taps off (mW)           10.2  7.9   13.3  11.8  9.3   15.4
split 2/44/18 at its operating point (%)                   +1.4  +1.8  +1.4
split 2/44/18, every bit toggling (%)                      -1.8  -2.2  -1.5
cml_mux output time constant (ps)        7.62  9.66  6.58  7.68  9.74  6.63
======================================== ===== ===== ===== ===== ===== =====

The two split rows give the tail current with pre 2 and post 18 against the
current with taps off at the same code. The front end's power now includes the
replica (about 1.5 mW at tt).

Side taps without the fixed slice
---------------------------------

The pre and post taps are drv_tap with fixed=0, so their fixed pair and 42
always-on units are placed with m=0. ngspice still evaluates a device with m=0
at every Newton iteration: 88 devices of the 545 in the driver bench's earlier
deck, and 16% of each of its settings' CPU time in the runs below. ``cells/drv_tap_side.sp``
holds the side tap without them: drv_tap's five segments, their switches and
wire loads, line for line, with its own copy of the gate switch
(``drv_tap_side_switch``), because signoff takes a cell's file with only the
subcircuits that the cell places, and ngspice refuses a subcircuit defined
twice. drv_tap stays as it is and is placed only as the main tap (fixed=42).
Every tail unit is still an instance of its own (``Nunit_s*``), 73 in the main
tap and 31 in each side tap. ``tests/test_drv_tap.py`` checks that the side
cell is drv_tap less its fixed slice and that the two switches agree.

The front end does not place drv_tap_side yet. It needs the cell in
``[library] cells`` and in the cell list of every bench that names drv_tap
(signoff/gialt.toml), and the planted fault ``fault_swapped_tap_polarity``
quotes the two tap lines that change. Until then every deck of the front end
still evaluates the m=0 devices.

Leaving out devices with m=0 changes nothing electrically. The driver bench's
deck of the earlier code (2 ps step limit, replica in the deck) at tail code 29
at tt, with the side taps as drv_tap_side, gives the same de-emphasis at every
post setting from 0 to 22 to within 0.00001 dB and the same launch swing
(0.39693 Vppd). Posts 0, 11 and 22 alone, run one after the other at a load
average near 8, took 53.5 CPU seconds against 63.9 with the m=0 devices. Runs:
before ``build/driver/old_driver_tt`` (sign-off run of the earlier code) and
``build/driver/exp/a_old``, after ``build/driver/exp/full_side_old_deck_tt``
and ``build/driver/exp/b_side``.

Off side at ss with low passives
--------------------------------

With 6 pair fins a unit and the final muxes swinging 0.39 V, the driver bench
at ss with res_scale 0.85 and cap_scale 0.90 trained tail_code 45 and the pair's
off side carried 3.65% of the tail current, against the 2% row. The tail node
sat at 0.089 V (cml_mux bench, same condition), so the off device saw about
0.19 V from gate to source. A larger mux swing could not be had there: with the
cml_bias target raised from 0.60 to 0.65 of vdd the swing moved only from 0.391
to 0.395 V, because the mux stack cannot carry more current at 0.665 V, and the
off side read 3.21%. A wider mux stack (34, 40 and 200 fins a slice with the
0.65 target) reached 0.433 V but took the mux time constant at ss to 9.50 ps.

Every pair unit is now 8 fins (the fixed units, the segments of drv_tap and
drv_tap_side, the replica slice's on and off sides and tail_dac's pair copies
with them). The off side at ss with low passives fell to 0.65% at tail_code 36,
the time constant of the main mux at ss rose from 8.64 ps (6-fin pair, previous tail_dac) to 9.04 ps and the
return loss at ss from the driver_rl bench is 9.38 dB against 10.35 dB in CI's
run of 20a0d23 (row: at least 8 dB). These are hand runs of ``signoff sim``
(driver at ss with low passives, cml_mux and driver_rl at ss) on the schematic.

Off segments that followed the data
-----------------------------------

The lane's mid-bit dip at the pads (5.36% at tt and 6.04% at ff in CI's run of
7bf0276, against 5%) came from the driver's off segments, not from the final
muxes. Every segment's pair was wired to the tap's input, so an off segment's
pair kept switching with the data while its tail units were off. The pair's
tail then floats, and the device whose gate is high runs in triode and ties
the tail to that device's pad. The tail node carries the pair's sources and
the off units' drains, so on every input change it is handed from one pad to
the other, which pulls the pads toward each other and settles over half a bit.
In the pre tap that change comes with the next bit, so the dip shows in the
lane's measure. The floating tails of the pre tap followed the lower pad
within 1 mV in a hand run at tt.

The front end with PRBS-7 on all three muxes at the lane's timing, the 2/44/18
split and the replica's tail code (hand runs ``build/probe/fe``, schematic,
``gialt.measure.mid_bit_dip`` on the pads) separated the causes.

=========================================================== ====== ======
Front end at tt                                             Dip    At ff
=========================================================== ====== ======
As built                                                    4.88%  5.58%
Pre tap at pre 0                                            4.78%
Pre mux held static                                         0.23%
Main mux's idle data moved to mid-slot                      4.81%
Pre tap at pre 0 without its tail units                     1.17%
Cross-coupled dummy pair of 248 fins on each side tap       6.17%
Side taps' segment inputs switched, 2 fins a unit           2.73%  2.31%
Side taps' segment inputs switched, 2 fins a unit, pre 0    0.59%
Side taps' segment inputs switched, 1 fin a unit            2.86%  2.38%
Side taps' segment inputs switched, 4 fins a unit           3.01%
Every segment of all three taps switched, 2 fins a unit     2.78%  2.22%
=========================================================== ====== ======

A dummy pair only doubles the dip, because the charge moves between the pads
like a switched capacitor, not through a gate-to-drain path that a
neutralising device could cancel. Every segment of the side taps now reaches
its pair through a transmission gate closed by its own code bit
(drv_tap_side_switch), and a small nMOS holds an off segment's pair gates at
vss, so the off pair never conducts and its tail stays where it is. With the
switches, the difference that the next bit makes in mid-bit is the pre tap's
own step decaying from the crossing, the same in all eight contexts.

The main tap keeps its segments wired to its input. With the same switches
there, the main mux's time constant at ss rose from 9.03 to 10.47 ps (9.88 ps
with 1 fin a unit), over the 10 ps row, because the gates' junctions load the
mux more than the off pairs' gates, whose sources float with them (hand runs of
the cml_mux bench at ss, ``build/probe/mux``, schematic). The main tap's off
segments still hand their tails between the pads, but at the main tap's own
edges, which the mid-bit dip does not see. drv_tap_side is drv_tap less its
fixed slice, with each segment's pair on its switch's outputs
(``tests/test_drv_tap.py``).

The whole lane with the side taps' switches (``signoff sim signoff/gialt.toml
lane``, folder ``build/sim_lane``, schematic) against CI's run of 7bf0276:

====================== ============= ============= =============
Figure                 tt            ss            ff
====================== ============= ============= =============
mid_bit_dip_pct        2.45 (5.36)   3.41 (3.88)   1.90 (6.04)
eye_height_mvppd       88.5 (84.5)   79.1 (75.4)   96.8 (92.6)
eye_width_ui           0.875         0.891         0.891
settle_mv              1.27          2.09 (2.11)   1.87
tail_code              24            13            37
energy_pj_per_bit      0.885         0.718         1.109
====================== ============= ============= =============

With the switches in all three taps the dip read 2.19, 3.25 and 1.54% and the
eye 88.7, 79.9 and 97.1 mVppd in the same kind of run. The eye grew by about
4 mVppd at every corner. The post tap's off segments no longer move their tails
at the post tap's own edges either, but the edges themselves were not compared.
A lane of the previous cells run beside one of these at tt on this machine
gave 84.5 mVppd and 5.36% against 88.5 mVppd and 2.45%, and the same run time.
CI's run of 9778d98 repeated the figures of the table above. lane_settle at ss is still 0.09 mV over
its 2 mV.
