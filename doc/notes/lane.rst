Lane deck
=========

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

With the time step held to 0.5 ps the tt lane had not finished after 45 CPU minutes, and a 1.5 ns cut of it took 160 s, nearly all of it in device evaluation (about 1,300 BSIM-CMG instances). The same cut took 80 s with a 1 ps limit and 58 s with 2 ps, with no rejected time points in any of them. The lane now runs with a 2 ps limit and writes its waveforms on a 1 ps grid. The whole tt lane then took 15 CPU minutes and carried 254 bits with no error. The eye has not yet been compared between the 2 ps and a finer step on the whole lane.
