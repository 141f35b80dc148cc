Lane deck
=========

The lane bench (``gialt.lane``) runs the whole transistor lane of ``netlists/lane.sp`` at one corner. Run by hand (``python -m gialt.lane``) it takes the codes of ``netlists/codes.toml``, and in the sign-off bench ``lane`` (``python -m gialt.bench lane``) it takes the codes that the logic found on the corner's model in the same run. The lane's five supply groups (driver and pads, final muxes, clock path, serialiser, calibration blocks), the gearbox flops' own supply and the net that the static codes are tied to each have a source of their own at vdd, and all ramp up from zero in 100 ps. rst_n is released at 0.5 ns, the 8 GHz clock comes through 50 ohm, and the eight gearbox planes are the recorded output of the gearbox RTL fed by its PRBS-7 generator (``gialt.rtl_planes``). The bench refuses a recorded stream that is not PRBS-7. The pads drive the 1 m channel model into the bench receiver (100 ohm and 150 fF a side). ngspice runs on one thread with KLU, a 2 ps step limit and a 1 ps output grid. The transistors stop once the last compared bit has left the pads, and a second run of the channel and receiver alone, driven by the pads' recorded waveform, gives the far end (see Far end from the channel alone). The same run serves other benches as ``gialt.lane.run``, which takes the codes as the logic's buses drive them, main as the 5-bit code 22 − pre − post beside the front end's 42 fixed main units. The duty detector and the swing comparator are not strobed, because the codes are given.

Compared window
---------------

The bits are compared at the bench receiver over two PRBS-7 periods (254 bits), once the near end has settled and that settled level has crossed the channel. In the sign-off lane the channel and the bench receiver start charged to the pads' settled common mode (see Channel common mode charging through the window), and the channel is joined to the pads only at 4.5 ns, rst_n plus 4 ns, through a conductance on each side that closes from 1 pS to 100 S with a 10 ps tanh edge. tail_dac's ibias comes within 0.5% 1.75 ns after rst_n at ss, so the pads have settled by then and the line takes no power-up wave. The near end settles within 0.25 ns of the connection, and the window opens 0.5 ns after it plus one flight, at 11.02 ns with the 1 m channel's 6.02 ns. The run ends 1 ps after the last compared bit, at 26.90 ns (430 bit times) against 36.17 ns before.

Runs by hand without a common mode (``python -m gialt.lane``, benches lane_coarse and lane_fine) start with the channel uncharged and wired to the pads. The supply ramp then launches a common-mode wave of about 0.36 V into the line, the bench receiver, open to the common mode, sends it back to the pads after twice the flight, and until then the pads sit at 0.24 to 0.32 V (ss to ff). Those runs keep the old start: the later of rst_n plus 4 ns and the supply ramp plus twice the flight, then 2 ns and one flight, at 20.17 ns.

Why the channel is joined late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the channel charged but wired to the pads from the start, the far end settles from about 10 ns, yet a window there is not settled. The pads rise with the supply to 0.56 V before the tail current flows, so a common-mode pulse of about 0.1 V and 1.5 ns still enters the line. It comes back to the pads at 12.1 ns as a 30 mV rise of their common mode, which moves the driver's current for the bits launched then, and those bits reach the far end at 18.2 ns. A window that holds 18.2 ns in one period and not the other sees them: settle_mv is 1.95 mV at ss and 1.08 mV at tt for every start from 10.5 to 16 ns, against 0.26 and 0.47 mV at 20.17 ns. Joining the line once the pads have settled leaves nothing to come back.

The table gives the lane's figures over windows that start at different times, taken by ``gialt.lane.analyse`` on the same waveforms, at the codes that the logic found (tt 66, 29, 2/18; ss 66, 27, 2/18). The first two columns are the run wired from the start, the others the run joined at 4.5 ns (schematic, wire loads doubled).

