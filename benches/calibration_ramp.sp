calibration_ramp: calibration after a 100 us supply ramp, with rst_n released 1 us after the ramp
.include $ROOT/benches/amplifier.sp

.param tramp=100u
.param trst={tramp+1u}
.param tclk={trst-300n}
.param tend={trst+1.84u}

* SUPPLIES AND REFERENCE CURRENT, ramped together
vcd vcc_drv 0 pwl(0 0 {tramp} {vdd})
vco vcc_out 0 pwl(0 0 {tramp} {vdd})
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iiref 0 iref_source pwl(0 0 {tramp} 50u)
rleak iref_source 0 100meg
vipin iref_source iref 0

* CLOCK AND RESET, 50 ohm and 50 ps edges
* The clock starts 300 ns ahead of the release, once the bias has started, as in the other
* calibration benches.
vclk clk_source 0 pulse(0 {vdd} {tclk} 50p 50p 9.95n 20n)
rclk clk_source clk_pin 50
vrst rst_source 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
rrst rst_source rst_pin 50

* TRANSMIT ENABLE, high with the supplies
vtx tx_source 0 pwl(0 0 {tramp} {vdd})
rtx tx_source tx_pin 50

.include $ROOT/benches/controller.sp
rsource rf_in 0 50
rload rf_out 0 50

* STEP LIMIT
* A corner every 1 ns from the clock's start gives the search the calibration bench's 1 ns step
* limit, while the ramp runs at up to 10 ns.
vtick tick 0 pulse(0 1 {tclk} 1n 1n 0 2n)
rtick tick 0 1k
.tran 0.2n {tend} 0 10n

* CALIBRATED, after the search
.meas tran t_done when v(cal_done)='vdd/2' rise=1
.meas tran cal_done_us param='(t_done-trst)*1e6'
.meas tran ilc avg i(l.xpa.xback.xlc2.l1) from='trst+1.74u' to='tend'
.meas tran iq_cal param='-ilc'
.meas tran ipin avg i(vipin) from='trst+1.74u' to='tend'
.meas tran iq_error_pct param='abs(iq_cal/(250*ipin)-1)*100'
.meas tran iq_ma param='iq_cal*1e3'

* HELD CODE
.meas tran bit4 find v(code4) at='tend-10n'
.meas tran bit3 find v(code3) at='tend-10n'
.meas tran bit2 find v(code2) at='tend-10n'
.meas tran bit1 find v(code1) at='tend-10n'
.meas tran bit0 find v(code0) at='tend-10n'
.meas tran code_found param='16*(bit4>vdd/2)+8*(bit3>vdd/2)+4*(bit2>vdd/2)+2*(bit1>vdd/2)+(bit0>vdd/2)'
.end
