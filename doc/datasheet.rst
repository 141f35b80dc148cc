Gialt datasheet
===============

Gialt is a 16 Gb/s NRZ transmitter lane for the uplink of the pixel-detector
readout chip. It takes a 32-bit word at 500 MHz, serialises it through a CMOS
double-data-rate tree and three CML 2:1 muxes, and drives 1 m of low-mass flex
cable through a three-tap nMOS CML driver. The half-rate 8 GHz clock is
distributed in CMOS and drives the CML muxes' clocked switches directly, and a
duty-cycle corrector removes the duty distortion of that clock. A replica bias
holds the muxes' swing at 0.6 of vdd whatever the resistors' spread. The lane trains
itself after reset. Its logic sets the corrector code on a chopped duty detector
and the driver's tail current on a chopped swing replica, and then sends PRBS-7,
PRBS-31 or the user's words.

Gialt is built in the ASAP7 PDK at 0.7 V. It is a pre-layout design on the
kit's predictive models. No analog block is drawn, and in place of a layout
every wire load of the final muxes and the driver is doubled. The only layout is
the logic's routed flow. Every figure in this datasheet says whether it comes
from the model, the schematic or that layout.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply vdd (and vdd_gbx)
     - 0.7 V ± 5%
   * - temperature
     - −30 to 85 °C
   * - line rate
     - 16 Gb/s NRZ, UI 62.5 ps
   * - input word
     - 32 bits at 500 MHz, word bit 0 sent first
   * - clock input
     - 8 GHz differential on ck8_p and ck8_n, 45% to 55% duty, DC-coupled from a 50 ohm source with its common mode at vdd/2, 0.4 V peak to peak a side and 20 ps edges, as the lane and dcc benches drive it. ck_rx is self-biased and sets no input common mode of its own, so the source must hold it near vdd/2. A CML-level clock, with its common mode near vdd, fails with no clock or with a duty error beyond the corrector's reach.
   * - bias input
     - 40 µA into iref from the chip's bias block
   * - channel
     - 1 m of flex, 14 dB at 8 GHz differentially, with 150 fF of pad and ESD a side at the driver
   * - far end
     - bench receiver, 100 ohm differential and 150 fF a side

The corners are those of the specification's locked rows. Resistors and
capacitors are ideal and carry the specification's spread through res_scale and
cap_scale, wire loads included. ASAP7 slows with heat at 0.665 V, so the slow
corner is hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - res_scale
     - cap_scale
   * - tt
     - tt
     - 0.70
     - 25
     - 1.00
     - 1.00
   * - ss
     - ss
     - 0.665
     - 85
     - 1.15
     - 1.10
   * - ff
     - ff
     - 0.735
     - −30
     - 0.85
     - 0.90

Block diagram
-------------

::

   word[31:0] @500 MHz
     gearbox output flops (kit DFFHQNx1, clk2g)       8 x 2 Gb/s
     8:4 CMOS DDR muxes (clk2g)                       4 x 4 Gb/s
     4:2 CMOS DDR muxes (clk4g_i even, clk4g_q odd)   2 x 8 Gb/s
     tap-alignment latches (clk8g)                    pre, main, post, 1 UI apart
     3 CML 2:1 muxes, clocked switches (clk8g)        16 Gb/s
     nMOS CML driver, segmented tails, 50 ohm loads, pad 150 fF
     1 m flex (14 dB at 8 GHz)  ->  bench receiver, 100 ohm, 150 fF

   ck8_p/ck8_n (50 ohm) -> ck_rx -> dcc (7-bit) -> ck_buf -> clk8g_p/n -> duty_det
   rst_n -> rst_sync (clk8g) -> div2 -> clk4g_i/q -> div2 -> clk2g -> logic (rtl/)
   tail_dac -> ibias -> driver taps and replica

The even 4:2 mux runs on the first divider's slave output and the odd one on its
master latch, so each first tap latch sees a window of about 110 ps. The pre and
post pairs of the driver connect crosswise to the loads, so their weights
subtract from main. The main tap has 42 fixed units and a 5-bit code of further
units. Pre and post take their units from main, so main is always
64 − pre − post and its code is 22 − pre − post. Each segment of the pre and
post taps takes its input through a switch closed by its code bit, so a segment
that is off holds its pair shut and its idle tail is not handed between the
pads with the data. The dividers are
reset from rst_n through rst_sync on clk8g and never by the logic, which runs on
the clock that they make.

Ports
-----

