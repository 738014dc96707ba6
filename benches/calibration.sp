calibration: power-up, reset, SAR search and hold of the output-stage bias
.include $ROOT/benches/amplifier.sp
.include $ROOT/benches/harness.sp

* Reset is released once the supplies have settled, and the search ends near 1.35 us.
.param trst=300n
* TRANSMIT ENABLE, high with the supplies
vtx tx_source 0 pwl(0 0 100n {vdd})
rtx tx_source tx_pin 50

rsource rf_in 0 50
rload rf_out 0 50
.tran 0.2n 1.5u

* UNCALIBRATED, code 10000 held by reset
* the output stage's collector current, in its choke
.meas tran ilc_uncal avg i(l.xpa.xback.xlc2.l1) from=250n to=300n
.meas tran iq_uncal param='-ilc_uncal'
.meas tran ipin_uncal avg i(vipin) from=250n to=300n
.meas tran iq_uncal_offset_pct param='(iq_uncal/(250*ipin_uncal)-1)*100'
.meas tran iq_uncal_error_pct param='abs(iq_uncal_offset_pct)'

* CALIBRATED, after the search
.meas tran t_done when v(cal_done)='vdd/2' rise=1
.meas tran cal_done_ns param='t_done*1e9'
.meas tran ilc avg i(l.xpa.xback.xlc2.l1) from=1.4u to=1.5u
.meas tran iq_cal param='-ilc'
.meas tran ipin avg i(vipin) from=1.4u to=1.5u
.meas tran iq_error_pct param='abs(iq_cal/(250*ipin)-1)*100'
.meas tran iq_ma param='iq_cal*1e3'
.meas tran ipin_ua param='ipin*1e6'

* QUIESCENT POWER
.meas tran idrv avg i(vcd) from=1.4u to=1.5u
.meas tran iout avg i(vco) from=1.4u to=1.5u
.meas tran ibias avg i(vdd) from=1.4u to=1.5u
.meas tran pdc_mw param='-vdd*(idrv+iout+ibias)*1e3'

* HELD CODE
.meas tran bit4 find v(code4) at=1.49u
.meas tran bit3 find v(code3) at=1.49u
.meas tran bit2 find v(code2) at=1.49u
.meas tran bit1 find v(code1) at=1.49u
.meas tran bit0 find v(code0) at=1.49u
.meas tran code_found param='16*(bit4>vdd/2)+8*(bit3>vdd/2)+4*(bit2>vdd/2)+2*(bit1>vdd/2)+(bit0>vdd/2)'
.end
