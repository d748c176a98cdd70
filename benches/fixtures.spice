* ============================================================================
* fixtures.spice    Reference, pin loads and null replica of the benches
* ============================================================================

* ----------------------------------------------------------------------------
* 10 uA reference
* ----------------------------------------------------------------------------
* A PMOS mirror on its own supply sources the reference into the iref pin,
* so the pin sees a real compliance.
.subckt duras_reference iref supply
Iset  set   0      10u
XMR1  set   set    supply supply sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMR2  iref  set    supply supply sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends duras_reference

* ----------------------------------------------------------------------------
* Output pin loads
* ----------------------------------------------------------------------------
.subckt duras_pin_loads bit lock trim0 trim1 trim2 trim3 trim4 trim5 trim6 vss
Cbit   bit   vss 10f
Clock  lock  vss 10f
Ctrim0 trim0 vss 10f
Ctrim1 trim1 vss 10f
Ctrim2 trim2 vss 10f
Ctrim3 trim3 vss 10f
Ctrim4 trim4 vss 10f
Ctrim5 trim5 vss 10f
Ctrim6 trim6 vss 10f
.ends duras_pin_loads

* ----------------------------------------------------------------------------
* Null replica
* ----------------------------------------------------------------------------
* Bias, preamplifier and trim DAC as in the slice, with the input, the
* injection and the code bits brought out to the deck's own sources. The
* deck powers it only for its DC nulls.
.subckt duras_null_replica inp inn outp outn injn
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 supply
Xref    iref supply duras_reference
Xbias   iref itail_p itail_n idly idac supply 0 duras_bias
Xtrim   dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 isp isn idac supply 0 duras_trimdac
Xpreamp inp inn outp outn itail_p itail_n isp isn injp injn supply 0 duras_preamp
Rinjp   injp 0 1meg
XMdly   idly idly 0 0 sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends duras_null_replica
