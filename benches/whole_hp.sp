whole_hp: power-up, both branches' self-calibration, 40 GHz at -20 dBm available, then standby
.include $ROOT/benches/amplifier_hp.sp
.include $ROOT/benches/harness_hp.sp

* The datasheet's reset rule: rst_n low 1 us after the supplies settle at 100 ns.
.param trst=1.1u
.param trf=2.89u
.param toff=2.94u

* TRANSMIT ENABLE, high 20 ns after the supplies settle and low after the RF window
vtx tx_source 0 pwl(0 0 120n 0 120.05n {vdd} {toff} {vdd} {toff+50p} 0)
rtx tx_source tx_pin 50

* RF SOURCE AND LOAD
* 0.0632 V peak behind 50 ohm is -20 dBm available, 5 dB below the two-stage's drive for the
* variant's 5 dB more gain. A sine of opposite sign ends the tone with the window, so the standby
* part runs without 40 GHz steps.
vrf rf_source rf_stop sin(0 0.06325 40g {trf})
vrf_stop rf_stop 0 sin(0 -0.06325 40g {trf+1.2n})
rsource rf_source rf_in 50
rload rf_out 0 50

* ngspice's step limit is global, so a pulse train with a corner every 1 ps forces fine steps in the RF window alone.
vtick tick 0 pulse(0 1 {trf} 1p 1p 1p 4p 300)
rtick tick 0 1k

* Gear integration, as in the standby bench: the arrays' self-heating stalls trapezoidal steps
* as their current falls to zero.
.option method=gear
.save v(rf_source) v(rf_out) v(cal_done) i(vcd) i(vco) i(vdd)
.tran 0.2n 3.94u 0 1n
.meas tran t_done when v(cal_done)='vdd/2' rise=1
.meas tran cal_done_ns param='t_done*1e9'
.meas tran window_end param='trf+1.2n'

* STANDBY, 1 us after tx_en falls; the host's iref is not counted
.meas tran idrv avg i(vcd) from=3.84u to=3.94u
.meas tran iout avg i(vco) from=3.84u to=3.94u
.meas tran ibias avg i(vdd) from=3.84u to=3.94u
.meas tran standby_ua param='-(idrv+iout+ibias)*1e6'

* Without quit, batch mode runs the analysis a second time, and the controller can't restart.
.control
run
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(rf_source) v(rf_out)
quit
.endc
.end
