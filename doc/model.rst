Link model
==========

The link model predicts the far-end eye of the lane from the front end's own
transistors at one corner. One transient run measures the pulse response of each
driver tap through its own CML mux and wiring into a known load. Each response is
turned into the driver's Norton current, carried through the channel's
S-parameters to the bench receiver, and the taps are summed into the pulse
response of one data bit. The model then gives the PRBS-7 eye, for comparison
with the transistor lane, and a statistical eye at a bit error ratio of 1e-12.
The code is ``model/pulses.py`` (measurement) and ``model/link.py`` (channel and
eyes).

Pulse measurement
-----------------

``pulses.measure(header, netlist, folder, codes)`` runs the front end
(``netlists/frontend.sp``) at the corner of the header, with the tail code and
the pre and post codes given (main takes the rest of the 64 units). The bench
drives it as the lane does.

.. list-table::
   :header-rows: 1

   * - Input
     - Drive
   * - clk_p, clk_n
     - 8 GHz pulses with 12 ps edges through 50 ohm and two inverters, clk_p high in even slots
   * - data pairs
     - 12 ps edges through 50 ohm and two inverters, each input changing in the middle of the slot before its bit and holding for two slots, as the tap latches present it
   * - tail and tap codes
     - tied to vdd or vss
   * - iref
     - 40 uA from the bench supply
   * - rst_n
     - released at 0.1 ns, before the first window
   * - swing_chop, swing_strobe
     - held low
   * - pad_p, pad_n
     - 100 ohm across the pair (the load of the pulse run)

Each of three windows of 24 UI toggles one isolated bit on one tap while every
other input holds at zero. The data bit sits in an even slot r, so main takes it
on d0 in slot r, and pre and post on d1 in slots r − 1 and r + 1, as the tap
latches deliver the same bit to the three muxes. A wiring slip in one tap
(crossed pairs, a swapped half) therefore moves that tap's response. The held
level over one clock period before each pulse is subtracted, periodically, so
the clock's feedthrough cancels. The run fails if the held level moves between
windows by more than 2% of the largest pulse (bias not settled) or if a pulse
keeps more than 3% of its peak in its last UI.

The even and odd paths of a mux are alike in this bench, whose clock has no duty
error: a first run with both parities at tt differed by less than 0.03 mV at
the pads. Duty error of the real clock is left to the transistor lane.

The same deck runs an ac analysis at the running operating point (rst_n high,
data held) with a 1 A floating current between the pads, which gives the
differential port impedance Z(f) of driver, loads and pads together with the
100 ohm load, from 10 MHz to 40 GHz in 10 MHz steps.

Norton current
--------------

With the port impedance known, the measured differential pad voltage V(f) of a
pulse fixes the floating current that the driver injects across the pads:

.. math::

   I_f(f) = \frac{V(f)}{Z(f)}, \qquad I_N = 2 I_f, \qquad
   Y_{out}(f) = \frac{1}{Z(f)} - \frac{1}{100\ \Omega}

:math:`I_N` is the current into the p side less that into the n side, so a
settled one carries the switched tail current of its tap. :math:`Y_{out}` is the
differential admittance of the driver's loads, drains and pads. The driver's
drain capacitance is measured rather than assumed, and it is linearised at the
held state. The Norton current is band-limited to 40 GHz, where the channel is
more than 60 dB down.

Far end
-------

The channel is the coupled RLGC line of ``channel/generate.py`` (1 m, or the
18 dB length), used as its differential two-port :math:`S_{dd}` with a 100 ohm
reference. Its nodal admittance, with the driver at port 1 and the bench
receiver (100 ohm across the pair, 150 fF on each side) at port 2, is

.. math::

   \mathbf{Y} = \frac{(\mathbf{1} - S_{dd})(\mathbf{1} + S_{dd})^{-1}}{100\ \Omega}
   + \begin{pmatrix} Y_{out} & 0 \\ 0 & \frac{1}{100\ \Omega} + j\omega\,\frac{150\ \mathrm{fF}}{2} \end{pmatrix}

