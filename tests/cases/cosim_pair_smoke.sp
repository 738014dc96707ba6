cal_pair d_cosim smoke test

* Each branch has its own ladder and comparator in place of its bias DAC and
* current comparator. Thresholds of 22.5 and 9.5 LSB make the searches settle
* on 10110 and 01001.
.param vlogic=1.2
.param threshold_a=22.5
.param threshold_b=9.5
.param lsb={vlogic/32}

* CLOCK, RESET AND TRANSMIT PINS
* The clock starts rising at 0 because d_cosim only steps Icarus on an input
* event, and the reset code reaches the outputs at the first one.
vclk clk_source 0 PULSE(0 {vlogic} 0 50p 50p 9.95n 20n)
rclk clk_source clk_pin 50
vrst rst_source 0 PWL(0 0 203n 0 203.05n {vlogic})
rrst rst_source rst_pin 50
vtx tx_source 0 0
rtx tx_source tx_pin 50

* INPUT BRIDGES
* Keep in_low equal to in_high. A gap between them makes the bridge pass
* through X on every edge, and Icarus counts 0->X and X->1 as two posedges.
ain [clk_pin rst_pin cmp_a_pin cmp_b_pin tx_pin] [clk rst_n cmp_a cmp_b tx_en] bridge_in
.model bridge_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=10p fall_delay=10p

* CONTROLLER
apair [clk rst_n cmp_a cmp_b tx_en]
+ [code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0 cal_done bias_on]
+ pair_cosim
.model pair_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/cal_pair_cosim.vvp"]

* OUTPUT BRIDGES
aout [code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0 cal_done bias_on]
+ [code_a4_v code_a3_v code_a2_v code_a1_v code_a0_v code_b4_v code_b3_v code_b2_v code_b1_v code_b0_v
+ cal_done_v bias_on_v] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ input_load=1f t_rise=50p t_fall=50p

* BINARY LADDERS
* Conductances weighted 16:8:4:2:1 with a unit leg to ground put each ladder
* at exactly code*vlogic/32.
ra4 code_a4_v ladder_a 2k
ra3 code_a3_v ladder_a 4k
ra2 code_a2_v ladder_a 8k
ra1 code_a1_v ladder_a 16k
ra0 code_a0_v ladder_a 32k
rground_a ladder_a 0 32k
cladder_a ladder_a 0 1p

rb4 code_b4_v ladder_b 2k
rb3 code_b3_v ladder_b 4k
rb2 code_b2_v ladder_b 8k
rb1 code_b1_v ladder_b 16k
rb0 code_b0_v ladder_b 32k
rground_b ladder_b 0 32k
cladder_b ladder_b 0 1p

* COMPARATORS
bcmp_a cmp_a_pin 0 V={vlogic/2*(1+tanh((v(ladder_a)-threshold_a*lsb)/2m))}
bcmp_b cmp_b_pin 0 V={vlogic/2*(1+tanh((v(ladder_b)-threshold_b*lsb)/2m))}

.control
save v(code_a4_v) v(code_a3_v) v(code_a2_v) v(code_a1_v) v(code_a0_v) v(cal_done_v)
save v(code_b4_v) v(code_b3_v) v(code_b2_v) v(code_b1_v) v(code_b0_v) v(bias_on_v)
tran 0.1n 2.1u

* A failed meas leaves the vector untouched, so preset it to read -1.
let t_done = -1n
let t_bias_off = -1n
let bit_a4 = -1
let bit_a3 = -1
let bit_a2 = -1
let bit_a1 = -1
let bit_a0 = -1
let bit_b4 = -1
let bit_b3 = -1
let bit_b2 = -1
let bit_b1 = -1
let bit_b0 = -1
meas tran t_done WHEN v(cal_done_v)=0.6 RISE=1
meas tran t_bias_off WHEN v(bias_on_v)=0.6 FALL=1
meas tran bit_a4 FIND v(code_a4_v) AT=2.05u
meas tran bit_a3 FIND v(code_a3_v) AT=2.05u
meas tran bit_a2 FIND v(code_a2_v) AT=2.05u
meas tran bit_a1 FIND v(code_a1_v) AT=2.05u
meas tran bit_a0 FIND v(code_a0_v) AT=2.05u
meas tran bit_b4 FIND v(code_b4_v) AT=2.05u
meas tran bit_b3 FIND v(code_b3_v) AT=2.05u
meas tran bit_b2 FIND v(code_b2_v) AT=2.05u
meas tran bit_b1 FIND v(code_b1_v) AT=2.05u
meas tran bit_b0 FIND v(code_b0_v) AT=2.05u

let code_a_found = 16*(bit_a4 gt 0.6) + 8*(bit_a3 gt 0.6) + 4*(bit_a2 gt 0.6) + 2*(bit_a1 gt 0.6) + 1*(bit_a0 gt 0.6)
if bit_a0 < 0
  let code_a_found = -1
end
let code_b_found = 16*(bit_b4 gt 0.6) + 8*(bit_b3 gt 0.6) + 4*(bit_b2 gt 0.6) + 2*(bit_b1 gt 0.6) + 1*(bit_b0 gt 0.6)
if bit_b0 < 0
  let code_b_found = -1
end
let cal_done_ns = t_done*1e9
let bias_off_ns = t_bias_off*1e9
echo "code_a_found = $&code_a_found"
echo "code_b_found = $&code_b_found"
echo "cal_done_ns = $&cal_done_ns"
echo "bias_off_ns = $&bias_off_ns"
.endc

.end
