detector: delay against code and sampling threshold
*=============================================================================
* detector.sp    Detector delay sweep and sampling threshold
*=============================================================================

.param period   = 2n
.param edge     = 50p
.param rise_at  = 1n
.param code_at  = 0.3n
.param hold     = 0
.param late     = 200p
.param first    = 150p
.param stride   = 2p

*-----------------------------------------------------------------------------
* Device under test
*-----------------------------------------------------------------------------
Xdet latp latn clki idly dly0 dly1 dly2 dly3 dly4 dly5 slow vdda 0 duras_detector

Vsupply vdda 0 {vdd}
Vdigital vddd 0 {vdd}
Ibias   vddd idly 4u

* next stage, one standard-cell input
Xload_p slow_next slow vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xload_n slow_next slow 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

*-----------------------------------------------------------------------------
* Clock
*-----------------------------------------------------------------------------
Vclock clock_src 0 PULSE(0 {vdd} {rise_at} {edge} {edge} {period/2-edge} {period})
Rclock clock_src clki 50

*-----------------------------------------------------------------------------
* Delay code
*-----------------------------------------------------------------------------
* The code counts up once a period from period 1 and changes 0.7 ns before
* the rising edge.
* With hold=1 every bit is held at code 32.
.param low0 = 0                 high0 = {hold ? 0 : vdd}
.param low1 = 0                 high1 = {hold ? 0 : vdd}
.param low2 = 0                 high2 = {hold ? 0 : vdd}
.param low3 = 0                 high3 = {hold ? 0 : vdd}
.param low4 = 0                 high4 = {hold ? 0 : vdd}
.param low5 = {hold ? vdd : 0}  high5 = {vdd}
.func toggle(k) {period*2**k}
Vcode0 code0 0 PWL(0 {low0} {edge} {low0} {toggle(0)} {low0} {toggle(0)+edge} {high0} {2*toggle(0)} {high0} {2*toggle(0)+edge} {low0}) r={edge} td={code_at+period}
Vcode1 code1 0 PWL(0 {low1} {edge} {low1} {toggle(1)} {low1} {toggle(1)+edge} {high1} {2*toggle(1)} {high1} {2*toggle(1)+edge} {low1}) r={edge} td={code_at+period}
Vcode2 code2 0 PWL(0 {low2} {edge} {low2} {toggle(2)} {low2} {toggle(2)+edge} {high2} {2*toggle(2)} {high2} {2*toggle(2)+edge} {low2}) r={edge} td={code_at+period}
Vcode3 code3 0 PWL(0 {low3} {edge} {low3} {toggle(3)} {low3} {toggle(3)+edge} {high3} {2*toggle(3)} {high3} {2*toggle(3)+edge} {low3}) r={edge} td={code_at+period}
Vcode4 code4 0 PWL(0 {low4} {edge} {low4} {toggle(4)} {low4} {toggle(4)+edge} {high4} {2*toggle(4)} {high4} {2*toggle(4)+edge} {low4}) r={edge} td={code_at+period}
Vcode5 code5 0 PWL(0 {low5} {edge} {low5} {toggle(5)} {low5} {toggle(5)+edge} {high5} {2*toggle(5)} {high5} {2*toggle(5)+edge} {low5}) r={edge} td={code_at+period}
Rcode0 code0 dly0 1k
Rcode1 code1 dly1 1k
Rcode2 code2 dly2 1k
Rcode3 code3 dly3 1k
Rcode4 code4 dly4 1k
Rcode5 code5 dly5 1k