and the far-end differential voltage is
:math:`V_{far} = [\mathbf{Y}^{-1}]_{21} I_N / 2`. The line's pure delay is
taken out and 256 UI of response are kept after it. The pulse of one data bit is
the sum of the three taps' far-end responses, each at the slot where it was
measured, with no ideal weights.

Eyes
----

A measured pulse goes from zero to one and back, which is two symbol steps, so
the symbol response is :math:`h(t) = p(t)/2` and a pattern of symbols
:math:`b_k = \pm 1` gives :math:`v(t) = \sum_k b_k\, h(t - kT)` with
T = 62.5 ps.

``prbs_eye(pulse)`` builds the settled periodic waveform of PRBS-7 (the
generator of ``gialt/prbs.py``) and measures it with ``gialt.measure.eye``, the
function of the lane bench: inner opening at the best phase and the widest run
of open phases. ``peak_distortion(pulse)`` gives the worst case over every
pattern, :math:`2\,(h_0 - \sum_{k \ne 0} |h_k|)` at the best phase.

``eye_1e12(pulse)`` is the statistical eye. Every symbol is ±1 with equal
chance and independent of the others. At each sampling phase t the sample of a
one is :math:`h_0(t) + \sum_{k \ne 0} b_k h_k(t) + n`, and its characteristic
function is

.. math::

   \Phi_1(\nu) = e^{-j 2\pi \nu h_0} \prod_{k \ne 0} \cos(2\pi \nu h_k)\;
   e^{-2\pi^2 \nu^2 \sigma_n^2}

The densities of a one and a zero follow by inverse FFT on a voltage grid of
σn/8. The jitter is a Gaussian error τ of the sampling instant, shared by the
cursor and its ISI, so each density is averaged over phase with Gaussian
weights on a grid of T/256. The error ratio at phase t and threshold v is

.. math::

   \mathrm{BER}(t, v) = \tfrac{1}{2} P(\text{one} < v) + \tfrac{1}{2} P(\text{zero} > v)

The eye height at 1e-12 is the widest range of v with BER ≤ 1e-12 at the best
phase, and the eye width is the longest run of phases with a positive height.

.. list-table::
   :header-rows: 1

   * - Assumption
     - Value
   * - noise at the slicer, Gaussian
     - 1 mV rms
   * - sampling jitter, Gaussian
     - 0.5 ps rms
   * - target bit error ratio
     - 1e-12
   * - ISI cursors under 2% of the noise rms
     - enter as Gaussian noise of their own variance

With a main cursor :math:`h_0`, one post-cursor :math:`h_1` and noise alone, the
ones next to a post-cursor of the other sign set the upper edge, so the height
at the cursor's phase is close to
:math:`2\,(h_0 - |h_1| - \sigma_n Q^{-1}(4 \times 10^{-12}))`, and
``tests/test_link_model.py`` holds the exact form.

Functions
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``pulses.measure(header, netlist, folder, codes)``
     - record of one corner: pad pulses (V) and Norton currents (A) of each tap on a 64-a-UI grid, port admittance, held level, codes
   * - ``link.far_end(record, length)``
     - far-end pulse of each tap (V), 256 UI after the line's pure delay
   * - ``link.combine(taps)``
     - pulse of one data bit, the sum of the taps
   * - ``link.prbs_eye(pulse)``
     - PRBS-7 height (V) and width (UI)
   * - ``link.peak_distortion(pulse)``
     - worst-case height (V) over every pattern
   * - ``link.eye_1e12(pulse)``
     - height (V) and width (UI) at 1e-12, best phase, and the height at every phase
   * - ``link.figures(record, length)``
     - eye_height_mvppd, eye_width_ui, eye_height_1e12_mvppd, eye_width_1e12_ui
   * - ``link.corner_figures(header, netlist, folder, codes, codes_18db)``
     - the pulse runs of one corner and its figures, with the 18 dB figures named eye_height_1e12_18db_mvppd and so on when codes_18db is given
   * - ``link.choose_taps(taps, codes)``
     - taps with the widest PRBS-7 eye, then the tallest, on far-end tap responses rescaled from their measured codes

