Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by reading and arithmetic, without simulation. Each finding below was fixed in the plan. The last column names the bench or test that covers the fix, with its file, and says so where none does.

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
     - Bench logic (``gialt/logic_bench.py``), case ``illegal_tap_write_refused`` in ``verif/logic_cases.py`` (row logic_failures), and the planted fault ``fault_main_tap_not_reduced`` (``tests/faults/fault_main_tap_not_reduced.patch``), which fails row logic_failures. Bench driver (``gialt/driver.py``) sweeps post from 0 to 22 units with pre off at every corner (rows deemphasis_max and deemphasis_step), and its measurement is tested in ``tests/test_driver.py`` (``test_deemphasis_of_ideal_taps``, ``test_summary_finds_largest_step_anywhere``). ``gialt.lane`` refuses an illegal tap set (``tests/test_lane.py``, ``test_illegal_taps_are_refused``).
   * - R2
     - A sequencer that resets the dividers stops clk2g, the clock it runs on, so reset is never released and its time-out never counts. A bench that drives clk2g itself cannot see it.
     - serious
     - The dividers are reset only from the chip's rst_n through the two-flop synchroniser rst_sync on clk8g. The logic is released once clk2g runs and never touches the dividers.
     - Bench lane (``gialt/bench.py`` with ``gialt/lane.py``) releases rst_n at 0.5 ns, and clk2g comes from rst_sync and the two div2 of ``netlists/serialiser.sp`` in transistors. Bench logic, case ``clk2g_divider_obeys_reset`` in ``verif/logic_cases.py``, makes clk2g with the divider model of ``model/plant.py``, whose reset is tested in ``tests/test_plant.py`` (``test_clk2g_stays_low_while_rst_n_is_low``, ``test_rst_n_stops_clk2g_at_once``).
   * - R3
     - The replica holds I·R of the on-die load, but the launch swing is I·(R on-die ∥ R far end), and the far end does not follow the resistor spread. A 0.36 Vppd target launches 0.335 Vppd at ss, and 0.318 Vppd if the reference follows vdd. An unchopped comparator adds about 6% sigma.
     - serious
     - Target 0.40 Vppd at tt (8.0 mA), about 0.35 Vppd at ss, and a chopped swing comparator.
     - ``cells/replica.sp`` has a chopped comparator. Bench lane trains the tail code on it at every corner (row tail_current_aim). Bench driver (``gialt/driver.py``) trains the tail code on the corner's replica and holds the launch swing into 100 ohm at every corner (row launch_swing). Bench swing_mismatch (``gialt/swing_mismatch.py``) closes the loop on 20 seeds at ss (rows launch_swing_mismatch and swing_mismatch_flags), and the design notes of the replica give the runs.
   * - R4
     - Even and odd 4:2 outputs that switch together leave each first tap latch a 50 ps window that the divider's delay crosses between corners. The bit order then differs between ss and the other corners.
     - serious
     - The odd 4:2 mux runs on the first divider's master latch (clk4g_q), a quarter period after the even one, for a window of about 110 ps.
     - Bench lane (``gialt/lane.py``) prints ``crossing_margin_ps`` at every corner, held to 10 ps or more by the project's own row crossing_margin, and compares every bit at the bench receiver (rows prbs_corners and prbs_bits_corners). The margin is tested in ``tests/test_measure.py`` (``test_crossing_margin_is_exact``, ``test_crossing_margin_takes_the_worst_cycle``).
   * - R5
     - An 18% post preset under-equalises the 14 dB channel once pads and the transmitter's edge are counted, giving about 38 mVppd at tt and 29 mVppd at ss.
     - fatal
     - The 1 m preset is chosen on the channel model for the widest eye at ss. The CML mux output pole is 10 ps or less.
     - ``channel/preset.py`` chooses the preset on the channel model, and ``tests/test_channel.py`` (``test_preset_file_is_current``) holds the committed preset to it. Bench cml_mux (``benches/cml_mux.sp``) prints ``cml_tau_ps`` at every corner (row cml_mux_time_constant). Bench lane gives rows eye_height and eye_width, and bench model row eye_height_1e12.
   * - R6
     - Chopping cancels the detector's offset but not its ripple sampled at a fixed strobe phase, about T²/(8τ) or 2 ps at τ = 1 ns. A model with an instant detector passes a loop that limit-cycles behind the real lag.
     - serious
     - Detector time constant of 5 ns or more, three time constants of wait after each code change, and the model takes the lag from the block simulation.
     - Bench dcc (``gialt/dcc_bench.py``) measures the time constant of ``cells/duty_det.sp`` at its corner (8.0, 10.1 and 6.1 ns at tt, ss and ff) and trains the logic on the detector's measured lag (row duty_error). Bench logic, cases ``detector_lag_settles_with_default_wait``, ``detector_lag_wanders_with_short_wait`` and ``instant_detector_hides_limit_cycle`` in ``verif/logic_cases.py`` (row logic_failures).
   * - R7
     - A 6-bit corrector cannot hold a step of 0.5 ps or less and a range of ±12 ps at every corner, because the step varies by 1.37 or more between ss and ff.
     - serious
     - The corrector code is 7 bits, with a step of at most 0.35 ps and a range of at least ±12 ps at every corner.
     - ``cells/dcc.sp`` takes a 7-bit code. Bench dcc_curve (``gialt/corrector.py``, run by hand) sweeps every code at 45% and 55% input, and the design notes of dcc record its range and step. Bench dcc (``gialt/dcc_bench.py``) trains on the swept curve at every corner (row duty_error).
   * - R8
     - The trimmed-offset limit of 1.0 ps also holds the chopped loop's own quantisation, about 0.9 ps with a 0.5 ps step.
     - serious
     - 7-bit code with a step near 0.25 ps and averaging of dither codes in each chop state. Residual budget 0.5 ps.
     - The dither averaging is in ``rtl/chop_search.sv``. ``tests/test_rtl_logic.py`` with ``tests/cases/rtl_logic_tb.sv`` holds the mean of the two chop states and its rounding to known codes (``test_training_cancels_the_comparator_offsets``, ``test_mean_of_two_half_codes_rounds_up``), and bench logic's cases ``duty_trained_from_45_percent`` and ``duty_trained_from_55_percent`` in ``verif/logic_cases.py`` hold the trained code's duty error on the model. Bench dcc_mismatch (``gialt/dcc_mismatch.py``) closes the logic's chopped loop on the model with each of 20 seeds' detector offsets at tt (row detector_offset_trimmed), and the design notes of duty_det give the runs.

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
     - Bench lane takes its planes from the recorded output of the gearbox RTL fed with PRBS-7 words (``gialt/rtl_planes.py``, tested in ``tests/test_rtl_planes.py``) and compares every bit. Bench logic, case ``gearbox_serial_order`` in ``verif/logic_cases.py``.
   * - S2
     - A corrector range of ±12 ps leaves too little room for the detector's offset with a 45% input clock: 6.25 ps of correction plus three sigma of offset (about 1.9 ps sigma) plus path distortion reaches the end code.
     - serious
     - The corrector's range is designed for ±15 ps at every corner. The mismatch bench will run at 45% and 55% and flag an end code in either chop state.
     - Bench dcc_curve (``gialt/corrector.py``) gives the range at every corner with 45% and 55% input (design notes of dcc). Bench logic, case ``detector_offset_end_code_flagged`` in ``verif/logic_cases.py``. Bench dcc_mismatch (``gialt/dcc_mismatch.py``) runs at 45% and 55% input and counts the seeds whose loop rests on an end code in either chop state (row dcc_mismatch_end_codes).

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
     - Bench lane (``gialt/lane.py``) prints ``settle_mv`` at every corner (row lane_settle). ``tests/test_measure.py`` (``test_period_difference_of_a_ramping_amplitude``) and ``tests/test_channel_state.py`` (``test_receiver_and_line_start_at_the_common_mode``). The design notes of tail_dac and of the lane deck give the runs.
   * - L2
     - At tail_code 21 the lane carried about 9.5 mA where the cml_mux bench found 8.0 mA. Runs of the front end showed that switching does not raise the current. Most of the difference was the uncharged channel drawing common-mode current for over 80 ns, and the rest was the tap split, because the taps shared one tail node whose level moved with the split.
     - serious
     - Every slice of the driver has its own tail node. The lane starts the channel at its settled common mode. The replica's pair sits at the driver's low level with its tail node where the driver's sits.
     - Bench lane (``gialt/bench.py``) prints ``tail_current_error_pct``, the lane's tail current from the near-end common mode against the swing loop's aim, at every corner (row tail_current_aim). The design notes of drv_tap give the runs.
   * - L3
     - The corrector's first stage compressed low codes at ss and gave no output at codes 0, 1 and 32 with a 45% input.
     - serious
     - A new corrector of four loaded lines, each delaying one edge, and a clock buffer that passes narrower phases.
     - Bench dcc (``gialt/dcc_bench.py``) at every corner with 45% and 55% input (rows duty_error and dcc_narrowest_phase). Bench dcc_curve (``gialt/corrector.py``, run by hand), recorded in the design notes of dcc.
   * - L4
     - The lane ran with a 2 ps step limit and its eye had not been compared with a finer step.
     - serious
     - One comparison at tt: the eye height moved by 0.05% and the width by one phase step (1.8%), so the sign-off lane keeps 2 ps.
     - ``make lane-step`` runs benches lane_coarse and lane_fine (``gialt/lane.py`` at a 2 ps and a 1 ps step limit), by hand and outside CI. The result and its runs are in the design notes of the lane deck.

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
     - Bench logic, cases ``swing_trained_at_ss`` (measured lag) and ``swing_short_wait_misses`` (the first tail_dac's 2 ns lag with a one-cycle wait misses by three codes or more) in ``verif/logic_cases.py``. Bench lane trains on the lag that ``gialt/replica.py`` measures at every corner.
   * - M2
     - The dcc bench closed the duty loop on the corrector's curve alone, so a detector with ripple or offset would pass.
     - serious
     - The dcc bench measures the detector at its corner loading clk8g as in the lane, trains the logic on the corrector and detector together, and simulates the code found with the transistor detector in place.
     - Bench dcc (``gialt/dcc_bench.py``), row duty_error at every corner with 45% and 55% input.
   * - M3
     - The driver's tail was one 42-unit instance plus binary segments, so the mismatch of one instance moved the whole current where no calibration sees it.
     - serious
     - Every tail unit of the driver is an instance of its own, the replica has 16 unit instances, and tail_dac is re-centred (trained codes 27 to 40 over the corners). The swing_mismatch bench then found the replica's reference sink and comparator pair setting the code, so they, the slice's tail and its pair are unit arrays too.
     - Bench swing_mismatch (``gialt/swing_mismatch.py``), with mismatch on the replica, its reference and comparator and every driver tail unit (rows launch_swing_mismatch and swing_mismatch_flags at ss). ``tests/test_swing_mismatch.py`` (``test_every_targeted_device_drawn_once``, ``test_taps_get_their_own_values``) checks that each of those devices gets its own draw. The design notes of the replica give the runs.
   * - M4
     - An input duty beyond the corrector's reach ended each search on code 127 in one legal search, so the time-out never fired, and at ss the first corrector swallowed pulses that clock the logic.
     - fatal
     - A search resting on an end code ends only by its time-out, flagged with dcc_range. The corrector and clock buffer must pass every pulse at every code for 35% to 65% input.
     - Bench logic, case ``unreachable_duty_flagged`` in ``verif/logic_cases.py`` (row logic_unreachable_duty). Bench dcc (``gialt/dcc_bench.py``) prints the narrowest output phase over every code (row dcc_narrowest_phase). A minimum-phase stage in the corrector now keeps every code passing from 35% to 65% input at every corner, but the row's 30 ps is unmet at tt and ff after three attempts. It stands in the open items with its reason, and the design notes of dcc give the attempts.
   * - M5
     - A mismatch bench that runs the loop's waits in transistors would cost hours of CPU.
     - serious
     - Each seed gets one short detector-only or replica-only run, and the loop is closed on the model.
     - Benches dcc_mismatch (``gialt/dcc_mismatch.py``) and swing_mismatch (``gialt/swing_mismatch.py``) each run one short detector-only or replica-only run a seed and close the loop on the model, with the seeds one after another. No test or bench holds CI's CPU time. It is recorded in the design note CI runs and bench time from the last CI run.

Review of the built lane
------------------------

B1 to B4 and B9 are covered below. B5 to B8 (the register block's refusals and the IBIS-AMI model in the board teams' tools) stand in the open items until their work is done.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The crossed-corner miss of cml_mux at ff with high passives (19.0 ps) was the bench's 10%/90% search, which started 40 ps before the edge, where the idle pair's floating tail node pulled the high output down by 0.10 V. The kick is real and reached the pads as a 9.6% dip in mid-bit.
     - serious
     - Each branch of the mux has its clocked switch between the output and its data device, and a one-fin pMOS holds an off branch's inner node at vdd, so an idle pair's data change moves only its own inner nodes. The bench takes the mux inputs from tap latches wired as in the lane, measures the time constant from the launching clock and compares the mux with two reference paths that lack the idle change, over the whole slot from its crossing. Most of the dip at the pads was not the mux: the side taps' off segments kept switching with the data and handed their floating tails between the pads, and each side-tap segment now reaches its pair through a switch closed by its code bit (design notes of drv_tap, Off segments that followed the data).
     - Bench cml_mux (``benches/cml_mux.sp``) at every corner (rows cml_mux_time_constant and cml_mux_kick) and bench crossed (``gialt/crossed_bench.py``) at the four crossed conditions (rows crossed_*_mux_time_constant and crossed_*_mux_kick). Bench lane prints ``mid_bit_dip_pct`` at the pads (row lane_mid_bit_dip). Tests ``tests/test_cml_mux_bench.py``, the mid-bit dip tests of ``tests/test_measure.py`` and the segment switch tests of ``tests/test_drv_tap.py``. The bench's baseline at the crossing misreads where the reference's swing differs from the mux's, which stands in the open items (mux_kick_bench).
   * - B2
     - tail_dac compressed its own span to 1.50 to 1 at ss with low passives, because its mirrors' two sides sat at different drain voltages.
     - serious
     - A pMOS DAC with a cascode in every step, so every step's drain sits at the reference leg's level, and the bias diode under a copy of the driver pair, so its drain sits where the driver's tail node does. In CI's run of commit 7bf0276 the trained code sits 13 or more codes from either end at every corner and crossed condition, and the span at the driver is 1.61 to 1.82, still under 1.9, because the driver compresses the top of the range, most at ss. A held copy of the driver's low level and a DAC with 50 fixed steps in place of 67 were tried and not kept (design notes of tail_dac).
     - Bench driver (``gialt/driver.py``) prints ``tail_span`` and ``tail_code_margin`` at every corner (rows tail_dac_span and tail_code_margin) and bench crossed at the four crossed conditions. tail_dac_span and the crossed span rows stand unmet after three attempts in the open items.
   * - B3
     - The final muxes' swing was set by nothing, 0.26 V at ss with low passives, so the driver pair's off side carried up to 14% of its tail current, which the one-sided replica could not see.
     - serious
     - A tail current source under each mux, biased by cml_bias, a replica of half a mux slice held by an amplifier at 0.6 of vdd below vdd through a divider of res_scale resistors, so the swing tracks the load resistor. The driver pair has 8 fins a unit. The replica's slice has an off side whose gate sits at the mux's low level (cml_bias's ``low``) and whose current lowers the swing that the comparator judges.
     - Bench driver prints ``driver_off_side_pct`` at every corner (row driver_off_side) and bench crossed at the four crossed conditions (rows crossed_*_off_side, crossed_*_mux_swing and crossed_*_launch_swing). Tests of ``off_side`` in ``tests/test_driver.py`` and of the replica's sweep in ``tests/test_replica.py``.
   * - B4
     - The gearbox flops' outputs carried no wire load, and the final muxes' data and clock inputs and ibias carried cap_scale but not wire_scale.
     - serious
     - gbx_flop has its output wire load. The lane's wire loads on the final muxes' data and clock input nets and tail_dac's load on ibias multiply wire_scale.
     - ``make wire-scale`` (``gialt/wire_scale.py``) writes the movement table of the lane and dcc benches between wire_scale 1 and 2 (design note Wire loads doubled). CI runs at wire_scale 2.
   * - B9
     - CI took 95 minutes of its 120 on a clean clone, with load averages of 18 to 22 on 8 cores: the lanes started 18 to 26 minutes in, and the mismatch benches ran three simulations each on one core's share.
     - serious
     - The locked rows list the longest benches first. Every bench run runs one simulation at a time. The lane and model benches train on a short corrector curve that gives the same codes, and the lane joins its charged channel to the pads once the near end has settled, so its window opens at 11.02 ns in place of 20.17 ns. The lane's transistors stop once the last compared bit has left the pads and the far end comes from the channel alone. The block runs, the driver bench, the pulse runs and the flow are shorter, and each fault reruns a short bench. CI's run of commit 20a0d23 took 33.9 minutes (rows 18.8, faults 12.8), each lane 16.8 to 18.4.
     - CI's own run, recorded in the design note CI runs and bench time with each bench's wall and CPU time and start. No test holds CI's time.

The changed plan, reviewed again
--------------------------------

P1, P2, P3 and P5 are covered below. P4 stands in the open items with the tap-legality work.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A 0.3 V floor on the final muxes' swing could not give the 2% off-side bound, and about 0.4 V was needed at the present pair.
     - serious
     - The driver pair's off side was first measured against its input swing (design note of cml_mux). cml_bias holds the swing at 0.6 of vdd, about 0.4 V at 0.665 V, and the driver pair was widened to 8 fins a unit, because at ss with low passives the mux stack could not carry more than about 0.39 V (design note of drv_tap).
     - Rows driver_off_side at every corner and crossed_*_off_side at the four crossed conditions.
   * - P2
     - The CPU table did not close: the built CI's benches added to 284 CPU minutes, 35.5 minutes on 8 cores if packed perfectly, before the crossed rows and PyBERT.
     - serious
     - A budget column that closes, seeds one after another, one run a core, each lane within 25 minutes of wall time and the faults within 15. In CI's run of commit 20a0d23 the rows' bench runs took 121.6 CPU minutes, every bench within its line of the table. In CI's run of commit 7bf0276, the first with the crossed rows, they took 179.6 CPU minutes and CI 45.1 minutes, with the crossed runs 2.6 CPU minutes over their 40 and the driver benches 1.6 over their 15.
     - CI's own run, recorded in the design note CI runs and bench time against the CPU table of Gialt architecture (Budgets).
   * - P3
     - The kick row looked at the half UI before an edge, while the lane's idle data changes one latch delay after the launching crossing, and the share of the swing was undefined.
     - serious
     - The kick is the largest deviation from the settled level over the whole idle phase, with the idle data changed by tap latches at their own delay, as a share of the differential swing. The lane prints its mid-bit dip at the pads against the same 5%.
     - Rows cml_mux_kick, crossed_*_mux_kick and lane_mid_bit_dip.
   * - P5
     - Rows with ``at`` could not run on decks whose own lines never use the parameter, and hand runs at the passive crossings of cml_mux had kept the corner's cap_scale.
     - moderate
     - The cml_mux deck uses cap_scale on its input wire loads. The crossed bench is a command bench whose every deck includes signoff's header, and it stops unless that header sets res_scale and cap_scale to the values signoff passed.
     - Bench crossed (``header_scales`` in ``gialt/crossed_bench.py``, tested in ``tests/test_crossed_bench.py``) and the crossed rows, one run a crossing.


Review of the 25 Gb/s plan
--------------------------

The findings Q6 to Q10 (an 8:4 output changing near its first latch's closing, the order of the quadrature phases, two chop inversions that cancel, four clocked switches on one CML node, and the 25 Gb/s lane's CPU time) are fixed in the plan of the 25 Gb/s mode. Nothing of that mode is built yet, so none is covered by a bench or test, and its rows and parts stand in the open items.

Review of the crossed-conditions work in progress
-------------------------------------------------

C1 and C2 are covered below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The cml_mux bench's kick window opened after the launch, while in the lane the idle data changes during the launch's own settling, and the pads showed a mid-bit dip of 9.5% with the pre tap off that the bench's 2.7% did not hold.
     - serious
     - The bench compares the mux with two reference copies of the whole path, one without the idle change in the held slots and one without it in the launch slots, from each slot's crossing. The dip at the pads came from the side taps' off segments, whose pairs handed their floating tails between the pads whenever the next bit changed the pre tap's input; each side-tap segment now reaches its pair through a switch closed by its code bit and an off pair's gates are held at vss. The lane's dip fell from 5.36, 3.88 and 6.04% to 2.45, 3.41 and 1.90% in hand runs of the lane (design notes of drv_tap).
     - Rows cml_mux_kick, crossed_*_mux_kick and lane_mid_bit_dip. Tests ``tests/test_cml_mux_bench.py`` and ``tests/test_drv_tap.py``. The bench's baseline at the crossing reads the launch slots wrongly at ff with high passives, which stands in the open items (mux_kick_bench).
   * - C2
     - CI stopped at its first step on a host with AVX2 and no AVX-512: the regenerated 1 m channel view differed from the committed one in the fourth digit, and the 18 dB fit failed its passivity test, because the fit sat on the passivity edge and was compared byte for byte.
     - serious
     - The fit is scaled to a largest singular value of 1 − 1e-6, and a view must keep half that margin once written. ``make channel`` writes nothing: it holds each committed SPICE view by its elements and nodes, by its read-back model within 1e-5 of the line, and by its margin, and the Touchstone file and presets to one unit in each number's last digit (design note Channel views).
     - ``tests/test_channel.py``: ``test_channel_views_hold_under_every_kernel_of_the_host`` runs both generators' checks under every OpenBLAS kernel that the host's CPU flags allow (Katmai, Nehalem, Sandybridge and Haswell on the AVX2 host), and the cases of ``test_check_finds_a_changed_view`` plant a doubled residue, a residue of the other sign, a moved pole, a lost margin, crossed ports, a missing element and a garbled value. CI's own run on the AVX2 host.

Logic and lane pins
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The logic's main bus carried 64 − pre − post on seven bits, and tied bit by bit to main0 to main4 the taps-off preset launched 0.245 Vppd at ss.
     - serious
     - The logic drives the five-bit code 22 − pre − post.
     - Row logic_lane_pins.
