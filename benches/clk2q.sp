DURAS slice clock-to-output delay at 5 mV overdrive
* ============================================================================
* clk2q.sp    Clock to recovered bit at 5 mV overdrive
* ============================================================================

.include $ROOT/circuits/duras_slice.spice
.include $ROOT/benches/fixtures.spice

.param overdrive = 5m
.param period    = 2n
.param edge      = 50p
.param ramp      = 10n
* The preamplifier's long tail mirrors take some 15 ns after the supply ramp
* to reach their current at slow, so the first timed edge comes later.
.param start     = 60n

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdda   vdda 0 pwl(0 0 {ramp} {vdd})
Vddd   vddd 0 pwl(0 0 {ramp} {vddd})
Vref   reference_supply 0 pwl(0 0 {ramp} {vdd})
Xref   iref reference_supply duras_reference

* ----------------------------------------------------------------------------
* Input and clock through 50 ohm
* ----------------------------------------------------------------------------
* The input alternates sign in the reset phase before each rising edge, so
* every decision is made at the full overdrive and the bit toggles.
Vinp   source_p 0 pulse({0.8-overdrive/2} {0.8+overdrive/2} {start-0.5n} {edge} {edge}
+                       {period-edge} {2*period})
Vinn   source_n 0 pulse({0.8+overdrive/2} {0.8-overdrive/2} {start-0.5n} {edge} {edge}
+                       {period-edge} {2*period})
Rinp   source_p inp 50
Rinn   source_n inn 50
Vclock clock_source 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {period/2-edge} {period})
Rclock clock_source clk 50

* ----------------------------------------------------------------------------
* Slice with its codes held by standard-cell drivers
* ----------------------------------------------------------------------------
* Trim at code 0 and the delay at mid-range, as after reset.
Xslice inp inn clk iref 0 0 low low low low low low low low low low low low
+      low low low low low high clki bit slow vdda 0 duras_slice
Xlow   low  vddd_tie vddd 0 sg13g2_buf_1
Xhigh  high vddd     vddd 0 sg13g2_buf_1
Vtie   vddd_tie 0 0

* logic inputs and the pin
Xbit_in  bit_logic  bit  vddd 0 sg13g2_dlygate4sd2_1
Xslow_in slow_logic slow vddd 0 sg13g2_buf_1
Xclki_in clki_logic clki vddd 0 sg13g2_buf_1
Cbit     bit 0 10f

.tran 10p {start+8*period}
.save v(clk) v(bit)
.csparam start  = {start}
.csparam supply = {vdd}

.control
run
let half = supply/2
let worst = -1
let found = 0
let k = 1
while k le 6
  let from = start + (k - 0.6)*2n
  let delay = -1
  let odd = k - 2*floor(k/2)
  if odd gt 0
    meas tran delay trig v(clk) val=$&half rise=1 td=$&from targ v(bit) val=$&half fall=1 td=$&from
  else
    meas tran delay trig v(clk) val=$&half rise=1 td=$&from targ v(bit) val=$&half rise=1 td=$&from
  end
  if delay gt 0
    if delay lt 2n
      let found = found + 1
      let worst = max(worst, delay)
    end
  end
  let k = k + 1
end
if found eq 6
  let delay_ps = worst*1e12
  echo "delay_ps = $&delay_ps"
else
  echo "error: $&found of 6 decisions gave a bit edge within the period"
end
.endc

.end
