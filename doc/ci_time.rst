CI time
=======

1 Wall time
-----------

The CI run of `.ci/run` on a clean clone on 2026-12-22 took 623 s of wall time on 8 cores, including the logic build, the pytest suite (37 cases in 13 s) and `signoff run signoff/duras.toml` with its planted fault. The machine was also running other simulations at the time, so the figures below are upper bounds. The plan's budget is 30 minutes on 8 cores.

2 Bench minutes
---------------

The table gives the CPU time of each bench at one corner in that run, taken from its run folder, against the plan's estimate. Every ngspice run is one thread.

========== ======== ======== ======== ====================================
Bench      tt (s)   slow (s) fast (s) Plan, minutes at one corner
========== ======== ======== ======== ====================================
lock       534      530      552      3
lock_1g    345      -        -        under 3
power      274      -        -        under 3
clk2q      42       40       38       under 3
trim       101      103      73       under 3
latch      63       55       58       not in the plan
detector   76       66       71       not in the plan
startup    1        1        2        under 3
residual   -        -        -        7 for each corner and sample, not run
========== ======== ======== ======== ====================================

The lock bench is three times its estimate. The whole slice with its logic simulates at about 0.8 s per ns of a 650 ns record, against the plan's 0.4 s per ns, although its transient already runs at reltol=1e-3 and its DC nulls run apart from it. The planted fault reruns the trim bench at the three corners.
