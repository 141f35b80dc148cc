CI runs and bench time
======================

signoff starts the bench runs in the order of the rows, one a core on the machine's 8 cores, and runs the planted faults once every row is done. The locked rows list the longest benches first, so the three lanes and the flow start at once. A bench counts as one core, so every bench run runs one simulation at a time. signoff stops a run that outlasts its bench's time-out (``minutes`` in ``signoff/gialt.toml``) and fails the rows that read it. A time-out is how long signoff waits for a run; it is no limit of the specification.

The table of a run is written by ``python -m gialt.ci_times table build/signoff/gialt --cpu FILE``. A run's start and end are the file times of its ``command.log.cmd`` and ``command.log``, counted from the first start. Its CPU time is the sum over every process whose environment names the run folder in SIGNOFF_DIR, read from /proc once a second by ``python -m gialt.ci_times sample FILE`` while CI runs. A process loses the last second before it ends, and one that lives less than a second is missed.

CI run of commit cc1987a
------------------------

``.ci/run`` on a clean clone with an empty HOME ended with exit code 0 and SIGNOFF OPEN in 28.7 minutes on this machine's 8 cores: about 3.6 minutes of set-up and tests (995 passed), 17.0 minutes of rows and 8.1 minutes of faults. 87 of the 104 items of the specification passed, the new row logic_lane_pins among them, and every item that failed stands in signoff/pending, as in the run of 9778d98. The four planted faults are caught. It is the first run in which the logic drives the main tap's five-bit code. The lane, dcc, driver, model, mismatch and crossed figures are those of the run of 9778d98 to the digits of the datasheet's rows, and the logic found the same codes. The routed logic changed with its narrower main bus (setup slack 18.97 ps, hold slack 14.35 ps, 3,213 cells with 309 flops). The clone had no ../shared beside it, so signoff's lock check was not applicable there, and ``signoff lock`` in the working tree passed. The table gives every bench run, counted from the start of the rows, with its CPU time from the sampler (schematic runs, and the flow's layout).

============================================================ =========== ========== =========
Run                                                          Start (min) Wall (min) CPU (min)
============================================================ =========== ========== =========
spec/flow/tt                                                 0.0         4.7        7.3
spec/dcc/tt_clk_duty_0.45                                    0.0         2.3        2.1
spec/dcc/tt_clk_duty_0.55                                    0.0         2.3        2.1
spec/dcc/ss_clk_duty_0.45                                    0.0         2.1        1.9
spec/lane/ss                                                 0.0         10.4       9.7
spec/model/tt                                                0.0         3.2        2.7
spec/lane/tt                                                 0.0         11.0       10.4
spec/lane/ff                                                 0.0         11.4       10.7
spec/dcc/ss_clk_duty_0.55                                    2.1         2.6        2.1
spec/dcc/ff_clk_duty_0.45                                    2.3         2.7        2.3
spec/dcc/ff_clk_duty_0.55                                    2.3         2.6        2.2
spec/dcc_mismatch/tt                                         3.2         6.8        6.0
spec/driver/tt                                               4.7         3.1        3.0
spec/driver/ss                                               4.7         2.9        2.8
spec/driver/ff                                               4.9         3.2        3.1
spec/driver_rl/tt                                            5.0         0.4        0.4
spec/driver_rl/ss                                            5.4         0.5        0.5
spec/driver_rl/ff                                            6.0         0.5        0.4
spec/swing_mismatch/ss                                       6.5         6.3        5.3
spec/logic/tt                                                7.6         0.3        0.3
spec/crossed/ss_temp_-30                                     7.7         7.0        6.8
spec/crossed/ff_temp_85_vdd_0.665                            7.9         6.7        6.5
spec/crossed/ss_cap_scale_0.9_res_scale_0.85                 8.1         6.1        5.9
spec/crossed/ff_cap_scale_1.1_res_scale_1.15                 10.0        7.0        6.8
faults/fault_main_tap_not_reduced/run/spec/logic/tt          17.1        0.3        0.3
faults/fault_layout/run/spec/flow/tt                         17.1        3.7        6.9
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.45 17.1        2.0        2.0
faults/fault_swapped_tap_polarity/run/spec/model/tt          17.1        2.9        2.7
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.55 17.1        2.4        2.3
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.45 19.1        2.1        2.0
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.55 19.5        2.7        2.6
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.45 21.2        2.4        2.3
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.55 22.3        2.8        2.7
============================================================ =========== ========== =========

The rows' bench runs took 101.3 CPU minutes: lanes 30.8 (10.4 to 11.4 minutes of wall time each), crossed 26.0, dcc 12.7, driver and driver_rl 10.2, flow 7.3, dcc_mismatch 6.0, swing_mismatch 5.3, model 2.7 and logic 0.3. The faults took 23.8.

CI run of commit 9778d98
------------------------

``.ci/run`` on a clean clone with an empty HOME ended with exit code 0 and SIGNOFF OPEN in 30.7 minutes on this machine's 8 cores: about 4.3 minutes of set-up and tests (969 passed), 18.2 minutes of rows and 8.2 minutes of faults. 86 of the 103 items of the specification passed, one more than in the run of bbd8b8d (lane_mid_bit_dip), and every item that failed stands in signoff/pending: the ten rows of the 25 Gb/s mode, tail_dac_span at three corners and four crossed conditions, lane_settle at ss and dcc_narrowest_phase. The four planted faults are caught. It is the first run with the side taps' segment switches, the cml_mux bench's reference paths and the IBIS file written again from the present driver. The CPU sampler was not run, so the table gives wall times only (schematic runs, and the flow's layout).

