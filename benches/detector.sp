detector: delay against code and sampling threshold
*=============================================================================
* detector.sp    Detector delay steps and sampling threshold
*=============================================================================

*-----------------------------------------------------------------------------
* Settings
*-----------------------------------------------------------------------------
* Preamp output common mode and gain at each corner, as in benches/latch.sp.
* The PRBS7 levels at a 60 mV peak eye fill 25 to 60 mV at the sampler pins.
.param vcm     = {vdd < 1.1 ? 0.87 : vdd > 1.25 ? 1.12 : 0.99}
.param gain    = {vdd < 1.1 ? 1.24 : vdd > 1.25 ? 1.06 : 1.16}
.param near    = {25m*gain}
.param far     = {60m*gain}
.param period  = 2n
.param edge    = 50p

* Periods 0 to 2 let the bias settle at code 0. Periods 3 to 66 count the
* code up from 0 while the input runs +near, -near, +far, -far over and
* over. From period 67 the code holds at 32 and from period 68 the overdrive
* steps down from top to bottom times near in 9 geometric steps, one a
* period, its sign turning each time.
.param sweep_end = {67*period + 0.2n}
.param top       = 2.6
.param bottom    = 0.7

*-----------------------------------------------------------------------------
* Supplies and bias
*-----------------------------------------------------------------------------
Vsupply  vdda 0 {vdd}
Vdetect  vdet 0 {vdd}
Vdigital vddd 0 {vdd}

* The 10 uA reference comes through a PMOS mirror, so it has a real
* compliance while the bias block finds its operating point.
Iset  mirror 0 10u
Xset  mirror mirror vdda vdda sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xref  iref   mirror vdda vdda sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xbias iref itail_p itail_n idly idac vdda 0 duras_bias

* unused bias outputs end in diodes like their real loads
Xtail_p itail_p itail_p 0    0    sg13_lv_nmos w=4u  l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xtail_n itail_n itail_n 0    0    sg13_lv_nmos w=4u  l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xdac    idac    idac    vdda vdda sg13_lv_pmos w=20u l=1u as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
Xwire_idly idly 0 cparasitic c=5f

