DAC differential nonlinearity over the 32 codes

.include $ROOT/design/bias_ref.sp

* SUPPLIES
vdd vdd 0 {vdd}
vcc_out vcc_out 0 {vdd}

* REFERENCE CURRENT
iref_source 0 iref_src 50u
rref_source iref_src 0 100meg
vref_pin iref_src iref 0

* CODE, from buffers through 50 ohm
vcode4 code_in4 0 0
vcode3 code_in3 0 0
vcode2 code_in2 0 0
vcode1 code_in1 0 0
vcode0 code_in0 0 0
xbuf4 code_buf4 code_in4 vdd 0 sg13g2_buf_1
xbuf3 code_buf3 code_in3 vdd 0 sg13g2_buf_1
xbuf2 code_buf2 code_in2 vdd 0 sg13g2_buf_1
xbuf1 code_buf1 code_in1 vdd 0 sg13g2_buf_1
xbuf0 code_buf0 code_in0 vdd 0 sg13g2_buf_1
rcode4 code_buf4 code4 50
rcode3 code_buf3 code3 50
rcode2 code_buf2 code2 50
rcode1 code_buf1 code1 50
rcode0 code_buf0 code0 50

* BIAS AND DAC
xbias iref feed_drv feed_out ref_leg tail vbp vdd vdd 0 bias_ref
xdac code4 code3 code2 code1 code0 vbp out vdd 0 cal_dac

* LOADS
* The DAC and the fixed feed share a diode-connected stand-in for the output stage's mirror,
* so out sits at the mirror's own base voltage.
vdac_sense out mirror_out 0
xmirror_out mirror_out mirror_out 0 0 npn13G2 Nx=1
vfeed_out feed_out mirror_out 0
xmirror_drv feed_drv feed_drv 0 0 npn13G2 Nx=1
rref_leg vcc_out ref_leg 911
xtail_load tail tail 0 0 sg13_lv_nmos w=10u l=4u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u

.option method=gear reltol=1e-4
.control
save i(vdac_sense) v(vdd)

* Results are carried in shell variables, since every op starts a new plot.
op
let level = v(vdd)
set level = "$&level"
let first = i(vdac_sense)
set first = "$&first"

* FULL SCALE
alter vcode4 dc = $level
alter vcode3 dc = $level
alter vcode2 dc = $level
alter vcode1 dc = $level
alter vcode0 dc = $level
op
let last = i(vdac_sense)
set last = "$&last"
let lsb = ($last - $first)/31
set lsb = "$&lsb"

* EVERY STEP
set previous = $first
set worst = 0
set code = 1
repeat 31
  let level4 = floor($code/16)*$level
  let level3 = (floor($code/8) - 2*floor($code/16))*$level
  let level2 = (floor($code/4) - 2*floor($code/8))*$level
  let level1 = (floor($code/2) - 2*floor($code/4))*$level
  let level0 = ($code - 2*floor($code/2))*$level
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  op
  let now = i(vdac_sense)
  let error = abs((now - $previous)/$lsb - 1)
  if error > $worst
    set worst = "$&error"
  end
  set previous = "$&now"
  let next = $code + 1
  set code = "$&next"
end

let lsb_ua = $lsb*1e6
let full_scale_ua = $last*1e6
echo "dnl_lsb = $worst"
echo "lsb_ua = $&lsb_ua"
echo "full_scale_ua = $&full_scale_ua"
.endc

.end
