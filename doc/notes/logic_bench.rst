Logic bench
===========

Plant of an earlier case still running
--------------------------------------

With the detector's and the swing path's measured lags in the plant files, the case ``trained_at_each_corner`` trained tail_code 32 at ff against an aim of 37 (``python -m gialt.logic_bench``). The case brings the logic up three times in one simulation, and each bring-up started a new plant coroutine while the earlier ones kept driving clk2g, det_out and swing_cmp, so the ff run was judged by the tt and ss plants as well. It had passed before only because the design values put all three corners' aims near code 32. Starting a lane now stops the one before it, and the case trains 37 at ff.

Main bus wider than the lane's pins
-----------------------------------

The logic's main bus carried the main tap's whole unit count on seven bits (64 − pre − post), while the lane's main0 to main4 take the code of the units beyond the tap's 42 fixed ones. Only the lane, driver and model benches turned one into the other, from the pre and post codes, so no bench had tied the logic's own buses to the lane. Tied bit by bit as the IP is wired, the lane got main[4:0]: 42 units in place of 64 at the taps-off preset, 54 in place of 44 at the 1 m preset and 52 in place of 42 at the 18 dB preset. At ss with tail_code 13 the driver's swing deck gives 0.245 Vppd of launch swing with taps off at main code 0, against 0.366 Vppd at code 22 and a limit of 0.32 (operating points of ``gialt.driver.swing_deck`` run by hand, schematic).

The case ``buses_tie_to_lane_pins`` now reads the logic's buses at the reset, after each preset and at every legal pre and post, and places them on the lane's pins as ``netlists/lane.sp``, ``netlists/frontend.sp`` and the driver tap cells give them. A state counts when the units placed differ from what PRE, POST and MAIN read or do not add up to 64, and a bus counts when its width differs from its pins. It read 281 before the fix, every one of the 280 states and the main bus's width (logic bench run by hand, model).

The logic now drives main as the five-bit code 22 − pre − post, and MAIN still reads the unit count, 42 more. The lane, driver and model benches take that code as it comes. The case reads 0, and the planted fault that leaves the code at 22 reads 278 (logic bench run by hand on a patched copy).
