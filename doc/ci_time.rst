CI time
=======

1 Wall time
-----------

The CI run of `.ci/run` on a clean clone of commit d3dc601 on 2026-12-23 at 05:44 UTC took 3046 s of wall time on 8 cores, including the logic build, the five layouts, the pytest suite (76 cases passed and one listed miss, in 13 s) and `signoff run` on the six configurations in signoff/, which `.ci/run` starts side by side. The specification aims CI at 30 minutes on 8 cores, so this run is about 21 minutes over the aim. It is the first run in which every slice bench simulates the extracted core, and the slice configuration took 2838 s in its spec group. The earlier run on the schematic core took 1994 s.

2 Bench minutes
---------------

The table gives the time of each slice bench at one corner in that run, taken from the first and last files of its run folder. Every ngspice run is one thread, and the six configurations shared the 8 cores.

========== ======== ======== ======== ===================================
Bench      tt (s)   slow (s) fast (s) Note
========== ======== ======== ======== ===================================
residual   1349     1348     1354     8 samples at tt, 1203 to 1376 s each
lock       877      848      960
lock_1g    569      558      610      slow ends without lock
power      403      437      497
trim       175      191      137
clk2q      62       61       57
channel    21       21       21
startup    9        9        8
========== ======== ======== ======== ===================================

The drawn blocks' configurations finished within the first 8 minutes of the sign-off stage. The table gives the time of their groups.

============== ======== ========= =========================================
Configuration  DRC (s)  Spec (s)  Note
============== ======== ========= =========================================
duras_preamp   29       22
duras_latch    28       166       and 82 s for the planted spur on latp
duras_srlatch  29       86
duras_detector 31       255
duras_core     30       157       slice clock-to-output on the extracted core
============== ======== ========= =========================================

On the extracted core a residual run takes about 22 minutes against 16 on the schematic core, and the eleven residual runs fill the 8 cores in two waves, which sets the wall time. The residual, lock and lock_1g benches may take 60 minutes each. The residual bench remains the lever for the 30-minute aim.
