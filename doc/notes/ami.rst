AMI transmitter
===============

The IBIS-AMI view of the lane is the IBIS file ``ibis/gialt.ibs``, whose
``[Model] gialt_tx`` gives the driver's analog part with taps off, and the
algorithmic transmitter ``ibis/gialt_tx.cpp`` with its parameter file
``ibis/gialt_tx.ami``. The algorithmic part is the driver's three-tap FIR of 64
tail units. The pre and post pairs connect crosswise to the loads, so their
weights subtract, and the analog column is the driver with all 64 units on
main:

.. math::

   y[n] = -\frac{pre}{64}\,x[n] + \frac{main}{64}\,x[n - N] - \frac{post}{64}\,x[n - 2N]

where N is the number of samples in a bit. The main cursor comes one bit after
the pre-cursor, so every response leaves the model one bit later than it came
in.

``AMI_Init`` applies the FIR to the first column of the impulse matrix
(Init_Returns_Impulse True) and ``AMI_GetWave`` to the waveform (GetWave_Exists
True), keeping the last 2N input samples between calls. Both take the bit time
as a whole number of sample intervals and refuse any other. The model is plain
C++17 with C linkage and is built with ``g++ -O2 -shared -fPIC``.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Usage, type
     - Range (default first)
     - Meaning
   * - tx_pre
     - In, Integer
     - 2, 0 to 22
     - pre-cursor units, subtracted
   * - tx_main
     - In, Integer
     - 44, 42 to 64
     - main-cursor units
   * - tx_post
     - In, Integer
     - 18, 0 to 22
     - post-cursor units, subtracted

The defaults are the 1 m preset. ``AMI_Init`` enforces the rule of the register
block, main = 64 − pre − post and pre + post ≤ 22, with no tap negative. A
setting that breaks it, a missing or repeated tap, or a value that is not an
integer is refused: ``AMI_Init`` returns 0, leaves the impulse response as it
was, and its message reads ``gialt_tx refused:`` with the reason (for instance
``pre 12 + post 11 = 23 exceeds 22 units``). An accepted setting gives the
message ``gialt_tx taps pre 2 main 44 post 18``, which ``model/ami.py`` checks
against the taps it asked for.

The reserved parameters are AMI_Version 7.0, Init_Returns_Impulse True,
GetWave_Exists True, Max_Init_Aggressors 0 (only the victim's column is
filtered) and Ignore_Bits 2 (the first two bits of GetWave meet a zero
history).

Analog part
-----------

``model.ami.analog(path, column)`` reads one column of the IBIS file (typ at tt,
min at ss, max at ff) through pyibis-ami's IBIS parser, which gives the V-I
tables, C_comp, [Voltage Range] and the [Algorithmic Model] files. The parser
passes over the V-t tables, so ``model/ami.py`` reads [Rising Waveform] and
[Falling Waveform] itself. Each table is referenced to the column's own rail.

Each pin draws

.. math::

   I(V, t) = I_{clamp}(V) + k(t)\,I_{pulldown}(V)

into the pin, with k = 0 in the high state and 1 in the low state ([Pullup] is
zero and must be). The pair is linearised at the common mode V0 where
I_clamp(V0) + I_pulldown(V0)/2 = 0, which is where both pins sit when the far
end has no common-mode load. At V0 the tail current is I_pulldown(V0) and each
pin's conductance G is the slope of I_clamp + I_pulldown/2. The driver is then a
differential Norton source with the port admittance (G + jωC_comp)/2.

The switching coefficient of each V-t table follows from the fixture's current:

.. math::

   k(t) = \frac{(V_{fixture} - V)/R_{fixture} - C_{fixture}\,dV/dt - I_{clamp}(V) - C_{comp}\,dV/dt}{I_{pulldown}(V)}

It must start and end within 0.1 of its rails (1 to 0 rising, 0 to 1
falling), or the V-I and V-t tables are judged inconsistent and the eye fails.
Each coefficient is scaled to its settled ends and the tables of one direction
are averaged. All tables count from the same switching instant. For a 0 to 1
data step the p pin rises while the n pin falls, so the Norton current p less n
steps from −I to +I as I·(k_falling − k_rising).

