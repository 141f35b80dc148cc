Crossed corners
===============

The sign-off corners pair slow transistors with heat, the low supply and high passives, and fast transistors with cold, the high supply and low passives. The crossed corners turn one of these pairings around at a time. Each block's shortest bench runs once at each of them, outside CI, with ``python -m gialt.crossed``.

================= =========== ========== ================ ========= =========
Condition         Transistors vdd (V)    Temperature (C)  res_scale cap_scale
================= =========== ========== ================ ========= =========
ss_cold           ss          0.665      −30              1.15      1.10
ff_hot            ff          0.665      85               0.85      0.90
ff_passives_high  ff          0.735      −30              1.15      1.10
ss_passives_low   ss          0.665      85               0.85      0.90
================= =========== ========== ================ ========= =========

The script runs ``signoff sim signoff/gialt.toml BENCH --corner CORNER --at NAME=VALUE ... -j 1 --out build/crossed/BENCH.CONDITION`` for every pair, at most two at once and every ngspice run on one thread, and writes what signoff prints, with every figure of the run's logs, to ``build/crossed/BENCH.CONDITION.log`` and a summary to ``build/crossed/summary.txt``. It exits non-zero if any run failed.

signoff refuses to set a parameter that a deck's own lines never use, even where its cells use it. A deck bench therefore keeps the corner's value of such a parameter, and the script says so in its summary. clock_path and serialiser keep res_scale. cml_mux kept cap_scale in the runs below, and its deck has used cap_scale on its input wire loads since the idle-pair kick was mended.

Benches
-------

============ =====================================================================
Bench        Blocks
============ =====================================================================
cml_mux      cml_mux, drv_tap, drv_load, tail_dac
replica      replica, with cml_mux, drv_tap, drv_load and tail_dac
clock_path   ck_rx, dcc, ck_buf, loaded by tap_latch, rst_sync and div2 (and duty_det later)
serialiser   rst_sync, div2, gbx_flop, ddr_mux, tap_latch
============ =====================================================================

duty_det's shortest bench is dcc, at about 10 CPU minutes a run, and it was not run at the crossed corners. The clock_path deck changed between the runs. ss_cold and ff_hot ran its corrector code sweep, and the two passive conditions ran its later form at code 64 alone, which prints no range or step.

Results
-------

All runs are on the schematic.

============================ ========= ======== ================ ===============
Figure                       ss_cold   ff_hot   ff_passives_high ss_passives_low
============================ ========= ======== ================ ===============
cml_mux: tail_code found     27        47       4                **63**
cml_mux: cml_tau_ps          7.86      7.72     **19.0**         8.69
cml_mux: swing (V)           0.357     0.355    0.499            **0.260**
cml_mux: headroom (V)        0.200     0.184    0.131            0.258
cml_mux: driver current (mA) 6.90      9.34     6.87             8.48
replica: target (mV)         318.6     280.4    **failed**       **failed**
replica: aim current (mA)    7.41      8.80
replica: code at target      38.1      35.9
replica: tau_ns              0.335     0.285
clock_path: range low (ps)   15.98     15.91    not printed      not printed
clock_path: range high (ps)  15.61     15.78    not printed      not printed
clock_path: step (ps)        0.251     0.251    not printed      not printed
clock_path: duty error (ps)  −0.62     −0.46    −0.33            −0.58
clock_path: clk_n rise (ps)  10.38     9.85     7.87             12.96
serialiser: setup (ps)       72.7      83.8     90.3             67.4
serialiser: hold (ps)        37.8      29.4     24.1             41.2
serialiser: bit errors       0         0        0                0
============================ ========= ======== ================ ===============

clock_path's duty error is at code 64 and its rise time is the slower of the two outputs (20 to 80%). clock_path was monotonic at both conditions that swept the code.

What failed
-----------

cml_mux at ff_passives_high gave an output time constant of 19.0 ps against the 10 ps row. The code search aims at 0.4 V across the on-die load, so with 15% more resistance it took tail_code 4, and the mux swung 0.50 V with the driver's headroom at 0.131 V, at the edge of the 0.13 V budget. The cause has not been found.

cml_mux at ss_passives_low could not reach its aim. With 15% less resistance the search wants 9.4 mA, the top code gives 8.48 mA, and the search rested on tail_code 63. The mux swung only 0.260 V, under the 0.3 V that a CML latch needs on ASAP7.

replica at ff_passives_high did not run to the end. Its sweep's operating point reported a singular matrix at ``xfe.xmain_tap.xswitch3.code_n`` and then finished by gmin stepping, and the bench's runner voids any run whose log reports a singular matrix.

