.include $ROOT/design/nerf_driver.sp
.include $ROOT/design/nerf_output.sp
.include $ROOT/design/bias_ref.sp
.include $ROOT/design/cal_dac.sp
.include $ROOT/design/iq_comparator.sp
.include $ROOT/design/gemq_pa.sp
