*=============================================================================
* duras_detector.spice    Decision-time detector with trimmed delay
*=============================================================================

.subckt duras_detector latp latn clki idly dly0 dly1 dly2 dly3 dly4 dly5 slow vdda vss

*-----------------------------------------------------------------------------
* Starving bias
*-----------------------------------------------------------------------------
* The starving devices are 0.5u fingers of the diode at the same length, so the
* 4 uA mirrors by finger count. The diode sits in weak inversion at 4 uA.
Xdiode idly idly vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ diode, 0.5u finger of the starving devices

*-----------------------------------------------------------------------------
* Delay chain
*-----------------------------------------------------------------------------
* code stage
Xcode_p code clki vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ recharges the full load within the low phase
Xcode_n code clki code_tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ switch, well above the starved current
Xcode_tail code_tail idly vss vss sg13_lv_nmos w=40u l=0.5u ng=80 as=7.75p ad=7.6p ps=72u pd=70.4u   $ 80 fingers, sets step and span

* code loads
* Each load is switched at its top plate by a transmission gate. An off load
* then floats at its last level, and no junction clamps it after a code change.
Xbit0_p bitb0 dly0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbit0_n bitb0 dly0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xbit1_p bitb1 dly1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbit1_n bitb1 dly1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xbit2_p bitb2 dly2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbit2_n bitb2 dly2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xbit3_p bitb3 dly3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbit3_n bitb3 dly3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xbit4_p bitb4 dly4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbit4_n bitb4 dly4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xbit5_p bitb5 dly5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbit5_n bitb5 dly5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xswitch0_n code dly0 plate0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ 1 unit fingers
Xswitch0_p code bitb0 plate0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 1 unit fingers
Xswitch1_n code dly1 plate1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ 2 unit fingers
Xswitch1_p code bitb1 plate1 vdda sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ 2 unit fingers
Xswitch2_n code dly2 plate2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ 4 unit fingers
Xswitch2_p code bitb2 plate2 vdda sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ 4 unit fingers
Xswitch3_n code dly3 plate3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ 8 unit fingers
Xswitch3_p code bitb3 plate3 vdda sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ 8 unit fingers
Xswitch4_n code dly4 plate4 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ 16 unit fingers
Xswitch4_p code bitb4 plate4 vdda sg13_lv_pmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ 16 unit fingers
Xswitch5_n code dly5 plate5 vss sg13_lv_nmos w=9.6u l=0.13u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u $ 32 unit fingers
Xswitch5_p code bitb5 plate5 vdda sg13_lv_pmos w=9.6u l=0.13u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u $ 32 unit fingers
Xload0 plate0 vss cap_cmim w=1.140u l=1.140u
Xload1 plate1 vss cap_cmim w=1.635u l=1.635u
Xload2 plate2 vss cap_cmim w=2.330u l=2.330u
Xload3 plate3 vss cap_cmim w=3.300u l=3.300u
Xload4 plate4 vss cap_cmim w=4.645u l=4.645u
Xload5 plate5 vss cap_cmim w=6.550u l=6.550u

* clock
Xclock_p clock code vdda vdda sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u      $ restores the code node ramp
Xclock_n clock code vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

*-----------------------------------------------------------------------------
* Done gate
*-----------------------------------------------------------------------------
* Weak pull-ups put the threshold below mid-supply, so a metastable latch reads
* as not done. Both stack orders are placed in parallel.
Xdone_p1 done latp vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ weak, lowers threshold
Xdone_p2 done latn vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ weak, lowers threshold
Xdone_n1 done latp stack1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdone_n2 stack1 latn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdone_n3 done latn stack2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdone_n4 stack2 latp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* busy
Xbusy_p busy done vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ small, light load on done
Xbusy_n busy done vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

*-----------------------------------------------------------------------------
* Flip-flop
*-----------------------------------------------------------------------------
* True single-phase flip-flop on the rising clock edge. The third stage
* floats while the clock is low, so a weak keeper holds it.
Xhold_p hold busy vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xfirst_p first clock hold vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xfirst_n first busy vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsecond_p second clock vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsecond_n1 second first evaluate vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsecond_n2 evaluate clock vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xthird_p third second vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xthird_n1 third clock pass vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xthird_n2 pass second vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* keeper and output
Xsampled_p sampled third vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsampled_n sampled third vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xkeep_p third sampled vdda vdda sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ weak, long
Xkeep_n third sampled vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ weak, long
Xslow_p slow third vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xslow_n slow third vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

*-----------------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------------
Xwire_idly    idly    vss cparasitic c=5f
Xwire_clki    clki    vss cparasitic c=2f
Xwire_code    code    vss cparasitic c=3f
Xwire_clock   clock   vss cparasitic c=2f
Xwire_done    done    vss cparasitic c=1f
Xwire_busy    busy    vss cparasitic c=1f
Xwire_slow    slow    vss cparasitic c=5f

.ends duras_detector