Its derivative drives the same channel and far end as the statistical model
(``link.channel_s``, ``mixed_mode``, ``transimpedance`` with ``R_FAR`` and
``C_FAR``, and ``apply`` with the line's pure delay taken out), on a 10 MHz grid
up to the Nyquist frequency of the 1/64 UI sample step. The result is the far
end's impulse response in V/s for the AMI stimulus, which steps from −0.5 to
+0.5 where the Norton current steps from −I to +I.

Eye
---

``model.ami.corner_eye(corner, pre, post, folder)`` builds the model into
folder, passes the analog impulse response, padded by two UI so that the post
tap's end stays on the row, to ``AMI_Init`` through pyibis-ami's ``AMIModel``,
and takes the pulse response of one bit from the filtered impulse response.
GetWave then filters whole PRBS-7 periods of ±0.5 (from ``gialt.prbs``) in calls
of 100 bits, which do not divide the period, and the result is convolved with
the same analog impulse response. Two periods are measured once the response of
the first bit has died out, which is after ⌈(L/64 + 2)/127⌉ periods for an
impulse response of L samples. The eye height and width are taken with
``gialt.measure.eye`` from half a UI before the pulse peak, as
``link.prbs_eye`` does for the statistical model.

The Init path gives the same two periods through ``link.pattern_wave``. Both
paths are the same linear filter, so the two far-end waveforms must agree to 1
µV or the eye fails. The GetWave eye is the figure that is reported.

The lane bench builds the model into its own run folder (``$SIGNOFF_DIR/ami``),
computes the AMI eye with the trained pre and post codes before the transistor
lane runs, and prints ``ami_height_error_pct`` and ``ami_width_error_pct``
against the lane's ``eye_height_mvppd`` and ``eye_width_ui``, with the AMI eye
itself (``ami_eye_height_mvppd``, ``ami_eye_width_ui``) and the largest Init
and GetWave difference (``ami_init_getwave_difference_mv``).

Figures
-------

The figures below are those of bench lane in the CI run of commit 021c960
(schematic, wire_scale 2). The AMI eye is the model's, computed by
``model.ami.corner_eye`` in that bench with the taps that the logic trained
(pre 2, post 18, the 1 m preset, at every corner) on ``ibis/gialt.ibs`` as
written by bench ibis (``signoff sim signoff/gialt.toml ibis --corner
tt,ss,ff``, schematic, wire_scale 2). The transistor eye and the statistical
model's eye come from the same lane runs. Agreement is
|AMI − transistors| / transistors. The same figures were first computed by hand
on the lane figures of the CI run of commit d27bbbf, which are equal to the
last digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - IBIS column, tail current at the common mode (mA)
     - 7.97
     - 6.39
     - 9.56
   * - AMI eye height (mVppd, model)
     - 87.2
     - 74.7
     - 95.4
   * - AMI eye width (UI, model)
     - 0.891
     - 0.891
     - 0.891
   * - transistor lane eye height (mVppd, schematic)
     - 81.8
     - 65.4
     - 92.0
   * - transistor lane eye width (UI, schematic)
     - 0.875
     - 0.859
     - 0.891
   * - statistical model eye height (mVppd, model)
     - 78.6
     - 63.9
     - 87.1
   * - statistical model eye width (UI, model)
     - 0.875
     - 0.875
     - 0.859
   * - AMI height against the transistors (%), limit 20
     - 6.6
     - 14.3
     - 3.7
   * - AMI width against the transistors (%), limit 20
     - 1.8
     - 3.6
     - 0.0
   * - largest Init and GetWave difference at the far end (mV)
     - 1.1e-12
     - 0.9e-12
     - 2.0e-12

Init and GetWave give the same eye to the last digit at every corner. The
figures above are on the IBIS file whose C_comp is twice the pair's
differential capacitance from 4 to 8 GHz (235, 239 and 235 fF at tt, ss and
ff).

AMI eye above the transistors
-----------------------------

The first IBIS file took C_comp from one pin in the high state with pad_n on its
own load (196 fF at tt, 98 fF across the pair), and the AMI eye read 8.0%, 13.1%
and 6.4% over the transistor lane at tt, ss and ff, against 2 to 5% for the
statistical model. The edge of the IBIS column is faster than the lane's (20-80%
of a one-bit pulse into 100 ohm of 7.8 ps against 10.7 ps at tt), but slowing
the Norton edge by a 4 ps rms Gaussian moves the eye by 1.2 mV or less at every
corner, so the edge is not the cause. A pin alone misses the coupling of the two
pins through their shared tail. Bench ibis now takes C_comp from the pair's
differential admittance, 118 to 120 fF across the pair from 4 to 8 GHz at every
corner, and the AMI eye reads 6.6%, 14.3% and 3.7% over the transistors.

What remains is the driver's port admittance below about 3 GHz. The running
driver's differential port in the model's pulse bench holds 161 fF across the
pair at 1 GHz at tt and 159 fF at ss and ff, where the tail node's slow path
adds capacitance and conductance, and one C_comp can't hold a capacitance that
falls with frequency. With that measured port admittance in place of the IBIS
column's (G + jωC_comp)/2, and nothing else changed, the AMI eye becomes 82.9,
68.7 and 92.5 mVppd at tt, ss and ff, 1.3%, 5.0% and 0.5% from the
transistors. The rows are met either way. Runs: ``model.ami`` by hand on
``ibis/gialt.ibs`` and on the pulse records of the CI run of d27bbbf.

Post tap cut off the Init row
-----------------------------

The first Init and GetWave far-end waveforms differed by 2.4 µV at tt. AMI_Init
writes its result over the impulse row in place, so the post tap's copy of the
last two UI of the response fell off the end of the row, while GetWave's
convolution kept it. The analog impulse response is now padded by two UI of
zeros before Init, and the two waveforms agree to about 1e-12 mV.

An undelayed line in the known-answer test
------------------------------------------

The first known-answer test put an ideal matched line of 4 ns in place of the
channel and read 149.7 mVppd where 150 mVppd was worked by hand. ``link.apply``
takes the response at the first grid point, 10 MHz, for the DC point, which
holds once the line's pure delay is taken out, as it is for the real channel. A
4 ns delay left in the response turns that point by 0.25 rad, and the DC error
spreads over the whole period as a pattern-dependent offset of 0.3 mV. The test
now uses a matched 6 dB pad with no delay, whose eye is exact to the last digit.
