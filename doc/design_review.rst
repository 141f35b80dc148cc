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
     - The logic bench's case ``illegal_tap_write_refused`` (row logic_failures) and the planted fault ``fault_main_tap_not_reduced``; ``gialt.lane`` refuses an illegal tap set (``tests/test_lane.py``). The driver bench sweeps post from 0 to 22 units with pre off at every corner (rows deemphasis_max and deemphasis_step, doc/notes/driver.rst).
   * - R2
     - A sequencer that resets the dividers stops clk2g, the clock it runs on, so reset is never released and its time-out never counts. A bench that drives clk2g itself cannot see it.
     - serious
     - The dividers are reset only from the chip's rst_n through the two-flop synchroniser rst_sync on clk8g. The logic is released once clk2g runs and never touches the dividers.
     - The lane bench starts from rst_n, and clk2g comes from the transistor dividers. The logic bench's case ``clk2g_divider_obeys_reset`` makes clk2g with a divider model that obeys its reset.
   * - R3
     - The replica holds I·R of the on-die load, but the launch swing is I·(R on-die ∥ R far end), and the far end does not follow the resistor spread. A 0.36 Vppd target launches 0.335 Vppd at ss, and 0.318 Vppd if the reference follows vdd. An unchopped comparator adds about 6% sigma.
     - serious
     - Target 0.40 Vppd at tt (8.0 mA), about 0.35 Vppd at ss, and a chopped swing comparator.
     - ``cells/replica.sp`` has a chopped comparator, and the lane bench trains the tail code on it (row tail_current_aim). The driver bench trains the tail code on the corner's replica and holds the launch swing into 100 ohm at every corner (row launch_swing). The swing_mismatch bench closes the loop on 20 seeds at ss (rows launch_swing_mismatch and swing_mismatch_flags, doc/notes/replica.rst).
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
     - ``cells/duty_det.sp`` has a time constant of 8.0, 10.1 and 6.1 ns at tt, ss and ff. The logic bench's cases ``detector_lag_settles_with_default_wait``, ``detector_lag_wanders_with_short_wait`` and ``instant_detector_hides_limit_cycle``; the dcc bench (row duty_error) runs the logic on the detector's measured lag.
   * - R7
     - A 6-bit corrector cannot hold a step of 0.5 ps or less and a range of ±12 ps at every corner, because the step varies by 1.37 or more between ss and ff.
     - serious
     - The corrector code is 7 bits, with a step of at most 0.35 ps and a range of at least ±12 ps at every corner.
     - ``cells/dcc.sp`` has a 7-bit code; the ``dcc_curve`` bench sweeps every code at 45% and 55% input, and the dcc bench (row duty_error) trains on the swept curve at every corner.
   * - R8
     - The trimmed-offset limit of 1.0 ps also holds the chopped loop's own quantisation, about 0.9 ps with a 0.5 ps step.
     - serious
     - 7-bit code with a step near 0.25 ps and averaging of dither codes in each chop state. Residual budget 0.5 ps.
     - The logic's dither averaging is in ``rtl/chop_search.sv`` and its cases in the logic bench. The dcc_mismatch bench closes the logic's chopped loop on the model with each of 20 seeds' detector offsets at tt (row detector_offset_trimmed, doc/notes/duty_det.rst).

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
     - The lane bench takes its planes from the recorded output of the gearbox RTL fed with PRBS-7 words (``gialt/rtl_planes.py``) and compares every bit; the logic bench's case ``gearbox_serial_order``.
   * - S2
     - A corrector range of ±12 ps leaves too little room for the detector's offset with a 45% input clock: 6.25 ps of correction plus three sigma of offset (about 1.9 ps sigma) plus path distortion reaches the end code.
     - serious
     - The corrector's range is designed for ±15 ps at every corner. The mismatch bench will run at 45% and 55% and flag an end code in either chop state.
     - The ``dcc_curve`` bench's range figures at every corner with 45% and 55% input (doc/notes/dcc.rst); the logic bench's case ``detector_offset_end_code_flagged``. The dcc_mismatch bench runs at 45% and 55% input and counts the seeds whose loop rests on an end code in either chop state (row dcc_mismatch_end_codes).

Review of the first lane
------------------------

