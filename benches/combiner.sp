combiner: the combiner with its arms between three 50 ohm ports, common node at port 1 and the branches at ports 2 and 3
.include $ROOT/design/combiner2.sp
.include $ROOT/design/gemq_pa_hp.sp

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
xcomb p1 p2 p3 0 gemq_combiner

.control
sp lin 81 36g 44g

* GRID INDICES
let step = real(frequency[1] - frequency[0])
let at40 = floor((40e9 - real(frequency[0]))/step + 0.5)
let band_low = floor((37e9 - real(frequency[0]))/step + 0.5)
let band_high = floor((43e9 - real(frequency[0]))/step + 0.5)

* CURVES
let loss = -10*log10(mag(s_1_2 + s_1_3)^2/2)
let isolation = -db(s_2_3)
let rl_common = db(s_1_1)
let rl_2 = db(s_2_2)
let rl_3 = db(s_3_3)

* AT 40 GHZ
let loss_db = loss[at40]
let isolation_db = isolation[at40]
let rl_common_db = rl_common[at40]
let branch = vector(2)
let branch[0] = rl_2[at40]
let branch[1] = rl_3[at40]
let rl_branch_db = vecmax(branch)
print loss_db isolation_db rl_common_db rl_branch_db

* 37 TO 43 GHZ
let loss_band_db = vecmax(loss[band_low,band_high])
let isolation_band_db = vecmin(isolation[band_low,band_high])
let ports = vector(3)
let ports[0] = vecmax(rl_common[band_low,band_high])
let ports[1] = vecmax(rl_2[band_low,band_high])
let ports[2] = vecmax(rl_3[band_low,band_high])
let rl_band_db = vecmax(ports)
print loss_band_db isolation_band_db rl_band_db
quit
.endc
.end
