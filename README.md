# DURAS

DURAS is a data-sampler slice for a low-power 500 Mb/s serial-link receiver on IHP SG13G2. A resistively degenerated NMOS preamplifier drives a StrongARM latch, whose outputs set an SR latch (the recovered bit) and feed a decision-time detector. With an offset, decisions of the weaker polarity resolve later; the detector flags them, and the calibration logic steps a 7-bit sign-magnitude current trim toward that polarity. The offset is cancelled in the background on live PRBS data, without shorting the inputs or a spare sampler.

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

## 2 Status

The six leaf blocks exist as first-cut transistor schematics (circuits/) with their own benches, and the calibration logic exists as SystemVerilog (rtl/duras_cal.sv), built for d_cosim by `make`. The slice itself (duras_slice, duras_top) is not assembled yet, so no lock, residual, clock-to-output or power figure exists. Everything not built or not met is listed in signoff/pending, which CI prints.

## 3 Results

The table below gives the figures of the specification rows measured so far. Each comes from the schematic (no layout is drawn), from `signoff run signoff/duras.toml` on 2026-12-22.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| trim_step (mV, each side) | 1.0 to 1.5 | 1.22 | 1.32 | 1.13 |
| trim_range (mV, each side) | at least 63 | 77.0 | 83.0 | 70.9 |
| bias_startup (ns) | at most 1000 | 82 | 90 | 73 |

The block benches give the following figures at typical, from `signoff sim signoff/duras.toml BENCH --corner tt` (schematic).

| Block | Figure | tt |
|---|---|---|
| Preamplifier | gain, bandwidth | 1.16, 1.41 GHz |
| StrongARM latch | decision time at 5 mV and 30 mV | 230 ps, 213 ps |
| StrongARM latch | power at 500 MHz | 67.5 uW |

## 4 Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Verilator and the IHP SG13G2 PDK under PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

Set up and run the main bench (the lock bench at typical, once it exists; today the trim bench):

    make all && signoff sim signoff/duras.toml trim --corner tt

Run the tests:

    make test

CI runs `.ci/run`, which installs the packages, builds, runs `make test` and then `signoff run` on each configuration in signoff/.
