Channel views
=============

``channel/generate.py`` writes three views of the flex line: the SPICE views
``channel_1m.sp`` and ``channel_18db.sp``, each a vector fit of the line with its
pure delay taken out and a lossless line of that delay behind it, and the
Touchstone file ``channel_1m.s4p`` of the line itself. ``channel/preset.py``
writes the 1 m preset and the presets package of the logic from the same line.
``make channel-write`` rewrites all of them, and ``make channel``, which CI runs,
checks the committed files against a fresh run of both generators and writes
nothing.

A vector fit is not the same from host to host. numpy and scipy take OpenBLAS,
which picks its kernel from the CPU, and the fit's least-squares steps round
differently under each kernel, so the poles move in the fourth digit (the
highest real pole of the 1 m fit lies at −0.98e12 s⁻¹ under Katmai and
−1.05e12 s⁻¹ under Haswell) while its largest error against the line stays
between 6e-8 and 8e-8. The
check therefore holds each committed SPICE view by what it computes:

* its elements and nodes are those that the generator writes now, numbers aside,
  and its port networks, its state gains and the states of its second to fourth
  ports hold exactly the values that the generator writes for them;
* the rational model that its elements hold, read back, is within 1e-5 of the
  line on every S-parameter from 0 to 40 GHz;
* its largest singular value is at most 1 − 0.5e-6, both on a grid to 100 THz
  and by the half-size Hamiltonian test of scikit-rf applied to the model scaled
  up by that margin.

The Touchstone file, the preset file and the package are held line by line:
words and integers exactly, and each decimal number to one unit in its last
printed digit. The taps of every preset are integers, so they must be equal.

Fit on the passivity edge
-------------------------

CI stopped at its first step on a host with AVX2 and no AVX-512: the
regenerated 1 m view differed from the committed one in the fourth digit, and
the 18 dB fit failed its passivity test. The line is lossless at dc to a wave
that drives all four ports alike, because no current then flows, so its largest
singular value is exactly 1 at dc, and the fit was pinned to the dc point. Its
largest singular value was 1 to within 4e-16, and the host's rounding decided
which side of 1 it fell. The committed views had no margin either: read back from
their 8-digit values they gave 1.000000007 (1 m) and 1.000000020 (18 dB).

The fit is now scaled by 1 − 1e-6 over its largest singular value, which moves
its response by 1e-6, and a view must keep half that margin once written. The
committed views, written on the AVX2 host under the Haswell kernel, give
0.999998982 and 0.999999022 read back, with largest errors of 9.4e-7 and 8.6e-7
on S. Runs: ``channel/generate.py --check`` and ``channel/preset.py --check``
under each OpenBLAS kernel that this host runs (Katmai, Nehalem, Sandybridge and
Haswell), all passing with the same figures. The SkylakeX kernel stops on an
illegal instruction on this host and was not run here.
``tests/test_channel.py`` runs both checks under every kernel that the host's
CPU flags allow, and asserts that OpenBLAS reports the kernel asked for.
