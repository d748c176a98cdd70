* ============================================================================
* duras_slice.spice    Analog top of the DURAS sampler slice
* ============================================================================

.subckt duras_slice inp inn clk iref injp injn
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+ dly0 dly1 dly2 dly3 dly4 dly5 clki bit slow vdda vss

* ----------------------------------------------------------------------------
* Bias and trim
* ----------------------------------------------------------------------------
Xbias     iref itail_p itail_n idly idac vdda vss duras_bias
Xtrim     dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 isp isn idac vdda vss duras_trimdac

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
Xpreamp   inp inn outp outn itail_p itail_n isp isn injp injn vdda vss duras_preamp
Xlatch    outp outn clk clki latp latn vdda vss duras_latch
Xsrlatch  latp latn bit vdda vss duras_srlatch
Xdetector latp latn clki idly dly0 dly1 dly2 dly3 dly4 dly5 slow vdda vss duras_detector

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
* The latch outputs run to the SR latch and the detector on equal routes.
Xw_outp   outp    vss cparasitic c=3f
Xw_outn   outn    vss cparasitic c=3f
Xw_latp   latp    vss cparasitic c=2f
Xw_latn   latn    vss cparasitic c=2f
Xw_isp    isp     vss cparasitic c=5f
Xw_isn    isn     vss cparasitic c=5f
Xw_tailp  itail_p vss cparasitic c=5f
Xw_tailn  itail_n vss cparasitic c=5f
Xw_idly   idly    vss cparasitic c=5f
Xw_idac   idac    vss cparasitic c=5f
Xw_clki   clki    vss cparasitic c=5f

.ends duras_slice