*-----------------------------------------------------------------------------
* Latch outputs
*-----------------------------------------------------------------------------
* latp falls in even periods and latn in odd ones, both rise with clki falling.
* The fall starts at late after the clock edge in the sweep. With hold=1 it
* starts at first + stride * n in period n, to find the sampling threshold.
.param fall_edge = 30p
.func cycle() {floor(time/period)}
.func phase() {time - period*floor(time/period) - rise_at - edge/2}
.func fall_start() {hold ? first + stride*cycle() : late}
.func falling() {min(1, max(0, (phase() - fall_start())/fall_edge))}
.func rising() {min(1, max(0, (phase() - period/2)/edge))}
.func low() {falling()*(1 - rising())}
.func even() {1 - 2*(cycle()/2 - floor(cycle()/2))}
Blatp latp_src 0 V = {vdd*(1 - low()*even())}
Blatn latn_src 0 V = {vdd*(1 - low()*(1 - even()))}
Rlatp latp_src latp 1k
Rlatn latn_src latn 1k

.save v(clki) v(xdet.clock) v(slow) v(latp) v(latn) v(vdda) i(vsupply)

*-----------------------------------------------------------------------------
* Runs and figures
*-----------------------------------------------------------------------------
.control
* code sweep, one code a period
tran 1p 132.5n 0 5p
meas tran supply avg v(vdda) from=1n to=2n
let half = supply/2
let delays = vector(64)
let missing = 0
let n = 0
while n < 64
  let start = n*2n + 2.5n
  let d = -1
  meas tran d trig v(clki) val=$&half rise=1 td=$&start targ v(xdet.clock) val=$&half rise=1 td=$&start
  if d < 0
    let missing = missing + 1
  end
  let delays[n] = d
  let n = n + 1
end
let steps = delays[1,63] - delays[0,62]
let current = 0
meas tran current avg i(vsupply) from=2.3n to=130.3n

let delay_min = delays[0]*1e12
let delay_max = delays[63]*1e12
let step = (delay_max - delay_min)/63
let step_max = vecmax(steps)*1e12
let step_min = vecmin(steps)*1e12
let span_ratio = delay_max/delay_min
let power = -current*supply*1e6
if missing = 0
  echo delay_min_ps = $&delay_min
  echo delay_max_ps = $&delay_max
  echo step_ps = $&step
  echo step_max_ps = $&step_max
  echo step_min_ps = $&step_min
  echo span_ratio = $&span_ratio
  echo power_uw = $&power
else
  echo error: $&missing delayed clock edges not found
end

* threshold at code 32, a coarse pass around the delay, then a fine one
* Each tran opens a new plot, so values carried between passes are variables.
let centre = delays[32]
let from = centre - 180p
let pair_half = 3*half
set half = $&half
set pair_half = $&pair_half
set centre = $&centre
set from = $&from
set stride = 5p
set threshold = -1
set sane = 1
alterparam hold = 1
foreach pass 1 2
  alterparam first = $from
  alterparam stride = $stride
  reset
  tran 1p 82.5n 0 5p
  let pair = v(latp) + v(latn)
  let flips = 0
  let threshold = -1
  let previous = -1
  let previous_edge = 0
  let n = 1
  while n < 40
    let start = n*2n + 0.5n
    let at = n*2n + 2n
    let edge_time = -1
    let level = -1
    meas tran edge_time trig v(clki) val=$half rise=1 td=$&start targ pair val=$pair_half fall=1 td=$&start
    meas tran level find v(slow) at=$&at
    if edge_time < 0
      set sane = 0
    end
    if level < 0
      set sane = 0
    end
    let state = level > $half
    if previous >= 0
      if state <> previous
        let flips = flips + 1
        if state > 0
          let threshold = (edge_time + previous_edge)/2
        end
      end
    end
    let previous = state
    let previous_edge = edge_time
    let n = n + 1
  end
  if flips <> 1
    set sane = 0
  end
  let from = threshold - 10p
  set from = $&from
  set threshold = $&threshold
  set stride = 0.5p
end

let threshold_ps = $threshold*1e12
let offset_ps = ($threshold - $centre)*1e12
if $sane > 0
  echo threshold_ps = $&threshold_ps
  echo threshold_offset_ps = $&offset_ps
else
  echo error: no single slow flip found at code 32
end
.endc

.end