============================================================ =========== ========== ===========
Run                                                          Start (min) Wall (min) CPU (min)
============================================================ =========== ========== ===========
spec/flow/tt                                                 0.0         5.0        not sampled
spec/dcc/tt_clk_duty_0.45                                    0.0         2.2        not sampled
spec/dcc/tt_clk_duty_0.55                                    0.0         2.0        not sampled
spec/dcc/ss_clk_duty_0.45                                    0.0         2.1        not sampled
spec/lane/tt                                                 0.0         13.5       not sampled
spec/lane/ff                                                 0.0         13.9       not sampled
spec/model/tt                                                0.0         3.5        not sampled
spec/lane/ss                                                 0.0         13.0       not sampled
spec/dcc/ss_clk_duty_0.55                                    2.1         2.4        not sampled
spec/dcc/ff_clk_duty_0.45                                    2.1         2.9        not sampled
spec/dcc/ff_clk_duty_0.55                                    2.2         2.8        not sampled
spec/dcc_mismatch/tt                                         3.5         6.4        not sampled
spec/driver/tt                                               4.5         3.4        not sampled
spec/driver/ss                                               5.0         2.9        not sampled
spec/driver/ff                                               5.0         3.2        not sampled
spec/driver_rl/tt                                            5.0         0.6        not sampled
spec/driver_rl/ss                                            5.6         0.6        not sampled
spec/driver_rl/ff                                            6.2         0.5        not sampled
spec/swing_mismatch/ss                                       6.7         6.9        not sampled
spec/logic/tt                                                7.8         0.3        not sampled
spec/crossed/ss_temp_-30                                     7.9         7.8        not sampled
spec/crossed/ff_temp_85_vdd_0.665                            8.1         7.3        not sampled
spec/crossed/ss_cap_scale_0.9_res_scale_0.85                 8.2         6.5        not sampled
spec/crossed/ff_cap_scale_1.1_res_scale_1.15                 9.9         8.2        not sampled
faults/fault_layout/run/spec/flow/tt                         18.2        4.6        not sampled
faults/fault_main_tap_not_reduced/run/spec/logic/tt          18.2        0.3        not sampled
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.45 18.2        2.5        not sampled
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.55 18.2        2.6        not sampled
faults/fault_swapped_tap_polarity/run/spec/model/tt          18.2        3.7        not sampled
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.45 20.7        2.4        not sampled
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.55 20.8        2.7        not sampled
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.45 23.1        2.7        not sampled
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.55 23.5        2.8        not sampled
============================================================ =========== ========== ===========

