standby: supply current with tx_en low after calibration
.include $ROOT/benches/amplifier.sp
.include $ROOT/benches/harness.sp

* The datasheet's reset rule: rst_n low 1 us after the supplies settle at 100 ns.
.param trst=1.1u
.param toff=2.94u

* TRANSMIT ENABLE, low once calibration is done
vtx tx_source 0 pwl(0 0 120n 0 120.05n {vdd} {toff} {vdd} {toff+50p} 0)
rtx tx_source tx_pin 50
rsource rf_in 0 50
rload rf_out 0 50

.option method=gear
.tran 0.2n 3.94u 0 1n
.meas tran t_done when v(cal_done)='vdd/2' rise=1
.meas tran cal_done_ns param='t_done*1e9'
.meas tran idrv avg i(vcd) from=3.84u to=3.94u
.meas tran iout avg i(vco) from=3.84u to=3.94u
.meas tran ibias avg i(vdd) from=3.84u to=3.94u
.meas tran ipin avg i(vipin) from=3.84u to=3.94u
.meas tran standby_ua param='-(idrv+iout+ibias)*1e6'
.meas tran iref_pin_ua param='ipin*1e6'
.end
