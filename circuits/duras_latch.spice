* ============================================================================
* duras_latch.spice    StrongARM latch with its clock buffer
* ============================================================================

.subckt duras_latch inp inn clk clki latp latn vdda vss

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* Twice the first build's widths, for about 105 ps from clk to clki at slow.
XMbn1 clkb clk  vss  vss  sg13_lv_nmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u  pd=6.28u
XMbp1 clkb clk  vdda vdda sg13_lv_pmos w=5.6u l=0.13u as=1.904p ad=1.904p ps=11.88u pd=11.88u
* drives the tail, five reset gates, the detector and the logic clock
XMbn2 clki clkb vss  vss  sg13_lv_nmos w=8u   l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMbp2 clki clkb vdda vdda sg13_lv_pmos w=16u  l=0.13u as=5.44p  ad=5.44p  ps=32.68u pd=32.68u

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
* wide, so the tail node stays near vss while the pair integrates
XMt  tail clki vss  vss sg13_lv_nmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* L = 0.2u lowers the threshold for 0.25 V of overdrive at 0.86 V common mode
* (slow). At slow the outputs stall near 0.5 V, where both cross-coupled
* pairs barely conduct, so the pair is 8u to reach that point sooner and
* leave more of the phase for regeneration.
XMip xp   inp  tail vss sg13_lv_nmos w=8u   l=0.2u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMin xn   inn  tail vss sg13_lv_nmos w=8u   l=0.2u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* Cross-coupled inverters
* ----------------------------------------------------------------------------
* L = 0.2u has a lower threshold and more current near mid-rail than 0.13u,
* which matters at 1.08 V where both devices regenerate near threshold. The
* width is set by matching, because this pair's mismatch skews one polarity.
XMnp latp latn xp   vss  sg13_lv_nmos w=6u   l=0.2u  as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMnn latn latp xn   vss  sg13_lv_nmos w=6u   l=0.2u  as=2.04p ad=2.04p ps=12.68u pd=12.68u
* sized to keep the losing output above vdda/2 at typical
XMpp latp latn vdda vdda sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMpn latn latp vdda vdda sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* The outputs carry the SR latch and the detector. A residue of the last
* decision left at the next edge acts as an offset toward that decision, so
* the equalizer shorts latp to latn and the resets are 1u.
XMrp  latp clki vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn  latn clki vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMeq  latp clki latn vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrxp xp   clki vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrxn xn   clki vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends duras_latch
