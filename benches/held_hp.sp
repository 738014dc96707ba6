* SUPPLIES
vcd vcc_drv 0 {vdd}
vco vcc_out 0 {vdd}
vdd vdd 0 {vdd}

* REFERENCE CURRENTS
iiref_a 0 iref_a_source 50u
rleak_a iref_a_source 0 100meg
vipin_a iref_a_source iref_a 0
iiref_b 0 iref_b_source 50u
rleak_b iref_b_source 0 100meg
vipin_b iref_b_source iref_b 0

* HELD CODES on the controller's output cells
vha4 ha4_source 0 {code_a4*vdd}
vha3 ha3_source 0 {code_a3*vdd}
vha2 ha2_source 0 {code_a2*vdd}
vha1 ha1_source 0 {code_a1*vdd}
vha0 ha0_source 0 {code_a0*vdd}
vhb4 hb4_source 0 {code_b4*vdd}
vhb3 hb3_source 0 {code_b3*vdd}
vhb2 hb2_source 0 {code_b2*vdd}
vhb1 hb1_source 0 {code_b1*vdd}
vhb0 hb0_source 0 {code_b0*vdd}
rha4 ha4_source ha4 50
rha3 ha3_source ha3 50
rha2 ha2_source ha2 50
rha1 ha1_source ha1 50
rha0 ha0_source ha0 50
rhb4 hb4_source hb4 50
rhb3 hb3_source hb3 50
rhb2 hb2_source hb2 50
rhb1 hb1_source hb1 50
rhb0 hb0_source hb0 50
xbda4 code_a4 ha4 vdd 0 sg13g2_buf_1
xbda3 code_a3 ha3 vdd 0 sg13g2_buf_1
xbda2 code_a2 ha2 vdd 0 sg13g2_buf_1
xbda1 code_a1 ha1 vdd 0 sg13g2_buf_1
xbda0 code_a0 ha0 vdd 0 sg13g2_buf_1
xbdb4 code_b4 hb4 vdd 0 sg13g2_buf_1
xbdb3 code_b3 hb3 vdd 0 sg13g2_buf_1
xbdb2 code_b2 hb2 vdd 0 sg13g2_buf_1
xbdb1 code_b1 hb1 vdd 0 sg13g2_buf_1
xbdb0 code_b0 hb0 vdd 0 sg13g2_buf_1
xbcmp_a cmp_a_cell cmp_a vdd 0 sg13g2_buf_1
xbcmp_b cmp_b_cell cmp_b vdd 0 sg13g2_buf_1

* BIAS ENABLE held on
rhon vdd hon 50
xbon bias_on hon vdd 0 sg13g2_buf_1