replica at ss_passives_low stopped because the target (270.4 mV) lay outside the replica's range of 180.3 to 257.5 mV, so the swing loop could not train there.

Runs: ``python -m gialt.crossed -j 1`` for every bench, then ``python -m gialt.crossed cml_mux clock_path --condition ff_passives_high --condition ss_passives_low -j 1`` and ``python -m gialt.crossed serialiser -j 1`` after the script learned to leave out parameters that a deck cannot take and after a duplicate clock_path entry was removed from the configuration. Logs are in ``build/crossed``.

Rerun on the present cells
--------------------------

The same conditions were run again once the clock buffer, the corrector, tail_dac, the driver and the replica had taken their present form (``python -m gialt.crossed --folder build/crossed_final``, schematic).

============================ ========= ======== ================ ===============
Figure                       ss_cold   ff_hot   ff_passives_high ss_passives_low
============================ ========= ======== ================ ===============
cml_mux: tail_code found     27        48       4                **63**
cml_mux: cml_tau_ps          7.86      7.72     **19.0**         8.69
cml_mux: swing (V)           0.357     0.355    0.499            **0.260**
replica: target (mV)         294.6     279.5    321.4            **failed**
replica: aim current (mA)    6.84      8.77     7.46
replica: code at target      25.5      35.5     11.6
replica: tau_ns              0.275     0.235    0.235
clock_path: duty error (ps)  −0.07     −0.20    0.13             0.00
clock_path: clk_n rise (ps)  9.17      8.89     7.19             11.25
serialiser: setup (ps)       72.7      83.8     90.3             67.4
serialiser: hold (ps)        37.8      29.4     24.1             41.2
serialiser: bit errors       0         0        0                0
============================ ========= ======== ================ ===============

The replica now runs at ff_passives_high, with its trained code at 11.6, near the bottom of tail_dac's range. cml_mux at ff_passives_high (19.0 ps) and at ss_passives_low (code 63, 0.26 V of swing), and the replica at ss_passives_low (target 278.2 mV outside its range of 180.3 to 257.5 mV) still fail, and stand as open items in signoff/pending. duty_det was not run at the crossed corners.

Bench crossed
-------------

The crossed rows read one command bench, ``crossed`` (``gialt/crossed_bench.py``), which signoff runs once for each crossing at a locked corner with ``at`` settings. It measures every block that the crossings concern, one simulation at a time in its own run folder, and prints each figure as ``name = number``.

================= ====== =====================================
Crossing          Corner ``at`` settings
================= ====== =====================================
ss_cold           ss     temp = −30
ff_hot            ff     temp = 85, vdd = 0.665
ss_passives_low   ss     res_scale = 0.85, cap_scale = 0.90
ff_passives_high  ff     res_scale = 1.15, cap_scale = 1.10
================= ====== =====================================

A run by hand takes the same settings, for example ``signoff sim signoff/gialt.toml crossed --corner ss --at res_scale=0.85 --at cap_scale=0.90 --out build/<run>``.

signoff takes an ``at`` setting of a command bench without the check that it makes on a deck's own lines. It writes the setting into the run's header (``.param res_scale=0.85``, ``.temp -30``) and sets ``SIGNOFF_RES_SCALE`` and the like. Every deck of the bench includes that header and the run's cells, and the bench stops before its first simulation unless the header sets res_scale and cap_scale once each to the values in the environment. cap_scale acts through every analog cell. res_scale acts through cml_mux, drv_load, duty_det and replica, so it moves the final muxes, the swing chain, the detector and the corrector's curve, whose deck holds the final muxes and the idle detector as loads. The serialiser, the clock receiver, the corrector and the clock buffers hold no resistor, so res_scale cannot move the serialiser's figures or the phase sweep.

Parts
~~~~~

======================= ======================================================= ========================================
Part                    Runs                                                    Figures
======================= ======================================================= ========================================
final muxes             ``benches/cml_mux.sp`` as a deck of the bench's own     every figure that the deck prints, as
                                                                                ``mux_`` and its name
swing chain             ``driver.trained`` (replica, then the logic on the      tail_code, aim_current_ma, tail_span,
                        model), ``driver.tail_span``, ``driver.code_margin``,   tail_code_margin, driver_off_side_pct,
                        ``driver.off_side``, ``driver.launch_swing_op``         launch_swing_vppd
corrector curve         ``corrector.curve`` over every 8th code, 127 and codes  dcc_range_low_ps_d45, dcc_range_high_ps_d45,
                        1, 2, 62, 63, 65, 124, 125 and 126, at 45% and 55%      dcc_step_max_ps_d45 and the same for d55
                        input