The lanes took 13.0 to 13.9 minutes, against 7.2 to 7.8 in the run of a519723 on a host of the same kind. The switches are not the cause: a lane of commit bbd8b8d and one of 9778d98, run side by side at tt with nothing else on the machine, took 10.1 and 10.0 minutes (``signoff sim signoff/gialt.toml lane --corner tt``, schematic). Their eye heights were 84.5 and 88.5 mVppd and their mid-bit dips 5.36 and 2.45%, the figures of the CI runs of 7bf0276 and 9778d98. What made this run's lanes longer than those of a519723 was not looked into. The cml_mux deck now runs three copies of the path, 76 s at tt by hand against 25 s before (design notes of cml_mux, Kick in the bench), and the crossed runs run that deck once each. The table lists the command benches only, so the deck benches' times of this run are not in it.

CI run of commit a519723
------------------------

``.ci/run`` on a clean clone with an empty HOME ended with exit code 0 and SIGNOFF OPEN in 19.8 minutes on an 8-core host with AVX2 and no AVX-512, where CI had stopped at its first step before the channel views got their passivity margin (design note Channel views): 1.7 minutes of set-up (the venv, the channel and preset checks under the host's OpenBLAS kernels, the logic's synthesis and 943 tests), 11.9 minutes of rows and 6.2 minutes of faults. Every row fails only where signoff/pending lists it: the 25 Gb/s rows, whose benches are not built, and the rows that the run of 7bf0276 left unmet, with the same figures. The four planted faults are caught. This host is about 2.4 times as fast as the one of the runs below, so its CPU minutes are not comparable with the CPU table of Gialt architecture (Budgets), which was set on the slower host. The table gives every bench run, counted from the start of the rows, with its CPU time from the sampler (schematic runs, and the flow's layout).

============================================================ =========== ========== =========
Run                                                          Start (min) Wall (min) CPU (min)
============================================================ =========== ========== =========
spec/flow/tt                                                 0.0         3.5        5.6
spec/dcc/ss_clk_duty_0.45                                    0.0         1.5        1.4
spec/dcc/tt_clk_duty_0.45                                    0.0         1.7        1.5
spec/dcc/tt_clk_duty_0.55                                    0.0         1.6        1.5
spec/lane/tt                                                 0.0         7.6        7.1
spec/lane/ff                                                 0.0         7.8        7.3
spec/lane/ss                                                 0.0         7.2        6.8
spec/model/tt                                                0.0         2.2        1.9
spec/dcc/ss_clk_duty_0.55                                    1.5         1.7        1.4
spec/dcc/ff_clk_duty_0.45                                    1.6         2.0        1.6
spec/dcc/ff_clk_duty_0.55                                    1.7         2.0        1.6
spec/dcc_mismatch/tt                                         2.2         4.9        4.1
spec/driver/tt                                               3.2         2.0        1.9
spec/driver/ss                                               3.5         1.9        1.8
spec/driver/ff                                               3.6         2.1        2.0
spec/driver_rl/tt                                            3.7         0.3        0.3
spec/driver_rl/ss                                            4.0         0.3        0.3
spec/driver_rl/ff                                            4.3         0.3        0.3
spec/swing_mismatch/ss                                       4.6         4.4        3.6
spec/logic/tt                                                5.2         0.2        0.2
spec/crossed/ss_temp_-30                                     5.4         4.6        4.5
spec/crossed/ff_temp_85_vdd_0.665                            5.4         4.3        4.1
spec/crossed/ss_cap_scale_0.9_res_scale_0.85                 5.6         4.1        4.0
spec/crossed/ff_cap_scale_1.1_res_scale_1.15                 7.0         4.8        4.6
faults/fault_layout/run/spec/flow/tt                         11.9        3.7        6.6
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.45 11.9        2.3        2.2
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.55 11.9        2.2        2.1
faults/fault_main_tap_not_reduced/run/spec/logic/tt          11.9        0.3        0.3
faults/fault_swapped_tap_polarity/run/spec/model/tt          11.9        2.6        2.5
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.45 14.1        1.8        1.7
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.55 14.2        1.9        1.8
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.45 15.9        1.8        1.7
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.55 16.1        2.0        1.9
============================================================ =========== ========== =========

The rows' bench runs took 69.4 CPU minutes: lanes 21.2 (each within 7.8 minutes of wall time), crossed 17.2, dcc 9.0, driver and driver_rl 6.6, flow 5.6, dcc_mismatch 4.1, swing_mismatch 3.6, model 1.9 and logic 0.2. The faults took 20.8. The logic found dcc_code 66, 67 and 66 and tail_code 24, 13 and 37 in the lanes, the codes that the run of 7bf0276 recorded, and dcc_code 92/40, 92/41 and 92/40 in the dcc runs, whose duty errors equal those of the datasheet rows of the run of 7bf0276 to the digits shown. The codes of that run's dcc runs were not recorded.

CI's run of commit eacef1e, which recorded the run above and let the datasheet's generator show an unmeasured stretch row as not measured, passed on the same host in the same way in 20.2 minutes (rows 12.4, faults 5.6, 944 tests), with the same values.csv, line for line.

CI's run of commit 9a8158c, which gave the channel and preset checks one helper for comparing a committed text file, passed in the same way in 23.4 minutes (rows 15.2, faults 6.1) with the same values.csv, line for line. Its rows took 3.3 minutes longer than those of the run of a519723 on the same host, for a cause not looked into here.

CI's run of commit bbd8b8d, which changed only design notes and the text of two open items, passed in the same way in 22.1 minutes (944 tests, SIGNOFF OPEN with 85 of 103 items of the specification met, faults 4 of 4, rows about 13.3 minutes and faults 6.7). Its run folder was not kept, so neither its table of bench times nor its values.csv was compared with the runs above.

CI run of commit 7bf0276
------------------------

``.ci/run`` on a clean clone with an empty HOME ended with exit code 0 and SIGNOFF OPEN in 45.1 minutes on this machine's 8 cores: about 3.1 minutes of set-up, 29.5 minutes of rows and 12.5 minutes of faults. It is the first run with the crossed rows, the final muxes set by cml_bias, the 8-fin driver pair, the cascoded tail_dac and the replica's off side. Every row fails only where signoff/pending lists it (dcc_narrowest_phase, tail_dac_span and its four crossed rows, lane_settle at ss and lane_mid_bit_dip at tt and ff), and the four planted faults are caught. The table gives every bench run, counted from the start of the rows, with its CPU time from the sampler (schematic runs, and the flow's layout).

============================================================ =========== ========== =========
Run                                                          Start (min) Wall (min) CPU (min)
============================================================ =========== ========== =========
spec/flow/tt                                                 0.0         9.6        15.7
spec/dcc/ss_clk_duty_0.45                                    0.0         4.0        3.7
spec/dcc/tt_clk_duty_0.45                                    0.0         4.2        3.9
spec/dcc/tt_clk_duty_0.55                                    0.0         4.3        4.0
spec/lane/tt                                                 0.0         18.4       17.3
spec/lane/ff                                                 0.0         19.5       18.4
spec/lane/ss                                                 0.0         18.1       17.0
spec/model/tt                                                0.0         5.6        5.1
spec/dcc/ss_clk_duty_0.55                                    4.0         4.9        3.9
spec/dcc/ff_clk_duty_0.45                                    4.3         5.4        4.5
spec/dcc/ff_clk_duty_0.55                                    4.3         5.4        4.5
spec/dcc_mismatch/tt                                         5.7         12.4       11.2
spec/driver/tt                                               8.9         4.8        4.7
spec/driver/ss                                               9.6         4.7        4.6
spec/driver/ff                                               9.7         5.3        5.2
spec/driver_rl/tt                                            9.7         0.8        0.7
spec/driver_rl/ss                                            10.5        0.7        0.6
spec/driver_rl/ff                                            11.2        0.8        0.8
spec/swing_mismatch/ss                                       12.1        11.7       10.7
spec/logic/tt                                                13.7        0.5        0.5
spec/crossed/ss_temp_-30                                     14.3        11.4       11.1
spec/crossed/ff_temp_85_vdd_0.665                            14.3        10.5       10.4
spec/crossed/ss_cap_scale_0.9_res_scale_0.85                 15.0        10.2       10.0
spec/crossed/ff_cap_scale_1.1_res_scale_1.15                 18.1        11.3       11.1
faults/fault_main_tap_not_reduced/run/spec/logic/tt          29.5        0.6        0.5
faults/fault_layout/run/spec/flow/tt                         29.5        6.5        12.5
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.45 29.5        3.4        3.3
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.55 29.5        3.8        3.7
faults/fault_swapped_tap_polarity/run/spec/model/tt          29.5        4.4        4.2
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.45 32.9        3.6        3.5
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.55 33.3        3.9        3.8
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.45 36.4        3.7        3.6
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.55 37.2        4.7        4.6
============================================================ =========== ========== =========

The rows' bench runs took 179.6 CPU minutes: lanes 52.7 (each within 19.5 minutes of wall time), crossed 42.6, dcc 24.5, driver and driver_rl 16.6, flow 15.7, dcc_mismatch 11.2, swing_mismatch 10.7, model 5.1 and logic 0.5. Against the CPU table of Gialt architecture (Budgets) the crossed rows are 2.6 CPU minutes over their 40 and the driver benches 1.6 over their 15; every other bench is within its line. The crossed runs start 14 to 18 minutes into the rows, because their rows follow the locked ones, and they end the rows at 29.5 minutes.

CI run of commit 20a0d23
------------------------

``.ci/run`` on a clean clone with an empty HOME ended with exit code 0 and SIGNOFF OPEN in 33.9 minutes on this machine's 8 cores: 2.3 minutes of set-up (the venv, pytest, the channel and the logic's synthesis), 18.8 minutes of rows and 12.8 minutes of faults. 35 of 36 rows are met, with dcc_narrowest_phase still unmet as before, the power table is printed as the stretch rows power_driver to power_calibration, and the four planted faults are caught. The table gives every bench run, counted from the start of the rows, with its CPU time from the sampler (schematic runs, and the flow's layout).

============================================================ =========== ========== =========
Run                                                          Start (min) Wall (min) CPU (min)
============================================================ =========== ========== =========
spec/flow/tt                                                 0.0         9.9        16.4
spec/dcc/ss_clk_duty_0.45                                    0.0         3.9        3.6
spec/dcc/tt_clk_duty_0.45                                    0.0         4.3        4.0
spec/dcc/tt_clk_duty_0.55                                    0.0         4.2        3.9
spec/lane/ss                                                 0.0         16.8       15.7
spec/lane/ff                                                 0.0         18.4       17.1
spec/lane/tt                                                 0.0         17.2       16.0
spec/model/tt                                                0.0         5.0        4.6
spec/dcc/ss_clk_duty_0.55                                    3.9         4.6        3.6
spec/dcc/ff_clk_duty_0.45                                    4.2         4.6        3.8
spec/dcc/ff_clk_duty_0.55                                    4.3         4.8        3.9
spec/dcc_mismatch/tt                                         5.0         11.4       10.0
spec/driver/tt                                               8.5         3.8        3.5
spec/driver/ss                                               8.9         3.5        3.4
spec/driver/ff                                               9.1         3.9        3.8
spec/driver_rl/tt                                            9.9         0.5        0.4
spec/driver_rl/ss                                            10.4        0.4        0.4
spec/driver_rl/ff                                            10.8        0.7        0.7
spec/swing_mismatch/ss                                       11.6        7.2        6.3
spec/logic/tt                                                12.3        0.5        0.5
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.55 18.8        3.8        3.7
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.45 18.8        3.3        3.2
faults/fault_main_tap_not_reduced/run/spec/logic/tt          18.8        0.5        0.5
faults/fault_layout/run/spec/flow/tt                         18.8        7.1        13.6
faults/fault_swapped_tap_polarity/run/spec/model/tt          18.8        3.6        3.5
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.45 22.2        3.5        3.4
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.55 22.7        4.2        4.1
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.45 25.7        3.7        3.6
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.55 26.9        4.7        4.6
============================================================ =========== ========== =========

The bench runs of the rows took 121.6 CPU minutes and those of the faults 40.2. Against the CPU table of Gialt architecture (Budgets), in CI's own minutes:

============================ ====================== ============
Bench                        CPU minutes, this run  Budget
============================ ====================== ============
lane, 3 corners              48.8                   60
model                        4.6                    15
dcc, 6 runs                  22.8                   30
dcc_mismatch                 10.0                   12
swing_mismatch               6.3                    12
driver and driver_rl         12.2                   15
logic and flow               16.9                   30
============================ ====================== ============

Each lane measured its blocks, trained and took its pulses in 3.7 to 4.2 minutes, and its transistors ran 20.93 ns in 13 to 14 minutes (742 CPU s at tt, about 35 CPU s a ns at a load of 6 to 8), so each lane took 16.8 to 18.4 minutes, within 25. The logic found the same codes as in the run of ed2e13b at every corner: dcc_code 66, 66 and 65 and tail_code 29, 27 and 39 in the lanes, and dcc_code 92/39, 91/40 and 91/39 in the dcc runs. Every row figure is that run's or moved as the design notes of each block record; the largest moves are the model's eye at 1e-12 (51.40 to 51.77 mVppd, a later first pulse window), the flow's slacks (setup 18.47 to 19.96 ps, hold 10.55 to 11.16 ps, the router's schedule) and settle_mv at tt (0.43 to 0.38 mV, the far end from the channel alone). In the faults, signoff ran fault_dcc_code_reversed's six dcc runs two at a time in three rounds of about 4 minutes, and the flow of fault_layout took 7.1 minutes beside them. No time-out is under twice the wall time of its bench in this run.

CI's run of commit 2421bd0, which changed only how the driver bench and the pulse deck parse a netlist (``gialt.netlist``), passed in the same way in 32.7 minutes (rows 17.8, faults 12.4) with the same values.csv, line for line.

CI's run of commit b89cb96, which shared the comparator's expected decisions between the replica and swing_mismatch and the flow's make command line between its two callers, passed in 35.2 minutes (rows 19.9, faults 12.7), again with the same values.csv.

A CI run that failed on a swing_mismatch seed
---------------------------------------------

CI's run of commit 6fba325 ended SIGNOFF FAIL after 31.3 minutes (rows 16.6, faults 11.9), with the four faults caught and every row met but the two of swing_mismatch. Its seed 18 stopped the bench: the replica's dc sweep met a singular matrix at the thermal node of an off tail unit of the pre tap, gmin stepping resolved it, and the bench's log check took the warning as a failure. The side taps had become drv_tap_side in that commit, and no hand run of swing_mismatch had used them. The replica's sweeps now take a singular matrix that gmin stepping resolved as sound, as the dcc_mismatch seeds already did (``gialt.spice.recovered``), and swing_mismatch at ss then met both rows with the worst seed at 0.33911 Vppd in 7.2 CPU minutes (``build/lead/sm_ss``). The run's other bench times are within 2 minutes of the table above.

Changes for CI's time
---------------------

The CI run of commit c4aad31 took 95 minutes: rows 63 and faults 29, with the lanes starting 18 to 26 minutes in behind shorter benches and the mismatch benches running three simulations each on one core's share. The run of ed2e13b took 80.8 minutes after the first set of changes, and the run of 20a0d23 33.9 minutes after the second.

First set (ed2e13b):

- The locked rows list the longest benches first (lanes, model, flow, dcc, dcc_mismatch, driver, driver_rl, swing_mismatch, logic).
- Every bench run runs one simulation at a time, and the seeds of dcc_mismatch and swing_mismatch run one after another.
- The lane, model, dcc and dcc_mismatch benches train on a short corrector curve: every eighth code and 127, then every code within two codes of where the chopped loop's decision turns. A training that compared an interpolated code near a turn fails its bench (design notes of dcc).
- The lane joins its charged channel to the pads 4.5 ns after power-up, so its window opens at 11.02 ns in place of 20.17 ns.

Second set (20a0d23), where a profile of the lane deck showed 85% of ngspice's time in device evaluation:

- The lane's transistors stop once the last compared bit has left the pads (20.93 ns in place of 26.90 ns), and a run of the channel and receiver alone, driven by the pads' recorded waveform, gives the far end (design notes of the lane deck).
- The detector's and the replica's comparators find their trip points in fewer strobes, the replica in one transient whose levels follow the decisions, and the detector's step and path runs are shorter (design notes of duty_det and the replica).
- The corrector's decks start their codes at 0.5 ns, and the narrowest-phase sweep runs on the clock path alone, with the four codes of its narrowest phases run again with every load of the lane in place (design notes of dcc).
- dcc_mismatch measures its nominal detector once for both input duties and runs one fine pass for every seed's rest.
- The pulse runs take a 2.5 ps step and 401 ac points, the driver bench leaves the replica out of its front end, and the pre and post taps are drv_tap_side, drv_tap without its fixed slice, so no device with m=0 is evaluated (design notes of the link model, the driver and drv_tap).
- The flow reads Liberty without internal power tables and routes with a schedule whose first two repair iterations rip up only the nets of a violation (design notes of the logic flow).
- The faults are unchanged: fault_swapped_tap_polarity reruns the model bench at tt, fault_dcc_code_reversed the six dcc runs, fault_main_tap_not_reduced the logic bench and fault_layout the flow.

CI run of commit ed2e13b
------------------------

This run is the first set of changes below.

``.ci/run`` on a clean clone with an empty HOME ended with exit code 0 and SIGNOFF OPEN in 80.8 minutes on this machine's 8 cores: 3.3 minutes of set-up (the venv, pytest, the channel and the logic's synthesis), 51.8 minutes of rows and 25.8 minutes of faults. The rows are those of the run before it, 35 of 36 met, with dcc_narrowest_phase still unmet, the power table printed as the stretch rows power_driver to power_calibration, and the four planted faults caught. The whole run used 332 CPU minutes, against 502 for the run of c4aad31. The table gives every bench run, counted from the start of the rows, with its CPU time from the sampler (schematic runs, and the flow's layout).

============================================================ =========== ========== =========
Run                                                          Start (min) Wall (min) CPU (min)
============================================================ =========== ========== =========
spec/flow/tt                                                 0.0         18.1       25.8
spec/dcc/tt_clk_duty_0.45                                    0.0         9.8        7.9
spec/dcc/tt_clk_duty_0.55                                    0.0         9.9        7.8
spec/dcc/ss_clk_duty_0.45                                    0.0         9.4        7.4
spec/lane/ss                                                 0.0         32.9       27.2
spec/lane/tt                                                 0.0         34.1       28.2
spec/lane/ff                                                 0.0         35.6       29.7
spec/model/tt                                                0.0         10.6       8.0
spec/dcc/ss_clk_duty_0.55                                    9.4         9.6        7.6
spec/dcc/ff_clk_duty_0.45                                    9.8         10.4       8.3
spec/dcc/ff_clk_duty_0.55                                    9.9         10.3       8.3
spec/dcc_mismatch/tt                                         10.6        22.5       18.3
spec/driver/tt                                               18.1        11.8       10.5
spec/driver/ss                                               19.0        12.2       10.7
spec/driver/ff                                               20.1        12.9       11.4
spec/driver_rl/tt                                            20.2        1.8        1.4
spec/driver_rl/ss                                            21.9        1.7        1.4
spec/driver_rl/ff                                            23.6        2.4        1.9
spec/swing_mismatch/ss                                       26.0        25.8       22.8
spec/logic/tt                                                29.9        0.8        0.7
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.45 51.9        8.3        7.9
faults/fault_dcc_code_reversed/run/spec/dcc/tt_clk_duty_0.55 51.9        8.8        8.5
faults/fault_main_tap_not_reduced/run/spec/logic/tt          51.9        0.8        0.7
faults/fault_layout/run/spec/flow/tt                         51.9        12.8       23.3
faults/fault_swapped_tap_polarity/run/spec/model/tt          51.9        8.2        7.8
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.45 60.1        7.1        7.0
faults/fault_dcc_code_reversed/run/spec/dcc/ss_clk_duty_0.55 60.7        8.0        7.9
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.45 67.3        8.3        8.2
faults/fault_dcc_code_reversed/run/spec/dcc/ff_clk_duty_0.55 68.7        8.8        8.7
============================================================ =========== ========== =========

What took the time in that run:

- The faults took 25.8 minutes, against 15. signoff ran the six dcc runs of fault_dcc_code_reversed two at a time, in three rounds of about 8 minutes, while the other three faults ran beside the first round (the flow in 12.8 minutes).
- The rows ended with swing_mismatch, which started 26.0 minutes in, behind the driver and driver_rl runs of the locked order, and took 25.8 minutes alone on the machine (22.8 CPU minutes, against 12).
- Each lane took 33 to 36 minutes, against 25: 8.3 minutes of block runs, training and pulses before the transient at tt, and a transient of 25 to 27 minutes for 26.9 ns (about 48 CPU seconds a nanosecond, against about 37 in the runs by hand at a load of 7, design notes of the lane deck).
- Every bench run took more CPU time than the CPU table of Gialt architecture (Budgets) gives it, and more than the same bench run by hand at a lower load: the dcc runs 7.4 to 8.3 CPU minutes (5 in the table, 5.9 to 7.2 by hand), the driver 10.5 to 11.4 (5 with driver_rl), the model 8.0 (5), dcc_mismatch 18.3 (12, 14.4 by hand). The flow ran three threads for 25.8 CPU minutes, so the machine carried a load of 9 to 10 for the first 18 minutes.
- The rows' CPU time comes to about 245 minutes, against about 175 in the CPU table without the crossed rows.


A CI run that failed on a time-out margin
-----------------------------------------

CI's run of commit 8f7f084 ended SIGNOFF FAIL after 5943 s, with ``failed: spec`` and the four planted faults caught. Only the tail of that run's output was seen here. The line that named the failing row was not in it, and that run's report was not read, so the cause below is inferred, not read.

Commits 9ebc5bc and 8f7f084 changed nothing that CI's rows run: the generated datasheet rows, the README, design notes, the text of items without a colon in the list of open items, the two runners that ``make wire-scale`` and ``make ibis`` start by hand, and a new function in ``gialt/spice.py`` that only those two runners call. CI's run of the commit before them, 021c960, had passed on this machine in 5550 s. In that run the lane at tt took 43 of its 45 minutes, the driver 13 of 15, dcc_mismatch 17 of 20 and swing_mismatch 16 of 20 (wall times read from the file times of each run folder). The failing run took 7% longer in all, which is enough to carry the tt lane past 45 minutes.

Cause: each time-out had been set near the wall time that a bench took when it was written, before the lanes, the flow and the mismatch benches ran side by side. Beside them the lane's corrector sweep and its 36 ns transient run slower: the lane at tt took 43 minutes in CI against about 30 when run alone.

Fix: every time-out is now about twice the longest wall time that its bench took in CI's run of 021c960: lane 90 minutes, flow 60, dcc, dcc_mismatch, swing_mismatch and model 40, driver 30. No deck, row or limit changed. The lane's wall time itself stood as the open item bench_cpu until the run of 20a0d23.

CI's run of commit c4aad31, which holds this fix, passed on this machine in 5696 s (rows 3794 s, faults 1749 s), SIGNOFF OPEN with the same values.csv, line for line, as the run of 021c960. In it the lane at tt took 44 minutes and the driver at ff 14, each of which the old time-outs would have left with a minute to spare.
