CI run and bench time-outs
==========================

signoff stops a bench run that outlasts its time-out (``minutes`` of the bench in ``signoff/gialt.toml``) and fails the rows that read it. A time-out is how long signoff waits for a run; it is no limit of the specification.

A CI run that failed on a time-out margin
-----------------------------------------

CI's run of commit 8f7f084 ended SIGNOFF FAIL after 5943 s, with ``failed: spec`` and the four planted faults caught. Only the tail of that run's output was seen here. The line that named the failing row was not in it, and that run's report was not read, so the cause below is inferred, not read.

Commits 9ebc5bc and 8f7f084 changed nothing that CI's rows run: the generated datasheet rows, the README, design notes, the text of items without a colon in the list of open items, the two runners that ``make wire-scale`` and ``make ibis`` start by hand, and a new function in ``gialt/spice.py`` that only those two runners call. CI's run of the commit before them, 021c960, had passed on this machine in 5550 s. In that run the lane at tt took 43 of its 45 minutes, the driver 13 of 15, dcc_mismatch 17 of 20 and swing_mismatch 16 of 20 (wall times read from the file times of each run folder). The failing run took 7% longer in all, which is enough to carry the tt lane past 45 minutes.

Cause: each time-out had been set near the wall time that a bench took when it was written, before the lanes, the flow and the mismatch benches ran side by side. Beside them the lane's corrector sweep and its 36 ns transient run slower: the lane at tt took 43 minutes in CI against about 30 when run alone.

Fix: every time-out is now about twice the longest wall time that its bench took in CI's run of 021c960: lane 90 minutes, flow 60, dcc, dcc_mismatch, swing_mismatch and model 40, driver 30. No deck, row or limit changed. The lane's wall time itself is the open item bench_cpu.

CI's run of commit c4aad31, which holds this fix, passed on this machine in 5696 s (rows 3794 s, faults 1749 s), SIGNOFF OPEN with the same values.csv, line for line, as the run of 021c960. In it the lane at tt took 44 minutes and the driver at ff 14, each of which the old time-outs would have left with a minute to spare.
