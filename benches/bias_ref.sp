Reference-leg copy of the bias block

.include $ROOT/design/bias_ref.sp

* SUPPLIES
vdd vdd 0 {vdd}
vcc_out vcc_out 0 {vdd}

* REFERENCE CURRENT
iref_source 0 iref_src 50u
rref_source iref_src 0 100meg
vref_pin iref_src iref 0

* BIAS BLOCK, enabled
xbias iref feed_drv feed_out ref_leg tail vbp vdd vdd 0 bias_ref

* LOADS
* Each feed lands on a diode-connected stand-in for its stage's mirror transistor, the reference
* leg sinks through an Rr stand-in, and the tail feeds the comparator's input diode.
xmirror_drv feed_drv feed_drv 0 0 npn13G2 Nx=1
xmirror_out feed_out feed_out 0 0 npn13G2 Nx=1
vref_leg vcc_out rr_top 0
rref_leg rr_top ref_leg 911
xtail_load tail tail 0 0 sg13_lv_nmos w=10u l=4u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u

.option method=gear reltol=1e-5
.control
save i(vref_pin) i(vref_leg) v(ref_leg) v(vbp)
op

* xn_ref and xn_ref_casc repeat xn_in and xn_in_casc at the same sizes, so ref_leg carries the
* pin current exactly (a ratio of 1) by design.
let ipin = i(vref_pin)
let ileg = i(vref_leg)
let copy_error_pct = (ileg/ipin - 1)*100
let ref_leg_ua = ileg*1e6
let ref_leg_v = v(ref_leg)
let vbp_v = v(vbp)
echo "copy_error_pct = $&copy_error_pct"
echo "ref_leg_ua = $&ref_leg_ua"
echo "ref_leg_v = $&ref_leg_v"
echo "vbp_v = $&vbp_v"
.endc

.end
