Logic flow
==========

The logic (``rtl/``, top gialt_logic) goes through the stock OpenROAD flow of the PDK's asap7 platform, from synthesis to the routed layout (6_final). The flow's design configuration is ``flow/config.mk``, its constraints are ``flow/gialt_logic.sdc``, and ``flow/post_cts.tcl`` repairs timing once the clock tree is built. The bench ``flow`` (``python -m gialt.flow``) runs the flow into a fresh work folder, times the routed result in a run of its own (``flow/final_timing.tcl``) and prints the four figures of the flow rows.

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

The die was 37.1 um at 30% utilisation (placement density 0.50, no padding) until the flow had to run in about 10 minutes. The smaller die shortens each iteration of the detailed router, and the padding spares it a last stubborn-tile iteration (see Run time). The worst setup slack moved from 17.73 to 18.47 ps and the worst hold slack from 16.38 to 10.55 ps.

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

The bench runs the flow with NUM_CORES = 3 into ``orfs/`` under $SIGNOFF_DIR (``build/flow`` when run by hand), after emptying it. The flow stops at its final report (``6_report``), which writes ``6_final.odb`` and ``6_final.spef``; the GDS and the final netlist are not made, because no figure reads them. The bench writes each step's wall and CPU time to ``steps.txt`` in the run folder, from the time line at the end of the step's log. It then runs ``flow/final_timing.tcl`` under the flow's own environment (``make run``). That run loads the slow and fast Liberty as two corners, reads ``6_final.odb`` and the flow's extracted ``6_final.spef`` (annotated at both corners), reads the SDC again with the tree built, and writes ``timing.rpt``.

================= =====================================================================================
Figure            How it is taken
================= =====================================================================================
setup_slack_ps    worst setup slack over both corners, derate in force
hold_slack_ps     worst hold slack over both corners, derate in force
derate_pct        smallest derate seen: each corner's worst setup path timed late and its worst hold path
                  timed early, each against the same path (same pins, checked) with the derate unset
route_violations  detailedroute__route__drc_errors of the router's metrics (``5_2_route.json``)
================= =====================================================================================

The derate is measured on the data path, from the start point's arrival to the end point's arrival, so an input delay or the clock's latency does not dilute it. A missing report, a missing corner, a line that does not parse, a path that is not the one timed with the derate, or a report not in ps fails the bench, and so does a step log without exactly one time line that parses. The tests of ``tests/test_flow.py`` hold the parsing, the derate measurement and the step times to known answers.

Run time
--------

fault_layout reruns the flow once the rows are done, and the faults have 15 minutes of wall time in all (Gialt architecture, Budgets), so the flow must run in about 10 minutes. Four changes save time and leave the layout as it was:

- The steps that time nothing (UNTIMED_STEPS: the synthesis database, macro placement, taps, power grid, placement without and of the pins, detailed placement, detailed routing, filler cells, fill and the final report) read one Liberty file, the slow rvt INVBUF set that holds the SDC's driving cell, in place of the 30 files of the six sets, which take about 18 s to load. With no Liberty at all, read_sdc stops on the driving cell (STA-0453). The final report then leaves out the flow's IR drop analysis, which needs the Liberty's power.
- SKIP_REPORT_METRICS = 1. The flow's metrics reports took up to 20 s a step (4_1_cts took 58 s with them and 38 s without), and no figure reads them.
- Detailed routing takes the access points that global routing's pin_access leaves in the database (``-no_pin_access`` in DETAILED_ROUTE_ARGS, which otherwise holds the flow's own arguments), in place of a second pin access of 20 to 50 s.
- The bench runs the flow's stages (synth, then do-floorplan to do-finish) in one make each, rather than one make for every step and copy, which saves about 25 s of make's start-up, and makes no GDS.

Each step's database came out the same, by the sha1 that the flow logs for it, with and without the first two changes (run folder ``build/flow-helper/explore/untimed_steps``). With and without the third, the router gave the same violations (677 and 63) and the same wire length and via count after its first two iterations on the same ``5_1_grt.odb`` (``explore/reuse_access``). The flow's own final report no longer gives slacks to set beside the bench's.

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

The figures below are from the layout, run by ``signoff sim signoff/gialt.toml flow`` on this tree (run folder ``build/flow-helper/fast2``). A run of the same settings by hand (``build/flow-helper/explore/util45_pad1``, one core) gave the same figures.

=============================== ============ ============ ============
Figure                          slow         fast         Row
=============================== ============ ============ ============
setup slack (ps)                18.47        152.01       0 or more
hold slack (ps)                 10.55        14.53        0 or more
late derate on the setup path   1.0500       1.0500
early derate on the hold path   0.9500       0.9500
=============================== ============ ============ ============

