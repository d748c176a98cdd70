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

The figures below come from the CI run of `.ci/run` on a clean clone of commit 204cf86 on 2026-12-26, started at 00:36 UTC. CI does not run lock_1g and power at slow and fast, and those cells of power and errors_1gbps come from `make stretch_corners` on the same clone, run after that CI run. Every slice row of `signoff run signoff/duras.toml` simulates the extracted core duras_core (preamplifier, latch, SR latch and detector with the routes between them) with the bias, the trim DACs and the logic's buffers as schematics, and the rows of the drawn blocks' own configurations simulate their extracted layouts; the last column says which. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C). A dash marks a row that the specification sets at typical only.

The lock and residual benches send PRBS7 at 500 Mb/s from a 50 ohm source through the bench channel (benches/duras_channel.spice), 60 mV differential at the source from reset to freeze and 20 mV after it. Freeze comes at bit 192 in the lock bench and at bit 128, the lock time that the specification allows, in the residual bench's calibration. The 60 mV and 20 mV eyes of the table are these source levels. At the sampler pins the 60 mV source gives a 26.8 mV inner eye and a 58.3 mV peak, as the channel bench prints them (`signoff sim signoff/duras.toml channel --corner tt` on commit ad60717, schematic preamplifier load), and the 20 mV source a third of each (8.9 mV inner eye), since the levels scale with the source. The loop calibrates before freeze, so offset_after and offset_at_freeze hold at the 26.8 mV inner eye.

A larger eye at the pins leaves the trim further from the null, because the decision time then moves less per millivolt of offset (Design review, section 3, R28). With the source raised to 134.5 mV until freeze, which gives a 60 mV inner eye at the pins, lock came at bits 68, 66 and 77 at tt, slow and fast, and the offset at the frozen code was 4.87, 10.69 and 4.50 mV, over 3 mV at every corner. At slow the 20 mV source eye after freeze then gave 15 errors in bits 200 to 299. The residual bench, run on the same record with its freeze at bit 192 as on that commit, found the decision balance at the frozen code 5.25, 11.0 and 4.63 mV from the null (offset_after) and gave no residual, because its search for the flag's balance found no flag edge within its window at any corner, so whether the residual as specified holds at that eye is not shown. These are scratch runs of the lock and residual benches on the extracted core (`signoff sim` on the sources of commit ad60717, with the record's source level changed in a copy), not kept in the project.

| Row | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|
| residual (mV) | at most 3 | 1.63 | 1.33 | 1.32 | extracted core |
| residual_mismatch, eight samples at tt (mV) | at most 3 | 2.92, 2.24, 2.01, 1.55, 3.12, 2.13, 1.29, 2.39 (not met in sample 5) | - | - | extracted core |
| offset_before and offset_after, 20 mV injected (mV) | reported | 20.59 and 1.31 | 20.75 and 0.63 | 20.45 and 1.06 | extracted core |
| lock_time, 20 mV injected, 60 mV source eye (bit periods) | at most 128 | 68 | 66 | 66 | extracted core |
| function and function_typ, errors over bits 128 to 191 | 0 | 0 | 0 | 0 | extracted core |
| errors_20mv, errors over bits 200 to 299 at the 20 mV source eye | 0 | 0 | 0 | 0 | extracted core |
| offset_at_freeze, the project's own row (mV) | at most 3 | 1.09 | 1.39 | 0.92 | extracted core |
| capture_setup, settling of slow at code 63 before the capture edge, the project's own row (ps) | at least 150 | 668 | 203 | 782 | extracted core |
| capture_hold, capture edge to the first change of bit or slow, the project's own row (ps) | at least 150 | 369 | 587 | 282 | extracted core |
| clk_to_output at 5 mV, clk from a 50 ps linear edge through 50 ohm, 10 fF and the logic's input cell on bit (ps) | at most 800 | 452 | 790 | 346 | extracted core |
| power (uW) | at most 600 | 797, not met | 658, make stretch_corners | 1006, make stretch_corners | extracted core |
| power_stretch (uW) | at most 350, stretch | 797, not met | - | - | extracted core |
| errors_1gbps, errors over bits 200 to 299 at 1 Gb/s | 0, stretch | 0 | 46, no lock, make stretch_corners | 0, make stretch_corners | extracted core |
| trim_step (mV) | 1.0 to 1.5 | 1.28 | 1.35 | 1.21 | extracted core |
| trim_range (mV) | at least 63 | 80.7 | 85.1 | 76.3 | extracted core |
| bias_startup (ns) | at most 1000 | 81 | 89 | 72 | extracted core |
| channel_level_gap at 500 Mb/s and 1 Gb/s, the project's own rows (mV) | at most 2 | 0.82 and 0.84 | 0.82 and 0.84 | 0.82 and 0.84 | schematic preamplifier load |
| core_clk_to_output, the core's own row, same sources and load (ps) | at most 800 | 452 | 790 | 346 | extracted core |
| preamp_gain, the preamplifier's own row | at least 1.0 | 1.16 | 1.24 | 1.07 | extracted preamplifier |
| latch_skew, polarity skew with the offset removed (ps) | at most 0.4 | 0.026 | 0.027 | 0.033 | extracted latch |
| latch_hysteresis (mV) | at most 1 | 0.05 | 0.19 | 0.05 | extracted latch |
| latch_dip_margin, loser's dip over the SR latch's switching point (mV) | at least 20 | 48 | 29 | 89 | extracted latch |
| srlatch_delay, outputs split by half the supply to bit (ps) | at most 160 | 71 | 135 | 44 | extracted SR latch |
| detector_step, largest step over the delay between the far and near flag edges | at most 0.25 | 0.13 | 0.19 | 0.13 | extracted detector |
| detector_monotonic, smallest step (ps) | at least 0 | 2.6 | 3.1 | 1.7 | extracted detector |
| sampler_margin, latest settling of slow before the capture edge, decision at the sample instant, the detector's own row (ps) | at least 150 | 614 | no figure; under 150 in operation, listed | 829 | extracted detector |
| sampler_double_changes, cycles in which slow crosses half the supply twice, the detector's own row | 0 | 1, not met | no figure, listed | 0 | extracted detector |

