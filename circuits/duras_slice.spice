* ============================================================================
* duras_slice.spice    Analog top of the DURAS sampler slice
* ============================================================================

.subckt duras_slice inp inn clk iref injp injn
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+ dly0 dly1 dly2 dly3 dly4 dly5 clki bit slow vdda vss

* ----------------------------------------------------------------------------
* Bias and trim
* ----------------------------------------------------------------------------
Xbias  iref itail_p itail_n idly idac vdda vss duras_bias
Xtrim  dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 isp isn idac vdda vss duras_trimdac

* ----------------------------------------------------------------------------
* Drawn core: preamplifier, latch, SR latch and detector
* ----------------------------------------------------------------------------
Xcore  inp inn clk itail_p itail_n isp isn injp injn idly
+      dly0 dly1 dly2 dly3 dly4 dly5 clki bit slow vdda vss duras_core

* ----------------------------------------------------------------------------
* Wire loads between the core and the other blocks
* ----------------------------------------------------------------------------
Xw_isp    isp     vss cparasitic c=5f
Xw_isn    isn     vss cparasitic c=5f
Xw_tailp  itail_p vss cparasitic c=5f
Xw_tailn  itail_n vss cparasitic c=5f
Xw_idly   idly    vss cparasitic c=5f
Xw_idac   idac    vss cparasitic c=5f
Xw_clki   clki    vss cparasitic c=5f

.ends duras_slice
