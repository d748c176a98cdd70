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
.param warm    = 4

* search = 0 counts the code up once a period from period warm. search = 1
* holds code 32 and steps the overdrive from high down to low times near in
* eleven geometric steps, each level once per polarity.
.param search  = 0
.param high    = 2.4
.param low     = 1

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
* Each level starts 0.8 ns before its rising clock edge, and the sign turns
* every period. The sweep runs +near, -near, +far, -far over and over.
.func rung(k) {search ? near*high*pow(low/high, k/11) : 0}
.func at(k) {(warm + 2*k)*period + 0.2n}
Vsign sign 0 PULSE(1 -1 {period + 0.2n} {edge} {edge} {period - edge} {2*period})
Vband band 0 PULSE({search ? 0 : near} {search ? 0 : far} {2*period + 0.2n} {edge} {edge} {2*period - edge} {4*period})
Vstair stair 0 PWL(0 {rung(0)}
+ {at(1)} {rung(0)} {at(1) + edge} {rung(1)}    {at(2)} {rung(1)} {at(2) + edge} {rung(2)}
+ {at(3)} {rung(2)} {at(3) + edge} {rung(3)}    {at(4)} {rung(3)} {at(4) + edge} {rung(4)}
+ {at(5)} {rung(4)} {at(5) + edge} {rung(5)}    {at(6)} {rung(5)} {at(6) + edge} {rung(6)}
+ {at(7)} {rung(6)} {at(7) + edge} {rung(7)}    {at(8)} {rung(7)} {at(8) + edge} {rung(8)}
+ {at(9)} {rung(8)} {at(9) + edge} {rung(9)}    {at(10)} {rung(9)} {at(10) + edge} {rung(10)}
+ {at(11)} {rung(10)} {at(11) + edge} {rung(11)})

Binp inp_src 0 V = {vcm} + v(sign)*(v(band) + v(stair))/2
Binn inn_src 0 V = {vcm} - v(sign)*(v(band) + v(stair))/2
Rinp inp_src inp 5k
Rinn inn_src inn 5k
Xwire_inp inp 0 cparasitic c=3f
Xwire_inn inn 0 cparasitic c=3f

*-----------------------------------------------------------------------------
* Latch and its loads
*-----------------------------------------------------------------------------
Xlatch inp inn clk clki latp latn vdda 0 duras_latch
Xsr    latp latn bit vdda 0 duras_srlatch
Xclki  clki_next clki vddd 0 sg13g2_buf_1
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
* The code changes 0.2 ns after each falling clock edge. Period 0 carries
* code 63, so every unit has been switched once, and periods 1 to warm - 1
* carry code 0, or 32 in the search. The select inverters keep the units off
* the pins, so 2 kOhm stands in for each logic buffer.
.func count(k) {period*2**k}
.param start = {warm*period + 0.2n}
Vfirst first 0 PULSE(0 {vdd} 0.2n {edge} {edge} {period-edge} {1000*period})
Vcount0 count0 0 PULSE(0 {search ? 0 : vdd}   {start+count(0)} {edge} {edge} {count(0)-edge} {2*count(0)})
Vcount1 count1 0 PULSE(0 {search ? 0 : vdd}   {start+count(1)} {edge} {edge} {count(1)-edge} {2*count(1)})
Vcount2 count2 0 PULSE(0 {search ? 0 : vdd}   {start+count(2)} {edge} {edge} {count(2)-edge} {2*count(2)})
Vcount3 count3 0 PULSE(0 {search ? 0 : vdd}   {start+count(3)} {edge} {edge} {count(3)-edge} {2*count(3)})
Vcount4 count4 0 PULSE(0 {search ? 0 : vdd}   {start+count(4)} {edge} {edge} {count(4)-edge} {2*count(4)})
Vcount5 count5 0 PULSE({search ? vdd : 0} {vdd} {start+count(5)} {edge} {edge} {count(5)-edge} {2*count(5)})
Bcode0 code0 0 V = max(v(count0), v(first))
Bcode1 code1 0 V = max(v(count1), v(first))
Bcode2 code2 0 V = max(v(count2), v(first))
Bcode3 code3 0 V = max(v(count3), v(first))
Bcode4 code4 0 V = max(v(count4), v(first))
Bcode5 code5 0 V = max(v(count5), v(first))
Rdrive0 code0 dly0 2k
Rdrive1 code1 dly1 2k
Rdrive2 code2 dly2 2k
Rdrive3 code3 dly3 2k
Rdrive4 code4 dly4 2k
Rdrive5 code5 dly5 2k

.save v(vdda) v(clk) v(clki) v(xdet.clock) v(latp) v(latn) v(slow) i(vdetect)

*-----------------------------------------------------------------------------
* Runs and figures
*-----------------------------------------------------------------------------
.control
* code sweep, one code a period
tran 10p 137n
let supply = v(vdda)[0]
let half = supply/2
let lower = (v(latp) + v(latn) - abs(v(latp) - v(latn)))/2
let delays = vector(64)
let decisions = vector(64)
let flags = vector(64)
let missing = 0
let n = 0
while n lt 64
  let from = n*2n + 8.5n
  let at = n*2n + 10.9n
  let d = -1
  let t = -1
  let flag = -1
  meas tran d trig v(clki) val=$&half rise=1 td=$&from targ v(xdet.clock) val=$&half rise=1 td=$&from
  meas tran t trig v(clki) val=$&half rise=1 td=$&from targ lower val=$&half fall=1 td=$&from
  meas tran flag find v(slow) at=$&at
  if d lt 0 or t lt 0 or flag lt -0.5
    let missing = missing + 1
  end
  let delays[n] = d
  let decisions[n] = t
  let flags[n] = flag gt half
  let n = n + 1
