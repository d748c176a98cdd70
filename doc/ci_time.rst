CI time
=======

1 Wall time
-----------

The CI run of `.ci/run` on a clean clone of commit 6d5bbf5 on 2026-12-25, started at 02:48 UTC with an empty HOME, took 5954 s of wall time on 8 cores from the build to the last `signoff run` (99 minutes with the package installation) and passed. It includes the logic build, the five layouts, the pytest suite (88 cases passed and one listed miss) and `signoff run` on the six configurations in signoff/, which `.ci/run` starts side by side. No other run shared the machine. The slice configuration took 5470 s in its spec group and 309 s for its planted fault.

The specification aims CI at 30 minutes on 8 cores, so this run is about 69 minutes over the aim. CI as it is run for a landing stops at two hours, and this run left about 20 minutes of that.

On this host ngspice ran at a little under half the speed of the CI run of commit 75902bb on 2026-12-23, which took 3672 s: in a clean-clone run of commit 873f8a6 on 2026-12-24 the residual runs took 3052 to 3757 s against 1310 to 1758 s, and lock 1940 to 2127 s against 883 to 952 s, with the same sources. In such a run of commit fe2512a the fast residual run passed the 60-minute time-out of its bench, and the landing CI of commit 873f8a6 ran past its two hours. Two changes in commit 6d5bbf5 cut the time:

- The residual bench's calibration freezes at bit 128, the lock time that the specification allows, instead of at bit 192, which cut a calibration at tt from 1228 s to 890 s in scratch runs made beside two or three others and not kept in the project. Every calibration of the CI runs of commits 75902bb and 6d5bbf5 locked by bit 77. The residual moved from 1.32 to 1.57 mV at tt with the same frozen code, -15, while the delay code forced in the searches, the mean over the 32 bits before freeze, became 23 against 26; that the delay code moved the detector balance is likely, and no run separated it.
- The project's own stretch rows that printed lock_1g and power at slow and fast, which gate nothing, left CI for `make stretch_corners`, which took 17 minutes for its four runs side by side.

signoff/duras.toml doubles every time-out of the slice configuration (patience = 2), so that a run slowed by the host does not fail on its time-out alone.

Tried in scratch runs, which are not kept in the project, and not adopted: a 20 ps cap on the step of the lock record's transients (against 10 ps) cut a calibration by 15 % and left the lock bench's figures at tt unchanged, but it moved the residual calibration's frozen code at tt from -15 to -14 and offset_after from 1.31 to 2.75 mV; the KLU solver ran the clock-to-output bench at tt in 93 s against 97 s with Sparse.

2 Bench minutes
---------------

The table gives the time of each slice bench at one corner in the CI run of commit 6d5bbf5, taken from the first and last files of its run folder. Every ngspice run is one thread. The slice configuration runs eight benches at a time, in the order of the specification's rows, and the other five configurations ran beside it for its first 21 minutes.

========== ======== ======== ======== ===================================
Bench      tt (s)   slow (s) fast (s) Note
========== ======== ======== ======== ===================================
residual   3054     2917     3100     8 samples at tt, 2400 to 3096 s each
lock       1874     1822     1881
lock_1g    1172     -        -        slow and fast in make stretch_corners
power      968      -        -        slow and fast in make stretch_corners
trim       481      442      322
capture    220      175      175
clk2q      135      147      143
channel    50       33       40
startup    20       17       23
========== ======== ======== ======== ===================================

The drawn blocks' configurations ran beside the slice's. The table gives the time of their groups.

============== ======== ========= =========================================
Configuration  DRC (s)  Spec (s)  Note
============== ======== ========= =========================================
duras_preamp   58       40
duras_latch    72       447       and 184 s for the planted spur on latp
duras_srlatch  65       228
duras_detector 69       1236      the sampler sweep takes 1161 to 1231 s a corner
duras_core     73       387       slice clock-to-output on the extracted core
============== ======== ========= =========================================

Samples 1 to 5 and the three corners of the residual bench ran first, eight at a time, from 02:51 to 03:43 UTC, and samples 6 to 8 from 03:40 to 04:22 beside lock, lock_1g, power and the short benches. The second wave of three residual runs sets the wall time. In a residual run on the extracted core, in those scratch runs, the calibration took 15 minutes and the 32 search runs about 21, of which the first staircase took 8. Levers not yet tried: running the slice configuration with more than eight benches at a time, so that the eleven residual runs start together; leaving the search at code 0, which gives offset_before, out of the mismatch samples, where no row reads it; and drawing the detector's 95 ramp-tail fingers so that fewer devices are simulated.
