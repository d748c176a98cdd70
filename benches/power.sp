DURAS slice analog supply power while calibrating at 500 Mb/s
* ============================================================================
* power.sp    Analog supply power with the calibration running
* ============================================================================

.include $ROOT/build/stimuli/power.spice
.include $ROOT/benches/slice_run.spice

* No offset is injected, so the loop dithers about its null as in use.
.option reltol=1e-3
.param injection = 0
.tran 10p {stop_time}
.save i(vdda)
.csparam supply_voltage = {vdd}
.csparam from_time      = {reset_time + 64*bit_time}
.csparam to_time        = {reset_time + 128*bit_time}

.control
run
let current = 0
meas tran current avg i(vdda) from=$&from_time to=$&to_time
let analog_uw = -current*supply_voltage*1e6
if analog_uw gt 0
  echo "analog_uw = $&analog_uw"
else
  echo "error: no supply current measured"
end
.endc

.end
