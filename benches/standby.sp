standby: supply current with tx_en low after calibration
.include $ROOT/benches/amplifier.sp
.include $ROOT/benches/harness.sp

.param trst=300n
.param toff=1.5u

* TRANSMIT ENABLE, low once calibration is done
vtx tx_source 0 pwl(0 0 100n {vdd} {toff} {vdd} {toff+50p} 0)
rtx tx_source tx_pin 50
rsource rf_in 0 50
rload rf_out 0 50

.option method=gear
.tran 0.2n 2.5u
.meas tran t_done when v(cal_done)='vdd/2' rise=1
.meas tran cal_done_ns param='t_done*1e9'
.meas tran idrv avg i(vcd) from=2.4u to=2.5u
.meas tran iout avg i(vco) from=2.4u to=2.5u
.meas tran ibias avg i(vdd) from=2.4u to=2.5u
.meas tran ipin avg i(vipin) from=2.4u to=2.5u
.meas tran standby_ua param='-(idrv+iout+ibias)*1e6'
.meas tran iref_pin_ua param='ipin*1e6'
.end
