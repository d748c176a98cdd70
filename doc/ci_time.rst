CI time
=======

1 Wall time
-----------

The CI run of `.ci/run` on a clean clone on 2026-12-22 at 17:48 UTC took 1623 s of wall time on 8 cores and 193 minutes of CPU, including the logic build, the pytest suite (65 cases in 12 s) and `signoff run signoff/duras.toml` with its planted fault. The plan's budget is 30 minutes on 8 cores, so the run fits it with about 3 minutes to spare. The residual bench alone took 131 CPU minutes of it.

2 Bench minutes
---------------

The table gives the time of each bench at one corner in that run, taken from its run folder, against the plan's estimate. Every ngspice run is one thread, and signoff ran eight at a time.

========== ======== ======== ======== ====================================
Bench      tt (s)   slow (s) fast (s) Plan, minutes at one corner
========== ======== ======== ======== ====================================
residual   717      680      735      7, and 8 samples at tt of 705 to 734 s
lock       486      489      511      3
lock_1g    340      260      317      under 3
power      254      209      224      under 3
trim       53       49       38       under 3
detector   59       54       55       not in the plan
latch      38       37       38       not in the plan
clk2q      18       18       21       under 3
channel    19       19       19       not in the plan
startup    1        1        1        under 3
========== ======== ======== ======== ====================================

The lock bench is nearly three times its estimate and the residual bench nearly twice. The whole slice with its logic simulates at about 0.75 s per ns of a 650 ns record, against the plan's 0.4 s per ns, although its transient runs at reltol=1e-3 and its DC nulls run apart from it. The residual searches stay at reltol=1e-4, because 1e-3 moved the detector balance by 0.3 mV. The planted fault reruns the trim bench at the three corners, 46 s in all.
