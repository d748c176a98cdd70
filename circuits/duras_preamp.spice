* ============================================================================
* duras_preamp.spice    Degenerated NMOS preamplifier
* ============================================================================
.subckt duras_preamp inp inn outp outn itail_p itail_n isp isn injp injn vdda vss

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* L = 0.5u keeps the threshold near 0.31 V. The width is the largest that
* holds the source nodes under 0.50 V at fast, for gain.
XM1   outn  inp  isp  vss  sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM2   outp  inn  isn  vss  sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* ----------------------------------------------------------------------------
* Degeneration and loads
* ----------------------------------------------------------------------------
XRS   isp   isn   vss  rppd w=2u l=34.3u  b=0    ; 4.45 kOhm, trim step 1.22 mV at tt
XRLP  outp  vdda  vss  rppd w=2u l=38.45u b=0    ; 5 kOhm, 0.2 V drop at 40 uA
XRLN  outn  vdda  vss  rppd w=2u l=38.45u b=0    ; 5 kOhm, 0.2 V drop at 40 uA

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* The 1:4 ratio is made with fingers of the diode's own width, because the
* threshold shifts with finger width in this kit. L = 4u and sixteen times
* the first build's area, because a side-current mismatch moves the balance
* of large decisions against that of small ones (mismatch contributions).
XM3   itail_p  itail_p  vss  vss  sg13_lv_nmos w=16u l=4u ng=2 as=3.4p   ad=2.72p  ps=21.4u  pd=17.36u     ; Vgs - Vt 0.11 V at 10 uA
XM4   isp      itail_p  vss  vss  sg13_lv_nmos w=64u l=4u ng=8 as=12.24p ad=10.88p ps=86.2u  pd=69.44u     ; 40 uA tail
XM5   itail_n  itail_n  vss  vss  sg13_lv_nmos w=16u l=4u ng=2 as=3.4p   ad=2.72p  ps=21.4u  pd=17.36u     ; Vgs - Vt 0.11 V at 10 uA
XM6   isn      itail_n  vss  vss  sg13_lv_nmos w=64u l=4u ng=8 as=12.24p ad=10.88p ps=86.2u  pd=69.44u     ; 40 uA tail

* ----------------------------------------------------------------------------
* Injection mirrors
* ----------------------------------------------------------------------------
XM7   injp  injp  vss  vss  sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    ; Vgs - Vt 0.11 V at 40 uA
XM8   isp   injp  vss  vss  sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    ; 1:1 with XM7
XM9   injn  injn  vss  vss  sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    ; Vgs - Vt 0.11 V at 40 uA
XM10  isn   injn  vss  vss  sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    ; 1:1 with XM9

.ends duras_preamp
