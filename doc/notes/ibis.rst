IBIS view
=========

``ibis/gialt.ibs`` is the analog half of the lane's IBIS-AMI model. It describes
one pad of the driver with taps off, at the tail code that the lane's logic
trains at each corner, and the algorithmic model ``gialt_tx`` applies the pre,
main and post weights on top of it. The file is written by ``gialt/ibis.py``
(``python -m gialt.ibis``, make target ``ibis``) from bench ``ibis`` of
``signoff/gialt.toml``, which runs by hand and feeds no row.

=============== ======= ====================================================
Column          Corner  Conditions
=============== ======= ====================================================
typ             tt      0.70 V, 25 C
min             ss      0.665 V, 85 C, resistors +15%, capacitors +10%
max             ff      0.735 V, −30 C, resistors −15%, capacitors −10%
=============== ======= ====================================================

The component ``gialt`` has the pins ``txp`` and ``txn`` on model ``gialt_tx``
(Model_type Output), paired by ``[Diff Pin]`` with vdiff 0 V, as the format asks
of an output-only pair, and no delay between them. Vinl and Vinh are left out,
because the format asks them of receivers only. The lane's pads go straight
into the flex, so ``[Package]`` holds zero resistance, inductance and
capacitance, and the board team adds its own package model. The file is written
to IBIS 7.0, which covers every keyword used. pyibis-ami 10.1.0 reads the
version as a number and does not check it. Its parser takes the
Platform_Compiler_Bits field of an ``Executable`` line as three fields with the
bits last, so the line reads ``Linux_gcc_64``. ``Linux_gcc_x86_64`` fails to
parse.

Pin model
---------

A CML pin has no high-impedance state, and its 50 ohm load to vdd is there in
both states. The tables split the pin current as follows, with current into the
pin positive.

================= ================================ ===========================
Keyword           Holds                            Voltage column
================= ================================ ===========================
[POWER Clamp]     the whole high-state current     vdd less the pin voltage
                  (load and off device)
[Pullup]          zero                             vdd less the pin voltage
[Pulldown]        low-state current less           pin voltage
                  high-state current
================= ================================ ===========================

In the high state a simulator adds the pullup and the clamps, which gives the
high-state current. In the low state it adds the pulldown and the clamps, which
gives the low-state current. The Pulldown and POWER Clamp tables span −0.735 V
to 1.47 V in 100 rows, −vdd to 2·vdd of the highest supply, and each column
refers the POWER Clamp table to its own supply. The zero Pullup table has three
rows over the same span. pyibis-ami averages the slopes of the pulldown and the
zero pullup into its output impedance (``Model.zout``) and so reads about
5 Mohm. The pin's resistance is the slope of the POWER Clamp table, 50.4 ohm
at tt in the ac run.

How the tables are taken
------------------------

Bench ``ibis`` (``python -m gialt.ibis bench``) measures the corner's replica
and lets the logic train the tail code on it, as the driver bench does
(``gialt.driver.trained``). Every run after that has the tail code found, pre
and post off, main at 64 units, the clock held with clk_p high and each data
input through 50 ohm.

The pins share one tail, and the off side's current depends on the other pin's
level. pad_n therefore carries 50 ohm to the pair's common mode in every run,
which is half of a 100 ohm differential termination. The common mode comes from
an operating point with the bench load (100 ohm across the pads) and data high.

V-I tables
    A dc sweep of a source on pad_p from −0.9 V to 1.6 V in 5 mV steps, once with
    the data held high and once held low. The span covers −vdd to 2·vdd of every
    corner both as pin voltage and as vdd less pin voltage, so the three columns
    share one voltage column.

C_comp
    An ac current between the pads from 4 to 8 GHz with the data held high and
    then low, each pin on its own load. C_comp is twice the least-squares fit of
    the differential susceptance Im(1/Z) over 2πf, where the loads are the real
    part and drop out. The fit must hold to 10% at every point, and the two
    states must agree to 2%, as a symmetric pair does. The pins share one tail,
    so the pair's differential capacitance holds their coupling through it,
    which a pin alone misses. Below about 3 GHz the pair reads more through the
    tail node's slow path (152 fF across the pair at 1 GHz at tt against 118 fF
    from 4 GHz), and the band from 4 GHz to the Nyquist frequency is the one the
    eye sees. ``C_comp`` lists the smallest value under min and the largest
    under max, as IBIS requires, and ``[C Comp Corner]`` gives each corner's own
    value in its column. pyibis-ami reads ``C_comp`` alone.

Waveforms
    A transient with every data input rising at 50 ps and falling at 550 ps
    (12 ps edges), once with pad_p on 50 ohm to vdd and once on 50 ohm to ground.
    Each edge is kept for 500 ps on a 1 ps grid from the start of the data edge,
    which is time zero of the table, so the mux and driver delay is part of the
    table. A waveform must settle within 5 mV over its last 20 ps, and its end
    levels are checked against the pin voltage that the V-I curves give into
    the same fixture.

