* ============================================================================
* duras_latch.spice    StrongARM latch with its clock buffer
* ============================================================================

.subckt duras_latch inp inn clk clki latp latn vdda vss

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* Three times the first build's widths, because the drawn latch's own clki
* wiring is some 40 fF; about 100 ps from clk to clki at slow.
XMbn1 clkb clk  vss  vss  sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u  pd=9.08u
XMbp1 clkb clk  vdda vdda sg13_lv_pmos w=8.4u l=0.13u as=2.856p ad=2.856p ps=17.48u pd=17.48u
* drives the tail, five reset gates, the detector and the logic clock
XMbn2 clki clkb vss  vss  sg13_lv_nmos w=12u  l=0.13u as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMbp2 clki clkb vdda vdda sg13_lv_pmos w=24u  l=0.13u as=8.16p  ad=8.16p  ps=48.68u pd=48.68u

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
* drawn core's wiring adds some 20 fF to each output, so both pairs are twice
* the width that matching needs, for the clock-to-output time at slow.
XMnp latp latn xp   vss  sg13_lv_nmos w=12u  l=0.2u  as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMnn latn latp xn   vss  sg13_lv_nmos w=12u  l=0.2u  as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMpp latp latn vdda vdda sg13_lv_pmos w=5u   l=0.13u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMpn latn latp vdda vdda sg13_lv_pmos w=5u   l=0.13u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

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
