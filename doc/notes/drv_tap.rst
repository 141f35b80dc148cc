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
