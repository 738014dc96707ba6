* AMPLIFIER
xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref code4 code3 code2 code1 code0 cmp bias_on gemq_pa

* CONTROLLER INPUT CELLS
* One threshold in the input bridge: with a gap the bridge passes X, and Icarus counts 0-X and X-1 as two edges.
* The bridge passes each input 200 ps after its crossing, once the buffer's edge is over. With
* 10 ps, ngspice rejected the step that carried the event after d_cosim had run it, and Icarus
* reported a time reversal, which voids the run, in 8 of 10 calibration runs at slow_hot with the
* buffers extracted.
xbclk clk_cell clk_pin vdd 0 sg13g2_buf_1
xbrst rst_cell rst_pin vdd 0 sg13g2_buf_1
xbcmp cmp_cell cmp vdd 0 sg13g2_buf_1
xbtx tx_cell tx_pin vdd 0 sg13g2_buf_1
ain [clk_cell rst_cell cmp_cell tx_cell] [clk rst_n cmp_d tx_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=200p fall_delay=200p

* CONTROLLER
asar [clk rst_n cmp_d tx_d] [d4 d3 d2 d1 d0 done bon] sar_cosim
.model sar_cosim d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/cal_sar_cosim.vvp"]

* CONTROLLER OUTPUT CELLS
aout [d4 d3 d2 d1 d0 done bon] [d4_cell d3_cell d2_cell d1_cell d0_cell cal_done bon_cell] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
xbd4 code4 d4_cell vdd 0 sg13g2_buf_1
xbd3 code3 d3_cell vdd 0 sg13g2_buf_1
xbd2 code2 d2_cell vdd 0 sg13g2_buf_1
xbd1 code1 d1_cell vdd 0 sg13g2_buf_1
xbd0 code0 d0_cell vdd 0 sg13g2_buf_1
xbon bias_on bon_cell vdd 0 sg13g2_buf_1
