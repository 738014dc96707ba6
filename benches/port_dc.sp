port_dc: DC current into either RF port from DC-coupled neighbours at the supply level
.include $ROOT/benches/amplifier.sp
.include $ROOT/benches/held.sp

.param code4=1 code3=0 code2=0 code1=0 code0=0
xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref code4 code3 code2 code1 code0 cmp bias_on gemq_pa

* the previous stage's collector through its choke, and a load returned to the supply
vprev prev 0 {vdd}
rchoke prev rf_in 1
vnext next 0 {vdd}
rnext next rf_out 50

.control
op
let port_in_ua = abs(i(vprev))*1e6
let port_out_ua = abs(i(vnext))*1e6
print port_in_ua port_out_ua
quit
.endc
.end
