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

signoff refuses to set a parameter that a deck's own lines never use, even where its cells use it. A deck bench therefore keeps the corner's value of such a parameter, and the script says so in its summary. cml_mux keeps cap_scale, and clock_path and serialiser keep res_scale.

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
