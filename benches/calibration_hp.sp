calibration_hp: power-up, reset, both branches' SAR searches at once, and the held bias
.include $ROOT/benches/amplifier_hp.sp
.include $ROOT/benches/harness_hp.sp

* The datasheet's reset rule: rst_n stays low 1 us after the supplies settle at 100 ns, and both
* searches end near 2.76 us.
.param trst=1.1u
* TRANSMIT ENABLE, high 20 ns after the supplies settle
vtx tx_source 0 pwl(0 0 120n 0 120.05n {vdd})
rtx tx_source tx_pin 50

rsource rf_in 0 50
rload rf_out 0 50
.tran 0.2n 2.99u 0 1n

* UNCALIBRATED, code 10000 held by reset, over the last 100 ns before the release
.meas tran ilc_a_uncal avg i(l.xpa.xbranch_a.xback.xlc2.l1) from=1.0u to=1.1u
.meas tran ilc_b_uncal avg i(l.xpa.xbranch_b.xback.xlc2.l1) from=1.0u to=1.1u
.meas tran ipin_a_uncal avg i(vipin_a) from=1.0u to=1.1u
.meas tran ipin_b_uncal avg i(vipin_b) from=1.0u to=1.1u
.meas tran uncal_a_pct param='(-ilc_a_uncal/(250*ipin_a_uncal)-1)*100'
.meas tran uncal_b_pct param='(-ilc_b_uncal/(250*ipin_b_uncal)-1)*100'
.meas tran iq_uncal_error_pct param='max(abs(uncal_a_pct),abs(uncal_b_pct))'
* drift across that window, the second half against the first, in percent of each target
.meas tran ilc_a_early avg i(l.xpa.xbranch_a.xback.xlc2.l1) from=1.0u to=1.05u
.meas tran ilc_a_late avg i(l.xpa.xbranch_a.xback.xlc2.l1) from=1.05u to=1.1u
.meas tran ilc_b_early avg i(l.xpa.xbranch_b.xback.xlc2.l1) from=1.0u to=1.05u
.meas tran ilc_b_late avg i(l.xpa.xbranch_b.xback.xlc2.l1) from=1.05u to=1.1u
.meas tran drift_a_pct param='(ilc_a_early-ilc_a_late)/(250*ipin_a_uncal)*100'
.meas tran drift_b_pct param='(ilc_b_early-ilc_b_late)/(250*ipin_b_uncal)*100'
.meas tran iq_uncal_drift_pct param='max(abs(drift_a_pct),abs(drift_b_pct))'

* CALIBRATED, after both searches
.meas tran t_done when v(cal_done)='vdd/2' rise=1
.meas tran cal_done_ns param='t_done*1e9'
.meas tran ilc_a avg i(l.xpa.xbranch_a.xback.xlc2.l1) from=2.89u to=2.99u
.meas tran ilc_b avg i(l.xpa.xbranch_b.xback.xlc2.l1) from=2.89u to=2.99u
.meas tran ipin_a avg i(vipin_a) from=2.89u to=2.99u
.meas tran ipin_b avg i(vipin_b) from=2.89u to=2.99u
.meas tran error_a_pct param='(-ilc_a/(250*ipin_a)-1)*100'
.meas tran error_b_pct param='(-ilc_b/(250*ipin_b)-1)*100'
.meas tran iq_error_pct param='max(abs(error_a_pct),abs(error_b_pct))'
.meas tran iq_a_ma param='-ilc_a*1e3'
.meas tran iq_b_ma param='-ilc_b*1e3'

* QUIESCENT POWER
.meas tran idrv avg i(vcd) from=2.89u to=2.99u
.meas tran iout avg i(vco) from=2.89u to=2.99u
.meas tran ibias avg i(vdd) from=2.89u to=2.99u
.meas tran pdc_mw param='-vdd*(idrv+iout+ibias)*1e3'

* HELD CODES
.meas tran bit_a4 find v(code_a4) at=2.98u
.meas tran bit_a3 find v(code_a3) at=2.98u
.meas tran bit_a2 find v(code_a2) at=2.98u
.meas tran bit_a1 find v(code_a1) at=2.98u
.meas tran bit_a0 find v(code_a0) at=2.98u
.meas tran bit_b4 find v(code_b4) at=2.98u
.meas tran bit_b3 find v(code_b3) at=2.98u
.meas tran bit_b2 find v(code_b2) at=2.98u
.meas tran bit_b1 find v(code_b1) at=2.98u
.meas tran bit_b0 find v(code_b0) at=2.98u
.meas tran code_found_a param='16*(bit_a4>vdd/2)+8*(bit_a3>vdd/2)+4*(bit_a2>vdd/2)+2*(bit_a1>vdd/2)+(bit_a0>vdd/2)'
.meas tran code_found_b param='16*(bit_b4>vdd/2)+8*(bit_b3>vdd/2)+4*(bit_b2>vdd/2)+2*(bit_b1>vdd/2)+(bit_b0>vdd/2)'
.end
