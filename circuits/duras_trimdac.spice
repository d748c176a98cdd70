* ============================================================================
* duras_trimdac.spice    Twin 6-bit current-steering trim DAC
* ============================================================================
.subckt duras_trimdac dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 isp isn idac vdda vss

* ----------------------------------------------------------------------------
* Reference branch
* ----------------------------------------------------------------------------
* The idac pin is the cascode gate. The resistor above it drops about 0.14 V,
* which sets the source-drain voltage of every mirror device and keeps the
* pin at 0.43 V or more for the cascode sink in the bias block.
XMR    ref_tap   mirror    vdda      vdda  sg13_lv_pmos w=40u l=2u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u              ; 20 units, 10 uA
XCR    mirror    idac      ref_tap   vdda  sg13_lv_pmos w=20u l=0.3u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u            ; 20 units
XRB    mirror    idac      vss       rppd w=2u l=104u b=0                                                               ; 13.5 kOhm

* ----------------------------------------------------------------------------
* Unit sources, inp side
* ----------------------------------------------------------------------------
* One device a bit, with 2^k fingers of the reference's own finger width,
* because the threshold moves with finger width in this kit.
XMp0   tap_p0    mirror    vdda      vdda  sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   ; 1 x 2u/2u, 0.5 uA
XMp1   tap_p1    mirror    vdda      vdda  sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u              ; 2 x 2u/2u, 1 uA
XMp2   tap_p2    mirror    vdda      vdda  sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u             ; 4 x 2u/2u, 2 uA
XMp3   tap_p3    mirror    vdda      vdda  sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u           ; 8 x 2u/2u, 4 uA
XMp4   tap_p4    mirror    vdda      vdda  sg13_lv_pmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u          ; 16 x 2u/2u, 8 uA
XMp5   tap_p5    mirror    vdda      vdda  sg13_lv_pmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u        ; 32 x 2u/2u, 16 uA

* Cascode units are 1u wide to keep the steering node small and fast.
XCp0   steer_p0  idac      tap_p0    vdda  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; 1 x 1u
XCp1   steer_p1  idac      tap_p1    vdda  sg13_lv_pmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u            ; 2 x 1u
XCp2   steer_p2  idac      tap_p2    vdda  sg13_lv_pmos w=4u l=0.3u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u            ; 4 x 1u
XCp3   steer_p3  idac      tap_p3    vdda  sg13_lv_pmos w=8u l=0.3u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u          ; 8 x 1u
XCp4   steer_p4  idac      tap_p4    vdda  sg13_lv_pmos w=16u l=0.3u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u        ; 16 x 1u
XCp5   steer_p5  idac      tap_p5    vdda  sg13_lv_pmos w=32u l=0.3u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u        ; 32 x 1u

* ----------------------------------------------------------------------------
* Steering switches, inp side
* ----------------------------------------------------------------------------
* The switches run saturated with the gate at ground, so the steering node
* moves only about 12 mV when a bit changes. L = 0.3u keeps that shift small,
* because it comes from the drain-induced threshold change between states.
XSp0   isp       drive_p0  steer_p0  vdda  sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; width with bit weight, 0.5u floor
XDp0   vss       dump_p0   steer_p0  vdda  sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; matches the output switch
XSp1   isp       drive_p1  steer_p1  vdda  sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; width with bit weight, 0.5u floor
XDp1   vss       dump_p1   steer_p1  vdda  sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; matches the output switch
XSp2   isp       drive_p2  steer_p2  vdda  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; width with bit weight, 0.5u floor
XDp2   vss       dump_p2   steer_p2  vdda  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; matches the output switch
XSp3   isp       drive_p3  steer_p3  vdda  sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; width with bit weight, 0.5u floor
XDp3   vss       dump_p3   steer_p3  vdda  sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; matches the output switch
XSp4   isp       drive_p4  steer_p4  vdda  sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u            ; width with bit weight, 0.5u floor
XDp4   vss       dump_p4   steer_p4  vdda  sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u            ; matches the output switch
XSp5   isp       drive_p5  steer_p5  vdda  sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u           ; width with bit weight, 0.5u floor
XDp5   vss       dump_p5   steer_p5  vdda  sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u           ; matches the output switch

* ----------------------------------------------------------------------------
* Switch drivers, inp side
* ----------------------------------------------------------------------------
XIPp0  drive_p0  dp0       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINp0  drive_p0  dp0       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPp0  dump_p0   drive_p0  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNp0  dump_p0   drive_p0  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage
XIPp1  drive_p1  dp1       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINp1  drive_p1  dp1       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPp1  dump_p1   drive_p1  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNp1  dump_p1   drive_p1  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage
XIPp2  drive_p2  dp2       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINp2  drive_p2  dp2       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPp2  dump_p2   drive_p2  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNp2  dump_p2   drive_p2  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage
XIPp3  drive_p3  dp3       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINp3  drive_p3  dp3       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPp3  dump_p3   drive_p3  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNp3  dump_p3   drive_p3  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage
XIPp4  drive_p4  dp4       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINp4  drive_p4  dp4       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPp4  dump_p4   drive_p4  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNp4  dump_p4   drive_p4  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage
XIPp5  drive_p5  dp5       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINp5  drive_p5  dp5       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPp5  dump_p5   drive_p5  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNp5  dump_p5   drive_p5  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage

