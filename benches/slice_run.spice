* ============================================================================
* slice_run.spice    Slice, channel, supplies and null replica of a run
* ============================================================================

* The deck sets injection and includes its data record first, which sets
* bit_time, reset_time, freeze_time, sample_delay, stop_time and
* channel_speed.

.include $ROOT/circuits/duras_slice.spice
.include $ROOT/circuits/duras_top.spice
.include $ROOT/benches/duras_channel.spice
.include $ROOT/benches/fixtures.spice

.model duras_cal_logic d_cosim simulation="$ROOT/build/cosim/duras_cal.so" delay=10p

.param edge     = 50p

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* The supplies ramp up from zero, because the operating point of the whole
* slice with its SR latch, flip-flops and logic at full supply does not
* converge.
.param ramp = 10n
Vdda     vdda     0  pwl(0 0 {ramp} {vdd})
Vddd     vddd     0  pwl(0 0 {ramp} {vddd})
Xref     iref     reference_supply duras_reference
Vref     reference_supply 0 pwl(0 0 {ramp} {vdd})

* ----------------------------------------------------------------------------
* Offset injection
* ----------------------------------------------------------------------------
* injn sinks from the inn source node, which moves the null to a positive
* input. The current is found by a DC null on the replica before the run.
Vinject  inject_supply 0 pwl(0 0 {ramp} {vdd})
Iinjp    inject_supply injp 0
Iinjn    inject_supply injn {injection}

* ----------------------------------------------------------------------------
* Data through the bench channel, clock at the eye centre
* ----------------------------------------------------------------------------
Xchannel data_p data_n inp inn duras_channel speed={channel_speed}
Vclock   clock_source 0 pulse(0 {vdd} {bit_time+sample_delay-edge/2} {edge} {edge}
+                               {bit_time/2-edge} {bit_time})
Rclock   clock_source clk 50

* Verilator starts every register at zero and an asynchronous reset acts on
* its edge, so rst_n rises with the supply and falls once it is up.
Vreset   reset_source 0 pwl(0 0 {ramp} {vddd} {ramp+5n} {vddd} {ramp+5n+edge} 0
+                           {reset_time} 0 {reset_time+edge} {vddd})
Rreset   reset_source rst_n 50
Vfreeze  freeze_source 0 pwl(0 0 {freeze_time} 0 {freeze_time+edge} {vddd})
Rfreeze  freeze_source freeze 50

* ----------------------------------------------------------------------------
* Slice
* ----------------------------------------------------------------------------
Xtop inp inn clk iref injp injn rst_n freeze bit lock
+    trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdda vddd 0 duras_top
Xpins bit lock trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 duras_pin_loads
