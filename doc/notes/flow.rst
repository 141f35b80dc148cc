Logic flow
==========

The logic (``rtl/``, top gialt_logic) goes through the stock OpenROAD flow of the PDK's asap7 platform, from synthesis to the routed layout (6_final). The flow's design configuration is ``flow/config.mk``, its constraints are ``flow/gialt_logic.sdc``, ``flow/post_cts.tcl`` repairs timing once the clock tree is built, and ``flow/route_steps.tcl`` runs the detailed router's iterations. The bench ``flow`` (``python -m gialt.flow``) runs the flow into a fresh work folder, times the routed result in a run of its own (``flow/final_timing.tcl``) and prints the four figures of the flow rows.

Synthesis reads the sources of ``rtl/files.f`` with read_slang, in place, so the flow always takes the RTL of the tree. Synthesis maps to the slow corner's Liberty (CORNER = WC). Placement, the tree and routing repair timing at the slow and the fast corner together (CORNERS = slow fast).

Floorplan
---------

================================ ============================================
Setting                          Value
================================ ============================================
core utilisation                 45% (52% after repair)
aspect ratio, core margin        1, 2 um
die                              31.0 um by 31.0 um
placement density                0.60
detailed placement padding       1 site on each side of every cell
cells                            rvt, lvt and slvt of the asap7sc7p5t library
routing layers                   M2 to M7 (platform default)
================================ ============================================

The die was 37.1 um at 30% utilisation (placement density 0.50, no padding) until the flow had to run in about 10 minutes. The smaller die shortens each iteration of the detailed router, and the padding spares it a last stubborn-tile iteration (see Run time). The worst setup slack moved from 17.73 to 18.47 ps and the worst hold slack from 16.38 to 10.55 ps. The router schedule of Run time moved them to 19.96 and 11.16 ps on the same paths (``build/flow/run1``).

The kit's full-adder cells are not mapped (ADDER_MAP_FILE is empty), and abc maps the adders itself. With them, the sums of chop_search rippled through 16 carry stages and the synthesised netlist missed the 500 ps period by 440 ps at the slow corner. Without them, rvt cells alone still missed it by 175 ps, so synthesis and repair may use lvt and slvt cells. Leakage is no row of the logic.

Clock and port budgets
----------------------

clk2g is the only clock, at 500 ps. The SDC is in ps and fF, as the kit's Liberty is.

========================== ==============================================================
Constraint                 Value
========================== ==============================================================
clk2g uncertainty          20 ps setup, 10 ps hold
derate                     0.95 early and 1.05 late, on every cell and net
input delay, synchronous   100 ps max (20% of the period), 25 ps min
output delay               100 ps max (20% of the period), 0 min
inputs driven by           BUFx4_ASAP7_75t_R
output load                2 fF
det_out, swing_cmp, rst_n  250 ps max delay into the first flop, no hold check
========================== ==============================================================

The inputs and outputs of the logic go to the lane's analog blocks and to the gearbox output flops, which sit beside the logic on the same clk2g tree, so 100 ps is left outside for the wire and the far flop. An input changes no sooner than the clock-to-output of a kit DFFHQNx1 at ff (32 ps or more), which covers the 25 ps minimum. The port delays count from the mean clock arrival at the logic's registers (``at_mean_arrival`` of the sign-off SDC helpers), so the SDC is read again after the tree is built and timing is repaired only then (SKIP_CTS_REPAIR_TIMING = 1 and POST_CTS_TCL).

det_out and swing_cmp are asynchronous comparator decisions. Each passes two flops (cmp_meta, cmp_sync) in chop_search before any logic uses it, and rst_n passes reset_sync, so each is held to half a period into its first flop and has no hold check.

Corners and derate
------------------

======== ===================================== ==========================
Corner   Liberty                               Use
======== ===================================== ==========================
slow     SS, 0.63 V, 100 C (WC_NLDM_LIB_FILES) synthesis, repair, timing
fast     FF, 0.77 V, 25 C (BC_NLDM_LIB_FILES)  repair, timing
======== ===================================== ==========================