* ----------------------------------------------------------------------------
* Unit sources, inn side
* ----------------------------------------------------------------------------
XMn0   tap_n0    mirror    vdda      vdda  sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   ; 1 x 2u/2u, 0.5 uA
XMn1   tap_n1    mirror    vdda      vdda  sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u              ; 2 x 2u/2u, 1 uA
XMn2   tap_n2    mirror    vdda      vdda  sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u             ; 4 x 2u/2u, 2 uA
XMn3   tap_n3    mirror    vdda      vdda  sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u           ; 8 x 2u/2u, 4 uA
XMn4   tap_n4    mirror    vdda      vdda  sg13_lv_pmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u          ; 16 x 2u/2u, 8 uA
XMn5   tap_n5    mirror    vdda      vdda  sg13_lv_pmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u        ; 32 x 2u/2u, 16 uA

XCn0   steer_n0  idac      tap_n0    vdda  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; 1 x 1u
XCn1   steer_n1  idac      tap_n1    vdda  sg13_lv_pmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u            ; 2 x 1u
XCn2   steer_n2  idac      tap_n2    vdda  sg13_lv_pmos w=4u l=0.3u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u            ; 4 x 1u
XCn3   steer_n3  idac      tap_n3    vdda  sg13_lv_pmos w=8u l=0.3u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u          ; 8 x 1u
XCn4   steer_n4  idac      tap_n4    vdda  sg13_lv_pmos w=16u l=0.3u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u        ; 16 x 1u
XCn5   steer_n5  idac      tap_n5    vdda  sg13_lv_pmos w=32u l=0.3u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u        ; 32 x 1u

* ----------------------------------------------------------------------------
* Steering switches, inn side
* ----------------------------------------------------------------------------
XSn0   isn       drive_n0  steer_n0  vdda  sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; width with bit weight, 0.5u floor
XDn0   vss       dump_n0   steer_n0  vdda  sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; matches the output switch
XSn1   isn       drive_n1  steer_n1  vdda  sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; width with bit weight, 0.5u floor
XDn1   vss       dump_n1   steer_n1  vdda  sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; matches the output switch
XSn2   isn       drive_n2  steer_n2  vdda  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; width with bit weight, 0.5u floor
XDn2   vss       dump_n2   steer_n2  vdda  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; matches the output switch
XSn3   isn       drive_n3  steer_n3  vdda  sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; width with bit weight, 0.5u floor
XDn3   vss       dump_n3   steer_n3  vdda  sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; matches the output switch
XSn4   isn       drive_n4  steer_n4  vdda  sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u            ; width with bit weight, 0.5u floor
XDn4   vss       dump_n4   steer_n4  vdda  sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u            ; matches the output switch
XSn5   isn       drive_n5  steer_n5  vdda  sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u           ; width with bit weight, 0.5u floor
XDn5   vss       dump_n5   steer_n5  vdda  sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u           ; matches the output switch

* ----------------------------------------------------------------------------
* Switch drivers, inn side
* ----------------------------------------------------------------------------
XIPn0  drive_n0  dn0       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINn0  drive_n0  dn0       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPn0  dump_n0   drive_n0  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNn0  dump_n0   drive_n0  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage
XIPn1  drive_n1  dn1       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINn1  drive_n1  dn1       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPn1  dump_n1   drive_n1  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNn1  dump_n1   drive_n1  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage
XIPn2  drive_n2  dn2       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINn2  drive_n2  dn2       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPn2  dump_n2   drive_n2  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNn2  dump_n2   drive_n2  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage
XIPn3  drive_n3  dn3       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINn3  drive_n3  dn3       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPn3  dump_n3   drive_n3  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNn3  dump_n3   drive_n3  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage
XIPn4  drive_n4  dn4       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINn4  drive_n4  dn4       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPn4  dump_n4   drive_n4  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNn4  dump_n4   drive_n4  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage
XIPn5  drive_n5  dn5       vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XINn5  drive_n5  dn5       vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; light load on the bit line
XJPn5  dump_n5   drive_n5  vdda      vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; 2:1 for equal edges
XJNn5  dump_n5   drive_n5  vss       vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; same as first stage

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Xw1    mirror    vss       cparasitic c=20f
Xw2    idac      vss       cparasitic c=20f
Xw3    isp       vss       cparasitic c=5f
Xw4    isn       vss       cparasitic c=5f

.ends duras_trimdac
