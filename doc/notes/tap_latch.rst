tap_latch
=========

Complement rail late in the first cut
-------------------------------------

The first cut had 1-fin rvt keeper pull-ups against 4-fin write devices. In a
deck of one latch at tt, qb fell 8 to 18 ps after q rose, because the released
side of the keeper rose through its weak pull-up alone. The keeper pull-ups are
now 6-fin lvt against 14-fin slvt write devices, and each output driver has the
stronger pull-down, which makes up for the slower rise of the released node. The
serialiser bench at tt gives at most 2.3 ps between the rails of the pre and main
pairs and 4.4 ps for the more lightly loaded post pairs.

Pass-gate latch missed data at ss
---------------------------------

A version with nMOS pass devices on ck between the input rails and a
cross-coupled pair was tried, to drive both sides at once. In a deck of one latch
at ss it missed a falling input during the open phase and took it only at the
next opening, because an nMOS passes a high only to about a threshold below vdd.
The ratioed latch was kept.
