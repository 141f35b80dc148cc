cml_mux
=======

Output time constant over budget at ss
--------------------------------------

The main mux was first built with 180 ohm loads and clocked tails as wide as the
data devices. The cml_mux bench at ss gave 11.5 ps against the 10 ps budget. The
same bench with 4 ps clock edges gave 8.0 ps, so the current commuted over most
of the clock edge, and the mux drains were a large share of the load.

The tails are now about three times the data devices, so the current changes
sides close to the clock crossing. The data devices run near full current density
to keep their drain capacitance small, and the main mux has ten slices (112 ohm).
The cml_mux bench gives 9.7 ps at ss.
