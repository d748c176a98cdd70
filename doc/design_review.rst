Design review
=============

1 Findings
----------

The plan was reviewed before design work by reading the requirements and the plan and working concrete cases through it. A second round re-ran the first landed blocks at the three corners and stepped the logic bit by bit over all 127 PRBS7 phases. The table below keeps each finding with its severity, its fix and the test or run that covers it, and says whether that run exists yet. Bench figures are those of `signoff sim` on the schematic at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run, and whether it exists
   * - R1
     - critical
     - A delay servo of the wrong sign leaves the delay code at a rail, and the trim never moves.
     - A slow flag lengthens the delay and a resolved decision shortens it (rtl/duras_cal.sv).
     - RTL test case 1 (servo direction): exists and passes. lock_time at every corner: lock bench, runs in CI.
   * - R2
     - critical
     - From the longest delay the first trim step came after 144 to 240 bits.
     - The delay code resets to mid-range (code 32). R17 replaced the fast acquisition.
     - RTL test case 2 (one step a bit from reset toward each end): exists and passes. lock_time: lock bench.
   * - R3
     - major
     - A 4-bit starving current gave 17 to 64 ps steps, so the servo limit-cycled.
     - Fixed starving current and a 6-bit switched cap_cmim load.
     - Detector bench printing delay against code at every corner: exists.
   * - R4
     - critical
     - A one-pole channel leaves a 15 mV gap in the PRBS7 levels, in which the detector is blind.
     - Eight-section ladder (benches/duras_channel.spice).
     - Channel bench printing inner eye, peak and largest level gap at both rates: exists. offset_at_lock_mv: lock bench.
   * - R5
     - major
     - Beyond the inner eye the trim stalls on misdecided bits that flag with the wrong polarity.
     - Disparity rule on the ones over 64 bits, before lock only (R15).
     - RTL test case 5 (a constant offset beyond the inner eye): exists and passes. model_lock: the model is not built.
   * - R6
     - major
     - Body effect raised the step above 1.5 mV at slow.
     - Step centred at 1.22 mV with eta measured.
     - Trim bench, now fed through duras_bias: exists, trim_step met at every corner.
   * - R7
     - major
     - The preamp source node was too low at slow.
     - Longer input pair, lower threshold.
     - Preamp and trim benches print the source nodes: exist.
   * - R8
     - major
     - A latch common mode of 0.75 V at slow starved the latch.
     - RL times Itail at most 0.22 V.
     - Preamp bench (0.87 V at slow): exists.
   * - R9
     - major
     - A plain bisection of the flag difference has no sign change.
     - Decision balance first, then the flag edges within 30 mV of it (duras/residual.py), used by the residual bench.
     - tests/test_residual.py, with known offsets of both signs, unequal thresholds in both orders and garbled flags: exists and passes. Residual bench: exists, every edge found at the three corners and eight samples.
   * - R10
     - major
     - An eye drop at the first counted bit made errors of its own.
     - The drop comes at freeze (bit 192) and errors count over bits 200 to 299 (duras/stimuli.py, duras/lock.py).
     - errors_20mv: lock bench.
   * - R11
     - major
     - The residual bench took 87 of 136 CPU minutes.
     - One device per DAC bit, forced codes, short search runs.
     - CI wall time and the minutes of each bench at one corner, in the CI time record (section 2): 27 minutes of wall time, with lock at about 8 and residual at about 12 minutes a corner.
   * - R12
     - minor
     - A lock that never rises could print a stale lock_bits.
     - The lock bench fails when lock never rises.
     - tests/test_decoder.py, a waveform without lock and one with a half-swing lock: exist and pass.
   * - R13
     - minor
     - The power budget missed the detector and cascode branches.
     - Budget corrected.
     - Power bench at typical: exists.
   * - R14
     - major
     - With whole-code steps the data pattern alone walks the trim by up to 5 codes, so the offset at lock reached 6 to 9 mV.
     - After lock a slow flag moves the trim by a quarter code.
     - offset_at_freeze row of the project's own (lock bench). RTL test case 6 (PRBS15 after lock): exists, a listed miss (section 2).
   * - R15
     - major
     - PRBS15 and PRBS31 leave the 24 to 40 ones window about 4 % of the time, which stepped a locked trim.
     - The disparity rule acts only before lock.
     - RTL test case 5 checks its absence after lock: exists and passes.
   * - R16
     - major
     - Residual and clock-to-output are binding on the extracted core but ran on schematics.
     - Each drawn block gets its layout key, so those benches simulate its extracted netlist.
     - Built. The preamplifier, latch, SR latch and detector are drawn and each has a configuration of its own, and duras_core is listed with its layout key in signoff/duras.toml, so every slice bench simulates the extracted core: residual, residual_mismatch, clk_to_output, lock, power and trim in the CI run (the CI run of commit d3dc601 on 2026-12-23 at 05:44 UTC).
   * - R17
     - critical
     - A servo jump of four codes a bit passed the whole data band, so the trim followed the data.
     - The servo moves one accumulator step a bit from reset.
     - RTL test case 2: exists and passes. lock_time and errors_20mv: lock bench.
   * - R18
     - critical
     - With the threshold above the eye every bit flags, the trim reverses with the data and lock rose 5 to 25 mV from the null.
     - Lock also needs 64 decisions since reset and 8 to 24 slow flags in the last 32 bits.
     - RTL test case 3 (all-slow and no-slow sequences never lock): exists and passes. offset_at_freeze: lock bench.
   * - R19
     - critical
     - At 40 mV an early lock ended the disparity rule and the trim ran to 58 mV of offset.
     - R18.
     - RTL test case 5: exists and passes. model_lock: not built. The RTL test's own model still locks 45 of 127 phases more than 10 mV from the null at -40 mV (section 2).
   * - R20
     - major
     - The residual bench forced a delay code at a dither extreme, above the square.
     - The residual bench forces the mean delay code over the 32 bits before freeze, rounded.
     - Residual bench at every corner: exists, residual 1.37, 1.31 and 1.49 mV at tt, slow and fast.
   * - R21
     - critical
     - The SR latch's load on each latch output depended on the stored bit, so the latch repeated its last decision up to 10 mV.
     - Matched inverters ahead of a ratioed SR latch, a 1 um equalizer and 1 um resets in the latch.
     - Latch bench with the real SR latch and detector as loads, printing the hysteresis, held to 1 mV by the latch_hysteresis row: exists, met at every corner.
   * - R22
     - major
     - Detector steps of 4.0 ps at typical against a 15 ps band, 11 ps at slow, and -1.5 ps at fast.
     - Monotonic delay with every step at most a quarter of the data band at its corner.
     - Detector bench printing the largest and smallest step against the delay between the far and near flag edges (the detector's own spread, failures 7.15): exists, met on the extracted detector at 0.10, 0.11 and 0.12 of the spread at tt, slow and fast, with the smallest step 2.5, 2.8 and 1.6 ps.
   * - R23
     - major
     - Benches stood in for neighbouring blocks with ideal parts.
     - Benches of binding rows drive the blocks through duras_bias, and every block bench loads its block with its next stage.
     - Trim, clk2q, lock, power and latch benches: exist.
   * - R24
     - major
     - At slow the latch regenerated weakly and split its outputs only at 763 ps.
     - A wider input pair, stronger resets and a faster clock buffer, then R26.
     - Latch hysteresis at slow (met) and clk_to_output at slow (met on the schematic, R26).

2 Cases of the second plan review
---------------------------------

Four further cases came from reading the plan against the specification. Each is entered below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Outcome
     - Test or run
   * - 1
     - With whole-code steps the data pattern alone moves the locked trim by about three codes each way, beyond 3 mV.
     - Fixed. After lock a slow flag moves the trim by a quarter code, which is R14.
     - offset_at_freeze row (lock bench) and the RTL test's lock case, whose offset at bit 192 stayed within 2.9 mV over all 127 phases.
   * - 2
     - The ones counter drives a locked trim away on any PRBS longer than PRBS7.
     - Fixed for the ones counter, which acts only before lock (R15). A PRBS15 record after lock still walks the trim from -2 to +4 codes through the slow flags alone, so that check is kept as a listed miss.
     - RTL test cases 5 and 6. Case 6 is listed in signoff/pending.
   * - 3
     - Rows required on the extracted core are signed off on the schematic.
     - Built. duras_core is drawn and listed with its layout key, so residual, residual_mismatch and clk_to_output stand on the extracted core.
     - The slice rows in the CI run (the CI run of commit d3dc601 on 2026-12-23 at 05:44 UTC).
   * - 4
     - The delay servo cannot reach its operating point at the corners in time for lock.
     - Wrong on the schematic. A multi-code jump overshoots the data band (R17), so the servo moves one step a bit, and the detector's span is set from the latch's decision times at every corner: the data band lies at codes 26 to 40 at typical, 18 to 34 at slow and 30 to 44 at fast, against a reset code of 32. In the CI run the slice locked within 68, 89 and 66 bits at tt, slow and fast.
     - lock_time at every corner, and the detector bench's code band at every corner.

3 Third round: the whole slice as landed
----------------------------------------

The third round ran the landed slice with other data, injections, channels and eyes, and read the mismatch run. The findings below name what this landing did about each. R27 to R30 and R33 concern the loop and its model and are carried by the work on the real-number model, which is the tool for them. The mismatch and clock-to-output figures are from the CI run of this landing (the CI run of commit d3dc601 on 2026-12-23 at 05:44 UTC) on the extracted core, and the contribution figures from `make contribution` on the schematic before the cross-coupled pairs were doubled.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run, and whether it exists
   * - R25
     - critical
     - Under mismatch the flag balance and the decision balance part, and residual_mismatch reached 5.36 mV in sample 7.
     - A contribution table (doc/contribution.rst) showed the busy NOR's NMOS, the detector's sensing PMOS, the preamplifier tails and the latch pairs as the main terms. The detector now senses both polarities into one node with 3 um PMOS, so only those two devices and their weak stacks belong to one polarity. The preamplifier tails have sixteen times their area and the latch's cross-coupled NMOS half again. The table now gives 0.70 mV root sum of squares for the gap, and in the CI run of the schematic core at 00:55 UTC on 2026-12-23 the eight samples gave 1.37 to 2.49 mV of residual with gaps up to 1.25 mV, against 5.36 mV and 4.1 mV before.
     - residual_mismatch, eight samples on the extracted core (CI): 1.08 to 3.65, with sample 8 over the limit (listed) mV. The contribution table (make contribution). The 1 mV gap aim is missed (2.44 mV in sample 8, 1.38 and 1.31 mV in samples 2 and 7) and listed (mismatch_gap).
   * - R26
     - major
     - clk_to_output was 916 ps at slow, with 307 ps in the SR latch after a reset against 186 ps after a set.
     - The SR latch drives bit up through one PMOS from setb and down through one NMOS from reset, so both edges pass one strong device and no device fights another. The clock buffer is twice as wide, the latch pair and tail 8 um, and the input inverters twice as wide.
     - clk2q at every corner on the extracted core: 450, 789 and 344 ps at tt, slow and fast. srlatch_delay in the SR latch's own configuration.
   * - R31
     - major
     - Matching the reset path alone leaves about 4 ps for the extracted wiring.
     - The schematic budget of 680 ps at slow: clock buffer 108 ps (80 planned), latch to half-supply split 383 ps (400), inverter and SR latch 145 ps (160), in the breakdown at slow.
     - clk2q at slow, now on the extracted core (789 ps, met), and srlatch_delay (135 ps extracted at slow, met). The drawn core needed the cross-coupled pairs doubled and the clock buffer half as wide again, because its wiring adds some 20 fF to each latch output (failures 7.13).
   * - R32
     - major
     - A threefold cut of the gap leaves sample 7 near the limit once drawn.
     - A worst-sample gap of 1 mV on the schematic and 0.4 ps of polarity skew from the drawn blocks.
     - latch_skew in the latch's configuration: at most 0.05 ps on the extracted latch, with a planted spur on latp that the row catches. The same bench with the extracted latch, SR latch and detector together, in a scratch configuration outside CI that is not kept in the project, gives 0.19, 0.12 and 0.20 ps at tt, slow and fast, without the core's latp track that balances the detector's loads. On the extracted core the skew of the detector's busy edge with the offset removed is 0.03 ps at tt and 0.47 ps at slow (scratch runs outside CI, not kept in the project, failures 7.18). The worst gap over the eight samples on the extracted core is 2.44 mV (listed).
   * - R34
     - major
     - Four blocks extracted one by one leave the routes between them ideal.
     - duras_core is drawn as one cell with outp and outn, latp and latn routed as matched pairs (routes equal within 0.011 fF) and clki to the detector, and has a configuration of its own.
     - core_clk_to_output in duras_core's configuration: 450, 789 and 344 ps at tt, slow and fast, met. The detector is drawn mirrored, with its sensing stage and ports at the edge next to the latch (failures 7.8 to 7.12), and the slice rows simulate the extracted core.
   * - R27, R28, R29, R30, R33
     - critical to minor
     - The loop on live data, its gain against eye size, lock before settling, a ones rule that cannot fire at 40 mV, and the model row's definition.
     - Carried by the real-number model and its logic bench.
     - Not built (signoff/pending).


4 Fourth round: the drawn core as landed
----------------------------------------

The fourth round ran the landed slice on its extracted core with the lock bench at slow and read its waveforms. This landing repairs the interface between the detector and the logic (R35, R36, R41, R42); R37 to R40 and R43 to R45 are carried by the later work on power, mismatch, the model and the loop. Figures are from the CI run of commit 75902bb (started at 23:55 UTC on 2026-12-23) on the extracted core, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run, and whether it exists
   * - R35
     - critical
     - At slow the logic registered decision and slow on the falling edge of clki, before the detector had set slow, so each trim step paired a decision with the flag of the one before; the loop froze 22.7 mV from the null with 48 errors at the 20 mV eye.
     - rtl/duras_cal.sv captures both on the next rising edge of clki, a full period after the decision (commit 49cbb03). The detector's slave now opens and closes with clki through a local buffer instead of with sample, so slow is set soon after clki falls even at code 63 (failures 10.10).
     - lock at slow: 0 errors in bits 200 to 299 at the 20 mV eye, lock at bit 66 and 1.39 mV at freeze (errors_20mv and offset_at_freeze, met; they were 48 errors and 22.7 mV). At tt and fast 0 errors and 1.09 and 0.92 mV at freeze. Capture rows of the project's own, the settling of slow at code 63 before the capture edge and the first change of bit or slow after it: setup 668, 203 and 782 ps and hold 370, 587 and 282 ps at tt, slow and fast (capture_setup and capture_hold), all at least 150 ps. At the crossings (the capture runs of make crossings on the same sources, run alone, finished at 23:33 UTC): slow_hot gives 96 ps of setup, short of 150 (listed), the others 246 ps or more.
   * - R36
     - critical
     - The dynamic flip-flop after the detector set a 0 slowly and could hang between the rails or change twice in a cycle.
     - A static sampler of three latches (catch latch on busy, flag latch, slave), landed in commit 513f7bb, whose slow output is a logic level at every capture edge in the runs. A decision ending at the sample instant can still leave the catch latch between the rails past the fall of clki at tt, and then slow crosses half the supply twice in that cycle; three repairs were tried and none kept (failures 10.11).
     - The sampler bench (benches/sampler.sp, duras_detector's configuration) sweeps the decision across the sample instant in 0.5 ps steps: sampler_margin 614 ps at tt and 829 ps at fast, sampler_double_changes 0 at fast and 1 at tt (listed). At slow the flag's history moves the boundary by more than the sweep reaches, so the bench gives no figure there (listed, failures 10.9). detector_step and detector_monotonic are met at every corner on the extracted detector (0.135, 0.135 and 0.188 of the band; 2.55, 1.69 and 3.06 ps at tt, fast and slow).
   * - R41
     - critical
     - Moving the capture to the rising edge leaves the loop registers half a period.
     - Next states for each captured pair over the full period, selected by the pair (commit 49cbb03; Calibration logic timing, section 1).
     - `make timing` with the measured window: the half-period path keeps 39 ps at the slow Liberty, but the capture of slow itself fails by 356 ps at slow and 10 ps at fast, because slow drives 28 register inputs from one sg13g2_buf_1 and arrives at 1.80 ns (listed). The kit's OpenROAD flow is not built.
   * - R42
     - major
     - The residual bench read slow 0.85 of a period after its edge, not where the logic reads it.
     - The residual bench reads bit and slow at the logic's capture edge (commit 970e36b). One valid window per corner from the capture runs: slow and bit settle by 1333, 1796 and 1218 ps after their decision's clki edge at the logic, and change no sooner than 370, 587 and 282 ps after the capture edge, at tt, slow and fast. flow/duras_cal.sdc takes 1.80 and 0.28 ns, and the self-checking logic test drives X on decision and slow before 1800 ps after their edge and from 280 ps after the capture edge.
     - residual at slow on the extracted core: 1.39 mV, with the decision balance 1.94 mV from the null (offset_after, 23.6 mV before) and no read between the rails. The logic test (tests/test_calibration_logic.py) with the window.
   * - R28, R42
     - major
     - The README named no pin eye, clock edge or operating capture window.
     - Named in README, section 2, and Calibration logic timing, section 4.
     - Scratch runs, not kept: 60 mV inner eye lock, buffered clock, lock capture margins.
