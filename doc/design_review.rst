Design review
=============

The plan was reviewed before design work by reading the requirements and the plan and working concrete cases through it. The table below keeps each finding with its severity, its fix and the test or run that is to cover it, and says whether that run exists yet.

================ ========== ======================================================= ====================================================== =====================================================
Finding          Severity   Failing case                                            Fix                                                    Test or run, and whether it exists
================ ========== ======================================================= ====================================================== =====================================================
R1               critical   Delay servo of the wrong sign leaves the code at a rail  A slow flag lengthens the delay (rtl/duras_cal.sv)     Logic test and lock_time: not written yet
R2               critical   From the longest delay the first trim step came late     Delay code resets to mid-range, fast acquisition        Logic test from each end and lock_time: not yet
R3               major      4-bit starving current gave 17 to 64 ps steps            Fixed current, 6-bit switched cap_cmim load            Detector bench: written, not yet passing
R4               critical   One-pole channel leaves a 15 mV gap in the PRBS7 levels  Eight-section ladder (benches/duras_channel.spice)     Channel bench and offset_at_lock_mv: not yet
R5               major      Beyond the inner eye the trim stalls with wrong flags    Disparity rule on ones over 64 bits (RTL)              model_lock and logic test: not yet
R6               major      Body effect raised the step above 1.5 mV at slow         Step centred at 1.22 mV, eta measured                  Trim bench: exists, trim_step met at all corners
R7               major      Preamp source node too low at slow                       Longer pair, lower threshold                           Preamp and trim benches print source nodes: exist
R8               major      Latch common mode 0.75 V at slow starved the latch        RL times Itail at most 0.22 V                          Preamp bench (0.869 V at slow): exists
R9               major      Plain bisection of the flag difference has no sign change Decision balance first, flag edges within 30 mV        Residual search tests: not yet
R10              major      Eye drop at the first counted bit made errors            Drop at freeze, count over bits 200 to 299             errors_20mv: not yet
R11              major      Residual bench took 87 of 136 CPU-minutes                One device per DAC bit, forced codes                   CI time record: not yet
R12              minor      A lock that never rises could print a stale lock_bits    Post script fails when lock never rises                Lock decoder test: not yet
R13              minor      Power budget missed the detector and cascode branches    Budget corrected                                       power and power_stretch: not yet
================ ========== ======================================================= ====================================================== =====================================================

Cases of the second review of the plan are not entered yet. Two were taken into the logic already: after lock a slow flag moves the trim by one eighth of a code, and the ones counter acts only before lock. Neither has been simulated.
