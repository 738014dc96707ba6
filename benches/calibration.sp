calibration: power-up, reset, SAR search and hold of the output-stage bias
.include $ROOT/benches/amplifier.sp
.include $ROOT/benches/harness.sp

* The datasheet's reset rule: rst_n stays low 1 us after the supplies settle at 100 ns, and the
* search ends near 2.76 us.
.param trst=1.1u
* TRANSMIT ENABLE, high 20 ns after the supplies settle
vtx tx_source 0 pwl(0 0 120n 0 120.05n {vdd})
rtx tx_source tx_pin 50

rsource rf_in 0 50
rload rf_out 0 50
* The 1 ns step limit leaves the settled wait before the release cheap; every clock and code edge
* is a breakpoint, and the figures equal those of a 0.2 ns limit.
.tran 0.2n 2.99u 0 1n

* UNCALIBRATED, code 10000 held by reset
* the output stage's collector current, in its choke, over the last 100 ns before the release
.meas tran ilc_uncal avg i(l.xpa.xback.xlc2.l1) from=1.0u to=1.1u
.meas tran iq_uncal param='-ilc_uncal'
.meas tran ipin_uncal avg i(vipin) from=1.0u to=1.1u
.meas tran iq_uncal_offset_pct param='(iq_uncal/(250*ipin_uncal)-1)*100'
.meas tran iq_uncal_error_pct param='abs(iq_uncal_offset_pct)'
* drift across that window, the second half against the first, in percent of the target
.meas tran ilc_uncal_early avg i(l.xpa.xback.xlc2.l1) from=1.0u to=1.05u
.meas tran ilc_uncal_late avg i(l.xpa.xback.xlc2.l1) from=1.05u to=1.1u
.meas tran iq_uncal_drift_pct param='abs(ilc_uncal_early-ilc_uncal_late)/(250*ipin_uncal)*100'

* CALIBRATED, after the search
.meas tran t_done when v(cal_done)='vdd/2' rise=1
.meas tran cal_done_ns param='t_done*1e9'
.meas tran ilc avg i(l.xpa.xback.xlc2.l1) from=2.89u to=2.99u
.meas tran iq_cal param='-ilc'
.meas tran ipin avg i(vipin) from=2.89u to=2.99u
.meas tran iq_error_pct param='abs(iq_cal/(250*ipin)-1)*100'
.meas tran iq_ma param='iq_cal*1e3'
.meas tran ipin_ua param='ipin*1e6'

* QUIESCENT POWER
.meas tran idrv avg i(vcd) from=2.89u to=2.99u
.meas tran iout avg i(vco) from=2.89u to=2.99u
.meas tran ibias avg i(vdd) from=2.89u to=2.99u
.meas tran pdc_mw param='-vdd*(idrv+iout+ibias)*1e3'

* HELD CODE
.meas tran bit4 find v(code4) at=2.98u
.meas tran bit3 find v(code3) at=2.98u
.meas tran bit2 find v(code2) at=2.98u
.meas tran bit1 find v(code1) at=2.98u
.meas tran bit0 find v(code0) at=2.98u
.meas tran code_found param='16*(bit4>vdd/2)+8*(bit3>vdd/2)+4*(bit2>vdd/2)+2*(bit1>vdd/2)+(bit0>vdd/2)'
.end
