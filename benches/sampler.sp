sampler: flag sampler with the decision ending at its sample instant
*=============================================================================
* sampler.sp    Flag sampler across its sample instant
*=============================================================================

*-----------------------------------------------------------------------------
* Settings
*-----------------------------------------------------------------------------
* Preamp output common mode and gain at each corner, as in benches/latch.sp.
.param vcm     = {vdd < 1.1 ? 0.87 : vdd > 1.25 ? 1.12 : 0.99}
.param gain    = {vdd < 1.1 ? 1.24 : vdd > 1.25 ? 1.06 : 1.16}
.param near    = {25m*gain}
.param far     = {60m*gain}
.param tiny    = {1m*gain}
.param period  = 2n
.param edge    = 50p

* The overdrive falls as an exponential of time from sweep_from on, and
* rises again after sweep_half, so the decision ends later and then earlier
* by a fixed step each cycle, while its sign turns every cycle. The first
* coarse run falls from 6 to 0.2 times near over cycles 6 to 21, and each
* later run is set from the one before. From extreme_from the code is 63
* and the overdrive turns between far and tiny.
.param sweep_from   = {6*period + 0.2n}
.param sweep_half   = {100*period}
.param sweep_start  = {6*near}
.param sweep_rate   = {ln(30)/(15*period)}
.param extreme_from = {100*period + 0.2n}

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
* The sign turns 0.8 ns before each rising clock edge.
Vsign    sign    0 PULSE(1 -1 {period + 0.2n} {edge} {edge} {period - edge} {2*period})
Vwindow  window  0 PWL(0 1 {extreme_from} 1 {extreme_from + edge} 0)
Vextreme extreme 0 PULSE({far} {tiny} {extreme_from + period} {edge} {edge} {period - edge} {2*period})
Bsweep   sweep   0 V = {sweep_start}*exp(-{sweep_rate}*max(0, min(time - {sweep_from}, 2*{sweep_half} - time + {sweep_from})))
Blevel   level   0 V = v(sweep)*v(window) + v(extreme)*(1 - v(window))

Binp inp_src 0 V = {vcm} + v(sign)*v(level)/2
Binn inn_src 0 V = {vcm} - v(sign)*v(level)/2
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
* Code 32, and 63 from extreme_from, 0.2 ns after a falling clock edge. The
* select inverters keep the units off the pins, so 2 kOhm stands in for each
* logic buffer.
Vhigh  code_high 0 {vdd}
Vlow   code_low  0 PWL(0 0 {extreme_from} 0 {extreme_from + edge} {vdd})
Rdrive0 code_low  dly0 2k
Rdrive1 code_low  dly1 2k
Rdrive2 code_low  dly2 2k
Rdrive3 code_low  dly3 2k
Rdrive4 code_low  dly4 2k
Rdrive5 code_high dly5 2k

.save v(vdda) v(vddd) v(clki_next) v(slow) v(level) v(xdet.busy) v(xdet.clki_b) v(xdet.clki_d) v(xdet.sample) v(xdet.flag)

*-----------------------------------------------------------------------------
* Runs and figures
*-----------------------------------------------------------------------------
.control
* Cycle k has its rising clock edge at 1 ns + 2k ns, and the logic captures
* its flag at the next rising edge out of the clock buffer. The decision is
* taken to end where busy falls through half the supply, and its offset is
* counted from the rising edge of sample.