end

* The near level runs in codes 0 and 1 of every four, the far one in 2 and 3.
let index = vector(64)
let near = (index - 4*floor(index/4)) lt 2
let far = 1 - near
let band_low = vecmin(decisions + near)
let band_high = vecmax(decisions*near)
let near_time = 2*mean(decisions*near)
let far_time = 2*mean(decisions*far)

let current = 0
meas tran current avg i(vdetect) from=8.2n to=136.2n
let steps = delays[1,63] - delays[0,62]
let delay_min_ps = delays[0]*1e12
let delay_max_ps = delays[63]*1e12
let step_ps = (delay_max_ps - delay_min_ps)/63
let step_max_ps = vecmax(steps)*1e12
let step_min_ps = vecmin(steps)*1e12
let band_low_ps = band_low*1e12
let band_high_ps = band_high*1e12
let power_uw = -current*supply*1e6
let steps_ps = steps*1e12
echo STEPS $&steps_ps
if missing eq 0
  echo delay_min_ps = $&delay_min_ps
  echo delay_max_ps = $&delay_max_ps
  echo step_ps = $&step_ps
  echo step_max_ps = $&step_max_ps
  echo step_min_ps = $&step_min_ps
  echo band_low_ps = $&band_low_ps
  echo band_high_ps = $&band_high_ps
  echo power_uw = $&power_uw
else
  echo error: a delayed clock edge, a decision or a flag was not found in the sweep
end

* Threshold estimate from the sweep: each level's flag turns off where the
* threshold passes its decision time. Codes flagged at one level and not at
* the next are averaged, so a polarity skew only blurs the estimate.
let offsets = vector(2)*0
let found = vector(2)*0
let levels = vector(2)
let levels[0] = near_time
let levels[1] = far_time
let k = 0
while k lt 2
  let member = near
  if k eq 1
    let member = far
  end
  let last_flagged = vecmax((index + 1)*member*flags) - 1
  let first_passed = vecmin(index + 100*(1 - member*(1 - flags)))
  if last_flagged ge 0 and first_passed lt 64
    let code = (last_flagged + first_passed)/2
    let i = floor(min(code, 62))
    let offsets[k] = levels[k] - delays[i] - (code - i)*(delays[i + 1] - delays[i])
    let found[k] = 1
  end
  let k = k + 1
end

* The search spans 10 ps either side of the estimate, with overdrive taken
* from the decision times of the two levels, which are 2.4 apart.
set search_ok = 0
if missing eq 0 and found[0] + found[1] gt 0
  set search_ok = 1
  let estimate = delays[32] + (offsets[0]*found[0] + offsets[1]*found[1])/(found[0] + found[1])
  let tau = (near_time - far_time)/ln(2.4)
  let high = min(exp((near_time - estimate + 10p)/tau), 12)
  let low = max(exp((near_time - estimate - 10p)/tau), 0.01)
  let centre = delays[32]
  set half = $&half
  set centre = $&centre
  alterparam search = 1
  alterparam high = $&high
  alterparam low = $&low
  reset
  tran 10p 57n
  let lower = (v(latp) + v(latn) - abs(v(latp) - v(latn)))/2
  let passed = vector(2)*0
  let flagged = vector(2)*0 + 1
  let n = 4
  while n lt 28
    let from = n*2n + 0.5n
    let at = n*2n + 2.9n
    let t = -1
    let flag = -1
    meas tran t trig v(clki) val=$half rise=1 td=$&from targ lower val=$half fall=1 td=$&from
    meas tran flag find v(slow) at=$&at
    if t lt 0 or flag lt -0.5
      set search_ok = 0
    end
    let polarity = n - 2*floor(n/2)
    if flag gt $half
      let flagged[polarity] = min(flagged[polarity], t)
    else
      let passed[polarity] = max(passed[polarity], t)
    end
    let n = n + 1
  end

  * At each polarity the threshold lies between the slowest decision that was
  * not flagged and the fastest that was, and the two must not overlap.
  if passed[0] eq 0 or passed[1] eq 0 or flagged[0] eq 1 or flagged[1] eq 1
    set search_ok = 0
  end
  if passed[0] ge flagged[0] or passed[1] ge flagged[1]
    set search_ok = 0
  end
  let threshold = (passed[0] + flagged[0] + passed[1] + flagged[1])/4
  let threshold_ps = threshold*1e12
  let threshold_offset_ps = (threshold - $centre)*1e12
  let threshold_skew_ps = (passed[0] + flagged[0] - passed[1] - flagged[1])*0.5e12
  set threshold = $&threshold
end
if $search_ok gt 0
  echo threshold_ps = $&threshold_ps
  echo threshold_offset_ps = $&threshold_offset_ps
  echo threshold_skew_ps = $&threshold_skew_ps
else
  echo error: no single flag change at each polarity at code 32
end

* codes at which the threshold meets the band edges, on the sweep's plot
if $search_ok gt 0
  setplot tran1
  let edges = vector(2)
  let edges[0] = band_low - $threshold + delays[32]
  let edges[1] = band_high - $threshold + delays[32]
  let codes = vector(2)*0 - 1
  let k = 0
  while k lt 2
    let n = 0
    while n lt 63
      if delays[n] le edges[k] and delays[n + 1] gt edges[k]
        let codes[k] = n + (edges[k] - delays[n])/(delays[n + 1] - delays[n])
      end
      let n = n + 1
    end
    let k = k + 1
  end
  let code_band_low = codes[0]
  let code_band_high = codes[1]
  if codes[0] ge 0 and codes[1] ge 0
    echo code_band_low = $&code_band_low
    echo code_band_high = $&code_band_high
  else
    echo error: the data band lies outside the code range
  end
end
.endc

.end
