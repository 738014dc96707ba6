toggles: gain before and after ten bias toggles by tx_en, with the calibrated code held
.include $ROOT/benches/amplifier.sp
.include $ROOT/benches/harness.sp

* The datasheet's reset rule: rst_n low 1 us after the supplies settle at 100 ns.
.param trst=1.1u
.param trf1=2.89u
.param ttog=2.94u
.param tperiod=200n
.param trf2={ttog+10*tperiod+200n}
.param twin=1.2n

* TRANSMIT ENABLE, high 20 ns after the supplies settle, then ten toggles after calibration, each
* 100 ns low and 100 ns high
vtx tx_source tx_toggle pwl(0 0 120n 0 120.05n {vdd})
vtx_toggle tx_toggle 0 pulse(0 {-vdd} {ttog} 50p 50p {tperiod/2} {tperiod} 10)
rtx tx_source tx_pin 50

* RF SOURCE AND LOAD
* -15 dBm available in two windows of 48 cycles, the second 300 ns after the last toggle's rise
vrf1 rf_source rf_a sin(0 0.1125 40g {trf1})
vrf1_stop rf_a rf_b sin(0 -0.1125 40g {trf1+twin})
vrf2 rf_b rf_c sin(0 0.1125 40g {trf2})
vrf2_stop rf_c 0 sin(0 -0.1125 40g {trf2+twin})
rsource rf_source rf_in 50
rload rf_out 0 50

* STEP LIMIT in the RF windows alone
* Corners every 2.5 ps read the gain 0.12 dB lower than corners 0.1 ps apart did, in both windows
* alike, in 80% of the time.
vtick1 tick 0 pulse(0 1 {trf1} 2.5p 2.5p 0 5p {twin/5p})
vtick2 tick2 0 pulse(0 1 {trf2} 2.5p 2.5p 0 5p {twin/5p})
rtick1 tick 0 1k
rtick2 tick2 0 1k

.option method=gear
.tran 0.2n {trf2+twin} 0 1n
.meas tran t_done when v(cal_done)='vdd/2' rise=1
.meas tran cal_done_ns param='t_done*1e9'
.meas tran bit4_first find v(code4) at={trf1}
.meas tran bit3_first find v(code3) at={trf1}
.meas tran bit2_first find v(code2) at={trf1}
.meas tran bit1_first find v(code1) at={trf1}
.meas tran bit0_first find v(code0) at={trf1}
.meas tran bit4_last find v(code4) at={trf2}
.meas tran bit3_last find v(code3) at={trf2}
.meas tran bit2_last find v(code2) at={trf2}
.meas tran bit1_last find v(code1) at={trf2}
.meas tran bit0_last find v(code0) at={trf2}
.meas tran code_first param='16*(bit4_first>vdd/2)+8*(bit3_first>vdd/2)+4*(bit2_first>vdd/2)+2*(bit1_first>vdd/2)+(bit0_first>vdd/2)'
.meas tran code_last param='16*(bit4_last>vdd/2)+8*(bit3_last>vdd/2)+4*(bit2_last>vdd/2)+2*(bit1_last>vdd/2)+(bit0_last>vdd/2)'
.meas tran code_change param='abs(code_last-code_first)'
.meas tran window1_start param='trf1'
.meas tran window2_start param='trf2'
.meas tran window_length param='twin'
.control
* wrdata's default 7 digits resolve only 1 ps at 4 us
set numdgt=12
run
set wr_singlescale
set wr_vecnames
wrdata toggles.txt v(rf_source) v(rf_out)
quit
.endc
.end
