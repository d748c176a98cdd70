DURAS bench channel pulse response into the preamplifier
* ============================================================================
* channel.sp    Pulse response of the bench channel at both rates
* ============================================================================

.include $ROOT/benches/duras_channel.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/duras_preamp.spice

.param amplitude = 60m
.param edge      = 50p

Vdda   vdda 0 {vdd}
Vref   reference_supply 0 {vdd}

* ----------------------------------------------------------------------------
* One bit of each rate, starting at 2 ns
* ----------------------------------------------------------------------------
Vslow_p  slow_p 0 pwl(0 0.8 2n 0.8 {2n+edge} {0.8+amplitude/2} 4n {0.8+amplitude/2}
+                     {4n+edge} 0.8)
Vslow_n  slow_n 0 pwl(0 0.8 2n 0.8 {2n+edge} {0.8-amplitude/2} 4n {0.8-amplitude/2}
+                     {4n+edge} 0.8)
Vfast_p  fast_p 0 pwl(0 0.8 2n 0.8 {2n+edge/2} {0.8+amplitude/2} 3n {0.8+amplitude/2}
+                     {3n+edge/2} 0.8)
Vfast_n  fast_n 0 pwl(0 0.8 2n 0.8 {2n+edge/2} {0.8-amplitude/2} 3n {0.8-amplitude/2}
+                     {3n+edge/2} 0.8)
Xslow    slow_p slow_n pins_slow_p pins_slow_n duras_channel speed=1
Xfast    fast_p fast_n pins_fast_p pins_fast_n duras_channel speed=2

* ----------------------------------------------------------------------------
* Sampler pins, each loaded by a preamplifier with its own bias
* ----------------------------------------------------------------------------
Xref_slow  iref_slow reference_supply duras_reference
Xbias_slow iref_slow tail_slow_p tail_slow_n idly_slow idac_slow vdda 0 duras_bias
Xpre_slow  pins_slow_p pins_slow_n out_slow_p out_slow_n tail_slow_p tail_slow_n
+          sp_slow sn_slow 0 0 vdda 0 duras_preamp
Xref_fast  iref_fast reference_supply duras_reference
Xbias_fast iref_fast tail_fast_p tail_fast_n idly_fast idac_fast vdda 0 duras_bias
Xpre_fast  pins_fast_p pins_fast_n out_fast_p out_fast_n tail_fast_p tail_fast_n
+          sp_fast sn_fast 0 0 vdda 0 duras_preamp
XMdly_slow idly_slow idly_slow 0 0 sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdly_fast idly_fast idly_fast 0 0 sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdac_slow idac_slow idac_slow vdda vdda sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMdac_fast idac_fast idac_fast vdda vdda sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

.tran 1p 30n
.save v(pins_slow_p) v(pins_slow_n) v(pins_fast_p) v(pins_fast_n)

.control
run
let slow = v(pins_slow_p) - v(pins_slow_n)
let fast = v(pins_fast_p) - v(pins_fast_n)
wrdata channel_pulses.txt slow fast
.endc

.end
