Logic bench
===========

Plant of an earlier case still running
--------------------------------------

With the detector's and the swing path's measured lags in the plant files, the case ``trained_at_each_corner`` trained tail_code 32 at ff against an aim of 37 (``python -m gialt.logic_bench``). The case brings the logic up three times in one simulation, and each bring-up started a new plant coroutine while the earlier ones kept driving clk2g, det_out and swing_cmp, so the ff run was judged by the tt and ss plants as well. It had passed before only because the design values put all three corners' aims near code 32. Starting a lane now stops the one before it, and the case trains 37 at ff.