The 5% derate is set in the SDC (set_timing_derate -early 0.95 -late 1.05), so the flow repairs with it as well. The flow repairs to a margin of 10 ps for setup and hold (SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN). Detailed routing is bounded at 64 iterations.

Loading the fast corner's Liberty with the slow one prints STA-1111 warnings for the XOR, XNOR and half-adder cells. The FF library has a non-unate arc for each input that the SS library lacks. Both libraries have the positive and the negative unate arcs, so no arc goes untimed.

Bench
-----

The bench runs the flow with NUM_CORES = 3 into ``orfs/`` under $SIGNOFF_DIR (``build/flow`` when run by hand), after emptying it. Before the flow it writes the kit's slow and fast Liberty files (GIALT_KIT_LIBERTY of ``flow/config.mk``) without their internal_power groups into ``liberty/`` in the run folder, and the timed steps and the final timing read these copies (GIALT_LIBERTY, see Run time). The flow stops at its final report (``6_report``), which writes ``6_final.odb`` and ``6_final.spef``; the GDS and the final netlist are not made, because no figure reads them. The bench writes each step's wall and CPU time to ``steps.txt`` in the run folder, from the time line at the end of the step's log. It then runs ``flow/final_timing.tcl`` under the flow's own environment (``make run``). That run loads the slow and fast Liberty as two corners, reads ``6_final.odb`` and the flow's extracted ``6_final.spef`` (annotated at both corners), reads the SDC again with the tree built, and writes ``timing.rpt``.

================= =====================================================================================
Figure            How it is taken
================= =====================================================================================
setup_slack_ps    worst setup slack over both corners, derate in force
hold_slack_ps     worst hold slack over both corners, derate in force
derate_pct        smallest derate seen: each corner's worst setup path timed late and its worst hold path
                  timed early, each against the same path (same pins, checked) with the derate unset
route_violations  detailedroute__route__drc_errors of the router's metrics (``5_2_route.json``)
================= =====================================================================================

The derate is measured on the data path, from the start point's arrival to the end point's arrival, so an input delay or the clock's latency does not dilute it. A missing report, a missing corner, a line that does not parse, a path that is not the one timed with the derate, or a report not in ps fails the bench, and so does a step log without exactly one time line that parses, or a Liberty file that is not a library, ends inside a group or closes more groups than it opened. The tests of ``tests/test_flow.py`` hold the parsing, the derate measurement, the step times and the Liberty copies to known answers.

Run time
--------

fault_layout reruns the flow once the rows are done, and the faults must end within 13 minutes of wall time for CI to take 40, so the flow should run in about 9 minutes at three threads on a machine that also runs other benches. In CI's run of ed2e13b it took 18.1 minutes beside the lanes and 12.8 minutes as the fault. Five changes save time and leave the layout as it was:

- The steps that time nothing (UNTIMED_STEPS: the synthesis database, macro placement, taps, power grid, placement without and of the pins, detailed placement, detailed routing, filler cells, fill and the final report) read one Liberty file, the slow rvt INVBUF set that holds the SDC's driving cell, in place of the 30 files of the six sets, which take about 18 s to load. With no Liberty at all, read_sdc stops on the driving cell (STA-0453). The final report then leaves out the flow's IR drop analysis, which needs the Liberty's power.
- SKIP_REPORT_METRICS = 1. The flow's metrics reports took up to 20 s a step (4_1_cts took 58 s with them and 38 s without), and no figure reads them.
- Detailed routing takes the access points that global routing's pin_access leaves in the database (``-no_pin_access`` in DETAILED_ROUTE_ARGS, which otherwise holds the flow's own arguments), in place of a second pin access of 20 to 50 s.
- The bench runs the flow's stages (synth, then do-floorplan to do-finish) in one make each, rather than one make for every step and copy, which saves about 25 s of make's start-up, and makes no GDS.
- The timed steps (floorplan, global placement, resizing, the tree and global routing) and the final timing read copies of the 30 slow and fast Liberty files without their internal_power groups, which no step and no figure reads. The leakage groups, which the resizer may read, are kept. The copies hold 116 MB in place of 263 MB and load in 12 s in place of 27 s on one core, and the bench writes them in about 8 s of CPU time.

