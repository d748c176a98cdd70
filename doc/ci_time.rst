CI time
=======

1 Wall time
-----------

The CI run of `.ci/run` on a clean clone on 2026-12-23 at 00:55 UTC took 1994 s of wall time on 8 cores, including the logic build, the five layouts, the pytest suite (77 cases in 12 s) and `signoff run` on the six configurations in signoff/, which `.ci/run` starts side by side. The specification aims CI at 30 minutes on 8 cores, so this run is about 3 minutes over the aim. The slice configuration alone took 1861 s in its spec group, and the residual bench is its longest part. The slice rows still simulate the schematic core; the extracted core will lengthen every slice run.

2 Bench minutes
---------------

The table gives the time of each slice bench at one corner in that run, taken from the first and last files of its run folder. Every ngspice run is one thread, and the six configurations shared the 8 cores.

========== ======== ======== ======== ===================================
Bench      tt (s)   slow (s) fast (s) Note
========== ======== ======== ======== ===================================
residual   963      915      958      8 samples at tt, 963 s for sample 1
lock       546      505      540
lock_1g    382      302      386
power      258      249      275
trim       105      101      92       loads the core since this landing
clk2q      34       35       36       first timed edge at 60 ns
channel    18       19       18
startup    4        4        4
========== ======== ======== ======== ===================================

The drawn blocks' configurations finished within the first 8 minutes of the sign-off stage. The table gives the time of their groups.

============== ======== ========= =========================================
Configuration  DRC (s)  Spec (s)  Note
============== ======== ========= =========================================
duras_preamp   40       27
duras_latch    38       170       and 76 s for the planted spur on latp
duras_srlatch  36       106
duras_detector 36       259
duras_core     39       160       slice clock-to-output on the extracted core
============== ======== ========= =========================================

Against the earlier record the residual runs grew from about 12 to 16 minutes each. The other configurations ran beside them and the preamplifier's tails and the latch are larger in this landing; no run separated the two causes. The residual bench remains the lever for the 30-minute aim.
