duras_trimdac trim step and range into the preamplifier
* ============================================================================
* trim.sp    DC nulls of the preamplifier over trim codes
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The preamp tails and the DAC reference come from duras_bias, fed by the
* 10 uA reference. The DAC has a supply of its own, so idd_ua is its current
* alone (the 63 uA of the units plus the 10 uA reference).
.include $ROOT/benches/fixtures.spice
Vdda    vdda     0         {vdd}
Vdac    vdac     0         {vdd}
Vref    vref     0         {vdd}
Xref    iref     vref      duras_reference
Xbias   iref     itail_p   itail_n   idly  idac  vdda  0  duras_bias
Iinjp   vdda     injp      0
Iinjn   vdda     injn      0

* ----------------------------------------------------------------------------
* Input at 0.8 V common mode through 50 ohm per side
* ----------------------------------------------------------------------------
Vcm     cm       0         0.8
Vdm     dm       0         0
Ep      srcp     cm        dm 0  0.5
En      srcn     cm        dm 0 -0.5
Rsp     srcp     inp       50
Rsn     srcn     inn       50

* ----------------------------------------------------------------------------
* Code bits through 1 kOhm
* ----------------------------------------------------------------------------
* Each code source is 0 or 1 and is scaled to the supply here, because the
* control block does not know {vdd}.
Vcp0    cp0      0         0
Vcp1    cp1      0         0
Vcp2    cp2      0         0
Vcp3    cp3      0         0
Vcp4    cp4      0         0
Vcp5    cp5      0         0
Vcn0    cn0      0         0
Vcn1    cn1      0         0
Vcn2    cn2      0         0
Vcn3    cn3      0         0
Vcn4    cn4      0         0
Vcn5    cn5      0         0
Ebp0    bp0      0         cp0 0 {vdd}
Ebp1    bp1      0         cp1 0 {vdd}
Ebp2    bp2      0         cp2 0 {vdd}
Ebp3    bp3      0         cp3 0 {vdd}
Ebp4    bp4      0         cp4 0 {vdd}
Ebp5    bp5      0         cp5 0 {vdd}
Ebn0    bn0      0         cn0 0 {vdd}
Ebn1    bn1      0         cn1 0 {vdd}
Ebn2    bn2      0         cn2 0 {vdd}
Ebn3    bn3      0         cn3 0 {vdd}
Ebn4    bn4      0         cn4 0 {vdd}
Ebn5    bn5      0         cn5 0 {vdd}
Rdp0    bp0      dp0       1k
Rdp1    bp1      dp1       1k
Rdp2    bp2      dp2       1k
Rdp3    bp3      dp3       1k
Rdp4    bp4      dp4       1k
Rdp5    bp5      dp5       1k
Rdn0    bn0      dn0       1k
Rdn1    bn1      dn1       1k
Rdn2    bn2      dn2       1k
Rdn3    bn3      dn3       1k
Rdn4    bn4      dn4       1k
Rdn5    bn5      dn5       1k

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
* The core holds the preamplifier with its real load, the latch, here in
* its reset phase as during a code change. The detector takes idly and its
* code pins are tied low.
Vclk    clk      0  0
Xcore   inp inn clk itail_p itail_n isp isn injp injn idly 0 0 0 0 0 0 clki bit slow
+       vdda 0 duras_core
Xdac    dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 isp isn idac vdac 0 duras_trimdac

.control
save v(xcore.outp) v(xcore.outn) v(isp) v(isn) v(idac) i(vdac)

* Result vectors are made before the first analysis, so they live in the
* constant plot and outlast every sweep.
let nulls   = vector(127) * 0
let sources = vector(127) * 0
let missing = 0
let idac_v  = 0
let idd_ua  = 0

* null search at every code
let code = -63
while code le 63
  let index     = code + 63
  let magnitude = abs(code)
  let weight    = 1
  let bit       = 0
  while bit lt 6
    let level = floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight))
    let on_p  = level * (code gt 0)
    let on_n  = level * (code lt 0)
    alter Vcp$&bit dc = $&on_p
    alter Vcn$&bit dc = $&on_n
    let weight = weight * 2
    let bit    = bit + 1
  end

* The window follows the nominal 1.22 mV step and widens with the code to
* cover the step's spread over corners. The null is interpolated between
* points, so a coarse grid is enough.
  let low  = code * 1.22e-3 - 3e-3 - magnitude * 0.2e-3
  let high = code * 1.22e-3 + 3e-3 + magnitude * 0.2e-3
  dc Vdm $&low $&high 0.2m
  let vod   = v(xcore.outp) - v(xcore.outn)
  let vsp   = v(isp)
  let vsn   = v(isn)
  let vidac = v(idac)
  let idd   = -i(vdac) * 1e6
  let null_v  = 1e3
  let vsp_at  = 1e3
  let vsn_at  = 1e3
  let vid_at  = 1e3
  let idd_at  = 1e3
  meas dc null_v when vod=0 cross=1
  meas dc vsp_at find vsp when vod=0 cross=1
  meas dc vsn_at find vsn when vod=0 cross=1
  meas dc vid_at find vidac when vod=0 cross=1
  meas dc idd_at find idd when vod=0 cross=1
  if null_v gt 1
    let missing = missing + 1
    echo "no null at code $&code"
  end
  let nulls[index]   = null_v
  let sources[index] = min(vsp_at, vsn_at)
  if code eq 0
    let idac_v = vid_at
    let idd_ua = idd_at
  end
  destroy all
  let code = code + 1
end

* figures
if missing eq 0
  let step_p   = (nulls[126] - nulls[63]) / 63 * 1e3
  let step_n   = (nulls[63] - nulls[0]) / 63 * 1e3
  let range_p  = (nulls[126] - nulls[63]) * 1e3
  let range_n  = (nulls[63] - nulls[0]) * 1e3
  let steps    = (nulls[1,126] - nulls[0,125]) * 1e3
  let step_max = vecmax(steps)
  let step_min = vecmin(steps)
  let vs_min   = vecmin(sources)
  echo "step_mv = $&step_p"
  echo "step_mv = $&step_n"
  echo "range_mv = $&range_p"
  echo "range_mv = $&range_n"
  echo "step_max_mv = $&step_max"
  echo "step_min_mv = $&step_min"
  echo "vs_min_v = $&vs_min"
  echo "idac_v = $&idac_v"
  echo "idd_ua = $&idd_ua"
else
  echo "missing_nulls = $&missing"
end
.endc