======================== ========= ========= ========= ========= ========= =========
Start of the window (ns) 20.17     12.02     10.77     11.02     11.52     14.52
Channel                  wired     wired     joined    joined    joined    joined
======================== ========= ========= ========= ========= ========= =========
tt eye height (mVppd)    81.81     81.82     81.87     81.87     81.87     81.87
tt settle_mv             0.44      1.08      0.43      0.43      0.43      0.43
ss eye height (mVppd)    65.38     65.35     65.35     65.35     65.35     65.35
ss settle_mv             0.25      1.95      0.55      0.40      0.40      0.37
tt energy (pJ/bit)       0.8141    0.8133    0.8141    0.8141    0.8141    0.8142
ss energy (pJ/bit)       0.6381    0.6366    0.6379    0.6379    0.6379    0.6381
======================== ========= ========= ========= ========= ========= =========

At ff the lane was run once with the channel joined at 4.5 ns and the window at 11.52 ns, 1 ns after the connection plus one flight: 0 errors, 92.00 mVppd, 0.875 UI and settle_mv 0.47 mV, against 91.97 mVppd, 0.891 UI and 0.50 mV wired with the window at 20.17 ns (``build/lead/switch_ff_final``). The sign-off window opens 0.5 ns after the connection plus one flight, at 11.02 ns. In CI's run at that window (see the design note CI runs and bench time) ff gave the same eye to 0.01 mVppd, 92.00 mVppd, with settle_mv 0.83 mV, so at ff the first compared bits still carry about 0.4 mV of the connection's step, inside the 2 mV row.

Joining the channel earlier, at 2.5 ns (rst_n plus 2 ns, when the mean of ibias over 0.5 ns is already within 0.1% of its settled level at every corner), left the lane drifting. One nanosecond after the connection plus one flight (a window at 9.52 ns) the two periods differed by 0.87 mV at tt and 0.98 mV at ss, and 2 ns after it by 0.59 and 0.50 mV, against 0.43 and 0.40 mV for the connection at 4.5 ns, with the eye the same to 0.01 mVppd. The near end is still settling there, so the connection stays at 4.5 ns. Runs: ``build/lead/switch25_tt`` and ``build/lead/switch25_ss``, joined at 2.5 ns with the window held at 10.52 ns.

A window that opens at the connection plus one flight (10.52 ns) holds the connection's own step and gives settle_mv of 18.5 mV at ss. Every window from 11.02 ns gives 0 errors in 254 bits and an eye within 0.06 mVppd of the wired run's at 20.17 ns, and the eye width is 0.875 UI at both corners in all of them, one phase step (1/64 UI) above the wired run's at ss, because the phase grid starts with the window. The first column is the bench's own output; the others were analysed from the waveforms with the window moved and agree with the bench to the phase grid. Runs: ``signoff sim signoff/gialt.toml lane --corner tt,ss,ff -j 3 --out build/base_lane`` (wired, window at 20.17 ns) and ``gialt.lane.run`` with the channel joined at 4.5 ns and the window held at 14.52 ns, on the header and cells of that run, in ``build/lead/switch_tt`` and ``build/lead/switch_ss``. ngspice took 1301 s (tt, 36.2 ns) against 1142 s (tt, 30.4 ns) of CPU time with other runs on the machine.

Figures
-------

The far-end figures are taken over the compared window, and the near-end ones (supplies, pads, ibias) over the same bits a flight earlier, while they leave the driver. The eye is judged only on a settled lane.

===================== ============================================================================
Figure                Meaning
===================== ============================================================================
bit_errors            errors at the best phase, against every shift of the PRBS-7 period
bits_compared         254
eye_height_mvppd      inner opening at the best phase
eye_width_ui          widest run of phases with a positive opening
settle_mv             largest change of the far-end differential at the eye's phase between each
                      bit of the first period and the same bit of the second
tail_current_ma       (vdd − mean pad common mode) / (25 ohm × res_scale)
far_cm_drift_mv       change of the far-end common mode from the first period's mean to the second's
ibias_drift_mv        the same for tail_dac's ibias, a flight ahead of the window (transistor lane only)
energy_pj_per_bit     sum of the five supply groups' mean power, a flight ahead of the window, over 16 Gb/s
power_drv_mw          mean power of vdd_drv (driver taps, loads and pads); power_mux_mw, power_clk_mw,
                      power_ser_mw and power_cal_mw likewise for the final muxes, the clock path
                      (receiver, corrector, buffers), the serialiser and the calibration blocks
                      (duty detector, tail_dac, replica and the 40 uA reference)
