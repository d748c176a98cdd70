# DURAS

DURAS is a data-sampler slice for the receiver of a low-power 500 Mb/s serial link on IHP SG13G2. It cancels its own offset in the background on live PRBS data, to a residual of 3 mV, without shorting its inputs and without a spare sampler. A resistively degenerated NMOS preamplifier drives a StrongARM latch. With an offset, decisions of the weaker polarity resolve later, so a decision-time detector flags them and the calibration logic steps a 7-bit sign-magnitude current trim toward that polarity. The slice is delivered as hand-written SPICE subcircuits (circuits/) and synthesisable SystemVerilog (rtl/).

## 1 Block diagram

```
            iref 10 uA
               |
           [bias] --itail_p/n--> [preamp] <--isp/isn-- [trim DAC x2] <--dp/dn[5:0]---+
               |    --idac--------------------------------^                          |
               |    --idly--> [detector] <--dly[5:0]------------------------------+  |
 inp/inn --> [preamp] --outp/outn--> [StrongARM] --latp/latn--+--> [SR latch] --> bit |
 clk ------------------------------> [StrongARM] --clki--+    +--> [detector] --> slow|
                                                          +--> [cal logic] <--bit, slow
                                           trim[6:0], lock <--[cal logic] --dly, dp, dn
```

The analog top is duras_slice, which holds the bias, the trim DACs and the drawn core duras_core (preamplifier, latch, SR latch and detector with their routes). duras_top adds the calibration logic, simulated in ngspice through d_cosim with Verilator, with the kit's sg13g2_buf_1 cells as the drivers between the logic and the analog blocks.

## 2 Results

The figures below come from the CI run of `.ci/run` on a clean clone on 2026-12-23 at 00:55 UTC. The slice rows of `signoff run signoff/duras.toml` simulate the schematic core, and the rows of the drawn blocks' own configurations simulate their extracted layouts; the last column says which. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C). A dash marks a row that the specification sets at typical only.

| Row | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| residual (mV) | at most 3 | 1.26 | 1.33 | 1.25 | schematic |
| residual_mismatch, eight samples at tt (mV) | at most 3 | 1.37 to 2.49 | - | - | schematic |
| offset_before and offset_after, 20 mV injected (mV) | reported | 20.5 and 1.31 | 20.4 and 0.31 | 20.5 and 1.00 | schematic |
| lock_time, 20 mV injected, 60 mV eye (bit periods) | at most 128 | 68 | 89 | 66 | schematic |
| function and function_typ, errors over bits 128 to 191 | 0 | 0 | 0 | 0 | schematic |
| errors_20mv, errors over bits 200 to 299 | 0 | 0 | 0 | 0 | schematic |
| offset_at_freeze, the project's own row (mV) | at most 3 | 1.09 | 0.06 | 0.92 | schematic |
| clk_to_output at 5 mV (ps) | at most 800 | 390 | 675 | 295 | schematic |
| core_clk_to_output at 5 mV (ps) | at most 800 | 554 | 1020, not met | 424 | extracted core |
| power (uW) | at most 600 | 541 | 437, printed | 675, printed | schematic |
| power_stretch (uW) | at most 350, stretch | 541, not met | - | - | schematic |
| errors_1gbps, errors over bits 200 to 299 at 1 Gb/s | 0, stretch | 0 | 48, printed | 0, printed | schematic |
| trim_step (mV) | 1.0 to 1.5 | 1.27 | 1.34 | 1.20 | schematic |
| trim_range (mV) | at least 63 | 80.1 | 84.5 | 75.7 | schematic |
| bias_startup (ns) | at most 1000 | 82 | 90 | 73 | schematic |
| channel_level_gap at 500 Mb/s and 1 Gb/s, the project's own rows (mV) | at most 2 | 0.82 and 0.84 | 0.82 and 0.84 | 0.82 and 0.84 | schematic |
| preamp_gain, the preamplifier's own row | at least 1.0 | 1.16 | 1.24 | 1.07 | extracted preamplifier |
| latch_skew, polarity skew with the offset removed (ps) | at most 0.4 | 0.001 | 0.022 | 0.025 | extracted latch |
| latch_hysteresis (mV) | at most 1 | 0.05 | 0.28 | 0.05 | extracted latch |
| latch_dip_margin, loser's dip over the SR latch's switching point (mV) | at least 20 | 48 | 46 | 69 | extracted latch |
| srlatch_delay, outputs split by half the supply to bit (ps) | at most 160 | 66 | 131 | 37 | extracted SR latch |
| detector_step and detector_monotonic | at most 0.25, at least 0 ps | no figure | no figure | no figure | extracted detector |

On the extracted detector the data band lies outside the delay code range, so its bench gives no figure, and clock-to-output misses at slow on the extracted core. Both are listed in signoff/pending with their reasons. On the schematic the detector's largest step is 0.32, 0.27 and 0.37 of the data band (`signoff sim signoff/duras_detector.toml detector --schematic` at each corner). The schematic core carries no wire estimates inside, because its four blocks dropped theirs when they were drawn, so its figures are optimistic against the extracted core's. The latch hysteresis is found by bisection to 0.023 mV. The drawn blocks are DRC clean and LVS matched in the same run. The model rows, the logic bench, reset test and flow, and the datasheet are not built yet.

The table gives the drawn cells' sizes and extracted wiring capacitance from the same run.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| duras_preamp | 6385 | 354 |
| duras_latch | 351 | 77 |
| duras_srlatch | 124 | 18 |
| duras_detector | 7285 | 418 |
| duras_core | 24930 | 972 |

## 3 Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Verilator, Icarus Verilog, Magic, Netgen, KLayout and the IHP SG13G2 PDK under PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. What is not built or not met yet is listed in signoff/pending, which CI prints.

Set up (the Python packages that the project imports), build the logic, the data records and the layouts, and run the lock bench at typical:

    python3 -m pip install numpy pytest klayout
    make all && signoff sim signoff/duras.toml lock --corner tt

Run the tests:

    make test

CI runs `.ci/run`, which installs the packages, builds, runs `make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/. Two studies run outside CI and write their results to doc/: `make contribution` (the mismatch contributions) and `make crossings` (the block benches at the crossings of the ranges). The layout pictures in doc/ are made by `klayout -zz -r layout/plot.py -rd cells="duras_preamp duras_latch duras_srlatch duras_detector duras_core"` after `make layout`.

## 4 Files

The table below names the parts of the project.

| Folder | Content |
|---|---|
| circuits/ | One block a file: duras_bias, duras_preamp, duras_trimdac, duras_latch, duras_srlatch, duras_detector, the drawn core duras_core, and the tops duras_slice and duras_top |
| layout/ | Magic Tcl scripts of the drawn blocks and the core, the EXTBlock step for the rppd resistors, and the picture script |
| benches/ | ngspice decks of the block and slice benches, the bench channel, the fixtures, and the crossings configuration |
| rtl/ | Calibration logic duras_cal and its d_cosim wrapper |
| duras/ | Stimuli and measurements: PRBS, data records, waveform decoder, channel levels, balance searches, the lock command bench, the mismatch contribution study |
| tests/ | pytest cases, the logic testbench (tests/logic/) and the planted faults (tests/faults/) |
| signoff/ | The slice's configuration, one configuration for each drawn block and for the core, the locked limits, the corners of the drawn blocks and the pending list |
| doc/ | Design review, design failures, mismatch contributions, crossings, CI time record and layout pictures |
