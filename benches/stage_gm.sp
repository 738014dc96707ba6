stage_gm: each NeRF array's |y21| at 40 GHz against the critical transconductance (Ci/Cmu)/50 ohm
.include $ROOT/design/nerf_driver.sp
.include $ROOT/design/nerf_output.sp
.include $ROOT/design/bias_ref.sp
.include $ROOT/design/cal_dac.sp

* STAGE SIZES
* The lone copies of Cf and the base stopper take these sizes, which must be those of a unit.
.param units_drv = 8
.param cf_drv = 1.68u                    ; side of a unit's Cf
.param stopper_w_drv = 4.6u
.param stopper_l_drv = 0.5u
.param units_out = 10
.param cf_out = 1.29u
.param stopper_w_out = 4.6u
.param stopper_l_out = 0.5u
.csparam units_drv = {units_drv}
.csparam units_out = {units_out}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref 0 iref 50u
rleak iref 0 100meg
xref iref feed_drv feed_out ref_leg tail vbp vdd vdd 0 bias_ref
rrl vdd ref_leg 1k
rtl vdd tail 10k
* the reset code 10000, the mid-range feed
xdac vdd 0 0 0 0 vbp feed_out vdd 0 cal_dac

* DRIVER
vind in_d 0 dc 0 ac 1
vcold col_d vdd dc 0 ac 0
voutd out_d 0 dc 0
xd in_d out_d col_d feed_drv 0 nerf_driver

* DRIVER REFERENCE PARTS
vcfd cf_d 0 dc 0 ac 1
xcfd cf_d 0 cap_cmim w={cf_drv} l={cf_drv}
vrsd1 rs_d1 0 dc 0 ac 1
vrsd2 rs_d2 0 dc 0 ac 0
xrsd rs_d1 rs_d2 0 rppd w={stopper_w_drv} l={stopper_l_drv}

* OUTPUT STAGE
vino in_o 0 dc 0 ac 1
vcolo col_o vdd dc 0 ac 0
vouto out_o 0 dc 0
xo in_o out_o col_o feed_out 0 nerf_output

* OUTPUT STAGE REFERENCE PARTS
vcfo cf_o 0 dc 0 ac 1
xcfo cf_o 0 cap_cmim w={cf_out} l={cf_out}
vrso1 rs_o1 0 dc 0 ac 1
vrso2 rs_o2 0 dc 0 ac 0
xrso rs_o1 rs_o2 0 rppd w={stopper_w_out} l={stopper_l_out}

.control
op

* first run: rf_in driven, col at AC ground
ac lin 1 40g 40g

* second run: col driven, rf_in at AC ground
alter @vind[acmag] = 0
alter @vcold[acmag] = 1
alter @vino[acmag] = 0
alter @vcolo[acmag] = 1
alter @vrsd1[acmag] = 0
alter @vrsd2[acmag] = 1
alter @vrso1[acmag] = 0
alter @vrso2[acmag] = 1
ac lin 1 40g 40g
let w = 2*pi*40e9

* The array is the HBTs alone, between bs0 and col, and every unit is taken to carry unit 0's
* currents. The stopper is used as a full two-port from its lone copy, because its ends also
* load the substrate. Ci is read with rf_in at AC ground, so that the capacitance of the rf_in
* bus to ground is left out. Wire capacitance from b_k to col counts as array current and not
* as Cmu, which leaves an extracted margin slightly low. Extracted stages must label b0 and bs0 of unit 0, because the
* extraction names no net of a symmetric unit otherwise.

* DRIVER ARRAY
let ys21 = -ac1.i(vrsd2)
let ys22 = -ac2.i(vrsd2)
let ycf = -ac1.i(vcfd)
let vba = ac1.v(xd.bs0)
let vca = ac1.v(col_d)
let vbb = ac2.v(xd.bs0)
let vcb = ac2.v(col_d)
let iba = -units_drv*(ys21*ac1.v(xd.b0) + ys22*vba)
let ibb = -units_drv*(ys21*ac2.v(xd.b0) + ys22*vbb)
let ica = -ac1.i(vcold) - ac1.i(voutd) - units_drv*ycf*(vca - ac1.v(xd.b0))
let icb = -ac2.i(vcold) - ac2.i(voutd) - units_drv*ycf*(vcb - ac2.v(xd.b0))
let det = vba*vcb - vbb*vca
let y21 = (ica*vcb - icb*vca)/det
let y12 = (ibb*vba - iba*vbb)/det
let cbc = -imag(y12)/w
let ci = imag(ac2.i(vind)/ac2.v(xd.b0))/w
let cf = units_drv*imag(ycf)/w
let y21_drv_s = mag(y21)
let ci_over_cmu_drv = ci/(cf+cbc)
let gm_margin_drv = y21_drv_s/(ci_over_cmu_drv/50)
print y21_drv_s ci_over_cmu_drv gm_margin_drv
let ci_drv_ff = ci*1e15
let cmu_drv_ff = (cf+cbc)*1e15
print ci_drv_ff cmu_drv_ff

* OUTPUT ARRAY
let ys21 = -ac1.i(vrso2)
let ys22 = -ac2.i(vrso2)
let ycf = -ac1.i(vcfo)
let vba = ac1.v(xo.bs0)
let vca = ac1.v(col_o)
let vbb = ac2.v(xo.bs0)
let vcb = ac2.v(col_o)
let iba = -units_out*(ys21*ac1.v(xo.b0) + ys22*vba)
let ibb = -units_out*(ys21*ac2.v(xo.b0) + ys22*vbb)
let ica = -ac1.i(vcolo) - ac1.i(vouto) - units_out*ycf*(vca - ac1.v(xo.b0))
let icb = -ac2.i(vcolo) - ac2.i(vouto) - units_out*ycf*(vcb - ac2.v(xo.b0))
let det = vba*vcb - vbb*vca
let y21 = (ica*vcb - icb*vca)/det
let y12 = (ibb*vba - iba*vbb)/det
let cbc = -imag(y12)/w
let ci = imag(ac2.i(vino)/ac2.v(xo.b0))/w
let cf = units_out*imag(ycf)/w
let y21_out_s = mag(y21)
let ci_over_cmu_out = ci/(cf+cbc)
let gm_margin_out = y21_out_s/(ci_over_cmu_out/50)
print y21_out_s ci_over_cmu_out gm_margin_out
let ci_out_ff = ci*1e15
let cmu_out_ff = (cf+cbc)*1e15
print ci_out_ff cmu_out_ff
.endc
.end