*-----------------------------------------------------------------------------
* Clock through 50 ohm
*-----------------------------------------------------------------------------
Vclock clock_src 0 PULSE(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Rclock clock_src clk 50

*-----------------------------------------------------------------------------
* Differential input through the preamp output resistance
*-----------------------------------------------------------------------------
* Each level starts 0.8 ns before its rising clock edge.
.func rung(j) {near*top*pow(bottom/top, j/9)}
.func at(j) {(68 + j)*period + 0.2n}
Vsign  sign  0 PULSE(1 -1 {period + 0.2n} {edge} {edge} {period - edge} {2*period})
Vband  band  0 PULSE({near} {far} {period + 0.2n} {edge} {edge} {2*period - edge} {4*period})
Vsweep sweep 0 PWL(0 1 {sweep_end} 1 {sweep_end + edge} 0)
Vstair stair 0 PWL(0 0 {sweep_end} 0 {sweep_end + edge} {rung(0)}
+ {at(1)} {rung(0)} {at(1) + edge} {rung(1)}      {at(2)} {rung(1)} {at(2) + edge} {rung(2)}
+ {at(3)} {rung(2)} {at(3) + edge} {rung(3)}      {at(4)} {rung(3)} {at(4) + edge} {rung(4)}
+ {at(5)} {rung(4)} {at(5) + edge} {rung(5)}      {at(6)} {rung(5)} {at(6) + edge} {rung(6)}
+ {at(7)} {rung(6)} {at(7) + edge} {rung(7)}      {at(8)} {rung(7)} {at(8) + edge} {rung(8)}
+ {at(9)} {rung(8)} {at(9) + edge} {rung(9)})

Binp inp_src 0 V = {vcm} + v(sign)*(v(band)*v(sweep) + v(stair))/2
Binn inn_src 0 V = {vcm} - v(sign)*(v(band)*v(sweep) + v(stair))/2
Rinp inp_src inp 5k
Rinn inn_src inn 5k
Xwire_inp inp 0 cparasitic c=3f
Xwire_inn inn 0 cparasitic c=3f

*-----------------------------------------------------------------------------
* Latch and its loads
*-----------------------------------------------------------------------------
Xlatch inp inn clk clki latp latn vdda 0 duras_latch
Xsr    latp latn bit vdda 0 duras_srlatch
Xclki  clki_next clki vddd 0 sg13g2_buf_1                       $ the logic's clock buffer
Xwire_latp latp 0 cparasitic c=2f
Xwire_latn latn 0 cparasitic c=2f
Xwire_bit  bit  0 cparasitic c=5f
Xwire_clki clki 0 cparasitic c=5f

*-----------------------------------------------------------------------------
* Device under test
*-----------------------------------------------------------------------------
Xdet latp latn clki idly dly0 dly1 dly2 dly3 dly4 dly5 slow vdet 0 duras_detector
Xslow slow_next slow vddd 0 sg13g2_buf_1

*-----------------------------------------------------------------------------
* Delay code
*-----------------------------------------------------------------------------
* The code changes 0.2 ns after each falling clock edge. The select inverters
* keep the units off the pins, so 2 kOhm stands in for each logic buffer.
.func count(k) {period*2**k}
Vcount0 count0 0 PULSE(0 {vdd} {3*period + 0.2n + count(0)} {edge} {edge} {count(0) - edge} {2*count(0)})
Vcount1 count1 0 PULSE(0 {vdd} {3*period + 0.2n + count(1)} {edge} {edge} {count(1) - edge} {2*count(1)})
Vcount2 count2 0 PULSE(0 {vdd} {3*period + 0.2n + count(2)} {edge} {edge} {count(2) - edge} {2*count(2)})
Vcount3 count3 0 PULSE(0 {vdd} {3*period + 0.2n + count(3)} {edge} {edge} {count(3) - edge} {2*count(3)})
Vcount4 count4 0 PULSE(0 {vdd} {3*period + 0.2n + count(4)} {edge} {edge} {count(4) - edge} {2*count(4)})
Vcount5 count5 0 PULSE(0 {vdd} {3*period + 0.2n + count(5)} {edge} {edge} {count(5) - edge} {2*count(5)})
Bcode0 code0 0 V = v(count0)*v(sweep)
Bcode1 code1 0 V = v(count1)*v(sweep)
Bcode2 code2 0 V = v(count2)*v(sweep)
Bcode3 code3 0 V = v(count3)*v(sweep)
Bcode4 code4 0 V = v(count4)*v(sweep)
Bcode5 code5 0 V = v(count5)*v(sweep) + {vdd}*(1 - v(sweep))
Rdrive0 code0 dly0 2k
Rdrive1 code1 dly1 2k
Rdrive2 code2 dly2 2k
Rdrive3 code3 dly3 2k
Rdrive4 code4 dly4 2k
Rdrive5 code5 dly5 2k

.save v(vdda) v(vddd) v(clki) v(clki_next) v(xdet.clock) v(latp) v(latn) v(slow) i(vdetect)

*-----------------------------------------------------------------------------
* Runs and figures
*-----------------------------------------------------------------------------
.control
* Delays run from clki to the detector's clock node, decisions from clki to
* the first latch output crossing mid-supply. A 5 ps step moved the code
* steps by under 0.05 ps. Each flag is read where the logic captures it, at
* the next rising edge out of its clock buffer.
tran 10p 158n
let supply = v(vdda)[0]
let half = supply/2
let logic_half = v(vddd)[0]/2
let lower = (v(latp) + v(latn) - abs(v(latp) - v(latn)))/2
let missing = 0

* code sweep
let delays = vector(64)
let decisions = vector(64)
let flags = vector(64)
let n = 0
while n lt 64
  let from = n*2n + 6.5n
  let later = n*2n + 8.5n
  let d = -1
  let t = -1
  let capture = -1
  let flag = -1
  meas tran d trig v(clki) val=$&half rise=1 td=$&from targ v(xdet.clock) val=$&half rise=1 td=$&from
  meas tran t trig v(clki) val=$&half rise=1 td=$&from targ lower val=$&half fall=1 td=$&from
  meas tran capture when v(clki_next)=$&logic_half rise=1 td=$&later
  if capture gt 0
    meas tran flag find v(slow) at=$&capture
  end
  if d lt 0 or t lt 0 or flag lt -0.5
    let missing = missing + 1
  end
  let delays[n] = d
  let decisions[n] = t
  let flags[n] = flag gt half
  let n = n + 1
end

* band edges and the largest step against their spread, the near level in
* codes 0 and 1 of every four
let index = vector(64)
let near = (index - 4*floor(index/4)) lt 2
let far = 1 - near
let band_low = vecmin(decisions + near)
let band_high = vecmax(decisions*near)

let current = 0
meas tran current avg i(vdetect) from=6.2n to=134.2n
let steps = delays[1,63] - delays[0,62]
let delay_min_ps = delays[0]*1e12
let delay_max_ps = delays[63]*1e12
let step_ps = (delay_max_ps - delay_min_ps)/63
let step_max_ps = vecmax(steps)*1e12
let step_min_ps = vecmin(steps)*1e12
let band_low_ps = band_low*1e12
let band_high_ps = band_high*1e12
let latch_step_ratio = step_max_ps/(band_high_ps - band_low_ps)
let power_uw = -current*supply*1e6
if missing eq 0
  echo delay_min_ps = $&delay_min_ps
  echo delay_max_ps = $&delay_max_ps
  echo step_ps = $&step_ps
  echo step_max_ps = $&step_max_ps
  echo step_min_ps = $&step_min_ps
  echo band_low_ps = $&band_low_ps
  echo band_high_ps = $&band_high_ps
  echo latch_step_ratio = $&latch_step_ratio
  echo power_uw = $&power_uw
else
  echo error: a delayed clock edge, a decision or a flag was not found in the sweep
end

* Each level's flag turns off once, at the code where the threshold passes
* its decision time, taken midway between the last code flagged and the
* first that was not. The far and near codes bound the data band.
let edges = vector(2)*0 - 1
let k = 0
while k lt 2
  let member = near
  if k eq 1
    let member = far
  end
  let last_flagged = vecmax((index + 1)*member*flags) - 1
  let first_passed = vecmin(index + 100*(1 - member*(1 - flags)))
  if last_flagged ge 0 and first_passed lt 64 and last_flagged lt first_passed
    let edges[k] = (last_flagged + first_passed)/2
  end
  let k = k + 1
end
let code_band_low = edges[1]
let code_band_high = edges[0]
* The detector sees a decision once the outputs have split by a PMOS
* threshold, and that time spreads over the levels some three to five times
* more than the mid-supply crossing above, which the common-mode fall of
* both outputs sets. The step is judged against the spread it must resolve,
* the delays at the far and near flag edges.
if missing eq 0 and edges[0] ge 0 and edges[1] ge 0
  let low_at = (delays[floor(code_band_low)] + delays[ceil(code_band_low)])/2
  let high_at = (delays[floor(code_band_high)] + delays[ceil(code_band_high)])/2
  let flag_band_ps = (high_at - low_at)*1e12
  let step_ratio = step_max_ps/flag_band_ps
  echo code_band_low = $&code_band_low
  echo code_band_high = $&code_band_high
  echo flag_band_ps = $&flag_band_ps
  echo step_ratio = $&step_ratio
else
  echo error: the data band lies outside the code range
end

* Threshold at code 32: it lies between the slowest decision that was not
* flagged and the fastest that was, and the two must not overlap.
let centre = 0
let passed = 0
let flagged = 1
let lost = 0
let n = 68
while n lt 78
  let from = n*2n + 0.5n
  let later = n*2n + 2.5n
  let d = -1
  let t = -1
  let capture = -1
  let flag = -1
  meas tran d trig v(clki) val=$&half rise=1 td=$&from targ v(xdet.clock) val=$&half rise=1 td=$&from
  meas tran t trig v(clki) val=$&half rise=1 td=$&from targ lower val=$&half fall=1 td=$&from
  meas tran capture when v(clki_next)=$&logic_half rise=1 td=$&later
  if capture gt 0
    meas tran flag find v(slow) at=$&capture
  end
  if d lt 0 or t lt 0 or flag lt -0.5
    let lost = lost + 1
  end
  let centre = centre + d/10
  if flag gt half
    let flagged = min(flagged, t)
  else
    let passed = max(passed, t)
  end
  let n = n + 1
end
let threshold_ps = (passed + flagged)*0.5e12
let threshold_offset_ps = threshold_ps - centre*1e12
if lost eq 0 and passed gt 0 and flagged lt 1 and passed lt flagged
  echo threshold_ps = $&threshold_ps
  echo threshold_offset_ps = $&threshold_offset_ps
else
  echo error: no single flag change at code 32
end
.endc

.end
