Bias headroom of the feeds and the DAC at full code

.include $ROOT/design/nerf_driver.sp
.include $ROOT/design/nerf_output.sp
.include $ROOT/design/bias_ref.sp
.include $ROOT/design/cal_dac.sp

* SUPPLIES
vdd vdd 0 {vdd}
vcc_drv vcc_drv 0 {vdd}
vcc_out vcc_out 0 {vdd}

* REFERENCE CURRENT
iref_source 0 iref_src 50u
rref_source iref_src 0 100meg
vref_pin iref_src iref 0

* CODE 11111, held through 50 ohm
rcode4 vdd code4 50
rcode3 vdd code3 50
rcode2 vdd code2 50
rcode1 vdd code1 50
rcode0 vdd code0 50

* BIAS AND DAC
xbias iref bias_drv bias_out ref_leg tail vbp vdd vdd 0 bias_ref
xdac code4 code3 code2 code1 code0 vbp bias_out vdd 0 cal_dac

* The reference leg sinks through an Rr stand-in and the tail feeds the comparator's input diode.
rref_leg vcc_out ref_leg 911
xtail_load tail tail 0 0 sg13_lv_nmos w=10u l=4u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u

* STAGES
xdrv drv_in drv_out drv_col bias_drv 0 nerf_driver
rdrv_choke vcc_drv drv_col 10
rdrv_in drv_in 0 50
rdrv_out drv_out 0 50
xout out_in out_out out_col bias_out 0 nerf_output
vout_sense vcc_out out_choke 0
rout_choke out_choke out_col 10
rout_in out_in 0 50
rout_out out_out 0 50

* 1 Tohm from every node to ground: without it the operating point found the drawn driver's
* base nodes singular with slow HBTs and fast passives at 85 C, and failed.
.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(bias_drv) v(bias_out) i(vout_sense)
op

* The margins are vsat = vds - vdss from the PSP operating point, for the PMOS sources
* in source-drain terms.
let feed_drv_margin_mv = @n.xbias.xp_feed_drv.nsg13_lv_pmos[vsat]*1000
let feed_out_margin_mv = @n.xbias.xp_feed_out.nsg13_lv_pmos[vsat]*1000
* The units of a bit share every net, so the extracted netlist holds each bit as one device
* named after its first unit.
let unit_margins = vector(5)
let unit_margins[0] = @n.xdac.xp_unit4_0.nsg13_lv_pmos[vsat]
let unit_margins[1] = @n.xdac.xp_unit3_0.nsg13_lv_pmos[vsat]
let unit_margins[2] = @n.xdac.xp_unit2_0.nsg13_lv_pmos[vsat]
let unit_margins[3] = @n.xdac.xp_unit1_0.nsg13_lv_pmos[vsat]
let unit_margins[4] = @n.xdac.xp_unit0_0.nsg13_lv_pmos[vsat]
let dac_margin_mv = vecmin(unit_margins)*1000
let bias_drv_v = v(bias_drv)
let bias_out_v = v(bias_out)
let iq_max_ma = i(vout_sense)*1000
echo "feed_drv_margin_mv = $&feed_drv_margin_mv"
echo "feed_out_margin_mv = $&feed_out_margin_mv"
echo "dac_margin_mv = $&dac_margin_mv"
echo "bias_drv_v = $&bias_drv_v"
echo "bias_out_v = $&bias_out_v"
echo "iq_max_ma = $&iq_max_ma"
.endc

.end
