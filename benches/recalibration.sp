recalibration: power-up calibration, then a short reset from standby and another with tx_en high
.include $ROOT/benches/amplifier.sp
.include $ROOT/benches/harness.sp

* The datasheet's reset rule at power-up: rst_n low 1 us after the supplies settle at 100 ns.
.param trst=1.1u

* SEQUENCE
* tx_en falls once the power-up search is done and has been read, and the first pulse comes 1 us
* later, with the bias settled in standby. tx_en rises after the second search, and the second
* pulse comes once the bias has settled again. Both edges of each pulse fall midway between clock
* edges, clear of the synchroniser's sampling edge.
.param tlow=2.99u
.param tpulse1=3.99u
.param thigh=5.75u
.param tpulse2=6.27u
.param twidth=20n
.param tend=8.19u

* TRANSMIT ENABLE
vtx tx_source 0 pwl(0 0 120n 0 120.05n {vdd} {tlow} {vdd} {tlow+50p} 0 {thigh} 0 {thigh+50p} {vdd})
rtx tx_source tx_pin 50

* RESET PULSES
* The harness's reset source stays at vdd after the power-up release. Drawing vdd/50 from rst_pin
* through its 50 ohm takes the pin to 0 V, so each pulse is the one that a 50 ohm source with
* 50 ps edges would give.
irst rst_pin 0 pwl(0 0 {tpulse1} 0 {tpulse1+50p} {vdd/50} {tpulse1+twidth} {vdd/50} {tpulse1+twidth+50p} 0
+ {tpulse2} 0 {tpulse2+50p} {vdd/50} {tpulse2+twidth} {vdd/50} {tpulse2+twidth+50p} 0)

rsource rf_in 0 50
rload rf_out 0 50
* Gear integration, as in the standby bench: the arrays' self-heating stalls trapezoidal steps as
* their current falls to zero in standby.
.option method=gear
.tran 0.2n {tend} 0 1n

* POWER-UP SEARCH
.meas tran ilc_powerup avg i(l.xpa.xback.xlc2.l1) from=2.89u to=2.99u
.meas tran ipin_powerup avg i(vipin) from=2.89u to=2.99u
.meas tran powerup_error_pct param='abs(-ilc_powerup/(250*ipin_powerup)-1)*100'
.meas tran p4 find v(code4) at=2.98u
.meas tran p3 find v(code3) at=2.98u
.meas tran p2 find v(code2) at=2.98u
.meas tran p1 find v(code1) at=2.98u
.meas tran p0 find v(code0) at=2.98u
.meas tran code_powerup param='16*(p4>vdd/2)+8*(p3>vdd/2)+4*(p2>vdd/2)+2*(p1>vdd/2)+(p0>vdd/2)'

* RECALIBRATION FROM STANDBY
* code3 rises at the first decision of a search, so its first rise after the release times the wait.
.meas tran t_standby_decision when v(code3)='vdd/2' rise=1 td='tpulse1+twidth'
.meas tran standby_first_decision_ns param='(t_standby_decision-tpulse1-twidth)*1e9'
.meas tran t_standby_done when v(cal_done)='vdd/2' rise=1 td='tpulse1'
.meas tran standby_done_ns param='(t_standby_done-tpulse1-twidth)*1e9'
* read 400 ns after tx_en rises, with the bias settled
.meas tran ilc_standby avg i(l.xpa.xback.xlc2.l1) from='thigh+400n' to='thigh+500n'
.meas tran ipin_standby avg i(vipin) from='thigh+400n' to='thigh+500n'
.meas tran recal_standby_error_pct param='abs(-ilc_standby/(250*ipin_standby)-1)*100'
.meas tran s4 find v(code4) at='thigh+490n'
.meas tran s3 find v(code3) at='thigh+490n'
.meas tran s2 find v(code2) at='thigh+490n'
.meas tran s1 find v(code1) at='thigh+490n'
.meas tran s0 find v(code0) at='thigh+490n'
.meas tran code_standby param='16*(s4>vdd/2)+8*(s3>vdd/2)+4*(s2>vdd/2)+2*(s1>vdd/2)+(s0>vdd/2)'

* RECALIBRATION WITH TX_EN HIGH
.meas tran t_active_done when v(cal_done)='vdd/2' rise=1 td='tpulse2'
.meas tran active_done_ns param='(t_active_done-tpulse2-twidth)*1e9'
.meas tran ilc_active avg i(l.xpa.xback.xlc2.l1) from='tend-100n' to='tend'
.meas tran ipin_active avg i(vipin) from='tend-100n' to='tend'
.meas tran recal_active_error_pct param='abs(-ilc_active/(250*ipin_active)-1)*100'
.meas tran a4 find v(code4) at='tend-10n'
.meas tran a3 find v(code3) at='tend-10n'
.meas tran a2 find v(code2) at='tend-10n'
.meas tran a1 find v(code1) at='tend-10n'
.meas tran a0 find v(code0) at='tend-10n'
.meas tran code_active param='16*(a4>vdd/2)+8*(a3>vdd/2)+4*(a2>vdd/2)+2*(a1>vdd/2)+(a0>vdd/2)'
.end