Two rows of the specification (power at tt and residual_mismatch in sample 5) and the detector's sampler rows are not met, and are listed in signoff/pending with their reasons. The logic now captures bit and slow on the rising edge of clki a full period after their decision, and the detector's slave follows clki, so the loop locks at slow on the extracted core with 0 errors and 1.39 mV at freeze, where it froze 22.7 mV from the null before. In the capture bench, at delay codes 63 and 0 with decisions away from the detector's sample instant, bit and slow are valid at the logic from 1333, 1796 and 1218 ps after their decision's clki edge to 369, 587 and 282 ps after the capture edge, at tt, slow and fast. flow/duras_cal.sdc and the logic test take that window, and the static timing of the logic against it fails on the capture of slow (Calibration logic timing, section 5; listed). In operation the window at slow is narrower: in a lock run at slow, slow settled less than 150 ps before the capture edge in two cycles, changed less than 150 ps after it in two others and lay between the rails at one capture edge (Calibration logic timing, section 4; listed under sampler_margin). At the crossing slow_hot the capture leaves 96 ps of setup (Crossings, section 3; listed). The slice takes 797 uW at tt, 65 uW more than in the CI run of commit d3dc601, after the detector's flip-flop became the three-latch sampler and its wiring grew from 418 to 461 fF; how that splits by block is not measured yet. In the sampler sweep at tt, one decision ending at the sample instant left the catch latch between the rails past the fall of clki and slow changed twice (Design failures, 10.11), and at slow the sweep gives no figure because the boundary moves with the last flag.

clk_to_output and core_clk_to_output hold for the sources and load of the clock-to-output bench: clk from a 50 ps linear edge through 50 ohm (30 ps from 20 to 80 % at the clk pin at slow), and 10 fF with the logic's sg13g2_dlygate4sd2_1 input on bit. A slower clock edge lengthens the delay past 800 ps at slow, and more load on bit lengthens it further. With clk driven by an sg13g2_buf_4 at 1.08 V (48.5 ps from 20 to 80 % at the pin) the delay at slow was 815.8 ps, and 818.7 ps with one sg13g2_buf_1 input more on bit, against 789.5 ps with the bench's own source. These three are scratch runs of the clock-to-output bench on the extracted core (`signoff sim` at slow on the sources of commit ad60717, with the clock driver and load changed in a copy), not kept in the project.

The table gives the drawn cells' sizes and extracted wiring capacitance from the CI run of commit 204cf86.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| duras_preamp | 6385 | 354 |
| duras_latch | 439 | 96 |
| duras_srlatch | 124 | 18 |
| duras_detector | 8174 | 461 |
| duras_core | 28320 | 1026 |

## 3 Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Verilator, Icarus Verilog, Magic, Netgen, KLayout and the IHP SG13G2 PDK under PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. What is not built or not met yet is listed in signoff/pending, which CI prints.

Set up (the Python packages that the project imports), build the logic, the data records and the layouts, and run the lock bench at typical:

    python3 -m pip install numpy pytest klayout
    make all && signoff sim signoff/duras.toml lock --corner tt

Run the tests:

    make test

CI runs `.ci/run`, which installs the packages, builds, runs `make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/. Two studies run outside CI and write their results to doc/: `make contribution` (the mismatch contributions) and `make crossings` (the block benches at the crossings of the ranges). `make stretch_corners` runs the stretch benches lock_1g and power at slow and fast, which CI leaves out for its time; it fails while lock_1g does not lock at slow. The layout pictures in doc/ are made by `klayout -zz -r layout/plot.py -rd cells="duras_preamp duras_latch duras_srlatch duras_detector duras_core"` after `make layout`.

## 4 Files

The table below names the parts of the project.

| Folder | Content |
|---|---|
| circuits/ | One block a file: duras_bias, duras_preamp, duras_trimdac, duras_latch, duras_srlatch, duras_detector, the drawn core duras_core, and the tops duras_slice and duras_top |
| layout/ | Magic Tcl scripts of the drawn blocks and the core, the EXTBlock step for the rppd resistors, and the picture script |
| benches/ | ngspice decks of the block and slice benches, the bench channel, the fixtures, and the crossings configuration |
| rtl/ | Calibration logic duras_cal and its d_cosim wrapper |
| flow/ | Yosys synthesis and OpenSTA timing scripts of the logic and its SDC, run by `make timing` |
| duras/ | Stimuli and measurements: PRBS, data records, waveform decoder, channel levels, balance searches, the lock command bench, the capture margins, the mismatch contribution study |
| tests/ | pytest cases, the logic testbench (tests/logic/) and the planted faults (tests/faults/) |
| signoff/ | The slice's configuration, one configuration for each drawn block and for the core, the locked limits, the corners of the drawn blocks and the pending list |
| doc/ | Design review, design failures, mismatch contributions, crossings, logic timing, CI time record and layout pictures |
