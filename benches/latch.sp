StrongARM latch testbench
* ============================================================================
* latch.sp    StrongARM latch with its real loads
* ============================================================================

.include $ROOT/circuits/duras_srlatch.spice
.include $ROOT/circuits/duras_detector.spice

* ----------------------------------------------------------------------------
* Stimulus settings
* ----------------------------------------------------------------------------
* Common mode and gain of the preamp at each corner, from benches/preamp.sp
* (vout_cm_v and gain at slow, tt and fast).
.param vcm     = {vdd < 1.1 ? 0.87 : vdd > 1.25 ? 1.12 : 0.99}
.param gain    = {vdd < 1.1 ? 1.24 : vdd > 1.25 ? 1.06 : 1.16}
.param small   = 5m
.param large   = 30m
.param near    = {25m*gain}
.param far     = {60m*gain}
.param setup   = 40m
.param rsource = 5k
.param period  = 2n
.param edge    = 50p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdda  vdda  0 {vdd}
Vload vload 0 {vdd}

* ----------------------------------------------------------------------------
* Clock through 50 ohm
* ----------------------------------------------------------------------------
Vclk clksrc 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Rclk clksrc clk 50

* ----------------------------------------------------------------------------
* Differential input
* ----------------------------------------------------------------------------
* Every level changes 0.8 ns before its rising clock edge, in the reset
* phase. Vselect picks the figure sequence (1) or the hysteresis pattern (0).
Vselect select 0 dc 1

* figure sequence, one level per cycle
* +30, -30, +5, -5, +30, -30, +5, -5, +5, -5, +25g, -25g, +60g, -60g mV
Vsequence sequence 0 pwl(
+ 0      {large}
+ 2.20n  {large}    2.25n  {-large}
+ 4.20n  {-large}   4.25n  {small}
+ 6.20n  {small}    6.25n  {-small}
+ 8.20n  {-small}   8.25n  {large}
+ 10.20n {large}    10.25n {-large}
+ 12.20n {-large}   12.25n {small}
+ 14.20n {small}    14.25n {-small}
+ 16.20n {-small}   16.25n {small}
+ 18.20n {small}    18.25n {-small}
+ 20.20n {-small}   20.25n {near}
+ 22.20n {near}     22.25n {-near}
+ 24.20n {-near}    24.25n {far}
+ 26.20n {far}      26.25n {-far} )

* hysteresis pattern: +40 mV, level_high, -40 mV, level_low
Vpreset preset 0 pwl(
+ 0      {setup}
+ 2.20n  {setup}    2.25n  0
+ 4.20n  0          4.25n  {-setup}
+ 6.20n  {-setup}   6.25n  0 )
Vgate_high gate_high 0 pwl(0 0 2.20n 0 2.25n 1 4.20n 1 4.25n 0)
Vgate_low  gate_low  0 pwl(0 0 6.20n 0 6.25n 1)
Vlevel_high level_high 0 dc 0
Vlevel_low  level_low  0 dc 0

Bdiff diff 0 v = v(select)*v(sequence)
+ + (1 - v(select))*(v(preset) + v(level_high)*v(gate_high) + v(level_low)*v(gate_low))
Bsrcp srcp 0 v = {vcm} + v(diff)/2
Bsrcn srcn 0 v = {vcm} - v(diff)/2

* preamp output resistance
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
* SR latch, one logic input and a pin on bit
Xsr latp latn bit vload 0 duras_srlatch
Xbit bit_next bit vload 0 sg13g2_buf_1
Xwbit bit 0 cparasitic c=5f

* replica SR latch for the input threshold, idle during the transient
Vprobe     probe      0 {vdd}
Xsr_probe  probe vload probe_bit vload 0 duras_srlatch

* detector at mid code, slow into one logic input
Xdet latp latn clki idly dly0 dly1 dly2 dly3 dly4 dly5 slow vload 0 duras_detector
Idly vload idly 4u
Rdly0 dly0 0     10k
Rdly1 dly1 0     10k
Rdly2 dly2 0     10k
Rdly3 dly3 0     10k
Rdly4 dly4 0     10k
Rdly5 dly5 vload 10k
Xslow slow_next slow vload 0 sg13g2_inv_1