Each step's database came out the same, by the sha1 that the flow logs for it, with and without the first two changes (run folder ``build/flow-helper/explore/untimed_steps``). With and without the third, the router gave the same violations (677 and 63) and the same wire length and via count after its first two iterations on the same ``5_1_grt.odb`` (``explore/reuse_access``). The flow's own final report no longer gives slacks to set beside the bench's. With the Liberty copies, floorplan, global placement, resizing, the tree and global routing each wrote a database with the same sha1 as in CI's run of ed2e13b, each step run on that run's own input (run folder ``build/flow/libcheck``, two threads against CI's three). The steps took 17.6, 31.6, 17.4, 38.2 and 68.1 s there, against 51.0, 77.5, 48.7, 86.9 and 92.0 s in CI.

Detailed routing took 9 of the 20 minutes. Every floorplan tried left 600 to 800 violations after the router's first iteration, mostly M2 end-of-line keep-out and recheck markers, and its first three iterations reroute every tile that holds one. The router runs below were made on one core, each from the synthesis of its tree, while the machine carried a load of 2 to 8, and are kept under ``build/flow-helper/explore``. The fault_layout rows are from a copy of the tree with the patch applied.

============================================ ==================== ========================= ================
Floorplan and router settings                Run folder           Violations after each     First iteration
                                                                  iteration
============================================ ==================== ========================= ================
30%, density 0.50 (before)                   reuse_access         677, 63 (39, 1, 1, 0)     6 min 37 s
30%, detail padding 1 site                   pad1                 601                       5 min 37 s
30%, detail padding 2 sites                  pad2                 706                       5 min 51 s
30%, global and detail padding 1 site        place_pad1           720                       6 min 13 s
30%, density 0.35                            density035           616, 66, 41, 0            5 min 29 s
45%, density 0.60                            util45               647, 38, 5, 0             4 min 43 s
45%, density 0.60, fault_layout              ``fault1`` (3 cores) 665, 43, 12, 5, 5, 0      2 min 0 s
40%, density 0.55, fault_layout              util40_fault         617, 44, 44, 1, 1         5 min 25 s
45%, detail padding 1 site                   util45_pad1          737, 37, 10, 0            6 min 2 s
45%, detail padding 1 site, fault_layout     util45_pad1_fault    691, 72, 29, 0            5 min 51 s
50%, density 0.65                            util50               616                       5 min 4 s
55%, density 0.70                            util55               677, 90, 33               5 min 0 s
30%, top routing layer M5                    top_m5               742                       6 min 9 s
45%, 5 access points a pin                   access5              774                       5 min 18 s
45%, via in pin on M1                        via_in_pin_m1        791                       5 min 41 s
45%, layer adjustment 0.50                   adjust05             633                       4 min 45 s
============================================ ==================== ========================= ================

The violations in parentheses are from the run before the change (``build/flow-helper/base``). When a few violations outlive two iterations on guide tiles, the router turns to stubborn tiles, which took 2 minutes for one violation there and 4 min 24 s for five in ``fault1``. The layer adjustment run replaced the platform's fastroute.tcl, which also keeps the clock on M4 and above, so it was only a probe. 45% was kept because its iterations were the shortest, and the padding because, of the settings tried on both, it alone routed the design and the fault without stubborn tiles. With the padding, global routing's pin access also took 20 s in place of 45 s. Every run that was timed met both slacks (``fin.out`` in its folder). NUM_CORES stays at 3, because on one core the router alone took 14 to 15 minutes (``explore/util45_pad1``).