corrector pulses        ``corrector.phase_sweep`` at 45% and 55% input          dcc_narrowest_phase_d45_ps (d55),
                                                                                dcc_swallowed_codes
duty detector           ``detector.comparator_offset`` and the detector's step  det_wrong_decisions, det_offset_mv,
                        deck                                                    det_tau_ns
serialiser              ``benches/serialiser.sp`` as a deck of the bench's own  ser_crossing_margin_ps, ser_bit_errors
                        at a 2 ps step limit                                    and every figure that the deck prints,
                                                                                as ``ser_`` and its name
======================= ======================================================= ========================================

The rows hold these figures at every crossing:

=========================== =================
Figure                      Limit
=========================== =================
mux_cml_tau_ps              10 ps or less
mux_cml_swing_v             0.3 V or more, and what keeps driver_off_side_pct at 2% or less
mux_cml_kick_pct            the cml_mux row's own bound
tail_span                   1.9 or more
tail_code_margin            8 codes or more
driver_off_side_pct         2% or less
launch_swing_vppd           0.32 Vppd or more
dcc_range_*_ps_d45, _d55    15 ps or more
dcc_step_max_ps_d45, _d55   0.35 ps or less
dcc_swallowed_codes         0
det_wrong_decisions         0
ser_crossing_margin_ps      10 ps or more
ser_bit_errors              0
=========================== =================

The corrector's range is taken from code 64 each way, as the dcc_curve bench takes it. Its step is the largest rise between two adjacent measured codes whose lower code follows a step of one code, as in a sweep of every code, and the curve holds six such steps: from codes 0 and 1, 63 and 64, and 125 and 126. That is one step of each line pair at both ends and on either side of code 64. The staircase alternates between the gains of the two line pairs and a carry adds no step of its own, but the gains drift along the code, so these steps stand for the others only roughly (see Results). A step elsewhere is not read, and the sweep of every code stays with the dcc_curve bench. dcc_swallowed_codes counts every code that lost a pulse in the curve or in the phase sweep at either input duty, once each.

Codes 62 and 124 lead in and their own steps are not read, because a code held right after a jump of several codes has not settled as it does in a sweep of every code. At ss_passives_low with a 45% input the step into code 64 read 0.357 ps with code 56 before code 63, and 0.323 ps with code 62 leading in (``build/step_check``). Code 64 itself still reads about 0.07 ps above the two periods that follow its judged one, after a dip in the first period of the carry (``build/step_check/highs_56_72.png``). A sweep of every code holds each code for the same 2.5 periods after a step of one code. It was not run at this crossing, so it is not known whether it reads the same step.

det_wrong_decisions counts the decisions of the step deck that differ from the sign of its 40 mV step, which is about 3.6 ps of duty error at 0.7 V: one before the step, two straight and two swapped. A det_out that is at no logic level counts as wrong. det_offset_mv comes from the comparator's fine ramp, whose 0.25 mV grid reads a schematic without mismatch as 0.

The serialiser deck runs at a 2 ps step limit in place of its own 1 ps. That took 125 and 131 CPU seconds against 202 and 201 at tt and at ss_cold, and moved setup and hold by 0.12 ps or less (``build/ser_step``).

A part that fails leaves the others to run. The bench prints every figure that it has, then names each part that failed and each figure that is missing, and exits non-zero. Until ``benches/cml_mux.sp`` prints cml_kick_pct and ``gialt.driver`` holds tail_span, code_margin and off_side, every run fails on these four.

Results of the bench
~~~~~~~~~~~~~~~~~~~~

One run at tt and one at each crossing, on the schematic with the wire loads doubled, each beside one other run of this bench on the shared machine (``build/crossed_<crossing>``, ``build/crossed_tt``). The final muxes' figures come from the deck as it stands before the cml_mux work, and tail_dac's and the driver's own figures were not printed, because ``gialt.driver`` does not hold tail_span, code_margin and off_side yet. Every run exited non-zero for that reason.

