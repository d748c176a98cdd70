* ============================================================================
* duras_bias.spice    Low-voltage cascoded bias distribution
* ============================================================================

.subckt duras_bias iref itail_p itail_n idly idac vdda vss

* ----------------------------------------------------------------------------
* NMOS reference, low-voltage cascode
* ----------------------------------------------------------------------------
* The mirror gates hang on the top of the reference stack, so every mirror
* device sits at vcn less a cascode gate-source voltage, about 0.2 V.
XMNC0 iref  vcn  nref  vss sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cascode, low overdrive
XMN0  nref  iref vss   vss sg13_lv_nmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10 uA at about 0.12 V overdrive

* ----------------------------------------------------------------------------
* Cascode gate biases
* ----------------------------------------------------------------------------
* These two branches hang on plain mirrors of iref, never on a cascoded
* output, so the cascode gates come up whenever iref flows.
XMNS  pstart iref  vss    vss  sg13_lv_nmos w=0.8u l=1u as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; 4 uA into the start diode
XMPS  pstart pstart vdda  vdda sg13_lv_pmos w=5u   l=1u as=1.7p  ad=1.7p  ps=10.7u pd=10.7u  ; PMOS diode of that branch
XMPS2 vcn    pstart vdda  vdda sg13_lv_pmos w=5u   l=1u as=1.7p  ad=1.7p  ps=10.7u pd=10.7u  ; 4 uA into the vcn diode
XMNCN vcn    vcn    vss   vss  sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak diode, vgs plus about 0.2 V

XMNP  vcp    iref   vss   vss  sg13_lv_nmos w=0.6u l=1u as=0.2p  ad=0.2p  ps=1.88u pd=1.88u  ; 3 uA out of the vcp diode
XMPCP vcp    vcp    vdda  vdda sg13_lv_pmos w=0.6u l=2u as=0.2p  ad=0.2p  ps=1.88u pd=1.88u  ; weak diode, vsg plus about 0.2 V

* ----------------------------------------------------------------------------
* PMOS reference, fed by an NMOS cascode output
* ----------------------------------------------------------------------------
XMNC1 pref  vcn  n1    vss  sg13_lv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; cascode
XMN1  n1    iref vss   vss  sg13_lv_nmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 10 uA copy of iref

XMPC0 pref  vcp  pnode vdda sg13_lv_pmos w=6u  l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; cascode
XMP0  pnode pref vdda  vdda sg13_lv_pmos w=12u l=1u   as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 10 uA at about 0.15 V overdrive

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
XMPC1 itail_p vcp  p1  vdda sg13_lv_pmos w=6u   l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; cascode
XMP1  p1      pref vdda vdda sg13_lv_pmos w=12u  l=1u   as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 10 uA to the p tail diode
XMPC2 itail_n vcp  p2  vdda sg13_lv_pmos w=6u   l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; cascode
XMP2  p2      pref vdda vdda sg13_lv_pmos w=12u  l=1u   as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 10 uA to the n tail diode
XMPC3 idly    vcp  p3  vdda sg13_lv_pmos w=2.4u l=0.5u as=0.82p ad=0.82p ps=5.48u  pd=5.48u  ; cascode at the same density
XMP3  p3      pref vdda vdda sg13_lv_pmos w=4.8u l=1u   as=1.63p ad=1.63p ps=10.28u pd=10.28u ; 4 uA to the detector

XMNC2 idac  vcn  n2    vss  sg13_lv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; cascode
XMN2  n2    iref vss   vss  sg13_lv_nmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 10 uA out of the DAC reference

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Xw1 iref vss cparasitic c=5f
Xw2 pref vss cparasitic c=5f
Xw3 vcn  vss cparasitic c=3f
Xw4 vcp  vss cparasitic c=3f

.ends duras_bias