After iteration 0 every tile of the die holds a violation, and the router's own iterations 1 and 2 rip up every net of every such tile, so iteration 1 costs as much as iteration 0. detailed_route therefore stops after its set-up (``-single_step_dr`` in DETAILED_ROUTE_ARGS), and ``flow/route_steps.tcl`` (POST_DETAIL_ROUTE_TCL) runs the router's schedule step by step with drt::step_dr, then drt::step_end, which writes the routes, the DRC report and the router's metrics. Iterations 1 and 2 there rip up only the nets of a violation, with three maze passes and the marker cost. Iteration 0 and iterations 3 to 64 are the router's own (FlexDR strategy), and the steps stop at the first iteration that leaves no violation. Single-step routing does not widen the tiles of congested iterations as the router's own loop does. ``-single_step_dr`` and drt::step_dr are left out of OpenROAD's help, which keeps them for work on the router, so an OpenROAD update may change them; a changed command stops the route step with a Tcl error, and the bench then fails.

The schedule trials below ran on CI's ``5_1_grt.odb`` of ed2e13b at two threads while the machine carried a load of 6 to 7.5, and are kept under ``build/flow/exp`` with their step files.

============================================================ ========== ================= ==============================
Iterations after iteration 0                                 Run folder Violations after  Routing time
                                                                        each iteration
============================================================ ========== ================= ==============================
router's own (CI of ed2e13b, three threads, load 9 to 10)    CI         737, 37, 10, 0    9 min 20 s, 18.1 CPU minutes
router's 3 and on (eight maze passes), 1 and 2 left out      skip12     737, stopped      iteration 1 at 30% after 1:43
iteration 0 with the marker cost and eight maze passes       t5         62 at 30% of      stopped at half the pace of t6
                                                                        iteration 0 (118)
1 and 2 on the nets of a violation, three maze passes (kept) t6         737, 19, 0        6 min 36 s, 12.2 CPU minutes
as t6, one maze pass in iteration 0                          t7         1310, 35, 2, 1, 1 stopped in stubborn tiles
                                                                                          after 6 min 9 s
kept, bench run of this tree                                 run1       737, 19, 0        6 min 41 s, 12.5 CPU minutes
============================================================ ========== ================= ==============================

Iterations 0, 1 and 2 took 3 min 8 s, 2 min 57 s and 19 s in ``t6``, and 3 min 24 s, 2 min 48 s and 16 s in ``run1``. ``run1`` is ``build/flow/run1``. The kept schedule leaves the nets without a violation where iteration 0 put them, so the routed wire came to 8,248 um and 26,347 vias, against 8,173 um and 25,696 vias with the router's own schedule. The worst paths are the same, and at the slow corner the setup path became 1.5 ps shorter and the hold path 0.95 ps longer (Results).

================= ================== ================== ==================
Step              CI of ed2e13b (s)  run1 (s)           Change
================= ================== ================== ==================
1_1 and 1_2       54.5               35.5
2_1_floorplan     51.0               17.6               Liberty copies
3_3_place_gp      77.5               36.0               Liberty copies
3_4_place_resized 48.7               17.6               Liberty copies
4_1_cts           86.9               44.0               Liberty copies
5_1_grt           92.0               74.5               Liberty copies
5_2_route         559.6              401.2              schedule
other steps       35.6               19.3
steps in all      1005.8             645.7
================= ================== ================== ==================

CI ran the flow at three threads beside the lanes at a load of 9 to 10, and ``run1`` at two threads at a load of 6.9 to 7.2 (wall times from ``steps.txt``). The steps took 1,517.6 CPU seconds in CI and 1,069.8 in ``run1``.

=========================== ============ ============ =====================================
Step                        Before (s)   After (s)    Change
=========================== ============ ============ =====================================
1_1 and 1_2, yosys          26.1         29.5
1_synth                     22.0         0.9          one Liberty file
2_1_floorplan               27.2         30.6
2_2 to 2_4, macros to grid  65.0         2.1          one Liberty file
3_1 and 3_2, pins           57.3         2.7          one Liberty file
3_3_place_gp                43.9         41.2         no metrics
3_4_place_resized           29.8         31.3         no metrics
3_5_place_dp                35.3         2.5          one Liberty file
4_1_cts                     58.2         50.2         no metrics
5_1_grt                     113.7        68.5         padding, no metrics
5_2_route                   548.5        323.0        smaller die, padding, no second pin access
5_3 to 6_report             98.3         9.1          one Liberty file, no GDS
steps in all                1125.5       591.7
=========================== ============ ============ =====================================

