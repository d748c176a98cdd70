* ============================================================================
* duras_srlatch.spice    Skewed input inverters and driven output latch
* ============================================================================

.subckt duras_srlatch latp latn bit vdda vss

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
* Each latch output sees one gate pair and nothing that the stored bit
* switches, so the load on latp and latn does not depend on the last decision.
* The weak PMOS keeps the switching point below the losing output's dip at
* every corner, and the pair is twice the first build's width so that
* it drives the next three gates within the 40 ps budget at slow.
XMsp  set    latp   vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak pull-up, low threshold
XMsn  set    latp   vss  vss  sg13_lv_nmos w=2u   l=0.2u  as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L = 0.2u lowers its threshold
XMrp  reset  latn   vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twin of XMsp
XMrn  reset  latn   vss  vss  sg13_lv_nmos w=2u   l=0.2u  as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twin of XMsn

* ----------------------------------------------------------------------------
* Complements of set and reset
* ----------------------------------------------------------------------------
* Skewed for a fast falling output, because only that edge is timed.
XMsbp setb   set    vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u ; restores in the reset phase
XMsbn setb   set    vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast fall on a set
XMrbp resetb reset  vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u ; twin of XMsbp
XMrbn resetb reset  vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twin of XMsbn

* ----------------------------------------------------------------------------
* Driven latch
* ----------------------------------------------------------------------------
* A set pulls bit up through XMup and bitb down through XMdnb, a reset does
* the opposite, so both edges of bit come through one strong device and no
* device fights another. The keepers only hold the state through the reset
* phase.
XMup  bit    setb   vdda vdda sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives the pin and a logic input
XMdn  bit    reset  vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the pin and a logic input
XMupb bitb   resetb vdda vdda sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twin of XMup
XMdnb bitb   set    vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twin of XMdn
XMkp  bit    bitb   vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u ; keeper
XMkn  bit    bitb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u ; keeper
XMkpb bitb   bit    vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u ; keeper
XMknb bitb   bit    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u ; keeper

.ends duras_srlatch