crossing_margin_ps    smaller of setup and hold of the 4:2 outputs into the first tap latches
plane_margin_ps       distance from a plane change to the nearest clk2g rising edge (100 ps or more)
mid_bit_dip_pct       largest deviation in a bit's body that the next bit alone brings, at the pads,
                      as a share of the settled differential swing (below)
===================== ============================================================================

The PRBS-7 period is odd, so each bit takes the other half-rate path in the second period and settle_mv also bounds the mismatch between the even and odd paths. In CI's run of 9778d98 the pads' zero crossings at even and odd bit boundaries sat 0.32, 0.51 and 0.38 ps apart on average at tt, ss and ff, in the order of settle_mv there (1.27, 2.09 and 1.87 mV), and the lane's clock at the final muxes (clk_p against clk_n, in the lane's own record) had 0.18, 0.35 and 0.32 ps of duty error, about one corrector step at the trained code, against the 0.07 to 0.20 ps that the dcc bench reads at 45% and 55% input. The lane at ss was run again by hand on the header, cells and codes of that run with dcc_code forced to 66, 67 and 68 (``build/dccprobe``, schematic):

======================== ======= ======= =======
dcc_code                 66      67      68
======================== ======= ======= =======
settle_mv                1.12    2.09    3.09
duty error at muxes (ps) 0.11    0.35    0.60
eye_height_mvppd         79.8    79.1    78.4
bit errors               0       0       0
======================== ======= ======= =======

Code 67 repeats CI's figures exactly, so the period difference at ss is set by the duty code, not by a mismatch of the muxes' two halves. The logic, trained on the model, picks 67 where the transistor lane is best at 66. The model puts the duty zero about 0.3 ps (1.2 codes) from the lane's, which lies near code 65.6 at 0.245 ps a code. Which part of the model (the corrector's curve from its own block run, or the detector) carries that gap was not looked into. tail_current_ma holds because the far end takes no common-mode current, so the loads carry the whole tail current. On a channel wired from power-up (the hand runs) the near-end window opens 2 ns after the reflected power-up wave has come back to the pads.

The mid-bit dip holds whatever the next bit brings into a bit at the pads besides the pre tap's settled step: the idle-pair kick of the final muxes, whose idle data changes from the previous bit to the next one during a bit, and the pre tap's own input change. Bits that share their own and the two previous bits are averaged, at 64 phases a bit, separately for a next bit of 1 and of 0, and their difference is taken. Once the pre tap's own step has settled, that difference is flat unless a kick rides on it. The figure is its largest deviation from its level late in the bit (0.7 to 0.8 UI after the zero crossing that opens the bit) over the body of the bit (0.15 to 0.8 UI), the worst of the eight contexts, over the settled swing of bits inside runs of three. It includes the pre tap's step where that tap is skewed, so it reads high rather than low. On the pads of CI's run of 20a0d23 it read 4.8, 3.5 and 6.7% at tt, ss and ff, and 5.36, 3.88 and 6.04% in CI's run of 7bf0276. Most of it was the off segments of the pre tap handing their floating tails between the pads whenever the next bit changed the tap's input (design notes of drv_tap, Off segments that followed the data). With the side taps' segment inputs switched by their code bits it reads 2.45, 3.41 and 1.90% (``signoff sim signoff/gialt.toml lane``, folder ``build/sim_lane``, schematic). ``measure.mid_bit_dip`` is tested on synthetic pads with a known kick.

Far end from the channel alone
------------------------------

The channel and the bench receiver are linear, and the far end at a time t depends on the pads' waveform before t minus the flight alone. The lane deck therefore runs the transistors, with the whole channel and receiver as their load, only until the last compared bit has left the pads: the end of the window less the flight (6.02 ns) plus 50 ps, 20.93 ns in place of 26.90 ns. ``far.sp`` then runs the channel and receiver alone from the same initial state, with the pads driven by ideal sources that follow the lane's 1 ps record (``pads.txt``, an XSPICE filesource), and writes ``far.txt``. Both decks take their channel, connection and receiver lines from one function, so they cannot differ.

