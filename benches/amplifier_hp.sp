.include $ROOT/design/nerf_driver.sp
.include $ROOT/design/nerf_output.sp
.include $ROOT/design/bias_ref.sp
.include $ROOT/design/cal_dac.sp
.include $ROOT/design/iq_comparator.sp
.include $ROOT/design/pre_feed.sp
.include $ROOT/design/combiner2.sp
.include $ROOT/design/gemq_pa.sp
.include $ROOT/design/gemq_pa_hp.sp
* AMPLIFIER
xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref_a iref_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0 cmp_a cmp_b bias_on gemq_pa_hp