The steps are those of ``build/flow-helper/base`` and ``build/flow-helper/fast2`` (``steps.txt``). The rest of each run's wall time is make's own start-up (46 s before the stages were run in one make each, 20 s after), the timing run (about 30 s) and signoff's set-up.

Results
-------

The figures below are from the layout, run by ``signoff sim signoff/gialt.toml flow`` on this tree at two threads (run folder ``build/flow/run1``). The final timing of that layout with the kit's own Liberty files gave the same ``timing.rpt`` byte for byte as with the copies, in 33 s against 18 s (``build/flow/timing_kit.rpt`` and ``timing_copies.rpt``).

=============================== ============ ============ ============
Figure                          slow         fast         Row
=============================== ============ ============ ============
setup slack (ps)                19.96        153.41       0 or more
hold slack (ps)                 11.16        14.81        0 or more
late derate on the setup path   1.0500       1.0500
early derate on the hold path   0.9500       0.9500
=============================== ============ ============ ============

=================== ===============================================================
Bench figure        Value
=================== ===============================================================
setup_slack_ps      19.96 (reg_addr[2] through the read mux to reg_rdata[4], slow corner)
hold_slack_ps       11.16 (reg_wdata[0] to post[0] in regs, slow corner)
derate_pct          5.000
route_violations    0 (737, 19 and 0 over the router's iterations)
=================== ===============================================================

The steps before routing wrote the same databases as in CI's run of ed2e13b, so the cells and the 31.0 um die are those of that run. The routed logic has 3,228 cells: 311 flops, 248 tap cells, 312 tie cells, 392 buffers outside the clock tree, and 21 clock buffers and 17 dummy loads in it. Of the 2,980 cells that are not tap cells, 2,021 are rvt, 419 lvt and 540 slvt. The delays that OpenSTA reports carry single precision, so the four ratios come to 1.0500 and 0.9500 within 1e-6 (the smallest derate is 4.99995%), and the bench prints the derate to 0.001%.

With the router's own schedule (CI's run of ed2e13b and ``build/flow-helper/fast2``) the flow gave 18.47 and 10.55 ps of setup and hold slack on the same paths, 152.01 and 14.53 ps at the fast corner, 5.000% and 0 violations (737, 37, 10 and 0). Before the smaller die (30%, density 0.50, no padding, run folder ``build/flow-helper/base``) the flow gave 17.73 ps of setup slack (reg_addr[2] through the read mux to reg_rdata[6], slow corner), 16.38 ps of hold slack (loop_flags[1] to flags[2] in regs, fast corner), 5.000% and 0 violations, on 3,305 cells (306 tap cells) and a 37.1 um die. The flow's own final report then gave the same worst slacks (17.7265 and 16.3786 ps).

================================ ============================ ============ =========== ===== ============
Run                              Run folder                   Wall time    CPU time    Cores Load
================================ ============================ ============ =========== ===== ============
before                           ``base``                     20 min 9 s   34.3 min    3     6 to 9
45%, no padding                  ``fast1``                    12 min 9 s   22.1 min    3     6 to 9
45%, no padding, fault_layout    ``fault1``                   16 min 3 s   34.6 min    3     4 to 5
after                            ``fast2``                    10 min 43 s  21.2 min    3     1 to 3
after, fault_layout              ``fault2``                   9 min 28 s   18.8 min    3     1 to 3
Liberty copies, router schedule  ``build/flow/run1``          11 min 47 s  18.9 min    2     about 7
the same, fault_layout           ``build/flow/faultcopy``     10 min 29 s  16.4 min    2     4 to 6
================================ ============================ ============ =========== ===== ============

The first five run folders are under ``build/flow-helper``. The first two fault runs ran from copies of the tree under /tmp (``/tmp/flow-fault/tree`` and ``tree2``), and their reports, step times and router logs are copied into ``fault1`` and ``fault2``. The wall and CPU times are those of the whole ``signoff sim`` command, and the load is the machine's load average over the run, 3 of which (2 in the last two runs) are the flow's own. The CPU time counts the router's three threads while they wait, so it is above the work done.

