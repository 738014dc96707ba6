standby: supply current with tx_en low after calibration, and the restart
.include $ROOT/benches/amplifier.sp
.include $ROOT/benches/harness.sp

.param trst=300n
.param toff=1.5u
.param ton=2.5u

* TRANSMIT ENABLE, low once calibration is done
vtx tx_source 0 pwl(0 0 100n {vdd} {toff} {vdd} {toff+50p} 0 {ton} 0 {ton+50p} {vdd})
rtx tx_source tx_pin 50
rsource rf_in 0 50
rload rf_out 0 50

.option method=gear
.tran 0.2n 2.8u
.meas tran idrv avg i(vcd) from=2.4u to=2.5u
.meas tran iout avg i(vco) from=2.4u to=2.5u
.meas tran ibias avg i(vdd) from=2.4u to=2.5u
.meas tran standby_ua param='-(idrv+iout+ibias)*1e6'
.control
run
set wr_singlescale
set wr_vecnames
wrdata standby.txt i(vcd) i(vco) i(vdd) v(bias_on) v(xpa.xbias.vbp) v(xpa.xbias.xref.vcasc_low) v(xpa.xbias.xref.start_n) v(xpa.bias_drv) v(xpa.bias_out) v(iref) v(cmp)
quit
.endc
.end
