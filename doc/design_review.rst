Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by reading and arithmetic, without simulation. Each finding below was fixed in the plan. The last column names the test or run that covers the fix, or the part that is not built yet and will.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With post taken from main, de-emphasis is 20·log10(64/(64−2k)). A post range up to 24 units makes the step from 23 to 24 units 1.02 dB, over the 1 dB limit. With post added on top of 64 main units the top setting reaches only 6.85 dB.
     - fatal
     - Pre plus post is at most 22 units and is taken from main, for 10.1 dB at the top and a worst step of 0.83 dB. The driver's main tap is a fixed 42 units plus a 5-bit code, so main = 64 − pre − post by construction, and the lane refuses pre + post > 22.
     - ``gialt.lane`` refuses an illegal tap set (``tests/test_lane.py``). The driver bench with its post sweep is not built yet (pending), nor is the register block's write check.
   * - R2
     - A sequencer that resets the dividers stops clk2g, the clock it runs on, so reset is never released and its time-out never counts. A bench that drives clk2g itself cannot see it.
     - serious
     - The dividers are reset only from the chip's rst_n through the two-flop synchroniser rst_sync on clk8g. The logic is released once clk2g runs and never touches the dividers.
     - The lane bench starts from rst_n, and clk2g comes from the transistor dividers. The logic bench with a divider model is not built yet.
   * - R3
     - The replica holds I·R of the on-die load, but the launch swing is I·(R on-die ∥ R far end), and the far end does not follow the resistor spread. A 0.36 Vppd target launches 0.335 Vppd at ss, and 0.318 Vppd if the reference follows vdd. An unchopped comparator adds about 6% sigma.
     - serious
     - Target 0.40 Vppd at tt (8.0 mA), about 0.35 Vppd at ss, and a chopped swing comparator.
     - Replica and swing_mismatch bench are not built yet (pending).
   * - R4
     - Even and odd 4:2 outputs that switch together leave each first tap latch a 50 ps window that the divider's delay crosses between corners. The bit order then differs between ss and the other corners.
     - serious
     - The odd 4:2 mux runs on the first divider's master latch (clk4g_q), a quarter period after the even one, for a window of about 110 ps.
     - The lane bench prints ``crossing_margin_ps``, held to 10 ps or more by the project's own row, and compares every bit at the bench receiver.
   * - R5
     - An 18% post preset under-equalises the 14 dB channel once pads and the transmitter's edge are counted, giving about 38 mVppd at tt and 29 mVppd at ss.
     - fatal
     - The 1 m preset is chosen on the channel model for the widest eye at ss. The CML mux output pole is 10 ps or less.
     - ``channel/preset.py`` on the channel model; the ``cml_mux`` bench prints ``cml_tau_ps``, held to 10 ps or less; the lane's eye height and width.
   * - R6
     - Chopping cancels the detector's offset but not its ripple sampled at a fixed strobe phase, about T²/(8τ) or 2 ps at τ = 1 ns. A model with an instant detector passes a loop that limit-cycles behind the real lag.
     - serious
     - Detector time constant of 5 ns or more, three time constants of wait after each code change, and the model takes the lag from the block simulation.
     - Duty detector, duty loop and model are not built yet (pending).
   * - R7
     - A 6-bit corrector cannot hold a step of 0.5 ps or less and a range of ±12 ps at every corner, because the step varies by 1.37 or more between ss and ff.
     - serious
     - The corrector code is 7 bits, with a step of at most 0.35 ps and a range of at least ±12 ps at every corner.
     - ``cells/dcc.sp`` has a 7-bit code; the clock-path bench sweeps it. The locked dcc bench is not built yet (pending).
   * - R8
     - The trimmed-offset limit of 1.0 ps also holds the chopped loop's own quantisation, about 0.9 ps with a 0.5 ps step.
     - serious
     - 7-bit code with a step near 0.25 ps and averaging of dither codes in each chop state. Residual budget 0.5 ps.
     - The dcc_mismatch bench is not built yet (pending).

Second review
-------------

A second reading of the plan and the specification raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan fixed no bit order between the gearbox and the serialiser tree. With the odd 4:2 mux switching 62.5 ps before the even one, a lane whose planes are reordered by hand can pass while the assembled lane sends scrambled words.
     - serious
     - Word bit 0 is sent first, and the table in the serialiser's bit-order document gives the gearbox flop that feeds each 8:4 input. The lane's planes are cut from one continuous PRBS-7 stream in that order, and every bit is compared at the receiver.
     - The lane bench. Planes taken from the recorded output of the gearbox RTL wait for the logic (pending).
   * - S2
     - A corrector range of ±12 ps leaves too little room for the detector's offset with a 45% input clock: 6.25 ps of correction plus three sigma of offset (about 1.9 ps sigma) plus path distortion reaches the end code.
     - serious
     - The corrector's range is designed for ±15 ps at every corner. The mismatch bench will run at 45% and 55% and flag an end code in either chop state.
     - Clock-path bench range figures; the dcc_mismatch bench is not built yet (pending).
