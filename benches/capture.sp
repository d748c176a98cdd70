DURAS capture margins of bit and slow at the extreme delay codes
* ============================================================================
* capture.sp    Capture margins of bit and slow at the logic
* ============================================================================

.include $ROOT/circuits/duras_slice.spice
.include $ROOT/benches/fixtures.spice

.param period = 2n
.param edge   = 50p
.param ramp   = 10n
.param cm     = 0.8
* Decisions from start on are measured. The clock runs twelve periods
* before, at code 32, so the detector's bias and ramp reach their cycle.
.param start  = 60n
.param warmup = {start - 12*period}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdda   vdda 0 pwl(0 0 {ramp} {vdd})
Vddd   vddd 0 pwl(0 0 {ramp} {vddd})
Vref   reference_supply 0 pwl(0 0 {ramp} {vdd})
Xref   iref reference_supply duras_reference

* ----------------------------------------------------------------------------
* Input through 50 ohm
* ----------------------------------------------------------------------------
* Four decisions repeat: +60, -60, +5 and -5 mV, each level set in the
* reset phase before its edge. The 60 mV decisions end first and so give
* the earliest change, the 5 mV ones the latest settling of bit. The
* record repeats every 8 ns, and decision k of the measured run lies at
* start + k*period.
Vinp   source_p 0 pwl(0 {cm+2.5m} 1n {cm+2.5m} {1n+edge} {cm-2.5m} 3n {cm-2.5m} {3n+edge} {cm+30m}
+                     5n {cm+30m} {5n+edge} {cm-30m} 7n {cm-30m} {7n+edge} {cm+2.5m} 8n {cm+2.5m}) r=0
Vinn   source_n 0 pwl(0 {cm-2.5m} 1n {cm-2.5m} {1n+edge} {cm+2.5m} 3n {cm+2.5m} {3n+edge} {cm-30m}
+                     5n {cm-30m} {5n+edge} {cm+30m} 7n {cm+30m} {7n+edge} {cm-2.5m} 8n {cm-2.5m}) r=0
Rinp   source_p inp 50
Rinn   source_n inn 50
Vclock clock_source 0 pulse(0 {vdd} {warmup-edge/2} {edge} {edge} {period/2-edge} {period})
Rclock clock_source clk 50

* ----------------------------------------------------------------------------
* Delay code through standard-cell drivers
* ----------------------------------------------------------------------------
* Code 32 during the warm-up, then 0, 63, 63 in turn, so that the code-0
* decisions meet both signs of the 60 mV level. The code changes 0.2 ns
* after the falling clock edge, as from the logic.
Vcode_low  code_low  0 pulse(0 {vddd} {start+period/2+0.2n} {edge} {edge} {2*period-edge} {3*period})
Vcode_high code_high 0 pulse({vddd} 0 {start-period/2+0.2n} {edge} {edge} {period-edge} {3*period})
Xdrive0 dly0 code_low  vddd 0 sg13g2_buf_1
Xdrive1 dly1 code_low  vddd 0 sg13g2_buf_1
Xdrive2 dly2 code_low  vddd 0 sg13g2_buf_1
Xdrive3 dly3 code_low  vddd 0 sg13g2_buf_1
Xdrive4 dly4 code_low  vddd 0 sg13g2_buf_1
Xdrive5 dly5 code_high vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Slice at trim code 0, no injection
* ----------------------------------------------------------------------------
Xslice inp inn clk iref 0 0 low low low low low low low low low low low low
+      dly0 dly1 dly2 dly3 dly4 dly5 clki bit slow vdda 0 duras_slice
Xlow   low vddd_tie vddd 0 sg13g2_buf_1
Vtie   vddd_tie 0 0

* The logic's input cells, as in duras_top, and the pin. The margins are
* taken at their outputs, where the logic's registers see them.
Xbit_in  bit_logic  bit  vddd 0 sg13g2_dlygate4sd2_1
Xslow_in slow_logic slow vddd 0 sg13g2_buf_1
Xclki_in clki_logic clki vddd 0 sg13g2_buf_1
Cbit     bit 0 10f

.tran 10p {start+13*period}
.save v(clk) v(clki_logic) v(bit_logic) v(slow_logic) v(inp) v(inn) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(dly5)

.control
run
let input = v(inp) - v(inn)
wrdata capture_waves.txt v(clk) v(clki_logic) v(bit_logic) v(slow_logic) input v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(dly5)
.endc

.end
