CI time
=======

1 Wall time
-----------

The CI run of `.ci/run` on a clean clone of commit 75902bb on 2026-12-23, started at 23:55 UTC with an empty HOME, took 3672 s of wall time on 8 cores and passed. It includes the logic build, the five layouts, the pytest suite (88 cases passed and one listed miss, in 77 s) and `signoff run` on the six configurations in signoff/, which `.ci/run` starts side by side. No other run shared the machine. The specification aims CI at 30 minutes on 8 cores, so this run is about 31 minutes over the aim, and 626 s longer than the run of commit d3dc601 (3046 s). The slice configuration took 3329 s in its spec group and 250 s for its planted faults.

2 Bench minutes
---------------

The table gives the time of each slice bench at one corner in that run, taken from the first and last files of its run folder. Every ngspice run is one thread, and the six configurations shared the 8 cores.

========== ======== ======== ======== ===================================
Bench      tt (s)   slow (s) fast (s) Note
========== ======== ======== ======== ===================================
residual   1624     1555     1709     8 samples at tt, 1310 to 1758 s each
lock       952      883      920
lock_1g    556      534      707      slow ends without lock
power      447      462      567
trim       219      216      155
capture    104      107      133
clk2q      65       61       58
channel    20       22       21
startup    11       14       10
========== ======== ======== ======== ===================================

The drawn blocks' configurations ran beside the slice's. The table gives the time of their groups.

============== ======== ========= =========================================
Configuration  DRC (s)  Spec (s)  Note
============== ======== ========= =========================================
duras_preamp   31       23
duras_latch    30       202       and 109 s for the planted spur on latp
duras_srlatch  29       112
duras_detector 31       625       the sampler sweep takes 532 to 623 s a corner
duras_core     31       184       slice clock-to-output on the extracted core
============== ======== ========= =========================================

On the extracted core a residual run takes 22 to 29 minutes in this run, against 16 on the schematic core, and the eleven residual runs fill the 8 cores in two waves, which sets the wall time. The residual, lock and lock_1g benches may take 60 minutes each. The residual bench remains the lever for the 30-minute aim.
