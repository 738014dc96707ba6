* CONTROLLER INPUT CELLS
* One threshold in the input bridge: with a gap the bridge passes X, and Icarus counts 0-X and X-1 as two edges.
* The bridge passes each input 200 ps after its crossing, once the buffer's edge is over. With
* 10 ps, ngspice rejected the step that carried the event after d_cosim had run it, and Icarus
* reported a time reversal, which voids the run, in 8 of 10 calibration runs at slow_hot with the
* buffers extracted.
xbclk clk_cell clk_pin vdd 0 sg13g2_buf_1
xbrst rst_cell rst_pin vdd 0 sg13g2_buf_1
xbcmp_a cmp_a_cell cmp_a vdd 0 sg13g2_buf_1
xbcmp_b cmp_b_cell cmp_b vdd 0 sg13g2_buf_1
xbtx tx_cell tx_pin vdd 0 sg13g2_buf_1
ain [clk_cell rst_cell cmp_a_cell cmp_b_cell tx_cell] [clk rst_n cmp_a_d cmp_b_d tx_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=200p fall_delay=200p

* CONTROLLER
apair [clk rst_n cmp_a_d cmp_b_d tx_d] [da4 da3 da2 da1 da0 db4 db3 db2 db1 db0 done bon] pair_cosim
.model pair_cosim d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/cal_pair_cosim.vvp"]

* CONTROLLER OUTPUT CELLS
aout [da4 da3 da2 da1 da0 db4 db3 db2 db1 db0 done bon]
+ [da4_cell da3_cell da2_cell da1_cell da0_cell db4_cell db3_cell db2_cell db1_cell db0_cell cal_done bon_cell] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
xbda4 code_a4 da4_cell vdd 0 sg13g2_buf_1
xbda3 code_a3 da3_cell vdd 0 sg13g2_buf_1
xbda2 code_a2 da2_cell vdd 0 sg13g2_buf_1
xbda1 code_a1 da1_cell vdd 0 sg13g2_buf_1
xbda0 code_a0 da0_cell vdd 0 sg13g2_buf_1
xbdb4 code_b4 db4_cell vdd 0 sg13g2_buf_1
xbdb3 code_b3 db3_cell vdd 0 sg13g2_buf_1
xbdb2 code_b2 db2_cell vdd 0 sg13g2_buf_1
xbdb1 code_b1 db1_cell vdd 0 sg13g2_buf_1
xbdb0 code_b0 db0_cell vdd 0 sg13g2_buf_1
xbon bias_on bon_cell vdd 0 sg13g2_buf_1