The lane (``netlists/lane.sp``, subcircuit ``lane``) and the logic
(``rtl/gialt_logic.sv``, module ``gialt_logic``) together make the IP. These are
its ports to the chip.

.. list-table::
   :header-rows: 1

   * - Name
     - Direction
     - Width
     - Domain
     - Meaning
   * - ck8_p, ck8_n
     - in
     - 1 each
     - 8 GHz clock
     - half-rate clock, differential, from a 50 ohm source
   * - rst_n
     - in
     - 1
     - asynchronous
     - chip reset, active low, released through rst_sync on clk8g to the dividers and through two flops on clk2g to the logic
   * - word
     - in
     - 32
     - word_clk
     - user word, sampled on the falling edge of word_clk
   * - word_clk
     - out
     - 1
     - clk2g
     - 500 MHz word clock, high for two clk2g cycles and low for two
   * - reg_we, reg_addr, reg_wdata
     - in
     - 1, 4, 8
     - clk2g
     - register write, taken at the rising edge of clk2g
   * - reg_rdata
     - out
     - 8
     - clk2g
     - register selected by reg_addr, combinational
   * - done
     - out
     - 1
     - clk2g
     - bring-up finished and the data step running
   * - iref
     - in
     - 1
     - analog
     - 40 µA reference current into tail_dac
   * - pad_p, pad_n
     - out
     - 1 each
     - 16 Gb/s
     - driver output, 50 ohm to vdd a side, 150 fF of pad and ESD a side
   * - vdd
     - supply
     - 1
     - 0.7 V
     - every analog block
   * - vdd_gbx
     - supply
     - 1
     - 0.7 V
     - the gearbox output flops alone, left out of the energy figure
   * - vss
     - supply
     - 1
     - 0 V
     - ground

The logic and the lane meet at these nets. The lane's code inputs are
static pins (dcc0 to dcc6 and so on), tied to the logic's buses bit by bit.

.. list-table::
   :header-rows: 1

   * - Logic port
     - Direction at the logic
     - Width
     - Lane pins
     - Meaning
   * - clk2g
     - in
     - 1
     - clk2g
     - 2 GHz clock of the logic from the second divider, made from the corrected clock
   * - planes
     - out
     - 8
     - p0 to p7
     - bit planes to the gearbox flops, plane j of cycle k is serial bit 8k + j
   * - dcc_code
     - out
     - 7
     - dcc0 to dcc6
     - corrector code, 64 at reset
   * - det_chop, det_strobe
     - out
     - 1 each
     - det_chop, det_strobe
     - duty detector's chop state and strobe
   * - det_out
     - in
     - 1
     - det_out
     - duty detector's decision
   * - tail_code
     - out
     - 6
     - tail0 to tail5
     - tail reference code, 32 at reset
   * - swing_chop, swing_strobe
     - out
     - 1 each
     - swing_chop, swing_strobe
     - swing comparator's chop state and strobe
   * - swing_cmp
     - in
     - 1
     - swing_cmp
     - swing comparator's decision
   * - pre, post
     - out
     - 5 each
     - pre0 to pre4, post0 to post4
     - pre and post tap units
   * - main
     - out
     - 5
     - main0 to main4
     - main tap code, the units beyond the tap's 42 fixed ones, 22 − pre − post

Registers
---------

Registers are 8 bits wide and are written at the rising edge of clk2g.
Unlisted addresses read 0 and ignore writes.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Reset
     - Access
     - Legality rule
   * - 0x0
     - CTRL
     - [0] data_sel (0 PRBS, 1 user word), [1] prbs31 (0 PRBS-7, 1 PRBS-31), [3:2] preset (0 taps off, 1 1 m, 2 18 dB), [4] retrain
     - 0x04
     - rw, retrain reads 0
     - preset 3 is refused. A legal write loads the preset's taps, and with bit 4 set restarts the bring-up from the duty step.
   * - 0x1
     - PRE
     - [4:0] pre units
     - 2
     - rw
     - refused if pre + post would exceed 22
   * - 0x2
     - POST
     - [4:0] post units
     - 18
     - rw
     - refused if pre + post would exceed 22
   * - 0x3
     - MAIN
     - [6:0] main units
     - 44
     - r
     - always 64 − pre − post, written with pre and post, and 42 more than the main bus
   * - 0x4
     - DCC_CODE
     - [6:0] corrector code
     - 64
     - r
     - set by the duty loop
   * - 0x5
     - TAIL_CODE
     - [5:0] tail reference code
     - 32
     - r
     - set by the swing loop
   * - 0x6
     - STATUS
     - [0] done, [1] duty_done, [2] swing_done, [5:3] sequencer step
     - 0
     - r
     -
   * - 0x7
     - FLAGS
     - [0] illegal_write, [1] dcc_timeout, [2] dcc_range, [3] swing_timeout, [4] swing_range
     - 0
     - r, write 1 to clear
     - a flag raised in the cycle of the write that clears it stays set
   * - 0x8
     - DCC_WAIT
     - clk2g cycles from a dcc_code change to the next strobe
     - 64
     - rw
     - 0 acts as 1
   * - 0x9
     - SWING_WAIT
     - clk2g cycles from a tail_code change to the next strobe
     - 32
     - rw
     - 0 acts as 1
   * - 0xA
     - DITHER
     - dither comparisons in each chop state
     - 8
     - rw
     - 0 acts as 1

