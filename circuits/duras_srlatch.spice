* ============================================================================
* duras_srlatch.spice    Skewed input inverters and ratioed output latch
* ============================================================================

.subckt duras_srlatch latp latn bit vdda vss

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
* Each latch output sees one gate pair and nothing that the stored bit
* switches, so the load on latp and latn does not depend on the last decision.
* The weak PMOS keeps the switching point about 70 mV below the losing
* output's dip at every corner (0.57, 0.62 and 0.69 V at slow, typical and
* fast), and the inverter still follows a falling winner within 60 ps at slow.
XMsp set   latp vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; weak pull-up, low threshold
XMsn set   latp vss  vss  sg13_lv_nmos w=1u   l=0.2u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; L = 0.2u lowers its threshold
XMrp reset latn vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; twin of XMsp
XMrn reset latn vss  vss  sg13_lv_nmos w=1u   l=0.2u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; twin of XMsn

* ----------------------------------------------------------------------------
* Ratioed latch, set pulls qb low and reset pulls q low
* ----------------------------------------------------------------------------
* Each input drives one NMOS gate, so the inverters see a light load and no
* series stack. A set reaches bit through qb, and a reset through q and qb.
XMset qb   set   vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u ; overpowers XMqbp about 4 to 1
XMrst q    reset vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u ; twin of XMset
XMqn  q    qb    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; keeper
XMqp  q    qb    vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; keeper, raises q after a set
XMqbn qb   q     vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; keeper
XMqbp qb   q     vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; keeper, raises qb after a reset

* ----------------------------------------------------------------------------
* Output inverter on qb and its twin on q
* ----------------------------------------------------------------------------
XMbn  bit  qb    vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; drives the logic input and pin
XMbp  bit  qb    vdda vdda sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u ; drives the logic input and pin
XMdn  bitb q     vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; dummy, equal load on q
XMdp  bitb q     vdda vdda sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u ; dummy, equal load on q

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Xw1 set   vss cparasitic c=1f
Xw2 reset vss cparasitic c=1f
Xw3 q     vss cparasitic c=1f
Xw4 qb    vss cparasitic c=1f
Xw5 bit   vss cparasitic c=3f

.ends duras_srlatch
