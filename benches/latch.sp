StrongARM latch testbench
* ============================================================================
* latch.sp    Testbench of the StrongARM latch duras_latch
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus settings
* ----------------------------------------------------------------------------
* The preamp output common mode tracks vdda less RL times Itail, so the slow
* corner (1.08 V) runs at its floor of 0.86 V.
.param vcm     = {vdd < 1.1 ? 0.86 : 1.0}
.param small   = 5m
.param large   = 30m
.param rsource = 5k
.param period  = 2n
.param edge    = 50p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdda vdda 0 {vdd}
Vload vload 0 {vdd}

* ----------------------------------------------------------------------------
* Clock through 50 ohm
* ----------------------------------------------------------------------------
Vclk clksrc 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Rclk clksrc clk 50

* ----------------------------------------------------------------------------
* Differential input through the preamp output resistance
* ----------------------------------------------------------------------------
* The sign alternates every cycle and changes 0.8 ns before each rising clock
* edge, in the reset phase. Cycles 2, 3 and 4 carry +5 mV, -5 mV and +30 mV.
Vinp srcp 0 pwl(
+ 0      {vcm+large/2}
+ 2.20n  {vcm+large/2}   2.25n  {vcm-large/2}
+ 4.20n  {vcm-large/2}   4.25n  {vcm+small/2}
+ 6.20n  {vcm+small/2}   6.25n  {vcm-small/2}
+ 8.20n  {vcm-small/2}   8.25n  {vcm+large/2}
+ 10.20n {vcm+large/2}   10.25n {vcm-large/2}
+ 12.20n {vcm-large/2}   12.25n {vcm+small/2}
+ 14.20n {vcm+small/2}   14.25n {vcm-small/2}
+ 16.20n {vcm-small/2}   16.25n {vcm+small/2}
+ 18.20n {vcm+small/2}   18.25n {vcm-small/2} )
Vinn srcn 0 pwl(
+ 0      {vcm-large/2}
+ 2.20n  {vcm-large/2}   2.25n  {vcm+large/2}
+ 4.20n  {vcm+large/2}   4.25n  {vcm-small/2}
+ 6.20n  {vcm-small/2}   6.25n  {vcm+small/2}
+ 8.20n  {vcm+small/2}   8.25n  {vcm-large/2}
+ 10.20n {vcm-large/2}   10.25n {vcm+large/2}
+ 12.20n {vcm+large/2}   12.25n {vcm-small/2}
+ 14.20n {vcm-small/2}   14.25n {vcm+small/2}
+ 16.20n {vcm+small/2}   16.25n {vcm-small/2}
+ 18.20n {vcm-small/2}   18.25n {vcm+small/2} )
Rinp srcp inp {rsource}
Rinn srcn inn {rsource}
Xwip inp 0 cparasitic c=3f
Xwin inn 0 cparasitic c=3f

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut inp inn clk clki latp latn vdda 0 duras_latch

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each output drives one SR latch and one detector NAND2 input. The second
* input of every load gate is tied high so that its output swings and the
* Miller charge is the real one.
.subckt load_nand2 a b y vdd vss
XMpa y    a vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpb y    b vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMna y    a mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnb mid  b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xw1  y  vss cparasitic c=2f
.ends

Xsrp latp vload ysrp vload 0 load_nand2
Xdtp latp vload ydtp vload 0 load_nand2
Xsrn latn vload ysrn vload 0 load_nand2
Xdtn latn vload ydtn vload 0 load_nand2
Xwp latp 0 cparasitic c=3f
Xwn latn 0 cparasitic c=3f

* The buffered clock drives the detector delay chain and the logic clock.
XMcn1 yc1 clki 0     0     sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcp1 yc1 clki vload vload sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcn2 yc2 clki 0     0     sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcp2 yc2 clki vload vload sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xwc clki 0 cparasitic c=3f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 1p 20.2n
.save v(clk) v(clki) v(latp) v(latn) v(inp) v(inn) v(srcp) v(srcn) i(Vdda) v(vdda)

.control
run

let half   = v(vdda)[0]/2
let supply = v(vdda)[0]

* decision times
meas tran tdec5p  trig v(clk) val=$&half rise=1 td=4.5n targ v(latp) val=$&half fall=1 td=4.5n
meas tran tdec5n  trig v(clk) val=$&half rise=1 td=6.5n targ v(latn) val=$&half fall=1 td=6.5n
meas tran tdec30p trig v(clk) val=$&half rise=1 td=8.5n targ v(latp) val=$&half fall=1 td=8.5n
* The differential output reaching vdda/2 marks the losing side's recovery.
let split = v(latn) - v(latp)
meas tran tsplit5 trig v(clk) val=$&half rise=1 td=4.5n targ split val=$&half rise=1 td=4.5n
meas tran clkdly  trig v(clk) val=$&half rise=1 td=4.5n targ v(clki) val=$&half rise=1 td=4.5n

* The output that must stay high is read at the end of the phase, so that a
* wrong decision shows as a missing figure. Its dip is the glitch that the
* load gates see.
meas tran end5p   find v(latn) at=5.95n
meas tran end5n   find v(latp) at=7.95n
meas tran end30p  find v(latn) at=9.95n
meas tran dip5p   min v(latn) from=5n to=6n
meas tran dip5n   min v(latp) from=7n to=8n
if end5p < half
  unlet tdec5p
  unlet tsplit5
end
if end5n < half
  unlet tdec5n
end
if end30p < half
  unlet tdec30p
end

* kickback
* The inputs change 0.2 ns into each cycle and settle through the source
* resistance, so only the part from 0.9 ns to 2.15 ns of each cycle counts.
let phase = time*0.5e9 - floor(time*0.5e9)
let quiet = (phase gt 0.45) + (phase lt 0.075)
let kickp = (v(inp) - v(srcp))*quiet
let kickn = (v(inn) - v(srcn))*quiet
let kickd = kickp - kickn
meas tran kpmax max kickp from=4n to=12n
meas tran kpmin min kickp from=4n to=12n
meas tran knmax max kickn from=4n to=12n
meas tran knmin min kickn from=4n to=12n
meas tran kdmax max kickd from=4n to=12n
meas tran kdmin min kickd from=4n to=12n

* supply power over cycles 2 to 9
meas tran idda avg i(Vdda) from=4n to=20n

let tdec_5mv_ps     = tdec5p*1e12
let tdec_neg_5mv_ps = tdec5n*1e12
let tdec_30mv_ps    = tdec30p*1e12
let tsplit_5mv_ps   = tsplit5*1e12
let tau_ps          = (tdec5p - tdec30p)*1e12/ln(6)
let clki_delay_ps   = clkdly*1e12
let kick_mv         = max(abs(kpmax), abs(kpmin))
let kick_mv         = max(kick_mv, max(abs(knmax), abs(knmin)))*1e3
let kick_diff_mv    = max(abs(kdmax), abs(kdmin))*1e3
let power_uw        = -idda*supply*1e6
let loser_min_v     = min(dip5p, dip5n)
let vcm_v           = v(srcp)[0]/2 + v(srcn)[0]/2

echo "tdec_5mv_ps = $&tdec_5mv_ps"
echo "tdec_neg_5mv_ps = $&tdec_neg_5mv_ps"
echo "tdec_30mv_ps = $&tdec_30mv_ps"
echo "tsplit_5mv_ps = $&tsplit_5mv_ps"
echo "tau_ps = $&tau_ps"
echo "clki_delay_ps = $&clki_delay_ps"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "power_uw = $&power_uw"
echo "loser_min_v = $&loser_min_v"
echo "vcm_v = $&vcm_v"
.endc

.end
