div2
====

4:2 data late at ss
-------------------

In the first cut each divider output was taken after the reset NAND of its
latch, and the 4:2 mux's rising output waited for the clock inverter that also
served its latches. In a deck of the dividers, the 4:2 muxes and the tap latches
at ss, clk4g_i followed clk_p by 42 ps and the odd stream changed 62 to 73 ps
after its clock edge, after its first tap latch had opened. pre_d1 then settled
only 12 ps before its CML mux window opened.

Reset now cuts off the pull-down of each latch's input stage and pulls its state
node high, so each divider output is a plain inverter from the state node. The
ddr_mux select has an inverter of its own. The serialiser bench gives a settling
margin of 26.9 ps at ss.