The first transistor lane was read as a designer would, with its far-end waveforms fitted bit by bit against the PRBS-7 pattern sent.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane was judged before it had settled. tail_dac's ibias (1 pF, from a power-up at zero) was still rising when the compared window opened, the far-end common mode fell from 565 to 463 mV across it, and the two compared PRBS-7 periods differed by up to 44 mV at tt.
     - fatal
     - tail_dac has a start-up leg that rst_n releases, and ibias is within 0.5% about 1 ns after it. The channel and receiver start at the common mode that the driver settles to, and the compared window opens after the power-up wave's round trip and a flight.
     - Row lane_settle on ``settle_mv`` at every corner; ``tests/test_measure.py`` (a ramping amplitude gives a large figure); ``tests/test_channel_state.py``; doc/notes/tail_dac.rst and doc/notes/lane.rst.
   * - L2
     - At tail_code 21 the lane carried about 9.5 mA where the cml_mux bench found 8.0 mA. Runs of the front end showed that switching does not raise the current. Most of the difference was the uncharged channel drawing common-mode current for over 80 ns, and the rest was the tap split, because the taps shared one tail node whose level moved with the split.
     - serious
     - Every slice of the driver has its own tail node. The lane starts the channel at its settled common mode. The replica's pair sits at the driver's low level with its tail node where the driver's sits.
     - Row tail_current_aim (the lane's tail current from the near-end common mode within 3% of the swing loop's aim) at every corner; doc/notes/drv_tap.rst.
   * - L3
     - The corrector's first stage compressed low codes at ss and gave no output at codes 0, 1 and 32 with a 45% input.
     - serious
     - A new corrector of four loaded lines, each delaying one edge, and a clock buffer that passes narrower phases.
     - Row duty_error at every corner with 45% and 55% input; the ``dcc_curve`` bench (doc/notes/dcc.rst); row dcc_narrowest_phase.
   * - L4
     - The lane ran with a 2 ps step limit and its eye had not been compared with a finer step.
     - serious
     - One comparison at tt: the eye height moved by 0.05% and the width by one phase step (1.8%), so the sign-off lane keeps 2 ps.
     - ``make lane-step``; the result and its runs are in doc/notes/lane.rst.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - tail_dac's ibias node had a time constant near 2 ns at ss, so a swing loop that waited one clk2g cycle after a code change read a current several codes behind.
     - serious
     - swing_cal waits SWING_WAIT cycles (32 at reset) after each code change, and the model takes the time constant of the whole path from the replica's block run (0.26, 0.33 and 0.20 ns at tt, ss and ff with the present tail_dac).
     - The logic bench's cases ``swing_trained_at_ss`` (measured lag) and ``swing_short_wait_misses`` (the first tail_dac's 2 ns lag with a one-cycle wait misses by three codes or more); the lane bench trains on the measured lag at every corner.
   * - M2
     - The dcc bench closed the duty loop on the corrector's curve alone, so a detector with ripple or offset would pass.
     - serious
     - The dcc bench measures the detector at its corner loading clk8g as in the lane, trains the logic on the corrector and detector together, and simulates the code found with the transistor detector in place.
     - Row duty_error (``gialt/dcc_bench.py``).
   * - M3
     - The driver's tail was one 42-unit instance plus binary segments, so the mismatch of one instance moved the whole current where no calibration sees it.
     - serious
     - Every tail unit of the driver is an instance of its own, the replica has 16 unit instances, and tail_dac is re-centred (trained codes 27 to 40 over the corners). The swing_mismatch bench then found the replica's reference sink and comparator pair setting the code, so they, the slice's tail and its pair are unit arrays too.
     - The swing_mismatch bench, with mismatch on the replica, its reference and comparator and every driver tail unit (rows launch_swing_mismatch and swing_mismatch_flags at ss, doc/notes/replica.rst).
   * - M4
     - An input duty beyond the corrector's reach ended each search on code 127 in one legal search, so the time-out never fired, and at ss the first corrector swallowed pulses that clock the logic.
     - fatal
     - A search resting on an end code ends only by its time-out, flagged with dcc_range. The corrector and clock buffer must pass every pulse at every code for 35% to 65% input.
     - Row logic_unreachable_duty; row dcc_narrowest_phase on the dcc bench. A minimum-phase stage in the corrector now keeps every code passing from 35% to 65% input at every corner, but the row's 30 ps is unmet at tt and ff after three attempts (pending, doc/notes/dcc.rst).
   * - M5
     - A mismatch bench that runs the loop's waits in transistors would cost hours of CPU.
     - serious
     - Each seed gets one short detector-only or replica-only run, and the loop is closed on the model.
     - The dcc_mismatch and swing_mismatch benches each run one short detector-only or replica-only run a seed and close the loop on the model, with seeds as parallel workers. CI's time is in signoff/pending (bench_cpu).
