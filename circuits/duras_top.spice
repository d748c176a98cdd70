* ============================================================================
* duras_top.spice    Slice with its calibration logic in d_cosim
* ============================================================================

* The logic runs in d_cosim under the model name duras_cal_logic, which the
* deck defines because only the deck knows where the library was built.
* Bridge thresholds and delays follow the digital supply {vddd}.

.subckt duras_top inp inn clk iref injp injn rst_n freeze bit lock
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdda vddd vss

Xslice inp inn clk iref injp injn
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+ dly0 dly1 dly2 dly3 dly4 dly5 clki bit slow vdda vss duras_slice

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------
* Each input enters the logic through one standard-cell input, the load
* that a synthesised netlist puts on these nets. The decision comes in
* through a delay cell, because a 60 mV decision moves bit some 130 ps after
* the capture edge at fast, and the cell holds it well past that edge.
Xin_clock  clock_in  clki   vddd vss sg13g2_buf_1
Xin_reset  reset_in  rst_n  vddd vss sg13g2_buf_1
Xin_freeze freeze_in freeze vddd vss sg13g2_buf_1
Xin_bit    bit_in    bit    vddd vss sg13g2_dlygate4sd2_1
Xin_slow   slow_in   slow   vddd vss sg13g2_buf_1

Ato_logic [clock_in reset_in freeze_in bit_in slow_in]
+ [clock_d reset_d freeze_d bit_d slow_d] to_logic
.model to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=5p fall_delay=5p

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------
* d_cosim lists every vector from its most significant bit, so the inputs
* run slow, bit, freeze, rst_n, clock and the outputs dac_n[5:0], dac_p[5:0],
* delay code[5:0], lock, trim[6:0].
Alogic [slow_d bit_d freeze_d reset_d clock_d]
+ [dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dly5_d dly4_d dly3_d dly2_d dly1_d dly0_d lock_d
+  trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] duras_cal_logic

Afrom_logic
+ [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim6_d lock_d
+  dly0_d dly1_d dly2_d dly3_d dly4_d dly5_d
+  dp0_d dp1_d dp2_d dp3_d dp4_d dp5_d
+  dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d]
+ [trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a trim6_a lock_a
+  dly0_a dly1_a dly2_a dly3_a dly4_a dly5_a
+  dp0_a dp1_a dp2_a dp3_a dp4_a dp5_a
+  dn0_a dn1_a dn2_a dn3_a dn4_a dn5_a] from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=20p t_fall=20p

* ----------------------------------------------------------------------------
* Drivers into the analog blocks and the pins, output first
* ----------------------------------------------------------------------------
Xout_trim0 trim0 trim0_a vddd vss sg13g2_buf_1
Xout_trim1 trim1 trim1_a vddd vss sg13g2_buf_1
Xout_trim2 trim2 trim2_a vddd vss sg13g2_buf_1
Xout_trim3 trim3 trim3_a vddd vss sg13g2_buf_1
Xout_trim4 trim4 trim4_a vddd vss sg13g2_buf_1
Xout_trim5 trim5 trim5_a vddd vss sg13g2_buf_1
Xout_trim6 trim6 trim6_a vddd vss sg13g2_buf_1
Xout_lock  lock  lock_a  vddd vss sg13g2_buf_1

Xout_dly0  dly0  dly0_a  vddd vss sg13g2_buf_1
Xout_dly1  dly1  dly1_a  vddd vss sg13g2_buf_1
Xout_dly2  dly2  dly2_a  vddd vss sg13g2_buf_1
Xout_dly3  dly3  dly3_a  vddd vss sg13g2_buf_1
Xout_dly4  dly4  dly4_a  vddd vss sg13g2_buf_1
Xout_dly5  dly5  dly5_a  vddd vss sg13g2_buf_1

Xout_dp0   dp0   dp0_a   vddd vss sg13g2_buf_1
Xout_dp1   dp1   dp1_a   vddd vss sg13g2_buf_1
Xout_dp2   dp2   dp2_a   vddd vss sg13g2_buf_1
Xout_dp3   dp3   dp3_a   vddd vss sg13g2_buf_1
Xout_dp4   dp4   dp4_a   vddd vss sg13g2_buf_1
Xout_dp5   dp5   dp5_a   vddd vss sg13g2_buf_1
Xout_dn0   dn0   dn0_a   vddd vss sg13g2_buf_1
Xout_dn1   dn1   dn1_a   vddd vss sg13g2_buf_1
Xout_dn2   dn2   dn2_a   vddd vss sg13g2_buf_1
Xout_dn3   dn3   dn3_a   vddd vss sg13g2_buf_1
Xout_dn4   dn4   dn4_a   vddd vss sg13g2_buf_1
Xout_dn5   dn5   dn5_a   vddd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Wire loads of the code buses
* ----------------------------------------------------------------------------
Xw_dp0 dp0 vss cparasitic c=2f
Xw_dp1 dp1 vss cparasitic c=2f
Xw_dp2 dp2 vss cparasitic c=2f
Xw_dp3 dp3 vss cparasitic c=2f
Xw_dp4 dp4 vss cparasitic c=2f
Xw_dp5 dp5 vss cparasitic c=2f
Xw_dn0 dn0 vss cparasitic c=2f
Xw_dn1 dn1 vss cparasitic c=2f
Xw_dn2 dn2 vss cparasitic c=2f
Xw_dn3 dn3 vss cparasitic c=2f
Xw_dn4 dn4 vss cparasitic c=2f
Xw_dn5 dn5 vss cparasitic c=2f
Xw_dly0 dly0 vss cparasitic c=2f
Xw_dly1 dly1 vss cparasitic c=2f
Xw_dly2 dly2 vss cparasitic c=2f
Xw_dly3 dly3 vss cparasitic c=2f
Xw_dly4 dly4 vss cparasitic c=2f
Xw_dly5 dly5 vss cparasitic c=2f

.ends duras_top