A refused write changes no register and sets FLAGS.illegal_write. The presets
are chosen on the channel model for the widest eye at ss and are generated into
``rtl/presets_pkg.sv`` by ``channel/preset.py``.

.. list-table::
   :header-rows: 1

   * - CTRL.preset
     - Channel
     - pre
     - post
     - main units
     - main code
   * - 0
     - taps off
     - 0
     - 0
     - 64
     - 22
   * - 1 (reset)
     - 1 m, 14 dB at 8 GHz
     - 2
     - 18
     - 44
     - 2
   * - 2
     - 18 dB at 8 GHz
     - 1
     - 21
     - 42
     - 0

Bring-up
--------

The lane brings itself up after rst_n. No register write is needed for the 1 m
cable.

1. Hold rst_n low with ck8_p and ck8_n running, then release it. The dividers
   leave reset through rst_sync on clk8g, and the logic leaves reset on the
   second clk2g edge after that. The reset step sets dcc_code 64, tail_code 32,
   the 1 m preset's taps, and PRBS-7 on the data path.
2. Duty loop. dcc_cal runs a binary search of dcc_code on det_out with the
   detector straight, dithers around the result, repeats with the detector
   swapped and writes the mean of the dithered codes. Each comparison waits
   DCC_WAIT cycles (three detector time constants at reset) after a change.
3. Swing loop. swing_cal runs the same chopped search of tail_code on swing_cmp,
   waiting SWING_WAIT cycles after each change for tail_dac's ibias node and the
   replica.
4. Taps. The taps of the preset loaded at reset stay in place. Another cable
   takes a CTRL write of its preset, or PRE and POST writes within the rule
   pre + post ≤ 22.
5. Data. done rises and the gearbox sends the source that CTRL selects. Set
   CTRL.data_sel to send the user's words, which are sampled on the falling
   edge of word_clk.

With the reset registers the duty step takes 2139 clk2g cycles (1.07 µs)
against a time-out of 4544 (2.27 µs), and the swing step 1100 cycles (0.55 µs)
against 2340 (1.17 µs). On the model at tt the whole bring-up ends about 1.6 µs
after rst_n (see the training trace below).

A step that runs to its time-out raises its time-out flag, and its range flag
as well if the search came to rest on an end code (dcc_range for an input duty
beyond the corrector's reach, swing_range for a swing that tail_dac cannot
reach). The sequence then goes on with the code where the search stopped, so
done can be high with duty_done or swing_done low. Software must read FLAGS as
well as done, and FLAGS must read 0 before the link is used.

Specification
-------------

The rows below are every row of the specification's locked limits and of the
project's own, with their figure at each corner. They are generated from the
values.csv of a whole ``signoff run`` by ``python -m gialt.datasheet`` (``make
datasheet``). The lane's figures come from 254 compared bits, two PRBS-7
periods, a corner. A transient run proves no low error rate, and the 1e-12 eye
is an estimate of the statistical model with the jitter and noise it names.
The last table splits the lane's supply by block group over the compared window.
Each group has a supply of its own in the lane deck, and energy_pj_per_bit is
the sum of the groups' power divided by 16 Gb/s. The gearbox flops' own supply
is left out.

.. include:: datasheet_rows.rst

Unmet and pending rows
~~~~~~~~~~~~~~~~~~~~~~

Every row that is not met or not measured stands in the project's pending list
with its reason.

- dcc_narrowest_phase is unmet at tt and ff. The narrowest corrector output
  phase over every code is 28.3 ps at tt and 27.5 ps at ff with a 35% input,
  and 29.0 and 28.6 ps with a 65% input, against 30 ps. No code loses a pulse
  at any corner, and ss gives 35.2 and 33.9 ps. Three attempts are recorded in
  the design notes of dcc and ck_buf (a new corrector, an slvt clock buffer,
  then a minimum-phase stage in the corrector). The stage's width is a gate
  delay that spreads about 2:1 from ss to ff. The loads need 22 ps at tt and
  18 ps at ff, which the phases there clear.

