* SUPPLIES
vcd vcc_drv 0 {vdd}
vco vcc_out 0 {vdd}
vdd vdd 0 {vdd}

* REFERENCE CURRENT
iiref 0 iref_source 50u
rleak iref_source 0 100meg
vipin iref_source iref 0

* HELD CODE on the controller's output cells
vh4 h4_source 0 {code4*vdd}
vh3 h3_source 0 {code3*vdd}
vh2 h2_source 0 {code2*vdd}
vh1 h1_source 0 {code1*vdd}
vh0 h0_source 0 {code0*vdd}
rh4 h4_source h4 50
rh3 h3_source h3 50
rh2 h2_source h2 50
rh1 h1_source h1 50
rh0 h0_source h0 50
xbd4 code4 h4 vdd 0 sg13g2_buf_1
xbd3 code3 h3 vdd 0 sg13g2_buf_1
xbd2 code2 h2 vdd 0 sg13g2_buf_1
xbd1 code1 h1 vdd 0 sg13g2_buf_1
xbd0 code0 h0 vdd 0 sg13g2_buf_1
xbcmp cmp_cell cmp vdd 0 sg13g2_buf_1

* BIAS ENABLE held on
rhon vdd hon 50
xbon bias_on hon vdd 0 sg13g2_buf_1
