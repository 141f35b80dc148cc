Serialiser bit order
====================

The serialiser turns eight bit planes at 2 Gb/s into the data pairs of the pre,
main and post CML muxes. Eight kit flops (DFFHQNx1) sample the planes p0 to p7
on the rising edge of clk2g, four ddr_mux cells on clk2g make four 4 Gb/s
streams, and two ddr_mux cells make the 8 Gb/s streams ``odd`` (on clk4g_q) and
``even`` (on clk4g_i). Six tap_latch cells on clk8g align the three taps one UI
apart. The gearbox flops run from vdd_gbx and everything else from vdd.

Word bit 0 is sent first. In cycle k, flop j holds serial bit 8k+j.

Bit order
---------

The names ``odd`` and ``even`` follow the clocks of the two 4:2 muxes. The odd
mux samples each pair of 4 Gb/s streams a quarter period before the even mux, so
it carries the first bit of every pair, that is the even-numbered serial bits.

.. list-table::
   :header-rows: 1

   * - Serial bit
     - Plane
     - 8:4 mux, input
     - 4:2 mux, input
     - Main tap input
   * - 8k
     - p0
     - stream0, d0
     - odd, d0
     - main_d0
   * - 8k+1
     - p1
     - stream1, d0
     - even, d0
     - main_d1
   * - 8k+2
     - p2
     - stream2, d0
     - odd, d1
     - main_d0
   * - 8k+3
     - p3
     - stream3, d0
     - even, d1
     - main_d1
   * - 8k+4
     - p4
     - stream0, d1
     - odd, d0
     - main_d0
   * - 8k+5
     - p5
     - stream1, d1
     - even, d0
     - main_d1
   * - 8k+6
     - p6
     - stream2, d1
     - odd, d1
     - main_d0
   * - 8k+7
     - p7
     - stream3, d1
     - even, d1
     - main_d1

A ddr_mux passes d0 while its clock is high and d1 while it is low, each
sampled at the rising edge before. Bit 8k reaches main_d0 in the clk_p-high
window that opens seven clk8g periods after the clk_p rising edge that makes the
clk2g edge sampling cycle k, which is 816 ps after that clk2g edge at tt. Each
further bit follows one UI later. Pre carries bit n+1 and post bit n-1 while main
carries bit n.

Tap outputs
-----------

The QN outputs of the gearbox flops leave the data inverted through the ddr_mux
tree and on q of every tap latch, so qb is the true rail. A high on p_j gives a
high on the true input of the CML mux when that bit is at the tap.

.. list-table::
   :header-rows: 1

   * - Latch
     - d
     - ck (open while high)
     - qb drives
     - q drives
   * - pre_d0
     - even
     - clk_n
     - pre_d0
     - pre_d0b, main_d1 latch
   * - pre_d1
     - odd
     - clk_p
     - pre_d1
     - pre_d1b, main_d0 latch
   * - main_d0
     - q of pre_d1
     - clk_n
     - main_d0
     - main_d0b, post_d1 latch
   * - main_d1
     - q of pre_d0
     - clk_p
     - main_d1
     - main_d1b, post_d0 latch
   * - post_d0
     - q of main_d1
     - clk_n
     - post_d0
     - post_d0b
   * - post_d1
     - q of main_d0
     - clk_p
     - post_d1
     - post_d1b

Every d0 input therefore changes only while clk_p is low, and every d1 input
only while clk_n is low.

Reset and the first clk2g edge
------------------------------

While rst_n is low, rst_sync holds div_rst_n low and both dividers hold clk4g_i,
clk4g_q and clk2g low. div_rst_n rises just after the second rising edge of clk_p
that follows the release of rst_n. clk4g_q then rises at the next falling edge of
clk_p, clk4g_i at the rising edge after it, and clk2g at the first rising edge of
clk4g_i. rst_n must not rise close to a rising edge of clk_p, or the first clk2g
edge may come one clk8g period later. The serialiser bench releases rst_n at a
falling edge of clk_p and changes every plane at a falling edge of clk2g.

Results
-------

Figures from the serialiser bench (schematic) at each corner, with 2 fF times
cap_scale on every tap rail. Setup and hold are taken at half supply between ``even`` or
``odd`` and the closing clock edge of its first tap latch. Settle is the shortest
time from a tap rail crossing to the opening of its CML mux window, and after
close the shortest time from the closing of a window to the next crossing of its
rail. Power is the vdd supply over four clk2g cycles. Every run compares 44
windows of each tap with the PRBS-7 stream and finds no error.

.. list-table::
   :header-rows: 1

   * - Corner
     - First clk2g rise (ns)
     - After rst_n (ps)
     - Setup (ps)
     - Hold (ps)
     - Settle (ps)
     - After close (ps)
     - Power (mW)
   * - tt
     - 0.875
     - 377.5
     - 81.1
     - 31.2
     - 37.8
     - 11.7
     - 0.245
   * - ss
     - 0.895
     - 397.9
     - 66.3
     - 41.9
     - 26.9
     - 12.8
     - 0.205
   * - ff
     - 0.860
     - 363.3
     - 90.9
     - 23.6
     - 43.4
     - 7.9
     - 0.288

At tt the vdd power splits into 0.050 mW for rst_sync and the dividers,
0.047 mW for the ddr_mux tree and 0.148 mW for the tap latches, and the gearbox
flops draw 0.027 mW from vdd_gbx. The clock inputs are charged by the clock
buffers and are not included.

The kit flop's operating point needs ``rshunt=1e10`` in the spice options below
about 26 C.
