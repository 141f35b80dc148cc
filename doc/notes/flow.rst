Logic flow
==========

The logic (``rtl/``, top gialt_logic) goes through the stock OpenROAD flow of the PDK's asap7 platform, from synthesis to the routed layout (6_final). The flow's design configuration is ``flow/config.mk``, its constraints are ``flow/gialt_logic.sdc``, and ``flow/post_cts.tcl`` repairs timing once the clock tree is built. The bench ``flow`` (``python -m gialt.flow``) runs the flow into a fresh work folder, times the routed result in a run of its own (``flow/final_timing.tcl``) and prints the four figures of the flow rows.

Synthesis reads the sources of ``rtl/files.f`` with read_slang, in place, so the flow always takes the RTL of the tree. Synthesis maps to the slow corner's Liberty (CORNER = WC). Placement, the tree and routing repair timing at the slow and the fast corner together (CORNERS = slow fast).

Floorplan
---------

================================ ============================================
Setting                          Value
================================ ============================================
core utilisation                 30% (34.7% after repair)
aspect ratio, core margin        1, 2 um
die                              37.1 um by 37.1 um
placement density                0.50
cells                            rvt, lvt and slvt of the asap7sc7p5t library
routing layers                   M2 to M7 (platform default)
================================ ============================================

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

The bench runs ``make`` of the flow with NUM_CORES = 3 into ``orfs/`` under $SIGNOFF_DIR (``build/flow`` when run by hand), after emptying it. It then runs ``flow/final_timing.tcl`` under the flow's own environment (``make run``). That run loads the slow and fast Liberty as two corners, reads ``6_final.odb`` and the flow's extracted ``6_final.spef`` (annotated at both corners), reads the SDC again with the tree built, and writes ``timing.rpt``.

================= =====================================================================================
Figure            How it is taken
================= =====================================================================================
setup_slack_ps    worst setup slack over both corners, derate in force
hold_slack_ps     worst hold slack over both corners, derate in force
derate_pct        smallest derate seen: each corner's worst setup path timed late and its worst hold path
                  timed early, each against the same path (same pins, checked) with the derate unset
route_violations  detailedroute__route__drc_errors of the router's metrics (``5_2_route.json``)
================= =====================================================================================

The derate is measured on the data path, from the start point's arrival to the end point's arrival, so an input delay or the clock's latency does not dilute it. A missing report, a missing corner, a line that does not parse, a path that is not the one timed with the derate, or a report not in ps fails the bench. The tests of ``tests/test_flow.py`` hold the parsing and the derate measurement to known answers.

Results
-------

The figures below are from the layout, run by ``signoff sim signoff/gialt.toml flow`` on this tree (run folder ``build/signoff/gialt.sim.flow/spec/flow/tt``). A run by hand of the same settings gave the same figures, and so did bench flow in the CI run of commit 021c960. The run took 19 min 50 s of wall time and 35 CPU minutes at 3 cores. In that CI run the flow shared the machine with the lanes and took 24 minutes, and fault_layout ran it a second time.

=============================== ============ ============ ============
Figure                          slow         fast         Row
=============================== ============ ============ ============
setup slack (ps)                17.73        150.97       0 or more
hold slack (ps)                 25.68        16.38        0 or more
late derate on the setup path   1.0500       1.0500
early derate on the hold path   0.9500       0.9500
=============================== ============ ============ ============

=================== =======================================================
Bench figure        Value
=================== =======================================================
setup_slack_ps      17.73 (reg_addr[2] through the read mux to reg_rdata[6])
hold_slack_ps       16.38 (loop_flags[1] to flags[2] in regs, fast corner)
derate_pct          5.000
route_violations    0 (677, 63, 39, 1, 1 and 0 over the router's iterations)
=================== =======================================================

The routed logic has 3,305 cells: 311 flops, 306 tap cells, 312 tie cells, 408 repair buffers and 32 clock buffers among them. Of the 2,999 cells that are not tap cells, 2,022 are rvt, 443 lvt and 534 slvt. The flow's own final report gives the same worst slacks (17.7265 and 16.3786 ps). The delays that OpenSTA reports carry single precision, so the four ratios come to 1.0500 and 0.9500 within 1e-6 (the smallest derate is 4.99995%), and the bench prints the derate to 0.001%.

A copy of the tree with ``tests/faults/fault_layout.patch`` applied, which leaves the derate out of the SDC, was run by ``signoff sim signoff/gialt.toml flow`` in 16 min 20 s. It routed with no violation and met both slacks (19.31 and 17.35 ps), and derate_pct came to 0, so the row flow_derate failed.

Failures met
------------

Path ends read after a later search. The first final timing run kept the path ends of four searches and read their points afterwards, and OpenROAD crashed in PathExpanded::expand. A path end is freed at the next search, so its slack, pins and delay are now read at once and only pin objects are kept.

Ripple adders at the slow corner. The first run with rvt cells and the kit's full adders ended with the setup slack at -431 ps at the slow corner after routing, on code to sum[15] of dcc_cal's chop_search. Leaving the adders to abc and allowing lvt and slvt cells gave +10.3 ps after the repair that follows the tree and +17.7 ps once routed (see Floorplan).

Port budget. With 40% of the period left outside the ports, the register writes (reg_wdata through regs' tap arithmetic) and the read mux to reg_rdata missed by about 100 ps at the slow corner. The budget is now 20%, which the neighbouring gearbox flops and analog blocks allow.

Run time. The flow takes 16 to 20 minutes of wall time at 3 cores, and about 27 to 35 CPU minutes against the 15 that the CPU table of Gialt architecture (Budgets) gives the logic and flow benches together. Detailed routing takes 8 to 9 minutes of it (five iterations of about 2 minutes each on 3,300 cells), and every step spends about 20 s loading six Liberty sets (three threshold voltages at two corners).
