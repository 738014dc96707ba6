.subckt gemq_pa rf_in rf_out vcc_drv vcc_out vdd vss iref code4 code3 code2 code1 code0 cmp bias_on

* RF PATH
xfront rf_in mid vcc_drv bias_drv vss gemq_front
xback mid rf_out vcc_s bias_out vss gemq_back

* BIAS AND CALIBRATION
xbias iref code4 code3 code2 code1 code0 vcc_out vcc_s bias_drv bias_out cmp bias_on vbp vdd vss gemq_bias

* SUPPLY BYPASS
* vcc_s gets no bypass of its own: Rs then damps Lc2 below 20 GHz
xbpd vcc_drv vss cap_cmim w=58u l=58u        ; 5 pF at each supply pin
xbpo vcc_out vss cap_cmim w=58u l=58u
xbpv vdd vss cap_cmim w=58u l=58u
.ends gemq_pa

.subckt gemq_front rf_in mid vcc_drv bias_drv vss
xcbi rf_in n_in cap_cmim w=36.5u l=36.5u     ; 2 pF DC block, so no DC reaches the source
xdrv n_in mid col_drv bias_drv vss nerf_driver
xlf1 n_in mid ind_q15 l=0.36n                ; driver peaks near 38 GHz at tt, below the output stage, to centre the band
* The chokes' cold ends see no bypass of their own. 5 ohm here and 2 ohm beside Rs damp each
* choke with Cmu below 10 GHz, where either side of mid alone had mu down to 0.94 at fast_cold.
xrd1 vcc_drv drv_cold vss rppd w=40u l=0.5u  ; 5 ohm, 50 mV of the driver's ample headroom
xlc1 col_drv drv_cold ind_q15 l=0.6n          ; choke, 1.4 ohm of metal at DC

* STABILISER
* Shunt loss below 15 GHz. Each stage's collector choke and Cmu give it a negative input
* conductance near 9 GHz, where the Lf path is nearly lossless.
xrsi n_in sti vss rppd w=4u l=0.5u           ; 50 ohm, less loss at 40 GHz and more below 15 GHz than 74 ohm
xlsi sti vss ind_q15 l=0.5n

* WIRE LOADS
xwin rf_in vss cparasitic c=10f
xwmid mid vss cparasitic c=4f
.ends gemq_front

.subckt gemq_back mid rf_out vcc_s bias_out vss
xout mid n_out col_out bias_out vss nerf_output
xlf2 mid n_out ind_q15 l=0.24n                ; output stage peaks near 45 GHz at tt, so Cpi's rise under drive tunes it in
xrd2 vcc_s out_cold vss rppd w=100u l=0.5u   ; 2 ohm
xlc2 col_out out_cold ind_q15 l=0.28n         ; small choke, 0.7 ohm at DC, resonates the collector and its wiring
xcbo n_out rf_out cap_cmim w=36.5u l=36.5u   ; 2 pF DC block towards the load

* STABILISER
xrsm mid stm vss rppd w=3.3u l=0.5u         ; 60 ohm loads the driver less at 40 GHz, 50 ohm left the output side's mu at 1.02
xlsm stm vss ind_q15 l=0.5n

* WIRE LOADS
xwmid mid vss cparasitic c=4f
xwout rf_out vss cparasitic c=10f
.ends gemq_back

.subckt gemq_bias iref code4 code3 code2 code1 code0 vcc_out vcc_s bias_drv bias_out cmp bias_on vbp vdd vss
xref iref feed_drv feed_out ref_leg tail vbp bias_on vdd vss bias_ref
rwfd feed_drv bias_drv 2                     ; estimated feed wire
rwfo feed_out bias_out 2
xdac code4 code3 code2 code1 code0 vbp bias_out vdd vss cal_dac
xcmp vcc_out vcc_s ref_leg tail cmp bias_on vdd vss iq_comparator
.ends gemq_bias