Ramp
    20% to 80% of the settled levels, rising into 50 ohm to ground and falling
    into 50 ohm to vdd, R_load 50 ohm.

The writer checks each corner's result before it writes a row. The high-state
current must flow out of the pin at 0 V and into it at 2·vdd, the low state
must sink at least 1 mA more than the high state at vdd, and each waveform must
start and end within 5 mV of the level that the V-I curves give into its
fixture. A swapped state, a sign flip, a missing corner, a corner in another
corner's folder, a garbled or incomplete result, and a table beyond the sweep
each stop it.

Results
-------

Run: ``python -m gialt.ibis``, which is ``signoff sim signoff/gialt.toml ibis
--corner tt,ss,ff -j 3``, on the schematic with the wire loads doubled. It took
4 min 23 s of wall time for the three corners on three cores (12.1 CPU minutes),
and the file is 127 kB in 2315 lines. A second run gave the same figures to
every digit printed. Swings into 50 ohm are single-ended, the
high level less the low level at the end of each waveform.

=========================================== ======= ======= =======
Figure                                      tt      ss      ff
=========================================== ======= ======= =======
tail code found by the logic                29      27      39
pad common mode in the bench load (V)       0.500   0.465   0.533
swing into 50 ohm to vdd (mV)               202.1   177.5   220.8
C_comp, twice the pair's, 4 to 8 GHz (fF)  235.5   239.4   234.9
rise, 20-80%, 50 ohm to vdd (ps)            7.64    9.15    6.39
fall, 20-80%, 50 ohm to vdd (ps)            7.80    10.14   5.98
rise, 20-80%, 50 ohm to ground (ps)         5.66    6.73    4.64
fall, 20-80%, 50 ohm to ground (ps)         10.80   11.10   11.21
waveform end against V-I, worst (mV)        0.48    0.38    0.54
swing into 100 ohm from the tables (Vppd)   0.396   0.341   0.435
driver bench launch swing, CI run (Vppd)    0.397   0.348   0.435
=========================================== ======= ======= =======

The swing into 100 ohm is solved from the POWER Clamp and Pulldown tables as
written, with one pin high, the other low and 100 ohm between them. It is 0.2%,
2.0% and 0.05% under the driver bench's launch swing at tt, ss and ff. The
driver bench runs the clock, and the tables hold it. Its own held-clock
operating points give 0.341 Vppd at ss, which the tables match.

Falling into 50 ohm to ground is the slowest edge. The on device sits near
0.2 V there, deep in triode, and the tail node's capacitance settles through it.

Findings
--------

C_comp in the low state
    The first bench fitted C_comp in both states and stopped at every corner
    ("pad admittance is not a capacitance", 441 fF with a 95% spread at tt). In
    the low state the on device is in triode and joins the pad to the tail
    node's large capacitance through its channel, so the pad reads 870 fF at
    10 MHz, 520 fF at 1 GHz and 290 fF at 10 GHz, with 33 to 38 ohm in
    parallel. The second bench took C_comp in the high state alone, which held
    within 0.8% from 1 to 8 GHz at every corner (see C_comp of one pin).

Other pin on a fixture
    With pad_n on the same fixture as pad_p in the waveform runs and on its own
    load in the V-I sweep, the rising waveform into 50 ohm to ground settled
    13.8 mV under the V-I curves' level at tt (0.332 V against 0.346 V). pad_n
    now sees the same load in every run.

Other pin on its own load
    With pad_n on its own load in every run, the tables gave 0.330 Vppd into
    100 ohm at ss, 3.2% under the 0.341 Vppd of the held-clock operating point.
    On its own load pad_n, the on side, sits at 0.307 V against 0.380 V in the
    100 ohm load, deeper in triode, so the main tap's tail node falls from
    0.163 V to 0.141 V. At pad_p's high level in the 100 ohm load (0.551 V) the
    off device then sinks 0.47 mA where it sinks 0.29 mA. With 50 ohm to the
    common mode on pad_n the tables give 0.341 Vppd.

C_comp of one pin
    The second bench took C_comp from pad_p alone in the high state, with pad_n
    on 50 ohm to the common mode (195.8, 212.9 and 180.7 fF at tt, ss and ff).
    The AMI eye through the channel then read 8.0%, 13.1% and 6.4% over the
    transistor lane, against 2 to 5% for the statistical model, because a pin
    alone misses the coupling of the pair through its shared tail. C_comp is now
    twice the pair's differential capacitance (235.5, 239.4 and 234.9 fF), and
    the AMI eye reads 6.6%, 14.3% and 3.7% over the transistors (model against
    schematic, by hand on the CI lane of d27bbbf). The rest of the gap is the
    port's admittance below 3 GHz, which one C_comp can't hold (the notes of the
    AMI transmitter give the figures).