The far run was checked on the pads of CI's tt lane of commit ed2e13b, which had run the transistors to 26.90 ns. It gave that run's far-end differential to 0.14 mV at most (0.02 mV rms) over the window, at the edges, where the two runs place their time points differently. Pads cut at 20.90 ns gave the same far end to the microvolt up to 26.90 ns, and pads cut at 20.80 ns moved it from 26.86 ns on, so 50 ps is enough margin. The near-end figures are now read while the compared bits leave the driver, a flight ahead of the window, as ibias already was.

================== ============ ================
Figure (tt)        CI, ed2e13b  near end stopped
================== ============ ================
bit errors         0 / 254      0 / 254
eye (mVppd)        81.856       81.857
eye width (UI)     0.875        0.875
settle_mv          0.433        0.381
tail current (mA)  8.032        8.028
energy (pJ/bit)    0.8141       0.8141
crossing (ps)      33.56        33.56
ngspice CPU (s)    1307         889
================== ============ ================

settle_mv moved by 0.05 mV, within the far run's 0.14 mV. The CPU times are at a load of about 9.5 (CI) and 6.5. Run: ``gialt.lane.run`` on the header, cells and trained codes of CI's tt lane, in ``build/lead/near_tt``, and the far run alone on CI's pads in ``build/lead/replay_tt``.

Time step collapse at the channel's delay line
----------------------------------------------

The first lane run on the behavioural stand-ins stalled near 4.7 ns with the time step at its floor, and a 3 ns run of the same deck finished in about a second. The lossless T lines (the channel's 6.02 ns delay and the stand-in's one-UI delays) copied every breakpoint of their inputs to their outputs, and the plane sources, clock and mux edges gave thousands of them. With ``rel=10`` on every T line the 8 ns run took 2.6 s, and the channel generator now writes ``rel=10`` on both lines. Runs: ``build/standin`` deck cut to 8 ns, with and without ``rel``.

Stand-in tap delays mismatched
------------------------------

The stand-in serialiser delayed the main and post streams through two 50 ohm lines, with a 50 ohm termination at the main node as well as the second line's input. The main stream came out at two thirds of its level with echoes, and the stand-in lane showed an eye of 10 mVppd and 0.38 UI. The termination at the main node was removed, so each line sees only a matched load, and the stand-in lane now gives 0 errors over 254 bits with 61.4 mVppd and 0.75 UI at tt (behavioural stand-ins, 1 m channel model, ``python -m gialt.lane --standin``).

No operating point for the transistor lane
------------------------------------------

The first transistor lane at tt stopped before its first time step: gmin stepping, source stepping and the transient operating point all failed, with every node at NaN. The front end with the channel found its operating point in seconds, and the serialiser alone did not find one in five minutes with its clocks held at either level, so the serialiser's ratioed latches and dividers leave the operating point without a unique solution. The lane deck now powers up from zero: both supplies ramp from 0 to vdd in 100 ps and the transient starts with ``uic``, so every latch settles as it would at power-on, and rst_n is released at 0.5 ns. Runs: ``signoff sim signoff/gialt.toml lane --corner tt`` before the change, and operating-point decks of the front end and the serialiser alone.

Lane too slow at a 0.5 ps step
------------------------------

With the time step held to 0.5 ps the tt lane had not finished after 45 CPU minutes, and a 1.5 ns cut of it took 160 s, nearly all of it in device evaluation (about 1,300 BSIM-CMG instances). The same cut took 80 s with a 1 ps limit and 58 s with 2 ps, with no rejected time points in any of them. The lane now runs with a 2 ps limit and writes its waveforms on a 1 ps grid.

Compared before it had settled
------------------------------

The first sign-off lane opened its window 10.52 ns after power-up at the bench receiver, 4.5 ns after rst_n at the driver. tail_dac's ibias (1 pF, charged from zero through its mirror alone) was still rising while the first compared period left the driver, the far-end common mode fell from 565 to 463 mV across the window, and the eye over both periods was 19.3 mVppd at tt.

A run of the same circuit at tt, long enough for a window at 18.52 ns, shows the start-up. ibias rose at a constant slope for 6 ns and was settled from about 8 ns. The supply ramp put 360 mV of common mode on the pads and into the line, and the pads fell to 260 mV while the tail current grew. That wave reached the receiver at 6 ns and came back to the pads at 12.1 ns, where the pad common mode rose to 520 mV, and the far end was within a few millivolts of 463 mV from about 16 ns.

