* startup.sp    Bias start-up after a supply ramp

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* vdda ramps over 100 ns. The 10 uA reference comes from a PMOS mirror on its
* own supply, so it is present from the start with a real compliance.
Vsupply supply 0 pwl(0 0 100n {vdd})
Rsupply supply vdda 1
Vref    vref   0 {vdd}
Iset    rset   0 10u
XMR1 rset rset vref vref sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMR2 iref rset vref vref sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* ----------------------------------------------------------------------------
* Bias block and its loads, each output through an ammeter
* ----------------------------------------------------------------------------
Xbias iref tail_p tail_n dly dac vdda 0 duras_bias
Vap tail_p load_p 0
Van tail_n load_n 0
Vad dly    load_d 0
Vac load_c dac    0

Xcore in in 0 load_p load_n sp sn 0 0 load_d 0 0 0 0 0 0 clki bit slow vdda 0 duras_core
Rin in vin 50
Vin vin 0 0.8
XMC load_c load_c vdda vdda sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

.tran 1n 2u
.save i(Vap) i(Van) i(Vad) i(Vac)

.control
run
let ip = i(Vap)
let in = i(Van)
let id = i(Vad)
let ic = i(Vac)
meas tran ip_end find ip at=1.99u
meas tran in_end find in at=1.99u
meas tran id_end find id at=1.99u
meas tran ic_end find ic at=1.99u
let ep = abs(ip/ip_end - 1)
let en = abs(in/in_end - 1)
let ed = abs(id/id_end - 1)
let ec = abs(ic/ic_end - 1)
meas tran tp when ep=0.02 cross=last
meas tran tn when en=0.02 cross=last
meas tran td when ed=0.02 cross=last
meas tran tc when ec=0.02 cross=last
let settle = tp
if tn > settle
  let settle = tn
end
if td > settle
  let settle = td
end
if tc > settle
  let settle = tc
end
let settle = settle*1e9
let ip_ua = ip_end*1e6
let in_ua = in_end*1e6
let id_ua = id_end*1e6
let ic_ua = ic_end*1e6
echo "itail_p_ua = $&ip_ua"
echo "itail_n_ua = $&in_ua"
echo "idly_ua = $&id_ua"
echo "idac_ua = $&ic_ua"
echo "settle_ns = $&settle"
.endc
.end
