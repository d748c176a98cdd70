duras_preamp gain, bandwidth, operating point and trim step
* ============================================================================
* preamp.sp    Preamplifier bench at one corner
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The bias block, the trim and injection sources and the latch hang on their
* own supplies, so idd_ua is the current into the preamp's vdda pin alone.
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/duras_bias.spice
.include $ROOT/circuits/duras_latch.spice
Vdda    vdda     0         {vdd}
Vbias   vbias    0         {vdd}
Vlatch  vlatch   0         {vdd}
Xref    iref     vbias     duras_reference
Xbias   iref     itail_p   itail_n   idly  idac  vbias  0  duras_bias
* unused bias outputs end in diodes like their real loads
XMdly   idly     idly      0         0     sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdac   idac     idac      vbias     vbias sg13_lv_pmos w=20u  l=1u   as=6.8p  ad=6.8p  ps=40.68u pd=40.68u

* trim and injection currents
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
* Latch as the load
* ----------------------------------------------------------------------------
* The clock is held low through 50 ohm, so the latch sits in reset. Held
* high, the latch settles at its metastable point (latp equal to latn), which
* gives the AC run a load that no sampling instant has.
Vclk    clksrc   0         0
Rclk    clksrc   clk       50
Xlatch  outp     outn      clk       clki  latp  latn  vlatch  0  duras_latch
* route to the latch inputs
Xwp     outp     0         cparasitic c=5f
Xwn     outn     0         cparasitic c=5f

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
