cal_sar d_cosim smoke test

* The ladder and the comparator stand in for the bias DAC and the current
* comparator. A threshold of 22.5 LSB makes the search settle on 10110.
.param vlogic=1.2
.param threshold_code=22.5
.param lsb={vlogic/32}

* CLOCK AND RESET PINS
* The clock starts rising at 0 because d_cosim only steps Icarus on an input
* event, and the reset code reaches the outputs at the first one.
vclk clk_source 0 PULSE(0 {vlogic} 0 50p 50p 9.95n 20n)
rclk clk_source clk_pin 50
vrst rst_source 0 PWL(0 0 203n 0 203.05n {vlogic})
rrst rst_source rst_pin 50

* INPUT BRIDGES
* Keep in_low equal to in_high. A gap between them makes the bridge pass
* through X on every edge, and Icarus counts 0->X and X->1 as two posedges.
ain [clk_pin rst_pin cmp_pin] [clk rst_n cmp] bridge_in
.model bridge_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=10p fall_delay=10p

* CONTROLLER
asar [clk rst_n cmp] [code4 code3 code2 code1 code0 cal_done] sar_cosim
.model sar_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/cal_sar_cosim.vvp"]

* OUTPUT BRIDGES
aout [code4 code3 code2 code1 code0 cal_done]
+ [code4_v code3_v code2_v code1_v code0_v cal_done_v] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ input_load=1f t_rise=50p t_fall=50p

* BINARY LADDER
* Conductances weighted 16:8:4:2:1 with a unit leg to ground put the ladder
* at exactly code*vlogic/32.
r4 code4_v ladder 2k
r3 code3_v ladder 4k
r2 code2_v ladder 8k
r1 code1_v ladder 16k
r0 code0_v ladder 32k
rground ladder 0 32k
cladder ladder 0 1p

* COMPARATOR
bcmp cmp_pin 0 V={vlogic/2*(1+tanh((v(ladder)-threshold_code*lsb)/2m))}

.control
save v(code4_v) v(code3_v) v(code2_v) v(code1_v) v(code0_v) v(cal_done_v)
tran 0.1n 2.1u

* A failed meas leaves the vector untouched, so preset it to read -1.
let t_done = -1n
let bit4 = -1
let bit3 = -1
let bit2 = -1
let bit1 = -1
let bit0 = -1
meas tran t_done WHEN v(cal_done_v)=0.6 RISE=1
meas tran bit4 FIND v(code4_v) AT=2.05u
meas tran bit3 FIND v(code3_v) AT=2.05u
meas tran bit2 FIND v(code2_v) AT=2.05u
meas tran bit1 FIND v(code1_v) AT=2.05u
meas tran bit0 FIND v(code0_v) AT=2.05u

let code_found = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
if bit0 < 0
  let code_found = -1
end
let cal_done_ns = t_done*1e9
echo "code_found = $&code_found"
echo "cal_done_ns = $&cal_done_ns"
.endc

.end
