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

The analog top is duras_slice. duras_top adds the calibration logic, simulated in ngspice through d_cosim with Verilator, with the kit's sg13g2_buf_1 cells as the drivers between the logic and the analog blocks.

## 2 Results

Every figure below comes from the schematic (no block is drawn yet), from the CI run of `.ci/run` on a clean clone on 2026-12-22 at 17:48 UTC, whose `signoff run signoff/duras.toml` ended SIGNOFF OPEN with every failure on the pending list. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C). A dash marks a row that the specification sets at typical only.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| residual (mV) | at most 3 | 1.37 | 1.31 | 1.49 |
| residual_mismatch, eight samples at tt (mV) | at most 3 | 1.18 to 5.36, not met in 2 | - | - |
| offset_before and offset_after, 20 mV injected (mV) | reported | 20.1 and 1.38 | 20.1 and 0.38 | 20.1 and 1.13 |
| lock_time, 20 mV injected, 60 mV eye (bit periods) | at most 128 | 68 | 89 | 66 |
| function and function_typ, errors over bits 128 to 191 | 0 | 0 | 0 | 0 |
| errors_20mv, errors over bits 200 to 299 | 0 | 0 | 0 | 0 |
| offset_at_freeze, the project's own row (mV) | at most 3 | 1.37 | 0.38 | 1.16 |
| clk_to_output at 5 mV (ps) | at most 800 | 543 | 916, not met | 402 |
| power (uW) | at most 600 | 474 | 387, printed | 584, printed |
| power_stretch (uW) | at most 350, stretch | 474, not met | - | - |
| errors_1gbps, errors over bits 200 to 299 at 1 Gb/s | 0, stretch | 0 | 34, printed | 0, printed |
| trim_step (mV) | 1.0 to 1.5 | 1.25 | 1.32 | 1.19 |
| trim_range (mV) | at least 63 | 78.9 | 83.2 | 74.8 |
| bias_startup (ns) | at most 1000 | 82 | 90 | 73 |
| latch_hysteresis, the project's own row (mV) | at most 1 | 0.02 | 0.23 | 0.02 |
| detector_step, largest step over the data band, the project's own row | at most 0.25 | 0.22 | 0.19 | 0.21 |
| detector_monotonic, smallest step, the project's own row (ps) | at least 0 | 2.23 | 3.83 | 1.54 |
| channel_level_gap at 500 Mb/s and 1 Gb/s, the project's own rows (mV) | at most 2 | 0.82 and 0.84 | 0.82 and 0.84 | 0.82 and 0.84 |

The latch hysteresis is found by bisection to 0.023 mV, so 0.02 mV means that none was resolved. The model rows, the logic bench, reset test and flow, and the layout are not built yet, and signoff/pending says why.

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
