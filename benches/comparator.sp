Iq comparator trip point

.include $ROOT/design/bias_ref.sp
.include $ROOT/design/iq_comparator.sp

* SUPPLIES
vdd vdd 0 {vdd}
vcc_out vcc_out 0 {vdd}
vdd_cmp vdd vdd_cmp 0
vdd_bias vdd vdd_bias 0

* REFERENCE CURRENT
iref_source 0 iref_src 50u
rref_source iref_src 0 100meg
vref_pin iref_src iref 0

* BIAS AND COMPARATOR
* The feeds land on diode-connected stand-ins for the stages' mirror transistors.
xbias iref feed_drv feed_out ref_leg tail vbp vdd vdd_bias 0 bias_ref
vfeed_drv feed_drv mirror_drv 0
vfeed_out feed_out mirror_out 0
xmirror_drv mirror_drv mirror_drv 0 0 npn13G2 Nx=1
xmirror_out mirror_out mirror_out 0 0 npn13G2 Nx=1
xcmp vcc_out vcc_s ref_leg tail cmp vdd vdd_cmp 0 iq_comparator
xload cmp_load cmp vdd 0 sg13g2_buf_1

* OUTPUT STAGE
iload vcc_s 0 12.5m

.option method=gear reltol=1e-5
.control
save v(cmp) v(vcc_out) v(vcc_s) v(ref_leg) i(vref_pin) i(vdd_cmp) i(vdd_bias) i(vfeed_drv) i(vfeed_out)
dc iload 11.5m 14.5m 1u

* Preset the results so a failed measurement shows up as -1.
let itrip = -1
let ipin = -1
let drop_rs = -1
let drop_rr = -1
let cmp_high_v = -1
let cmp_low_v = -1
let supply = -1
let bias_supply = -1

let half = v(vcc_out)[0]/2
meas dc itrip when v(cmp)=half rise=1
meas dc ipin find i(vref_pin) when v(cmp)=half rise=1
let rs_drop = v(vcc_out) - v(vcc_s)
let rr_drop = v(vcc_out) - v(ref_leg)
meas dc drop_rs find rs_drop when v(cmp)=half rise=1
meas dc drop_rr find rr_drop when v(cmp)=half rise=1
let ihigh = itrip + 156u
let ilow = itrip - 156u
meas dc cmp_high_v find v(cmp) at=$&ihigh
meas dc cmp_low_v find v(cmp) at=$&ilow
* The comparator's supply is taken at its peak over the sweep, where the inverters cross.
let icmp = i(vdd_cmp)
meas dc supply max icmp

* bias_ref's own current leaves out the two feeds, which belong to the stages.
let ibias = i(vdd_bias) - i(vfeed_drv) - i(vfeed_out)
meas dc bias_supply find ibias at=$&itrip

let trip_error_pct = (itrip/(250*ipin) - 1)*100
let trip_offset_mv = (drop_rs - drop_rr)*1000
let comparator_ua = supply*1e6
let bias_ref_ua = bias_supply*1e6
echo "trip_error_pct = $&trip_error_pct"
echo "trip_offset_mv = $&trip_offset_mv"
echo "cmp_high_v = $&cmp_high_v"
echo "cmp_low_v = $&cmp_low_v"
echo "comparator_ua = $&comparator_ua"
echo "bias_ref_ua = $&bias_ref_ua"
* Gain from the Rs-Rr difference to cmp, read off the same 1 uA sweep. Its 3.6 uV steps cap the
* reading near 2.6e5. A second, finer sweep failed to find its operating point on some slow_hot samples.
let input_v = (v(vcc_out) - v(vcc_s)) - (v(vcc_out) - v(ref_leg))
let slope = abs(deriv(v(cmp))/deriv(input_v))
let comparator_gain = vecmax(slope)
echo "comparator_gain = $&comparator_gain"
.endc

.end
