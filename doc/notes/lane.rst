Lane deck
=========

Time step collapse at the channel's delay line
----------------------------------------------

The first lane run on the behavioural stand-ins stalled near 4.7 ns with the time step at its floor, and a 3 ns run of the same deck finished in about a second. The lossless T lines (the channel's 6.02 ns delay and the stand-in's one-UI delays) copied every breakpoint of their inputs to their outputs, and the plane sources, clock and mux edges gave thousands of them. With ``rel=10`` on every T line the 8 ns run took 2.6 s, and the channel generator now writes ``rel=10`` on both lines. Runs: ``build/standin`` deck cut to 8 ns, with and without ``rel``.

Stand-in tap delays mismatched
------------------------------

The stand-in serialiser delayed the main and post streams through two 50 ohm lines, with a 50 ohm termination at the main node as well as the second line's input. The main stream came out at two thirds of its level with echoes, and the stand-in lane showed an eye of 10 mVppd and 0.38 UI. The termination at the main node was removed, so each line sees only a matched load, and the stand-in lane gave 0 errors over 254 bits with 62.8 mVppd and 0.75 UI at tt (behavioural stand-ins, 1 m channel model, ``python -m gialt.lane --standin``).
