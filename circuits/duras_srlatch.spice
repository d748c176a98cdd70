* ============================================================================
* duras_srlatch.spice    Cross-coupled NAND2 output latch
* ============================================================================

.subckt duras_srlatch latp latn bit vdda vss

* ----------------------------------------------------------------------------
* Set side, q rises when latp falls
* ----------------------------------------------------------------------------
XMpa1 q    latp vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one NAND2 input load on the latch
XMpb1 q    qb   vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds q during reset
XMna1 q    latp na1  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same NMOS load as the detector input
XMnb1 na1  qb   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series device of the stack

* ----------------------------------------------------------------------------
* Reset side, mirror image so both latch outputs see one load
* ----------------------------------------------------------------------------
XMpa2 qb   latn vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one NAND2 input load on the latch
XMpb2 qb   q    vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds qb during reset
XMna2 qb   latn na2  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same NMOS load as the detector input
XMnb2 na2  q    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series device of the stack

* ----------------------------------------------------------------------------
* Output buffer and its twin on qb
* ----------------------------------------------------------------------------
XMn3  qn   q    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on q
XMp3  qn   q    vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on q
XMn4  bit  qn   vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the logic input and pin
XMp4  bit  qn   vdda vdda sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the logic input and pin
XMn5  qbn  qb   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dummy, equal load on qb
XMp5  qbn  qb   vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dummy, equal load on qb

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Xw1 q   vss cparasitic c=1f
Xw2 qb  vss cparasitic c=1f
Xw3 bit vss cparasitic c=3f

.ends duras_srlatch
