recalibration_hp: both branches calibrated at power-up, then a short reset from standby and another with tx_en high
.include $ROOT/benches/amplifier_hp.sp
.include $ROOT/benches/harness_hp.sp

* The datasheet's reset rule at power-up: rst_n low 1 us after the supplies settle at 100 ns.
.param trst=1.1u

* SEQUENCE, as in the two-stage amplifier's recalibration bench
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
* Gear integration, as in the variant's whole-circuit bench: the arrays' self-heating stalls
* trapezoidal steps as their current falls to zero in standby.
.option method=gear
.tran 0.2n {tend} 0 1n

* POWER-UP SEARCHES
.meas tran ilc_a_powerup avg i(l.xpa.xbranch_a.xback.xlc2.l1) from=2.89u to=2.99u
.meas tran ilc_b_powerup avg i(l.xpa.xbranch_b.xback.xlc2.l1) from=2.89u to=2.99u
.meas tran ipin_a_powerup avg i(vipin_a) from=2.89u to=2.99u
.meas tran ipin_b_powerup avg i(vipin_b) from=2.89u to=2.99u
.meas tran powerup_a_pct param='(-ilc_a_powerup/(250*ipin_a_powerup)-1)*100'
.meas tran powerup_b_pct param='(-ilc_b_powerup/(250*ipin_b_powerup)-1)*100'
.meas tran powerup_error_pct param='max(abs(powerup_a_pct),abs(powerup_b_pct))'
.meas tran pa4 find v(code_a4) at=2.98u
.meas tran pa3 find v(code_a3) at=2.98u
.meas tran pa2 find v(code_a2) at=2.98u
.meas tran pa1 find v(code_a1) at=2.98u
.meas tran pa0 find v(code_a0) at=2.98u
.meas tran pb4 find v(code_b4) at=2.98u
.meas tran pb3 find v(code_b3) at=2.98u
.meas tran pb2 find v(code_b2) at=2.98u
.meas tran pb1 find v(code_b1) at=2.98u
.meas tran pb0 find v(code_b0) at=2.98u
.meas tran code_a_powerup param='16*(pa4>vdd/2)+8*(pa3>vdd/2)+4*(pa2>vdd/2)+2*(pa1>vdd/2)+(pa0>vdd/2)'
.meas tran code_b_powerup param='16*(pb4>vdd/2)+8*(pb3>vdd/2)+4*(pb2>vdd/2)+2*(pb1>vdd/2)+(pb0>vdd/2)'

* RECALIBRATION FROM STANDBY
* Bit 3 rises at the first decision of a search, so its first rise after the release times the wait.
.meas tran t_standby_decision when v(code_a3)='vdd/2' rise=1 td='tpulse1+twidth'
.meas tran standby_first_decision_ns param='(t_standby_decision-tpulse1-twidth)*1e9'
.meas tran t_standby_done when v(cal_done)='vdd/2' rise=1 td='tpulse1'
.meas tran standby_done_ns param='(t_standby_done-tpulse1-twidth)*1e9'
* read 400 ns after tx_en rises, with the bias settled
.meas tran ilc_a_standby avg i(l.xpa.xbranch_a.xback.xlc2.l1) from='thigh+400n' to='thigh+500n'
.meas tran ilc_b_standby avg i(l.xpa.xbranch_b.xback.xlc2.l1) from='thigh+400n' to='thigh+500n'
.meas tran ipin_a_standby avg i(vipin_a) from='thigh+400n' to='thigh+500n'
.meas tran ipin_b_standby avg i(vipin_b) from='thigh+400n' to='thigh+500n'
.meas tran standby_a_pct param='(-ilc_a_standby/(250*ipin_a_standby)-1)*100'
.meas tran standby_b_pct param='(-ilc_b_standby/(250*ipin_b_standby)-1)*100'
.meas tran recal_standby_error_pct param='max(abs(standby_a_pct),abs(standby_b_pct))'
.meas tran sa4 find v(code_a4) at='thigh+490n'
.meas tran sa3 find v(code_a3) at='thigh+490n'
.meas tran sa2 find v(code_a2) at='thigh+490n'
.meas tran sa1 find v(code_a1) at='thigh+490n'
.meas tran sa0 find v(code_a0) at='thigh+490n'
.meas tran sb4 find v(code_b4) at='thigh+490n'
.meas tran sb3 find v(code_b3) at='thigh+490n'
.meas tran sb2 find v(code_b2) at='thigh+490n'
.meas tran sb1 find v(code_b1) at='thigh+490n'
.meas tran sb0 find v(code_b0) at='thigh+490n'
.meas tran code_a_standby param='16*(sa4>vdd/2)+8*(sa3>vdd/2)+4*(sa2>vdd/2)+2*(sa1>vdd/2)+(sa0>vdd/2)'
.meas tran code_b_standby param='16*(sb4>vdd/2)+8*(sb3>vdd/2)+4*(sb2>vdd/2)+2*(sb1>vdd/2)+(sb0>vdd/2)'

* RECALIBRATION WITH TX_EN HIGH
.meas tran t_active_done when v(cal_done)='vdd/2' rise=1 td='tpulse2'
.meas tran active_done_ns param='(t_active_done-tpulse2-twidth)*1e9'
.meas tran ilc_a_active avg i(l.xpa.xbranch_a.xback.xlc2.l1) from='tend-100n' to='tend'
.meas tran ilc_b_active avg i(l.xpa.xbranch_b.xback.xlc2.l1) from='tend-100n' to='tend'
.meas tran ipin_a_active avg i(vipin_a) from='tend-100n' to='tend'
.meas tran ipin_b_active avg i(vipin_b) from='tend-100n' to='tend'
.meas tran active_a_pct param='(-ilc_a_active/(250*ipin_a_active)-1)*100'
.meas tran active_b_pct param='(-ilc_b_active/(250*ipin_b_active)-1)*100'
.meas tran recal_active_error_pct param='max(abs(active_a_pct),abs(active_b_pct))'
.meas tran aa4 find v(code_a4) at='tend-10n'
.meas tran aa3 find v(code_a3) at='tend-10n'
.meas tran aa2 find v(code_a2) at='tend-10n'
.meas tran aa1 find v(code_a1) at='tend-10n'
.meas tran aa0 find v(code_a0) at='tend-10n'
.meas tran ab4 find v(code_b4) at='tend-10n'
.meas tran ab3 find v(code_b3) at='tend-10n'
.meas tran ab2 find v(code_b2) at='tend-10n'
.meas tran ab1 find v(code_b1) at='tend-10n'
.meas tran ab0 find v(code_b0) at='tend-10n'
.meas tran code_a_active param='16*(aa4>vdd/2)+8*(aa3>vdd/2)+4*(aa2>vdd/2)+2*(aa1>vdd/2)+(aa0>vdd/2)'
.meas tran code_b_active param='16*(ab4>vdd/2)+8*(ab3>vdd/2)+4*(ab2>vdd/2)+2*(ab1>vdd/2)+(ab0>vdd/2)'
.end