* routing from the latch to both loads
Xwp latp 0 cparasitic c=3f
Xwn latn 0 cparasitic c=3f

* logic clock
Xclk clk_next clki vload 0 sg13g2_buf_1
Xwc clki 0 cparasitic c=3f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Without a shunt on every node the detector's operating point fails at slow.
.option rshunt=1e12
.tran 10p 28.2n
.save v(clk) v(clki) v(latp) v(latn) v(inp) v(inn) v(srcp) v(srcn) v(bit) i(Vdda) v(vdda) v(xsr_probe.set)

.control
run

let half   = v(vdda)[0]/2
let supply = v(vdda)[0]
set supply_value = $&supply

* ----------------------------------------------------------------------------
* Decision times
* ----------------------------------------------------------------------------
meas tran tdec5p  trig v(clk) val=$&half rise=1 td=4.5n  targ v(latp) val=$&half fall=1 td=4.5n
meas tran tdec5n  trig v(clk) val=$&half rise=1 td=6.5n  targ v(latn) val=$&half fall=1 td=6.5n
meas tran tdec30p trig v(clk) val=$&half rise=1 td=8.5n  targ v(latp) val=$&half fall=1 td=8.5n
meas tran tnearp  trig v(clk) val=$&half rise=1 td=20.5n targ v(latp) val=$&half fall=1 td=20.5n
meas tran tnearn  trig v(clk) val=$&half rise=1 td=22.5n targ v(latn) val=$&half fall=1 td=22.5n
meas tran tfarp   trig v(clk) val=$&half rise=1 td=24.5n targ v(latp) val=$&half fall=1 td=24.5n
meas tran tfarn   trig v(clk) val=$&half rise=1 td=26.5n targ v(latn) val=$&half fall=1 td=26.5n
* The differential output reaching vdda/2 marks the losing side's recovery.
let split = v(latn) - v(latp)
meas tran tsplit5 trig v(clk) val=$&half rise=1 td=4.5n targ split val=$&half rise=1 td=4.5n
meas tran clkdly  trig v(clk) val=$&half rise=1 td=4.5n targ v(clki) val=$&half rise=1 td=4.5n
meas tran tbit5p  trig v(clk) val=$&half rise=1 td=4.5n targ v(bit) val=$&half rise=1 td=4.5n
meas tran tbit5n  trig v(clk) val=$&half rise=1 td=6.5n targ v(bit) val=$&half fall=1 td=6.5n

* The output that must stay high is read at the end of the phase, so that a
* wrong decision shows as a missing figure. Its dip is the glitch that the
* loads see.
meas tran end5p   find v(latn) at=5.95n
meas tran end5n   find v(latp) at=7.95n
meas tran end30p  find v(latn) at=9.95n
meas tran endnp   find v(latn) at=21.95n
meas tran endnn   find v(latp) at=23.95n
meas tran endfp   find v(latn) at=25.95n
meas tran endfn   find v(latp) at=27.95n
meas tran dip5p   min v(latn) from=5n to=6n
meas tran dip5n   min v(latp) from=7n to=8n
if end5p < half
  unlet tdec5p
  unlet tsplit5
  unlet tbit5p
end
if end5n < half
  unlet tdec5n
  unlet tbit5n
end
if end30p < half
  unlet tdec30p
end
if endnp < half
  unlet tnearp
end
if endnn < half
  unlet tnearn
end
if endfp < half
  unlet tfarp
end
if endfn < half
  unlet tfarn
end

* ----------------------------------------------------------------------------
* Kickback
* ----------------------------------------------------------------------------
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
let tdec_near_ps    = (tnearp + tnearn)*0.5e12
let tdec_far_ps     = (tfarp + tfarn)*0.5e12
let spread_ps       = tdec_near_ps - tdec_far_ps
let tsplit_5mv_ps   = tsplit5*1e12
let tau_ps          = (tdec5p - tdec30p)*1e12/ln(6)
let clki_delay_ps   = clkdly*1e12
let clk_to_bit_ps   = max(tbit5p, tbit5n)*1e12
let kick_mv         = max(abs(kpmax), abs(kpmin))
let kick_mv         = max(kick_mv, max(abs(knmax), abs(knmin)))*1e3
let kick_diff_mv    = max(abs(kdmax), abs(kdmin))*1e3
let power_uw        = -idda*supply*1e6
let loser_min_v     = min(dip5p, dip5n)
let vcm_v           = v(srcp)[0]/2 + v(srcn)[0]/2