A second run at tt, with tail_dac's start-up legs, the unit-cell driver and the replica on ibias, brought ibias to its level within 1 ns, yet a window at 14.52 ns still gave 53.3 mVppd and 17.4 mV between the periods. Until the common-mode wave came back, the pads sat at 270 mV and the bits launched then were smaller. The window now waits for that round trip (see Compared window). The bench's figures over each window of the two runs:

================== ======== ======== ======== ======== ======== ========
Run                first tail_dac      start-up legs
------------------ ----------------- -----------------------------------
Window at (ns)     10.52    18.52    10.52    14.52    18.52    20.17
================== ======== ======== ======== ======== ======== ========
bit errors         0 / 254  0 / 254  0 / 254  0 / 254  0 / 254  0 / 254
eye height (mVppd) 19.31    85.78    53.31    53.31    75.15    75.08
eye width (UI)     0.81     0.86     0.83     0.83     0.86     0.86
settle_mv          39.7     4.29     18.2     17.4     3.40     3.18
far_cm_drift_mv    27.7     5.07     7.33     6.80     6.76     6.43
ibias_drift_mv     17.5     0.26     0.02     0.06     0.03     0.003
tail_current_ma    9.64     9.20     10.10    8.95     8.77     8.71
energy (pJ/bit)    0.778    0.759    0.890    0.840    0.832    0.830
================== ======== ======== ======== ======== ======== ========

At 20.17 ns the 3.2 mV that remains is mostly the even and odd paths. At the eye's phase the bits that go from the first path to the second change by 1.2 mV on average and the others by −0.7 mV, which is about 0.9 mV of mismatch and 0.26 mV by which every level rises between the periods. The far-end common mode still creeps up by about 0.4 mV/ns through the window, which is the line's own slow common-mode tail and does not reach the differential.

Runs at tt, the earlier windows by ``gialt.lane.analyse`` on the same waveforms and the start-up plots by ``python -m gialt.eye_plot FOLDER TITLE OUT --startup``:

- ``signoff sim signoff/gialt.toml lane --corner tt`` on the tree before tail_dac's start-up legs, Sparse, copied to ``build/lane/tt_2p_sparse``
- the lane deck with KLU on copies of the later tree's cells and netlists, in ``build/lane/tt_new_klu`` (window at 18.52 ns) and ``build/lane/tt_new_klu_w20`` (20.17 ns). netlists/lane.sp had not yet taken the front end's new ports, so its copy ties rst_n to the chip reset and swing_chop and swing_strobe to vss.

Step limit of 2 ps against 1 ps
-------------------------------

The whole lane at tt was run once at each step limit on the same circuit (the first tail_dac), with Sparse, one thread and the window at 18.52 ns. The eye moved by far less than the 5% that would make the sign-off lane take the finer step, so it keeps 2 ps.

==================== ========= ========= ========
Figure               2 ps      1 ps      change
==================== ========= ========= ========
bit errors           0 / 254   0 / 254
eye height (mVppd)   85.78     85.82     +0.05%
eye width (UI)       0.859     0.844     −1.8%
settle_mv            4.29      4.42
energy (pJ/bit)      0.7587    0.7584    −0.04%
crossing margin (ps) 34.60     34.48
CPU time             1164 s    1851 s
==================== ========= ========= ========

The width moved by one phase step of the eye search (1/64 UI). The far-end waveforms of the two runs differ by 2.0 mV at most and 0.95 mV rms over the window. Runs: ``signoff sim signoff/gialt.toml lane --corner tt`` and ``signoff sim signoff/gialt.toml lane_fine --corner tt`` (``python -m gialt.lane --max-step 1p``), copied to ``build/lane/tt_2p_sparse`` and ``build/lane/tt_1p_sparse``.

A 3 ps step limit was tried on the stopped near end at tt and not taken. It saved 15% of ngspice's CPU time (752 s against 889 s) but moved the eye by −0.5% (81.46 mVppd) and settle_mv to 0.54 mV, ten times the movement from 2 ps to 1 ps. Run: ``build/lead/near_tt_3p``.

Several threads a run
---------------------

