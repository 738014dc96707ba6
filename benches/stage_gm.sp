stage_gm: each NeRF array's |y21| at 40 GHz against the critical transconductance (Ci/Cmu)/50 ohm
.include $ROOT/design/nerf_driver.sp
.include $ROOT/design/nerf_output.sp
.include $ROOT/design/bias_ref.sp
.include $ROOT/design/cal_dac.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref 0 iref 50u
rleak iref 0 100meg
xref iref feed_drv feed_out ref_leg tail vbp vdd 0 bias_ref
rrl vdd ref_leg 1k
rtl vdd tail 10k
* the reset code 10000, the mid-range feed
xdac vdd 0 0 0 0 vbp feed_out vdd 0 cal_dac

* DRIVER, collector and input driven by AC sources
vind in_d 0 dc 0 ac 1
vcold col_d vdd dc 0 ac 0
xd in_d 0 col_d feed_drv 0 nerf_driver

* OUTPUT STAGE
vino in_o 0 dc 0 ac 1
vcolo col_o vdd dc 0 ac 0
xo in_o 0 col_o feed_out 0 nerf_output

.control
op
ac lin 1 40g 40g
alter @vind[acmag] = 0
alter @vcold[acmag] = 1
alter @vino[acmag] = 0
alter @vcolo[acmag] = 1
ac lin 1 40g 40g
let w = 2*pi*40e9

* The stages' estimated wire resistances serve as current probes.
let rwb = 1
let rwc_drv = 0.2
let rwc_out = 0.1

* DRIVER ARRAY
let vba = ac1.v(xd.bq0)
let vca = ac1.v(xd.cq)
let vbb = ac2.v(xd.bq0)
let vcb = ac2.v(xd.cq)
let iba = (ac1.v(xd.bs0)-ac1.v(xd.bq0) + ac1.v(xd.bs1)-ac1.v(xd.bq1) + ac1.v(xd.bs2)-ac1.v(xd.bq2) + ac1.v(xd.bs3)-ac1.v(xd.bq3))/rwb
let ibb = (ac2.v(xd.bs0)-ac2.v(xd.bq0) + ac2.v(xd.bs1)-ac2.v(xd.bq1) + ac2.v(xd.bs2)-ac2.v(xd.bq2) + ac2.v(xd.bs3)-ac2.v(xd.bq3))/rwb
let ica = (ac1.v(col_d)-vca)/rwc_drv
let icb = (ac2.v(col_d)-vcb)/rwc_drv
let det = vba*vcb - vbb*vca
let y21 = (ica*vcb - icb*vca)/det
let y12 = (ibb*vba - iba*vbb)/det
let cbc = -imag(y12)/w
let ci = imag(-ac1.i(vind)/(ac1.v(in_d)-ac1.v(xd.b0)))/w
let cf = imag((ac1.i(vcold) - (vca-ac1.v(col_d))/rwc_drv)/ac1.v(xd.b0))/w
let y21_drv_s = mag(y21)
let ci_over_cmu_drv = ci/(cf+cbc)
let gm_margin_drv = y21_drv_s/(ci_over_cmu_drv/50)
print y21_drv_s ci_over_cmu_drv gm_margin_drv
let ci_drv_ff = ci*1e15
let cmu_drv_ff = (cf+cbc)*1e15
print ci_drv_ff cmu_drv_ff

* OUTPUT ARRAY
let vba = ac1.v(xo.bq0)
let vca = ac1.v(xo.cq)
let vbb = ac2.v(xo.bq0)
let vcb = ac2.v(xo.cq)
let iba = (ac1.v(xo.bs0)-ac1.v(xo.bq0) + ac1.v(xo.bs1)-ac1.v(xo.bq1) + ac1.v(xo.bs2)-ac1.v(xo.bq2) + ac1.v(xo.bs3)-ac1.v(xo.bq3) + ac1.v(xo.bs4)-ac1.v(xo.bq4) + ac1.v(xo.bs5)-ac1.v(xo.bq5) + ac1.v(xo.bs6)-ac1.v(xo.bq6) + ac1.v(xo.bs7)-ac1.v(xo.bq7))/rwb
let ibb = (ac2.v(xo.bs0)-ac2.v(xo.bq0) + ac2.v(xo.bs1)-ac2.v(xo.bq1) + ac2.v(xo.bs2)-ac2.v(xo.bq2) + ac2.v(xo.bs3)-ac2.v(xo.bq3) + ac2.v(xo.bs4)-ac2.v(xo.bq4) + ac2.v(xo.bs5)-ac2.v(xo.bq5) + ac2.v(xo.bs6)-ac2.v(xo.bq6) + ac2.v(xo.bs7)-ac2.v(xo.bq7))/rwb
let ica = (ac1.v(col_o)-vca)/rwc_out
let icb = (ac2.v(col_o)-vcb)/rwc_out
let det = vba*vcb - vbb*vca
let y21 = (ica*vcb - icb*vca)/det
let y12 = (ibb*vba - iba*vbb)/det
let cbc = -imag(y12)/w
let ci = imag(-ac1.i(vino)/(ac1.v(in_o)-ac1.v(xo.b0)))/w
let cf = imag((ac1.i(vcolo) - (vca-ac1.v(col_o))/rwc_out)/ac1.v(xo.b0))/w
let y21_out_s = mag(y21)
let ci_over_cmu_out = ci/(cf+cbc)
let gm_margin_out = y21_out_s/(ci_over_cmu_out/50)
print y21_out_s ci_over_cmu_out gm_margin_out
let ci_out_ff = ci*1e15
let cmu_out_ff = (cf+cbc)*1e15
print ci_out_ff cmu_out_ff
.endc
.end
