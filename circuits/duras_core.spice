* ============================================================================
* duras_core.spice    Drawn core of the DURAS slice
* ============================================================================

.include duras_preamp.spice
.include duras_latch.spice
.include duras_srlatch.spice
.include duras_detector.spice

.subckt duras_core inp inn clk itail_p itail_n isp isn injp injn idly
+ dly0 dly1 dly2 dly3 dly4 dly5 clki bit slow vdda vss

Xpreamp   inp inn outp outn itail_p itail_n isp isn injp injn vdda vss duras_preamp
Xlatch    outp outn clk clki latp latn vdda vss duras_latch
Xsrlatch  latp latn bit vdda vss duras_srlatch
Xdetector latp latn clki idly dly0 dly1 dly2 dly3 dly4 dly5 slow vdda vss duras_detector

.ends duras_core