Every function raises on a missing or non-finite input, an illegal tap setting,
a pulse run that fails in ngspice, a bias that has not settled or a pulse cut
short.

Limits of the model
-------------------

The model is linear in the symbols. After any switching the driver's output
stays a little smaller for a few UI, in proportion to the data then held, and the
model can carry this only as post-cursor ISI of the toggled bit. The rise of the
tail current under continuous data (see the Review of the first lane in the
design review) is not seen by isolated bits at all. The model does not see the
duty error of the real clock, the serialiser's timing or supply noise, which the
transistor lane carries.

Taps other than the measured ones can be estimated by scaling each tap's
response by its units (``rescale``, used to rank presets), but a figure is
always taken from a run at its own codes.

Checks
------

The far-end path was checked at tt against a transient run of the same pulse
deck with the 1 m channel netlist (``channel/channel_1m.sp``) and the bench
receiver in place of the 100 ohm load. The model's far-end waveform of the three
pulses agrees with it to 0.31 mV at most, on a main peak of 94.8 mV (model
95.0 mV). A run with every data input held at one and an isolated zero gave
pulses that are the negatives of those with zeros held, to 0.45 mV on a 247 mV main pulse, and the same
figures to 0.03 mV.

Against the transistor lane at tt (lane bench with the driver as it was before
its tail units became separate instances, tail_code 21 and the 1 m preset), a
model run on the same cells gave 79.5 mVppd and 0.84 UI against the lane's
85.8 mVppd and 0.86 UI. A fit of the lane's samples at its best phase over its
second PRBS-7 period to the bits sent gives a main cursor of 49.2 mV and
post-cursors of 0.5, 1.4 and 1.2 mV at 2, 3 and 4 UI, where the model has
50.8 mV and 1.7, 2.7 and 2.3 mV. The model's extra ISI comes from the slow tails
that each tap leaves after an isolated bit, which continuous data does not show
to the same degree, so the model reads low on height.

Results
-------

Figures from ``link.corner_figures`` (one pulse run per case), tail_code 21, on
the front end with a separate instance for every tail unit. Each pulse run took
75 to 120 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Case
     - PRBS-7 height (mVppd)
     - PRBS-7 width (UI)
     - 1e-12 height (mVppd)
     - 1e-12 width (UI)
   * - 1 m, pre 2, post 18, tt
     - 74.7
     - 0.86
     - 48.8
     - 0.62
   * - 1 m, pre 2, post 18, ss
     - 62.8
     - 0.86
     - 37.3
     - 0.59
   * - 1 m, pre 2, post 18, ff
     - 76.2
     - 0.84
     - 53.1
     - 0.62
   * - 18 dB, pre 0, post 22, tt
     - 45.9
     - 0.83
     - 21.8
     - 0.50
   * - 18 dB, pre 1, post 21, tt
     - 45.3
     - 0.83
     - 20.3
     - 0.51
   * - 1 m, pre 2, post 18, tt, post tap wired straight
     - closed
     - 0
     - 0
     - 0

The 18 dB preset on the model is pre 0 and post 22. ``choose_taps`` ranked the
settings on the 1 m run's tap responses scaled to each setting and put pre 1,
post 21 first (the channel model's choice in ``channel/preset.py``), with pre 0,
post 22 second by 1/64 UI of width. Measured at their own codes the two have the
same PRBS-7 width, and pre 0, post 22 is the taller by 0.6 mVppd, and by
1.5 mVppd at 1e-12. With the post tap wired straight
(``tests/faults/fault_swapped_tap_polarity.patch``) the post pulse at the pads
turns from −102.6 mV to +108.1 mV and the eye closes.