- tail_dac_span is unmet at every corner and crossed condition. The driver
  current at code 63 is 1.61 to 1.82 times that at code 0 against 1.9, because
  the driver compresses the top of the range, most at ss. Three attempts are
  recorded in the design note of tail_dac. The last reached the span with 50
  fixed steps in place of 67 but gave steps of up to 1.92% near code 0 against
  the 1.5% step of tail_dac, so it was not kept. The trained code still sits
  13 or more codes from either end.
- lane_settle is unmet at ss (2.09 mV against 2 mV). One half-rate path's bits
  read about 0.6 mV larger than the other's, because the clock at the final
  muxes keeps 0.35 ps of duty error at the code that the logic finds on the
  model. Hand runs of the lane at ss give 1.12 mV one code lower (design notes
  of the lane deck).

The pending list also holds items that are not rows. The model bench does not
measure the serialiser's blocks (they reach the model only through the lane),
the corrector's curve reads the duty error at ff about 0.045 ps under a 1 ps
run, the calibration blocks draw 1.71 mW at tt against the plan's 0.8 mW,
cml_bias settles in 1.10 ns at ss with low passives against about 1 ns,
tail_dac's start-up leg matches the dac only at code 32, and the cml_mux
bench's baseline at the crossing misreads its launch slots at ff with high
passives.

Codes found
~~~~~~~~~~~

The logic found these codes on the model of each corner in the CI run of commit
9778d98, and the transistor lane of that run ran with them (schematic, wire
loads doubled).

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - dcc_code
     - 66
     - 67
     - 66
   * - tail_code
     - 24
     - 13
     - 37
   * - pre / post / main
     - 2 / 18 / 44
     - 2 / 18 / 44
     - 2 / 18 / 44

Wire loads
----------

.. include:: wire_scale.rst
   :start-line: 3

Eye at the bench receiver
-------------------------

.. figure:: img/eye_tt.png

   Far-end differential waveform folded on two UI at tt (schematic, wire loads
   doubled, codes of the logic), over the two compared PRBS-7 periods. Bench
   lane in the CI run of commit 9778d98, plotted by ``python -m gialt.eye_plot``.

.. figure:: img/eye_ss.png

   The same at ss, from the same run.

.. figure:: img/eye_ff.png

   The same at ff, from the same run.

.. figure:: img/contour_tt.png

   Contours of the statistical eye at tt (model) at bit error ratios of 1e-6,
   1e-9 and 1e-12, with 0.5 ps rms jitter and 1 mV rms noise, through the 1 m
   channel. The pulse record is the one that bench lane left at tt in the same
   CI run (its ``model/pulses_1m`` folder), plotted by ``python -m
   gialt.datasheet_plots contour``. The 1e-12 contour opens 60.6 mVppd and
   0.621 UI, which is the model bench's eye_height_1e12 figure in that run.

Training
--------

.. figure:: img/training_tt.png

   dcc_code and tail_code at each comparison of the logic's bring-up at tt, on
   the model built from the corner's own block runs (RTL in Icarus under
   cocotb, model plant). The markers give the chop state and the dashed line
   the code written. Bench lane in the CI run of commit 9778d98 (its
   ``train_1m/result.json``, whose trace ``verif/harness.py`` records), plotted
   by ``python -m gialt.datasheet_plots training``.

In each chop state the duty loop dithers between codes 65 and 66 and the swing
loop between 23 and 24. The means of the dithered codes, 66 and 24, are written.

Channel
-------

The channel is the project's own coupled differential RLGC model of the flex
with skin-effect and dielectric loss, scaled so that 1 m loses 14 dB at 8 GHz
differentially. Its odd-mode impedance is 50 ohm and its even-mode impedance
55.3 ohm. The same line at 1.286 m loses 18 dB for the stretch row. No
compliance with a standard is claimed.

.. figure:: img/channel_loss.png

   Sdd21 of the channel model at 1 m and at the 18 dB length (model), plotted by
   ``channel/generate.py``.

