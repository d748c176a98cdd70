duras_preamp gain, bandwidth, operating point and trim step
* ============================================================================
* preamp.sp    Preamplifier bench at one corner
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The tail, trim and injection sources hang on their own supply, so idd_ua is
* the current into the preamp's vdda pin alone.
Vdda    vdda     0         {vdd}
Vbias   vbias    0         {vdd}
Itp     vbias    itail_p   10u
Itn     vbias    itail_n   10u
Itrim   vbias    isp       0
Iinjp   vbias    injp      0
Iinjn   vbias    injn      0

* ----------------------------------------------------------------------------
* Input at 0.8 V common mode through 50 ohm per side
* ----------------------------------------------------------------------------
Vcm     cm       0         0.8
Vdm     dm       0         dc 0 ac 1
Ep      srcp     cm        dm 0  0.5
En      srcn     cm        dm 0 -0.5
Rsp     srcp     inp       50
Rsn     srcn     inn       50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut    inp inn outp outn itail_p itail_n isp isn injp injn vdda 0 duras_preamp

* ----------------------------------------------------------------------------
* Latch input pair and wire load
* ----------------------------------------------------------------------------
Vlatch  latchtail  0  0.2
XLP     latchtail  outp  latchtail  0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLN     latchtail  outn  latchtail  0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xwp     outp  0  cparasitic c=5f
Xwn     outn  0  cparasitic c=5f

.control
save v(inp) v(inn) v(outp) v(outn) v(isp) v(isn) i(vdda)

* Every analysis starts from an empty plot list, so a failed one leaves its
* figures unset and nothing is printed for them.

* operating point at zero input
destroy all
op
let vgs_v     = v(inp) - v(isp)
let vs_v      = v(isp)
let vout_cm_v = (v(outp) + v(outn)) / 2
let idd_ua    = -i(vdda) * 1e6
set vgs_v     = $&vgs_v
set vs_v      = $&vs_v
set vout_cm_v = $&vout_cm_v
set idd_ua    = $&idd_ua

* source nodes with injection or full trim
alter Iinjp dc = 40u
destroy all
op
let vs_inj_v  = v(isp)
set vs_inj_v  = $&vs_inj_v
alter Iinjp dc = 0

alter Itrim dc = 31.5u
destroy all
op
let vs_trim_v = v(isp)
set vs_trim_v = $&vs_trim_v
alter Itrim dc = 0

* gain and bandwidth
destroy all
ac dec 40 1meg 100g
let vdiff = mag(v(outp) - v(outn))
let gain  = vdiff[0]
set gain  = $&gain
meas ac bw_hz when vdiff=gain/sqrt(2) fall=1
let bandwidth_ghz = bw_hz / 1e9
set bandwidth_ghz = $&bandwidth_ghz

* null at code zero
destroy all
dc Vdm -0.15 0.15 0.2m
let vod = v(outp) - v(outn)
meas dc null_zero when vod=0 cross=1
set null_zero = $&null_zero

* null at code 63 into isp
alter Itrim dc = 31.5u
destroy all
dc Vdm -0.15 0.15 0.2m
let vod = v(outp) - v(outn)
meas dc null_trim when vod=0 cross=1
set null_trim = $&null_trim
alter Itrim dc = 0

* null with 20 uA sunk at injp
alter Iinjp dc = 20u
destroy all
dc Vdm -0.15 0.15 0.2m
let vod = v(outp) - v(outn)
meas dc null_inj when vod=0 cross=1
set null_inj = $&null_inj
alter Iinjp dc = 0

* figures
if $?gain
  echo "gain = $gain"
end
if $?bandwidth_ghz
  echo "bandwidth_ghz = $bandwidth_ghz"
end
if $?vgs_v
  echo "vgs_v = $vgs_v"
  echo "vs_v = $vs_v"
  echo "vout_cm_v = $vout_cm_v"
  echo "idd_ua = $idd_ua"
end
if $?vs_inj_v
  echo "vs_inj_v = $vs_inj_v"
end
if $?vs_trim_v
  echo "vs_trim_v = $vs_trim_v"
end

* eta is taken against the designed Rs of 4.45 kOhm, not the simulated one.
if $?null_zero
  if $?null_trim
    let step_mv = ($null_trim - $null_zero) / 63 * 1e3
    let eta     = ($null_trim - $null_zero) / (31.5u * 4450 / 2) - 1
    echo "step_mv = $&step_mv"
    echo "eta = $&eta"
  end
  if $?null_inj
    let inj_null_mv = ($null_inj - $null_zero) * 1e3
    echo "inj_null_mv = $&inj_null_mv"
  end
end
.endc

.end