================================== ======== ======== ======== ================ ================
Figure                             tt       ss_cold  ff_hot   ss_passives_low  ff_passives_high
================================== ======== ======== ======== ================ ================
mux_cml_swing_v (V)                0.384    0.357    0.355    **0.260**        0.499
mux_cml_tau_ps                     7.70     7.88     7.74     8.71             **19.11**
mux_cml_kick_pct                   none     none     none     none             none
mux_tail_code (deck's own search)  28       27       48       **63**           4
tail_code trained                  29       26       36       **failed**       12
aim_current_ma                     7.98     6.84     8.76                      7.45
launch_swing_vppd                  0.396    0.364    0.391                     0.398
dcc_range_low_ps_d45               15.42    15.96    15.84    15.83            15.57
dcc_range_high_ps_d45              15.07    15.54    15.70    15.50            15.50
dcc_range_low_ps_d55               15.27    15.81    15.81    15.85            15.67
dcc_range_high_ps_d55              15.06    15.50    15.84    15.56            15.57
dcc_step_max_ps_d45                0.262    0.280    0.251    0.323            0.271
dcc_step_max_ps_d55                0.264    0.288    0.265    0.291            0.277
dcc_narrowest_phase_d45_ps         40.5     39.7     40.4     40.6             40.2
dcc_narrowest_phase_d55_ps         41.6     41.6     40.7     41.1             41.1
dcc_swallowed_codes                0        0        0        0                0
det_wrong_decisions                0        0        0        0                0
det_offset_mv                      0        0        0        0                0
det_tau_ns                         8.00     10.11    6.13     6.13             10.11
ser_setup_ps                       81.0     72.7     83.7     67.4             90.1
ser_hold_ps                        31.3     38.0     29.5     41.3             24.3
ser_bit_errors                     0        0        0        0                0
================================== ======== ======== ======== ================ ================

At ss_passives_low the replica's target (278.0 mV) lies outside its range of 180.3 to 257.5 mV, so the swing loop was not trained and the swing chain printed nothing. At ff_passives_high the deck's own 10%/90% search still gives 19.1 ps (B1). Both stand as open items already. Every other figure is within its limit where the table holds it. The serialiser agrees with the hand runs above to 0.2 ps, and the corrector's range with the dcc_curve runs at ss_cold and ff_hot with a 45% input (doc/notes/dcc.rst) to 0.03 ps. Its step reads 0.280 and 0.251 ps there, against 0.301 and 0.279 ps from those sweeps of every code, because the largest step lies at a code that the curve does not hold.

CPU seconds of each part (wall time within 1.3 s of each):

==================== ======= ======= ======= ================ ================
Part                 tt      ss_cold ff_hot  ss_passives_low  ff_passives_high
==================== ======= ======= ======= ================ ================
final muxes          11      12      18      14               16
swing chain          20      47      21      21               28
corrector curve 45%  77      74      96      87               104
corrector phases 45% 57      54      72      72               80
corrector curve 55%  74      77      108     101              96
corrector phases 55% 55      59      69      70               76
detector             7       10      12      10               10
serialiser           165     179     139     137              159
whole run            468     514     537     516              572
whole run, wall      472     519     541     520              574
==================== ======= ======= ======= ================ ================

The four crossings took 35.6 CPU minutes together, within the 40 of the CPU table but over the 7 minutes a run that it aims at. The corrector takes about half of each run and the serialiser about a third. The same parts took up to 30% less CPU time on a quieter machine (tt: serialiser 125 s alone at a 2 ps step, corrector curves 61 to 63 s and phase sweeps 52 s, ``build/crossed_r0_tt``). For the corrector the alternatives cost more: a curve of every code takes about 4.5 CPU minutes a duty at tt, and ``corrector.short_curve`` needs the detector's figures and measures the codes about the loop's rest points, which range and step do not need (90 to 119 CPU seconds a lane corner, not run here).

Failures met after the merge
----------------------------

The crossed bench at ss with low passives first stopped on the cml_mux deck: its log held a singular matrix at the start-up copy of cml_bias that dynamic gmin stepping then resolved, and the bench's own log check counted it. signoff's run of the same deck had accepted it. The bench now judges the cml_mux deck as it judges the serialiser, with ``spice.recovered``.

The serialiser deck found no operating point at ss and -30 C once the gearbox flops' outputs carried their 0.15 fF wire loads (gmin and source stepping and the transient operating point all failed, with the trouble at the bench's clock input). Without the wire loads, or with them on the nets of netlists/serialiser.sp in place of inside gbx_flop, the result was the same. More Newton iterations (itl1 1000) and more gmin and source steps (100 each) did not help. A 1 Gohm shunt on every node (``.option rshunt=1e9`` in benches/serialiser.sp, 0.7 nA at 0.7 V) lets it converge, and the deck then gives setup 72.74 ps and hold 37.84 ps at ss and -30 C against 72.73 and 37.84 ps without the wire loads at 10 Gohm.

``signoff sim`` of the crossed bench by hand combines every ``at`` setting of the rows that read the bench with every corner given, and merges ``--at`` into each of them. A hand run of one crossing therefore sets all four of temp, vdd, res_scale and cap_scale with ``--at``, so that every combination collapses into that one.