The last two runs ran at two threads, while the bench runs at three. From the router's CPU time (12.5 minutes, 187% of two threads) and the share of three threads that it used before (194% in CI, 266% on a quiet machine), three threads would take its 6 min 41 s to about 5 to 6.5 minutes, and the whole run to about 10 to 11 minutes at a load of 7. That is still above the 9 minutes that the faults leave.

A copy of the tree with ``tests/faults/fault_layout.patch`` applied, which leaves the derate out of the SDC, took the patch unchanged and was run by ``signoff sim signoff/gialt.toml flow`` in 9 min 28 s (``fault2``). It routed with no violation (691, 72, 29 and 0 over the router's iterations) and met both slacks (19.11 and 20.72 ps), and derate_pct came to 0, so the row flow_derate failed. At 45% without the padding (``fault1``) the same copy took 16 min 3 s, 4 min 24 s of it in a stubborn-tile iteration, with derate_pct at 0 too. The copy of this tree under ``build/flow/faultcopy/tree``, with the Liberty copies and the router schedule, ran in 10 min 29 s at two threads (run folder ``build/flow/fault`` in it). It routed with no violation (691, 24, 3 and 0) and met both slacks (21.08 and 20.76 ps), and derate_pct came to 0, so flow_derate failed.

Failures met
------------

Path ends read after a later search. The first final timing run kept the path ends of four searches and read their points afterwards, and OpenROAD crashed in PathExpanded::expand. A path end is freed at the next search, so its slack, pins and delay are now read at once and only pin objects are kept.

Ripple adders at the slow corner. The first run with rvt cells and the kit's full adders ended with the setup slack at -431 ps at the slow corner after routing, on code to sum[15] of dcc_cal's chop_search. Leaving the adders to abc and allowing lvt and slvt cells gave +10.3 ps after the repair that follows the tree and +17.7 ps once routed (see Floorplan).

Port budget. With 40% of the period left outside the ports, the register writes (reg_wdata through regs' tap arithmetic) and the read mux to reg_rdata missed by about 100 ps at the slow corner. The budget is now 20%, which the neighbouring gearbox flops and analog blocks allow.

Router iterations without the full rip-up. Leaving out the router's iterations 1 and 2 (``build/flow/exp/skip12``) sent the 737 violations of iteration 0 to iteration 3, which takes the nets of a violation with eight maze passes a tile and ran slower than the iteration that it replaced. Iteration 0 with the marker cost and eight maze passes (``t5``) halved its violations at half its pace. One maze pass in iteration 0 (``t7``) left 1,310 violations, and after three more iterations one violation went to a stubborn-tile iteration, which took 2 to 4.5 minutes in earlier runs. Iterations 1 and 2 on the nets of a violation with three maze passes (``t6``) were kept.

Run time. At 30% utilisation the flow took 16 to 20 minutes of wall time at 3 cores and 27 to 35 CPU minutes, where fault_layout, which reruns it, leaves about 10. Detailed routing took 8 to 9 minutes of it, with a last stubborn-tile iteration of 2 minutes for one violation, and every step spent about 20 s loading six Liberty sets. With the changes of Run time it takes 10 min 43 s on a quiet machine (9 min 28 s under fault_layout). The same floorplan without the padding and the one make a stage took 12 min 9 s at the load of 6 to 9 that the first runs saw, so on a busy machine the flow is still above the 10 minutes that the faults leave, and its 21 CPU minutes are above the 15 that the CPU table of Gialt architecture (Budgets) gives the logic and flow benches together. Detailed routing alone takes 5 to 6 minutes, for two iterations of about 2 minutes that reroute every tile and the shorter ones after them. With the Liberty copies and the router schedule it took 11 min 47 s at two threads and a load of about 7 (``build/flow/run1``), against 18.1 minutes at three threads in CI, and detailed routing 6 min 41 s against 9 min 20 s. Iteration 0 alone takes half of that.