``channel/channel_1m.s4p`` is the 1 m line as a single-ended 4-port Touchstone
file in 50 ohm, real and imaginary parts, from 0 to 40 GHz in 20 MHz steps. Its
ports are 1 near end p, 2 near end n, 3 far end p and 4 far end n, so
Sdd21 = (S31 − S32 − S41 + S42) / 2. It is generated by
``channel/generate.py`` (``make channel-write``) beside the SPICE views
``channel_1m.sp`` and ``channel_18db.sp``, and it holds the line itself, not the
SPICE view's vector fit. Each SPICE view is within 1e-5 of the line on every
S-parameter up to 40 GHz and keeps its largest singular value at or under
1 − 0.5e-6, so that it stays passive whatever host wrote it. ``make channel``
holds the committed views to a fresh run of the generator (design note Channel
views).

IBIS-AMI model
--------------

The IBIS-AMI view is three files in ``ibis/``:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - gialt.ibs
     - IBIS 7.0, component gialt, differential pin pair txp and txn (the lane's
       pad_p and pad_n) of model gialt_tx, typ, min and max columns from tt, ss and ff, generated by bench
       ibis (``make ibis``)
   * - gialt_tx.ami
     - AMI parameters: tx_pre, tx_main and tx_post in tail units, default the
       1 m preset (2, 44, 18)
   * - gialt_tx.cpp
     - the algorithmic transmitter, built by ``make ami`` into gialt_tx.so with
       g++ (C++17, no machine-specific flags)

The analog columns are the transistor driver at the tail code that the logic
trained on each corner's replica (29, 27 and 39 at tt, ss and ff), with the
taps off and all 64 units on main. A CML pin has no high-impedance state, so
[POWER Clamp] holds the whole high-state pin current, [Pullup] is zero and
[Pulldown] holds the low-state current less the high-state current. C_comp is
twice the pair's differential capacitance from 4 to 8 GHz (235, 239 and 235 fF),
which holds the pad, the load, the drains and the pins' coupling through their
shared tail. The waveforms are taken into 50 ohm to vdd and to ground. The lane
has no package, so the package values are zero and a board team adds its own.

The algorithmic model is the driver's three-tap FIR of 64 tail units, with the
pre and post weights subtracted:

.. math::

   y[n] = -\frac{pre}{64}\,x[n] + \frac{main}{64}\,x[n - N] - \frac{post}{64}\,x[n - 2N]

where N is the number of samples in a bit. AMI_Init applies it to the impulse
response and AMI_GetWave to the waveform. A setting that breaks the register
block's rule (main = 64 − pre − post and pre + post ≤ 22) is refused with a
message. pyibis-ami 10.1.0 parses gialt.ibs and gialt_tx.ami without an error.

The lane bench computes the AMI eye at each corner with the trained taps through
the same 1 m channel and bench receiver as the statistical model, measures it
on the same PRBS-7 pattern with the transistor lane's eye measurement, and
prints its agreement with the transistors (rows ami_height_agreement and
ami_width_agreement). The AMI eye reads above the transistors because one C_comp
can't hold the driver's port admittance below about 3 GHz, where the tail
node's slow path adds capacitance (the design notes of the AMI transmitter give
the figures).

Logic layout
------------

The logic is the only layout of the IP. It goes through the stock OpenROAD flow
of the asap7 platform by bench flow (``make flow``): synthesis at the slow
corner, repair at the slow and fast corners together, a 5% on-chip-variation
derate on every cell and net in its constraints, and routing to the end. The
bench times the routed result with both corners loaded and the flow's extracted
parasitics, and measures the derate on the worst paths against the same paths
with the derate unset. Its figures stand in the row table above. The die is
30.9 µm by 30.9 µm at 45% core utilisation, with 3,213 cells (309 flops) in CI's run
of commit cc1987a, and
repair may use lvt and slvt cells. The design notes of the flow give the
floorplan, the port budgets and the corners.

Plots
-----

``make datasheet`` regenerates the row tables and every plot of a run from the
run folder of a whole ``signoff run``. The channel plot and the Touchstone file
come from ``make channel-write``.

.. list-table::
   :header-rows: 1

   * - Plot
     - Generator
     - Input
   * - img/eye_tt.png, img/eye_ss.png, img/eye_ff.png
     - ``python -m gialt.eye_plot``
     - bench lane's ``lane/lane.txt`` at each corner
   * - img/contour_tt.png
     - ``python -m gialt.datasheet_plots contour``
     - bench lane's ``model/pulses_1m`` at tt
   * - img/training_tt.png
     - ``python -m gialt.datasheet_plots training``
     - bench lane's ``train_1m/result.json`` at tt
   * - img/channel_loss.png
     - ``channel/generate.py``
     - the channel model