*-----------------------------------------------------------------------------
* Coarse runs
*-----------------------------------------------------------------------------
* The first run finds the boundary to within a coarse step, and the second
* sweeps 32 ps each side of that estimate in 4 ps steps. Values pass from
* one run to the next in shell variables, because each run makes a new plot.
set refine = 0
set coarse_found = 0
repeat 2
  if $refine eq 1
    alterparam sweep_start = $refine_start
    alterparam sweep_rate = $refine_rate
    reset
  end
  tran 10p 45.5n
  let supply = v(vdda)[0]
  let half = supply/2
  let logic_half = v(vddd)[0]/2

  let first = 6
  let offsets = vector(16)
  let levels = vector(16)
  let flags = vector(16)
  let lost = 0
  let n = 0
  while n lt 16
    let rising = (first + n)*2n + 1n
    let later = rising + 1.5n
    let sample_at = -1
    let busy_at = -1
    let capture_at = -1
    let flag = -1
    let drive = -1
    meas tran sample_at when v(xdet.sample)=$&half rise=1 td=$&rising
    meas tran busy_at when v(xdet.busy)=$&half fall=1 td=$&rising
    meas tran capture_at when v(clki_next)=$&logic_half rise=1 td=$&later
    meas tran drive find v(level) at=$&rising
    if capture_at gt 0
      meas tran flag find v(slow) at=$&capture_at
    end
    if sample_at lt 0 or busy_at lt 0 or capture_at lt 0 or flag lt -0.5 or drive le 0
      let lost = lost + 1
    else
      let offsets[n] = busy_at - sample_at
      let levels[n] = ln(drive)
      let flags[n] = flag gt half
    end
    let n = n + 1
  end

  * The boundary lies between the latest decision not flagged and the
  * earliest one flagged. A straight line through the cycles next to it, in
  * offset against the log of the overdrive, places the next sweep.
  let index = vector(16)
  let passed = 1 - flags
  let latest_passed = vecmax(offsets - flags)
  let earliest_flagged = vecmin(offsets + passed)
  if lost eq 0 and latest_passed gt -0.5 and earliest_flagged lt 0.5
    let boundary = (latest_passed + earliest_flagged)/2
    let above = offsets ge boundary
    let centre = vecmin(index + 100*(1 - above))
    let weight = abs(index - centre) le 3
    let share = mean(weight)
    let mean_x = mean(weight*levels)/share
    let mean_y = mean(weight*offsets)/share
    let slope = mean(weight*(levels - mean_x)*(offsets - mean_y))/mean(weight*(levels - mean_x)*(levels - mean_x))
    if slope lt 0
      let tau = -slope
      let at_boundary = mean_x + (boundary - mean_y)/slope
      let refine_start = exp(at_boundary + 32p/tau)
      let refine_rate = 64p/tau/30n
      let fine_start = exp(at_boundary + 16.5p/tau)
      let fine_rate = 0.5p/tau/2n
      set refine_start = "$&refine_start"
      set refine_rate = "$&refine_rate"
      set fine_start = "$&fine_start"
      set fine_rate = "$&fine_rate"
      set coarse_found = 1
      let tau_ps = tau*1e12
      echo coarse_tau_ps = $&tau_ps
    end
  end
  set refine = 1
end