The first lane deck set no num_threads, and a 2 ns cut of the lane took 83 CPU s in 47 s, because ngspice evaluated the OSDI devices on several threads. The deck now sets ``num_threads=1`` in its control block before the run, and the CPU time of every run below is within 3% of its wall time (other runs shared the machine).

The 2 ps deck was then run again with ``.options klu``. Its far-end waveform differs from the Sparse run's by 0.7 uV at most over the window, and every figure agrees to four digits or more, so the lane now runs with KLU (``--sparse`` goes back to Sparse).

=================================== ====== ======== ========= ==================
Run at tt                           Solver CPU time Wall time eye height (mVppd)
=================================== ====== ======== ========= ==================
first tail_dac, 2 ps, 552 bit times Sparse 1164 s   1189 s    85.7787
first tail_dac, 2 ps, 552 bit times KLU    968 s    973 s     85.7786
first tail_dac, 1 ps, 552 bit times Sparse 1851 s   1883 s    85.8222
start-up legs, 2 ps, 552 bit times  KLU    1202 s   1207 s    75.15
start-up legs, 2 ps, 579 bit times  KLU    1118 s   1119 s    75.08
=================================== ====== ======== ========= ==================

Runs: the KLU run is the deck of ``build/lane/tt_2p_sparse`` with ``.options klu`` added, on copies of its header, cells and netlists, in ``build/lane/tt_2p_klu``.

Even and odd paths apart at ss
------------------------------

At ss the settled lane gave 52.3 mVppd and 0.78 UI with settle_mv at 13.7 mV, against 3.2 mV at tt. The difference does not shrink across the window (the largest in each block of 16 bits lies between 9.2 and 13.8 mV), ibias holds within 0.002 mV, and the levels rise by only 0.7 mV between the periods. The far-end zero crossings of the two half-rate paths sit 5.1 ps apart at ss against 1.0 ps at tt, so the eye has two groups of edges and the bits of one path are sampled nearer their edge. This is the duty error of clk8g at the hand-set dcc_code of 64, which the lane does not train, so the lane_settle row (4 mV) is unmet at ss until the codes come from the logic. Run: ``build/lane/ss_new_klu_w20``.

Channel common mode charging through the window
-----------------------------------------------

Powered up from zero with ``uic``, the 1 m channel and the bench receiver start with every node at 0 V, and the line then draws common-mode current from the pads for over 80 ns at tt (10.2 mA until 12 ns, 1.3 mA at 20 ns and 0.38 mA at 80 ns, in a run of the front end and the channel alone). Through the compared window the pads sat low, the driver's tail node near 0.12 V, and its tail current about 10% under its settled value, and the tail current read from the near-end common mode included the line's charging current. The lane now starts the channel and the receiver at the common mode that the driver will settle to, vdd less 25 ohm × res_scale times the tail current that the replica run gives for the trained code. ``gialt.channel_state`` takes every internal node of the channel from an operating point of the channel alone with both pads at that level, and starts its T lines with the same voltage and no current. A run of the channel alone driven through 50 ohm a side then holds its far end at 0.5000 V from the first nanosecond, where the uncharged channel was still at 0.4844 V after 59 ns. The start-up pulse of the supply ramp still crossed the line once and returned to the pads at twice the flight, until the channel was joined late (see Why the channel is joined late).

With the codes trained by the logic on the model, the lane bench gave (``signoff sim signoff/gialt.toml lane --corner C``, schematic, runs in ``build/integ/lane_C``):

================== ======== ======== ========
Figure             tt       ss       ff
================== ======== ======== ========
dcc_code           65       64       64
tail_code          29       27       40
settle_mv          0.52     0.40     0.46
far_cm_drift_mv    0.014    0.059    0.005
tail_current_ma    8.04     6.99     9.60
aim_current_ma     7.99     6.95     9.51
eye_height_mvppd   81.7     65.3     92.7
eye_width_ui       0.875    0.859    0.891
================== ======== ======== ========

At ss the two periods now differ by 0.40 mV at dcc_code 64, against 13.7 mV in the run of the section above at the same code. Between the two runs both the channel's start and the clock path changed (the corrector and the clock buffer were redesigned, and the clock path's duty error at code 64 at ss went from −3.5 ps to −0.05 ps, doc/notes/ck_buf.rst), so the 13.7 mV is not assigned to either cause alone.