=================== ===============================================================
Bench figure        Value
=================== ===============================================================
setup_slack_ps      18.47 (reg_addr[2] through the read mux to reg_rdata[4], slow corner)
hold_slack_ps       10.55 (reg_wdata[0] to post[0] in regs, slow corner)
derate_pct          5.000
route_violations    0 (737, 37, 10 and 0 over the router's iterations)
=================== ===============================================================

The routed logic has 3,228 cells: 311 flops, 248 tap cells, 312 tie cells, 392 buffers outside the clock tree, and 21 clock buffers and 17 dummy loads in it. Of the 2,980 cells that are not tap cells, 2,021 are rvt, 419 lvt and 540 slvt. The delays that OpenSTA reports carry single precision, so the four ratios come to 1.0500 and 0.9500 within 1e-6 (the smallest derate is 4.99995%), and the bench prints the derate to 0.001%.

Before the change (30%, density 0.50, no padding, run folder ``build/flow-helper/base``) the flow gave 17.73 ps of setup slack (reg_addr[2] through the read mux to reg_rdata[6], slow corner), 16.38 ps of hold slack (loop_flags[1] to flags[2] in regs, fast corner), 5.000% and 0 violations, on 3,305 cells (306 tap cells) and a 37.1 um die. The flow's own final report then gave the same worst slacks (17.7265 and 16.3786 ps).

================================ ============================ ============ =========== ===== ============
Run                              Run folder                   Wall time    CPU time    Cores Load
================================ ============================ ============ =========== ===== ============
before                           ``base``                     20 min 9 s   34.3 min    3     6 to 9
45%, no padding                  ``fast1``                    12 min 9 s   22.1 min    3     6 to 9
45%, no padding, fault_layout    ``fault1``                   16 min 3 s   34.6 min    3     4 to 5
after                            ``fast2``                    10 min 43 s  21.2 min    3     1 to 3
after, fault_layout              ``fault2``                   9 min 28 s   18.8 min    3     1 to 3
================================ ============================ ============ =========== ===== ============

The run folders are under ``build/flow-helper``. The fault runs ran from copies of the tree under /tmp (``/tmp/flow-fault/tree`` and ``tree2``), and their reports, step times and router logs are copied into ``fault1`` and ``fault2``. The wall and CPU times are those of the whole ``signoff sim`` command, and the load is the machine's load average over the run, 3 of which are the flow's own. The CPU time counts the router's three threads while they wait, so it is above the work done.

A copy of the tree with ``tests/faults/fault_layout.patch`` applied, which leaves the derate out of the SDC, took the patch unchanged and was run by ``signoff sim signoff/gialt.toml flow`` in 9 min 28 s (``fault2``). It routed with no violation (691, 72, 29 and 0 over the router's iterations) and met both slacks (19.11 and 20.72 ps), and derate_pct came to 0, so the row flow_derate failed. At 45% without the padding (``fault1``) the same copy took 16 min 3 s, 4 min 24 s of it in a stubborn-tile iteration, with derate_pct at 0 too.

Failures met
------------

Path ends read after a later search. The first final timing run kept the path ends of four searches and read their points afterwards, and OpenROAD crashed in PathExpanded::expand. A path end is freed at the next search, so its slack, pins and delay are now read at once and only pin objects are kept.

Ripple adders at the slow corner. The first run with rvt cells and the kit's full adders ended with the setup slack at -431 ps at the slow corner after routing, on code to sum[15] of dcc_cal's chop_search. Leaving the adders to abc and allowing lvt and slvt cells gave +10.3 ps after the repair that follows the tree and +17.7 ps once routed (see Floorplan).

Port budget. With 40% of the period left outside the ports, the register writes (reg_wdata through regs' tap arithmetic) and the read mux to reg_rdata missed by about 100 ps at the slow corner. The budget is now 20%, which the neighbouring gearbox flops and analog blocks allow.

Run time. At 30% utilisation the flow took 16 to 20 minutes of wall time at 3 cores and 27 to 35 CPU minutes, where fault_layout, which reruns it, leaves about 10. Detailed routing took 8 to 9 minutes of it, with a last stubborn-tile iteration of 2 minutes for one violation, and every step spent about 20 s loading six Liberty sets. With the changes of Run time it takes 10 min 43 s on a quiet machine (9 min 28 s under fault_layout). The same floorplan without the padding and the one make a stage took 12 min 9 s at the load of 6 to 9 that the first runs saw, so on a busy machine the flow is still above the 10 minutes that the faults leave, and its 21 CPU minutes are above the 15 that the CPU table of Gialt architecture (Budgets) gives the logic and flow benches together. Detailed routing alone takes 5 to 6 minutes, for two iterations of about 2 minutes that reroute every tile and the shorter ones after them.