echo "tdec_5mv_ps = $&tdec_5mv_ps"
echo "tdec_neg_5mv_ps = $&tdec_neg_5mv_ps"
echo "tdec_30mv_ps = $&tdec_30mv_ps"
echo "tdec_near_ps = $&tdec_near_ps"
echo "tdec_far_ps = $&tdec_far_ps"
echo "spread_ps = $&spread_ps"
echo "tsplit_5mv_ps = $&tsplit_5mv_ps"
echo "tau_ps = $&tau_ps"
echo "clki_delay_ps = $&clki_delay_ps"
echo "clk_to_bit_ps = $&clk_to_bit_ps"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "power_uw = $&power_uw"
echo "loser_min_v = $&loser_min_v"
set loser_min = $&loser_min_v
echo "vcm_v = $&vcm_v"

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------
* Each pass is one transient of four cycles: +40 mV, level_high, -40 mV,
* level_low. The bit that each test level leaves is read before the next
* edge. Two passes check that the window ends decide apart, and nine
* bisection passes narrow each threshold to 0.023 mV.
alter vselect dc = 0
set low_high  = -0.006
set high_high = 0.006
set low_low   = -0.006
set high_low  = 0.006
set found     = 1
set pass      = 0

repeat 11
  if $pass eq 0
    set test_high = $low_high
    set test_low  = $low_low
  else
    if $pass eq 1
      set test_high = $high_high
      set test_low  = $high_low
    else
      let middle = ($low_high + $high_high)/2
      set test_high = $&middle
      let middle = ($low_low + $high_low)/2
      set test_low = $&middle
    end
  end
  alter vlevel_high dc = $test_high
  alter vlevel_low  dc = $test_low
  tran 10p 9n
  let half = v(vdda)[0]/2
  let bit_high = -1
  let bit_low  = -1
  meas tran bit_high find v(bit) at=4.9n
  meas tran bit_low  find v(bit) at=8.9n
  if bit_high lt -0.5
    set found = 0
  end
  if bit_low lt -0.5
    set found = 0
  end
  let one_high = bit_high gt half
  let one_low  = bit_low gt half
  echo "search pass $pass: $test_high V gives $&one_high, $test_low V gives $&one_low"

  * window ends: the low end decides 0, the high end 1
  if $pass eq 0
    if one_high
      set found = 0
    end
    if one_low
      set found = 0
    end
  end
  if $pass eq 1
    if one_high eq 0
      set found = 0
    end
    if one_low eq 0
      set found = 0
    end
  end

  * bisection
  if $pass gt 1
    if one_high
      set high_high = $test_high
    else
      set low_high = $test_high
    end
    if one_low
      set high_low = $test_low
    else
      set low_low = $test_low
    end
  end
  let pass = $pass + 1
  set pass = $&pass
end

if $found eq 1
  let threshold_after_high_mv = ($low_high + $high_high)*0.5e3
  let threshold_after_low_mv  = ($low_low + $high_low)*0.5e3
  let hysteresis_mv = abs(threshold_after_low_mv - threshold_after_high_mv)
  echo "threshold_after_high_mv = $&threshold_after_high_mv"
  echo "threshold_after_low_mv = $&threshold_after_low_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "error: a decision threshold lies outside -6 to +6 mV, so no hysteresis figure"
end

* ----------------------------------------------------------------------------
* Loser's dip against the SR latch input threshold
* ----------------------------------------------------------------------------
* The losing output must stay above the input inverter's switching point, or
* the SR latch would take both outputs as decided.
dc vprobe 0 $supply_value 1m
let half = $supply_value/2
let switch_v = -1
meas dc switch_v when v(xsr_probe.set)=$&half cross=1
if switch_v gt 0
  let dip_margin_v = $loser_min - switch_v
  echo "srlatch_switch_v = $&switch_v"
  echo "dip_margin_v = $&dip_margin_v"
else
  echo "error: the SR latch input inverter never switched in the sweep"
end
.endc

.end
