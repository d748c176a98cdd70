StrongARM latch polarity skew
* ============================================================================
* latch_skew.sp    Polarity skew of the latch, separated from offset
* ============================================================================

.include $ROOT/circuits/duras_srlatch.spice
.include $ROOT/circuits/duras_detector.spice

* ----------------------------------------------------------------------------
* Stimulus settings
* ----------------------------------------------------------------------------
* Preamp output common mode at slow, tt and fast
.param vcm     = {vdd < 1.1 ? 0.87 : vdd > 1.25 ? 1.12 : 0.99}
.param level   = 30m
.param low     = 10m
.param small   = 5m
.param delta   = 1m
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
* Rising edges fall at 1, 3, 5 ... 27 ns, and each level is set 0.75 ns
* before its edge, in the reset phase. The polarity alternates throughout,
* so every decision follows one of the other polarity. Edges 0 to 3 warm the
* latch up at 30 mV, edges 4 to 7 decide +-30 and +-10 mV, edges 8 to 11
* repeat them shifted by delta, and edges 12 and 13 decide +-5 mV.
Vdiff diff 0 pwl(
+ 0      {level}
+ 2.20n  {level}    2.25n  {-level}
+ 4.20n  {-level}   4.25n  {level}
+ 6.20n  {level}    6.25n  {-level}
+ 8.20n  {-level}   8.25n  {level}
+ 10.20n {level}    10.25n {-level}
+ 12.20n {-level}   12.25n {low}
+ 14.20n {low}      14.25n {-low}
+ 16.20n {-low}     16.25n {level}
+ 18.20n {level}    18.25n {-level}
+ 20.20n {-level}   20.25n {low}
+ 22.20n {low}      22.25n {-low}
+ 24.20n {-low}     24.25n {small}
+ 26.20n {small}    26.25n {-small} )
Vshift shift 0 pwl(
+ 0      0
+ 16.20n 0          16.25n {delta}
+ 24.20n {delta}    24.25n 0 )
Bsrcp srcp 0 v = {vcm} + (v(diff) + v(shift))/2
Bsrcn srcn 0 v = {vcm} - (v(diff) + v(shift))/2

* preamp output resistance
Rinp srcp inp {rsource}
Rinn srcn inn {rsource}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut inp inn clk clki latp latn vdda 0 duras_latch

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* SR latch with one logic input on bit
Xsr latp latn bit vload 0 duras_srlatch
Xbit bit_next bit vload 0 sg13g2_buf_1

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

* logic clock
Xclk clk_next clki vload 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Without a shunt on every node the detector's operating point fails at slow.
* The skew is a difference of differences, so the step is kept at 2 ps to
* hold the interpolation error of each crossing far below the 0.4 ps budget.
.option rshunt=1e12
.tran 2p 28.2n
.save v(clk) v(latp) v(latn) v(vdda) v(shift)

.control
set num_threads=1
run

let half = v(vdda)[0]/2

* ----------------------------------------------------------------------------
* Decision times
* ----------------------------------------------------------------------------
* Even edges decide positive (latp falls), odd edges negative (latn falls).
* tdec is cleared before each measure, because a failed measure keeps its old
* value. A decision counts only if the other output is still high at the end
* of its phase. The 5 mV pair is reported only when it decides right, because
* an offset of a few millivolts can flip it without touching the skew.
let times = vector(14)*0
let found = 1
let right = 1
let found_small = 1
let right_small = 1
let index = 4
while index lt 14
  let start = 0.5n + index*2n
  let finish = 1.95n + index*2n
  if index % 2 eq 0
    set winner = latp
    set loser = latn
  else
    set winner = latn
    set loser = latp
  end
  let tdec = -1
  let hold = -1
  meas tran tdec trig v(clk) val=$&half rise=1 td=$&start targ v($winner) val=$&half fall=1 td=$&start
  meas tran hold find v($loser) at=$&finish
  let times[index] = tdec
  if index lt 12
    let found = found*(tdec gt 0)
    let right = right*(hold gt half)
  else
    let found_small = found_small*(tdec gt 0)
    let right_small = right_small*(hold gt half)
  end
  let index = index + 1
end

meas tran shifted find v(shift) at=17n

if found eq 0
  echo "error: a decision was not found, so no skew figure"
end
if right eq 0
  echo "error: an output that must stay high was low at the end of its phase"
end

* ----------------------------------------------------------------------------
* Skew and offset
* ----------------------------------------------------------------------------
* D(v) = s + k(v) u, where k(v) is the slope of D against a common input
* shift, so two levels separate the skew s from the offset-equivalent input u.
if found*right eq 1
  let d30    = times[4] - times[5]
  let d10    = times[6] - times[7]
  let d30_up = times[8] - times[9]
  let d10_up = times[10] - times[11]
  let k30    = (d30_up - d30)/shifted
  let k10    = (d10_up - d10)/shifted
  let usable = (k30 lt 0)*(k10 lt 0)*(k10 ne k30)
  if usable eq 0
    echo "error: a slope of skew against input is not negative, or both are equal"
  else
    let offset          = (d10 - d30)/(k10 - k30)
    let skew            = d30 - k30*offset
    let skew_ps         = abs(skew)*1e12
    let offset_mv       = offset*1e3
    let d30_ps          = d30*1e12
    let d10_ps          = d10*1e12
    let k30_ps_per_mv   = k30*1e9
    let k10_ps_per_mv   = k10*1e9
    let tdec_pos_ps     = times[4]*1e12
    let tdec_neg_ps     = times[5]*1e12
    let tdec_5mv_ps     = times[12]*1e12
    let tdec_neg_5mv_ps = times[13]*1e12
    echo "skew_ps = $&skew_ps"
    echo "offset_mv = $&offset_mv"
    echo "d30_ps = $&d30_ps"
    echo "d10_ps = $&d10_ps"
    echo "k30_ps_per_mv = $&k30_ps_per_mv"
    echo "k10_ps_per_mv = $&k10_ps_per_mv"
    echo "tdec_pos_ps = $&tdec_pos_ps"
    echo "tdec_neg_ps = $&tdec_neg_ps"
    if found_small*right_small eq 1
      echo "tdec_5mv_ps = $&tdec_5mv_ps"
      echo "tdec_neg_5mv_ps = $&tdec_neg_5mv_ps"
    end
  end
end
.endc

.end
