CI time
=======

1 Wall time
-----------

The CI run of `.ci/run` on a clean clone of commit 204cf86 on 2026-12-26, started at 00:36 UTC with an empty HOME, took 3879 s of wall time on 8 cores from the build to the last `signoff run` (65 minutes with the package installation) and passed. It includes the logic build, the five layouts, the pytest suite (95 cases passed and one listed miss) and `signoff run` on the six configurations in signoff/, which `.ci/run` starts side by side. No other run shared the machine. The slice configuration took 3536 s in its spec group and 226 s for its planted fault.

The specification aims CI at 30 minutes on 8 cores, so this run is about 35 minutes over the aim. CI as it is run for a landing stops at two hours.

The speed of ngspice has differed between CI runs. The residual runs took 1424 to 2122 s in this run, 2400 to 3100 s in the CI run of commit 6d5bbf5 on 2026-12-25 (5954 s of wall time) and 1310 to 1758 s in that of commit 75902bb on 2026-12-23, which froze the residual calibration at bit 192. Two settings keep CI within its two hours when ngspice runs slowly:

- The residual bench's calibration freezes at bit 128, the lock time that the specification allows, instead of at bit 192, which cut a calibration at tt from 1228 s to 890 s in scratch runs made beside two or three others and not kept in the project. Every calibration of the CI run of commit 204cf86 locked by bit 89 (by bit 68 at the three corners).
- The project's own stretch rows that printed lock_1g and power at slow and fast, which gate nothing, are left to `make stretch_corners`, which took 11 minutes for its four runs side by side on commit 204cf86.

signoff/duras.toml doubles every time-out of the slice configuration (patience = 2), so that a run slowed by the host does not fail on its time-out alone.

Tried in scratch runs, which are not kept in the project, and not adopted: a 20 ps cap on the step of the lock record's transients (against 10 ps) cut a calibration by 15 % and left the lock bench's figures at tt unchanged, but it moved the residual calibration's frozen code at tt from -15 to -14 and offset_after from 1.31 to 2.75 mV; the KLU solver ran the clock-to-output bench at tt in 93 s against 97 s with Sparse.

2 Bench minutes
---------------

The table gives the time of each slice bench at one corner in the CI run of commit 204cf86, taken from the first and last files of its run folder. Every ngspice run is one thread. The slice configuration runs eight benches at a time, in the order of the specification's rows, and the other five configurations ran beside it for its first 14 minutes.

========== ======== ======== ======== ===================================
Bench      tt (s)   slow (s) fast (s) Note
========== ======== ======== ======== ===================================
residual   2108     2069     2111     8 samples at tt, 1424 to 2122 s each
lock       1103     1032     1074
lock_1g    684      -        -        slow and fast in make stretch_corners
power      559      -        -        slow and fast in make stretch_corners
trim       232      242      181
capture    112      109      118
clk2q      63       57       66
channel    25       22       21
startup    11       10       9
========== ======== ======== ======== ===================================

The drawn blocks' configurations ran beside the slice's. The table gives the time of their groups.

============== ======== ========= =========================================
Configuration  DRC (s)  Spec (s)  Note
============== ======== ========= =========================================
duras_preamp   51       44
duras_latch    58       305       and 128 s for the planted spur on latp
duras_srlatch  49       164
duras_detector 52       824       the sampler sweep takes 782 to 821 s a corner
duras_core     53       292       slice clock-to-output on the extracted core
============== ======== ========= =========================================

Samples 1 to 5 and the three corners of the residual bench ran first, eight at a time, from 00:38 to 01:14 UTC, and samples 6 to 8 from 01:13 to 01:37 beside lock, lock_1g, power and the short benches. The second wave of three residual runs sets the wall time. In the residual run at tt the calibration took 1032 s, and the 32 search runs after it took 1064 s, of which the first took 418 s. Levers not yet tried: running the slice configuration with more than eight benches at a time, so that the eleven residual runs start together; leaving the search at code 0, which gives offset_before, out of the mismatch samples, where no row reads it; and drawing the detector's 95 ramp-tail fingers so that fewer devices are simulated.
