* ============================================================================
* residual_run.spice    Slice with forced codes under a square input
* ============================================================================

* The deck sets injection, bit_time, first_edge, stop_time and the code bits
* code_dp0 to code_dly5 (0 or 1), and defines the sources Vdata_p and
* Vdata_n, before it includes this file.

.include $ROOT/circuits/duras_slice.spice
.include $ROOT/benches/fixtures.spice

.param edge = 50p

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* The reference is placed ahead of the slice, as in slice_run.spice, so that
* a mismatch sample draws the same devices for the slice in both decks.
Vdda     vdda             0  {vdd}
Vddd     vddd             0  {vddd}
Xref     iref             reference_supply  duras_reference
Vref     reference_supply 0  {vdd}

* ----------------------------------------------------------------------------
* Offset injection
* ----------------------------------------------------------------------------
Vinject  inject_supply    0     {vdd}
Iinjp    inject_supply    injp  0
Iinjn    inject_supply    injn  {injection}

* ----------------------------------------------------------------------------
* Data and clock through 50 ohm
* ----------------------------------------------------------------------------
* The clock first rises at first_edge, soon after the operating point, and
* data changes half a period after each rising edge.
Rinp     data_p       inp  50
Rinn     data_n       inn  50
Vclock   clock_source 0    pulse(0 {vdd} {first_edge-edge/2} {edge} {edge}
+                                {bit_time/2-edge} {bit_time})
Rclock   clock_source clk  50

* ----------------------------------------------------------------------------
* Slice
* ----------------------------------------------------------------------------
Xslice inp inn clk iref injp injn
+      dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+      dly0 dly1 dly2 dly3 dly4 dly5 clki bit slow vdda 0 duras_slice

* ----------------------------------------------------------------------------
* Forced codes through standard-cell drivers
* ----------------------------------------------------------------------------
Vlevel_dp0   level_dp0   0  {code_dp0*vddd}
Vlevel_dp1   level_dp1   0  {code_dp1*vddd}
Vlevel_dp2   level_dp2   0  {code_dp2*vddd}
Vlevel_dp3   level_dp3   0  {code_dp3*vddd}
Vlevel_dp4   level_dp4   0  {code_dp4*vddd}
Vlevel_dp5   level_dp5   0  {code_dp5*vddd}
Vlevel_dn0   level_dn0   0  {code_dn0*vddd}
Vlevel_dn1   level_dn1   0  {code_dn1*vddd}
Vlevel_dn2   level_dn2   0  {code_dn2*vddd}
Vlevel_dn3   level_dn3   0  {code_dn3*vddd}
Vlevel_dn4   level_dn4   0  {code_dn4*vddd}
Vlevel_dn5   level_dn5   0  {code_dn5*vddd}
Vlevel_dly0  level_dly0  0  {code_dly0*vddd}
Vlevel_dly1  level_dly1  0  {code_dly1*vddd}
Vlevel_dly2  level_dly2  0  {code_dly2*vddd}
Vlevel_dly3  level_dly3  0  {code_dly3*vddd}
Vlevel_dly4  level_dly4  0  {code_dly4*vddd}
Vlevel_dly5  level_dly5  0  {code_dly5*vddd}

Xdrive_dp0   dp0   level_dp0   vddd 0 sg13g2_buf_1
Xdrive_dp1   dp1   level_dp1   vddd 0 sg13g2_buf_1
Xdrive_dp2   dp2   level_dp2   vddd 0 sg13g2_buf_1
Xdrive_dp3   dp3   level_dp3   vddd 0 sg13g2_buf_1
Xdrive_dp4   dp4   level_dp4   vddd 0 sg13g2_buf_1
Xdrive_dp5   dp5   level_dp5   vddd 0 sg13g2_buf_1
Xdrive_dn0   dn0   level_dn0   vddd 0 sg13g2_buf_1
Xdrive_dn1   dn1   level_dn1   vddd 0 sg13g2_buf_1
Xdrive_dn2   dn2   level_dn2   vddd 0 sg13g2_buf_1
Xdrive_dn3   dn3   level_dn3   vddd 0 sg13g2_buf_1
Xdrive_dn4   dn4   level_dn4   vddd 0 sg13g2_buf_1
Xdrive_dn5   dn5   level_dn5   vddd 0 sg13g2_buf_1
Xdrive_dly0  dly0  level_dly0  vddd 0 sg13g2_buf_1
Xdrive_dly1  dly1  level_dly1  vddd 0 sg13g2_buf_1
Xdrive_dly2  dly2  level_dly2  vddd 0 sg13g2_buf_1
Xdrive_dly3  dly3  level_dly3  vddd 0 sg13g2_buf_1
Xdrive_dly4  dly4  level_dly4  vddd 0 sg13g2_buf_1
Xdrive_dly5  dly5  level_dly5  vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Logic inputs as loads
* ----------------------------------------------------------------------------
* bit, slow and clki each see the logic's input cell that duras_top puts on
* them.
Xload_bit   bit_logic   bit   vddd 0 sg13g2_dlygate4sd2_1
Xload_slow  slow_logic  slow  vddd 0 sg13g2_buf_1
Xload_clki  clki_logic  clki  vddd 0 sg13g2_buf_1
