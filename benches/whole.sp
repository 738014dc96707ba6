whole: power-up, self-calibration, then 40 GHz at -15 dBm available
.include $ROOT/benches/amplifier.sp
.include $ROOT/benches/harness.sp

* The datasheet's reset rule: rst_n low 1 us after the supplies settle at 100 ns.
.param trst=1.1u
.param trf=2.89u

* TRANSMIT ENABLE, high 20 ns after the supplies settle
vtx tx_source 0 pwl(0 0 120n 0 120.05n {vdd})
rtx tx_source tx_pin 50

* RF SOURCE AND LOAD
* 0.1125 V peak behind 50 ohm is -15 dBm available.
vrf rf_source 0 sin(0 0.1125 40g {trf})
rsource rf_source rf_in 50
rload rf_out 0 50

* ngspice's step limit is global, so a pulse train with a corner every 1 ps forces fine steps in the RF window alone.
vtick tick 0 pulse(0 1 {trf} 1p 1p 1p 4p)
rtick tick 0 1k

.tran 0.2n 2.8912u 0 1n
.meas tran t_done when v(cal_done)='vdd/2' rise=1
.meas tran cal_done_ns param='t_done*1e9'
.meas tran window_end param='trf+1.2n'
* Without quit, batch mode runs the analysis a second time, and the controller can't restart.
.control
run
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(rf_source) v(rf_out)
quit
.endc
.end