*-----------------------------------------------------------------------------
* Fine run
*-----------------------------------------------------------------------------
* Cycles 0 to 9 settle the bias. Cycles 10 to 75 move the decision end
* later by 0.5 ps a cycle, from 16.5 ps before the boundary to 16.5 ps
* after it, and cycles 76 to 141 move it back. The reach leaves room for
* the boundary's move with the last flag, which at slow is larger still.
* Cycles 143 to 151 turn the flag every cycle at code 63, where the ramp
* recharges slowest.
if $coarse_found eq 1
  alterparam sweep_start = $fine_start
  alterparam sweep_rate = $fine_rate
  alterparam sweep_from = 20.2n
  alterparam sweep_half = 132n
  alterparam extreme_from = 284.2n
  reset
  tran 10p 305.5n
  let supply = v(vdda)[0]
  let half = supply/2
  let low = supply/10
  let high = supply - low
  let logic_half = v(vddd)[0]/2

  let offsets = vector(132)
  let decisions = vector(132)
  let flags = vector(132)
  let margin = 1
  let hold = 1
  let race = 1
  let doubles = 0
  let sweep_rises = 0
  let sweep_falls = 0
  let extreme_changes = 0
  let lost = 0
  let previous = -1
  let n = 9
  while n lt 152
    let rising = n*2n + 1n
    let later = rising + 1.5n
    let capture_at = -1
    meas tran capture_at when v(clki_next)=$&logic_half rise=1 td=$&later
    if capture_at lt 0
      let lost = lost + 1
    end
    if n ge 10 and capture_at gt 0 and previous gt 0
      let sample_at = -1
      let busy_at = -1
      meas tran sample_at when v(xdet.sample)=$&half rise=1 td=$&rising
      meas tran busy_at when v(xdet.busy)=$&half fall=1 td=$&rising
      if sample_at lt 0
        let lost = lost + 1
      end
      if n le 141 and busy_at lt 0
        let lost = lost + 1
      end

      * slave closing against the flag latch's first move
      * A rising flag reaches the slave through its NMOS, closed once clki_b
      * is low, and a falling flag through its PMOS, closed once clki_d is
      * high.
      let clki_b_bottom = -1
      let clki_d_top = -1
      meas tran clki_b_bottom when v(xdet.clki_b)=$&low fall=1 td=$&rising
      meas tran clki_d_top when v(xdet.clki_d)=$&high rise=1 td=$&rising
      if clki_b_bottom lt 0 or clki_d_top lt 0
        let lost = lost + 1
      end
      let reach = sample_at + 0.8n
      let flag_rise = -1
      let flag_fall = -1
      meas tran flag_rise when v(xdet.flag)=$&low rise=1 from=$&rising to=$&reach
      meas tran flag_fall when v(xdet.flag)=$&high fall=1 from=$&rising to=$&reach
      if flag_rise gt 0
        let race = min(race, flag_rise - clki_b_bottom)
      end
      if flag_fall gt 0
        let race = min(race, flag_fall - clki_d_top)
      end

      * changes of slow between the previous capture edge and this one
      let middle_first = -1
      let middle_second = -1
      let low_first = -1
      let high_first = -1
      let low_last = -1
      let high_last = -1
      let captured = -1
      meas tran middle_first when v(slow)=$&half cross=1 from=$&previous to=$&capture_at
      meas tran middle_second when v(slow)=$&half cross=2 from=$&previous to=$&capture_at
      meas tran low_first when v(slow)=$&low cross=1 from=$&previous to=$&capture_at
      meas tran high_first when v(slow)=$&high cross=1 from=$&previous to=$&capture_at
      meas tran low_last when v(slow)=$&low cross=last from=$&previous to=$&capture_at
      meas tran high_last when v(slow)=$&high cross=last from=$&previous to=$&capture_at
      meas tran captured find v(slow) at=$&capture_at
      if middle_second gt 0
        let doubles = doubles + 1
      end
      if middle_first gt 0 and n le 141
        if captured gt half
          let sweep_rises = sweep_rises + 1
        else
          let sweep_falls = sweep_falls + 1
        end
      end
      if middle_first gt 0 and n ge 143
        let extreme_changes = extreme_changes + 1
      end

      * settling before the capture edge, leaving the rail after the last one
      let settled = max(low_last, high_last)
      let left = min(low_first + 1000*(low_first lt 0), high_first + 1000*(high_first lt 0))
      if captured gt high or captured lt low
        if settled gt 0
          let margin = min(margin, capture_at - settled)
        end
      else
        let entered = -1
        let after = capture_at + 0.9n
        let low_late = -1
        let high_late = -1
        meas tran low_late when v(slow)=$&low cross=1 from=$&capture_at to=$&after
        meas tran high_late when v(slow)=$&high cross=1 from=$&capture_at to=$&after
        let entered = max(low_late, high_late)
        if entered gt 0
          let margin = min(margin, capture_at - entered)
        else
          let margin = min(margin, -0.9n)
        end
      end
      if left lt 1
        let hold = min(hold, left - previous)
      end

      if n le 141
        let offsets[n - 10] = busy_at - sample_at
        let decisions[n - 10] = busy_at - rising
        let flags[n - 10] = captured gt half
      end
    end
    let previous = capture_at
    let n = n + 1
  end

  * Reach of the sweep on each side of the boundary, against the sample
  * instant, and its largest step, against the clock edge. The sample instant
  * itself moves a little with the stored flag, which is not the sweep's.
  let passed = 1 - flags
  let latest_passed = vecmax(offsets - flags)
  let earliest_flagged = vecmin(offsets + passed)
  let boundary = (latest_passed + earliest_flagged)/2
  let sample_offset_ps = boundary*1e12
  let sweep_before_ps = (boundary - vecmin(offsets))*1e12
  let sweep_after_ps = (vecmax(offsets) - boundary)*1e12
  let sweep_step_ps = vecmax(abs(decisions[2,131] - decisions[0,129]))/2*1e12
  let margin_ps = margin*1e12
  let double_changes = doubles
  let hold_ps = hold*1e12
  let slave_race_ps = race*1e12
  if lost eq 0 and sweep_rises ge 1 and sweep_falls ge 1 and extreme_changes ge 2 and latest_passed gt -0.5 and earliest_flagged lt 0.5
    echo sample_offset_ps = $&sample_offset_ps
    echo sweep_before_ps = $&sweep_before_ps
    echo sweep_after_ps = $&sweep_after_ps
    echo sweep_step_ps = $&sweep_step_ps
    echo sweep_rises = $&sweep_rises
    echo sweep_falls = $&sweep_falls
    echo extreme_changes = $&extreme_changes
    echo hold_ps = $&hold_ps
    echo slave_race_ps = $&slave_race_ps
    if sweep_before_ps ge 10 and sweep_after_ps ge 10 and sweep_step_ps le 0.6
      echo margin_ps = $&margin_ps
      echo double_changes = $&double_changes
    else
      echo error: the sweep does not move the decision end 10 ps each side of the sample instant in steps of 0.6 ps at most
    end
  else
    echo fine_lost = $&lost
    echo fine_rises = $&sweep_rises
    echo fine_falls = $&sweep_falls
    echo fine_extreme_changes = $&extreme_changes
    echo error: a clock edge or a decision was lost, or slow did not change both ways in the fine run
  end
else
  echo error: no flag change at code 32 in the coarse run
end
.endc

.end
