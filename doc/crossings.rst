Crossings
=========

1 Corners
---------

The sign-off corners keep process, supply, temperature and the passives together. The shortest bench of each block was also run at four crossings of the specification's ranges, on the schematic of the landing that added this record, with `signoff sim benches/crossings/crossings.toml BENCH --corner CORNER --schematic` (the commands of `make crossings`, run four at a time). The corners are listed below. These runs predate the later change that doubled the latch's cross-coupled pairs, widened its clock buffer by half and removed the detector's sample capacitor for a 95-finger ramp tail, and they were not repeated after it.

================== ======= ======== ============ =================
Corner             Process Supply   Temperature  Resistors and MIM
================== ======= ======== ============ =================
slow_hot           ss      1.08 V   85 C         wcs
fast_cold          ff      1.32 V   -20 C        bcs
slow_passives_fast ss      1.08 V   -20 C        bcs
fast_passives_slow ff      1.32 V   85 C         wcs
================== ======= ======== ============ =================

2 Results
---------

The table gives each bench's main figures at each crossing. Every run gave its figures with no error line.

==================================== ========= ========= ================== ==================
Figure                               slow_hot  fast_cold slow_passives_fast fast_passives_slow
==================================== ========= ========= ================== ==================
Bias settling (ns, at most 1000)     100       68        88                 100
Trim step (mV, 1.0 to 1.5)           1.41      1.15      1.11               1.46
Trim range (mV, at least 63)         88.6      72.3      69.7               91.8
Lowest preamp source node (V)        0.38      0.43      0.34               0.47
Preamp gain (at least 1.0)           1.11      1.21      1.15               1.16
Latch hysteresis (mV, at most 1)     0.02      0.02      0.07               0.02
Loser's dip over SR latch input (V)  0.033     0.056     0.035              0.065
Detector smallest step (ps, above 0) 3.52      1.46      3.12               1.80
Detector step over data band         0.33      0.35      0.22               0.49
Data band in delay codes             16 to 33  28 to 43  24 to 47           20 to 33
Clock to output at 5 mV (ps)         641       261       674                296
==================================== ========= ========= ================== ==================

Every row of the specification that these benches measure (trim step and range, bias start-up, clock to output) holds at the crossings. The detector's largest step exceeds a quarter of the data band at three crossings, as it does at the sign-off corners, which signoff/pending lists. At fast_passives_slow it reaches half the band, because the hot fast latch makes the band only a few picoseconds wide while the worst-case MIM lengthens the steps. The data band stays inside the code range everywhere, so the delay servo can reach it. The loser's dip keeps at least 33 mV above the SR latch's switching point (slow_hot).

3 Capture of bit and slow
-------------------------

The capture bench ran at the four crossings on the extracted core, with `signoff sim benches/crossings/capture.toml capture --corner CORNER` (the capture part of `make crossings`), on the sources of the landing that moved the detector's slave onto clki, finished at 23:33 UTC on 2026-12-23. Setup is the time from the settling of slow at delay code 63 to the capture edge, hold the time from the capture edge to the first change of bit or slow, and the window runs from the latest settling after the decision's own edge to the earliest change after the capture edge, all at clki's rising edge at the logic. The sign-off corners are given beside them from the runs of the same sources.

==================== ========== ========= ================= ==================
Corner               Setup (ps) Hold (ps) Window open (ps)  Window close (ps)
==================== ========== ========= ================= ==================
slow_hot             96         604       1903              604
fast_cold            791        246       1209              246
slow_passives_fast   315        586       1684              586
fast_passives_slow   780        281       1220              281
slow (sign-off)      203        587       1796              587
tt (sign-off)        668        370       1333              370
fast (sign-off)      782        282       1218              282
==================== ========== ========= ================= ==================

Slow process at 85 C with slow passives leaves 96 ps of setup, short of the 150 ps that the project's capture rows ask at the sign-off corners. There the ramp is slowest, so at code 63 sample rises latest and slow settles 1.9 ns after its edge. This is listed in signoff/pending. Hold is at least 246 ps everywhere.
