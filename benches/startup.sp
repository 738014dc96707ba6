startup: bias currents after a supply ramp of ramp_us, reset held and no clock
.include $ROOT/benches/amplifier.sp

.param tramp={ramp_us*1u}
.param trecord=5u
* A 10 ns step limit through a 100 us ramp took 10,000 steps where the bias only follows the supply.
.param tstep_max={ramp_us > 1 ? 50e-9 : 10e-9}

* SUPPLIES AND REFERENCE CURRENT, ramped together
vcd vcc_drv 0 pwl(0 0 {tramp} {vdd})
vco vcc_out 0 pwl(0 0 {tramp} {vdd})
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iiref 0 iref pwl(0 0 {tramp} 50u)
rleak iref 0 100meg

* RESET CODE 10000
* d_cosim steps the controller only on an input event, and with rst_n held low and no clock
* it never gets one, so its outputs stay at 00000. The code cells are held at the reset code
* from the supply through 50 ohm instead.
rh4 vdd h4 50
rh3 0 h3 50
rh2 0 h2 50
rh1 0 h1 50
rh0 0 h0 50
xbd4 code4 h4 vdd 0 sg13g2_buf_1
xbd3 code3 h3 vdd 0 sg13g2_buf_1
xbd2 code2 h2 vdd 0 sg13g2_buf_1
xbd1 code1 h1 vdd 0 sg13g2_buf_1
xbd0 code0 h0 vdd 0 sg13g2_buf_1
xbcmp cmp_cell cmp vdd 0 sg13g2_buf_1
rhon vdd hon 50
xbon bias_on hon vdd 0 sg13g2_buf_1

* AMPLIFIER
xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref code4 code3 code2 code1 code0 cmp bias_on gemq_pa
rsource rf_in 0 50
rload rf_out 0 50

* The default integration stopped with a too small timestep in a driver HBT at slow_hot
* during the 10 ns ramp.
.option method=gear reltol=1e-4
.tran 1n {tramp+trecord} 0 {tstep_max}

.control
save v(vdd) v(code4) v(code3) v(code2) v(code1) v(code0)
+ @n.xpa.xbias.xref.xp_feed_drv.nsg13_lv_pmos[ids] @n.xpa.xbias.xref.xp_feed_out.nsg13_lv_pmos[ids]
+ @n.xpa.xbias.xref.xn_ref_top.nsg13_lv_nmos[ids] @n.xpa.xbias.xcmp.xn_tail_in.nsg13_lv_nmos[ids]
+ @n.xpa.xbias.xcmp.xp_top_bias.nsg13_lv_pmos[ids] @n.xpa.xbias.xcmp.xn_tail.nsg13_lv_nmos[ids]
+ @n.xpa.xbias.xcmp.xn_fold_bias.nsg13_lv_nmos[ids]
run

* DEVICE CURRENTS
* Read from each device's own ids. The feed wires drop only 1 mV, and the solver's voltage
* tolerance put steps of 0.3% on a reading across them.
let feed_drv = @n.xpa.xbias.xref.xp_feed_drv.nsg13_lv_pmos[ids]
let feed_out = @n.xpa.xbias.xref.xp_feed_out.nsg13_lv_pmos[ids]
let ref_leg = @n.xpa.xbias.xref.xn_ref_top.nsg13_lv_nmos[ids]
let tail_in = @n.xpa.xbias.xcmp.xn_tail_in.nsg13_lv_nmos[ids]
let top_bias = @n.xpa.xbias.xcmp.xp_top_bias.nsg13_lv_pmos[ids]
let pair_tail = @n.xpa.xbias.xcmp.xn_tail.nsg13_lv_nmos[ids]
let fold_bias = @n.xpa.xbias.xcmp.xn_fold_bias.nsg13_lv_nmos[ids]
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt supply feed_drv feed_out ref_leg tail_in top_bias pair_tail fold_bias

* CODE AT THE DAC
let last = length(time) - 1
let half = supply[last]/2
let code_held = 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "code_held = $&code_held"
quit
.endc
.end
