driver_bias: the driver array's quiescent collector current over its mirror feed
.include $ROOT/design/nerf_driver.sp

vdd vdd 0 {vdd}

* fixed feed with a real source resistance, sensed into the mirror
ifeed vdd feed 0.5m
rfeed vdd feed 100k
vsense feed bias 0

* collector through the choke's resistance, ports terminated
vcol vdd supply 0
rchoke supply col 1
rin rf_in 0 50
rout rf_out 0 50
xdut rf_in rf_out col bias 0 nerf_driver

.control
op
let feed_ma = i(vsense)*1e3
let array_ma = i(vcol)*1e3
let current_ratio = array_ma/feed_ma
print feed_ma array_ma current_ratio
.endc
.end
