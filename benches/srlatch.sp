SR latch delay from the split of the latch outputs to bit
* ============================================================================
* srlatch.sp    SR latch delay behind the real StrongARM latch
* ============================================================================

.include $ROOT/circuits/duras_latch.spice
.include $ROOT/circuits/duras_detector.spice

* ----------------------------------------------------------------------------
* Stimulus settings
* ----------------------------------------------------------------------------
* Preamp output common mode at each corner, as in benches/latch.sp
.param vcm     = {vdd < 1.1 ? 0.87 : vdd > 1.25 ? 1.12 : 0.99}
.param level   = 20m
.param rsource = 5k
.param period  = 2n
.param edge    = 50p

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
Vdda vdda 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Rclk clksrc clk 50

* ----------------------------------------------------------------------------
* Differential input
* ----------------------------------------------------------------------------
* +level on the edges at 1, 5 and 9 ns (sets), -level at 3, 7 and 11 ns
* (resets). Each level changes 0.8 ns before its rising clock edge.
Vdiff diff 0 pulse({level} {-level} 2.2n {edge} {edge} {period-edge} {2*period})
Bsrcp srcp 0 v = {vcm} + v(diff)/2
Bsrcn srcn 0 v = {vcm} - v(diff)/2
Rinp srcp inp {rsource}
Rinn srcn inn {rsource}

* ----------------------------------------------------------------------------
* Previous stage and device under test
* ----------------------------------------------------------------------------
Xlatch inp inn clk clki latp latn vdda 0 duras_latch
Xdut   latp latn bit vdda 0 duras_srlatch

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* one logic input and the pin on bit
Xbit bit_next bit vdda 0 sg13g2_buf_1
Cpin bit 0 10f

* detector at mid code, slow into one logic input
Xdet latp latn clki idly dly0 dly1 dly2 dly3 dly4 dly5 slow vdda 0 duras_detector
Idly vdda idly 4u
Rdly0 dly0 0    10k
Rdly1 dly1 0    10k
Rdly2 dly2 0    10k
Rdly3 dly3 0    10k
Rdly4 dly4 0    10k
Rdly5 dly5 vdda 10k
Xslow slow_next slow vdda 0 sg13g2_inv_1

* routing from the latch to both loads, and the logic clock
Xwp latp 0 cparasitic c=3f
Xwn latn 0 cparasitic c=3f
Xclk clk_next clki vdda 0 sg13g2_buf_1
Xwc clki 0 cparasitic c=3f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Without a shunt on every node the detector's operating point fails at slow.
.option rshunt=1e12
.tran 1p 12n
.save v(clk) v(latp) v(latn) v(bit) v(vdda)

.control
run

let half = v(vdda)[0]/2

* ----------------------------------------------------------------------------
* Crossings
* ----------------------------------------------------------------------------
* The decisions at 1 and 3 ns are skipped, because bit starts from an
* unknown state. Each delay starts where the latch outputs have split by half
* the supply, the latch's end point in the clock-to-output budget. Every
* crossing must lie 0.05 to 1 ns after its own clock edge, so a wrong or
* missing decision, or a failed meas that kept its sentinel, leaves the
* figures out.
let split = v(latn) - v(latp)
let set1_in    = -1
let set1_out   = -1
let reset1_in  = -1
let reset1_out = -1
let set2_in    = -1
let set2_out   = -1
let reset2_in  = -1
let reset2_out = -1
meas tran set1_in    when split=$&half rise=1 td=5n
meas tran set1_out   when v(bit)=$&half  rise=1 td=5n
meas tran reset1_in  when split=-$&half fall=1 td=7n
meas tran reset1_out when v(bit)=$&half  fall=1 td=7n
meas tran set2_in    when split=$&half rise=1 td=9n
meas tran set2_out   when v(bit)=$&half  rise=1 td=9n
meas tran reset2_in  when split=-$&half fall=1 td=11n
meas tran reset2_out when v(bit)=$&half  fall=1 td=11n

let ok_set1   = (set1_in gt 5.05n) and (set1_out gt set1_in) and (set1_out lt 6n)
let ok_reset1 = (reset1_in gt 7.05n) and (reset1_out gt reset1_in) and (reset1_out lt 8n)
let ok_set2   = (set2_in gt 9.05n) and (set2_out gt set2_in) and (set2_out lt 10n)
let ok_reset2 = (reset2_in gt 11.05n) and (reset2_out gt reset2_in) and (reset2_out lt 12n)

if ok_set1 and ok_reset1 and ok_set2 and ok_reset2
  let set1_ps   = (set1_out - set1_in)*1e12
  let set2_ps   = (set2_out - set2_in)*1e12
  let reset1_ps = (reset1_out - reset1_in)*1e12
  let reset2_ps = (reset2_out - reset2_in)*1e12
  let delay_set_ps   = set1_ps
  if set2_ps gt set1_ps
    let delay_set_ps = set2_ps
  end
  let delay_reset_ps = reset1_ps
  if reset2_ps gt reset1_ps
    let delay_reset_ps = reset2_ps
  end
  let delay_ps = delay_set_ps
  if delay_reset_ps gt delay_set_ps
    let delay_ps = delay_reset_ps
  end
  echo "delay_ps = $&delay_ps"
  echo "delay_set_ps = $&delay_set_ps"
  echo "delay_reset_ps = $&delay_reset_ps"
else
  echo "error: a decision or a bit edge is missing (set $&ok_set1 $&ok_set2, reset $&ok_reset1 $&ok_reset2)"
end
.endc

.end
