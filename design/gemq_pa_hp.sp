.subckt gemq_pa_hp rf_in rf_out vcc_drv vcc_out vdd vss iref_a iref_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0 cmp_a cmp_b bias_on

* PRE-DRIVER AND SPLITTER
* The pre-driver's feed hangs on branch a's vbp, so one bias_on serves all three stages.
xpre rf_in pre_out vcc_drv vbp_a bias_on vdd vss gemq_pre
xsplit pre_out in_a in_b vss gemq_combiner

* BRANCHES
xbranch_a in_a out_a vcc_drv vcc_out iref_a code_a4 code_a3 code_a2 code_a1 code_a0 cmp_a bias_on vbp_a vdd vss gemq_branch
xbranch_b in_b out_b vcc_drv vcc_out iref_b code_b4 code_b3 code_b2 code_b1 code_b0 cmp_b bias_on vbp_b vdd vss gemq_branch

* COMBINER
xcombine rf_out out_a out_b vss gemq_combiner

* SUPPLY BYPASS
* 5 pF a pin for each stage or bias block that it feeds
xbpd_pre vcc_drv vss cap_cmim w=58u l=58u
xbpd_a vcc_drv vss cap_cmim w=58u l=58u
xbpd_b vcc_drv vss cap_cmim w=58u l=58u
xbpo_a vcc_out vss cap_cmim w=58u l=58u
xbpo_b vcc_out vss cap_cmim w=58u l=58u
xbpv_a vdd vss cap_cmim w=58u l=58u
xbpv_b vdd vss cap_cmim w=58u l=58u
.ends gemq_pa_hp

* The driver's cell and network, but for Lf and an input inductor. The two-stage amplifier tunes its
* driver near 38 GHz, where the rise of Cpi under drive pulls the gain down at 40 GHz; the pre-driver
* has no output stage to make up for that, so it is tuned above 40 GHz, where Cpi tunes it in.
.subckt gemq_pre rf_in rf_out vcc_drv vbp bias_on vdd vss
xlin rf_in n_block ind_q15 l=0.05n           ; j13 ohm, with Lf sets S11 below -12 dB at tt, slow_hot and fast_cold
xcbi n_block n_in cap_cmim w=36.5u l=36.5u   ; 2 pF DC block
xdrv n_in rf_out col vbias vss nerf_driver
xlf n_in rf_out ind_q15 l=0.3n               ; 0.06 nH below the driver's, so its own peak sits above 40 GHz
xrd vcc_drv cold vss rppd w=40u l=0.5u       ; 5 ohm choke damper, as in the driver
xlc col cold ind_q15 l=0.6n

* FEED from branch a's vbp
xfeed vbp bias_on feed vdd vss pre_feed
rwf feed vbias 2                             ; estimated feed wire

* STABILISERS, as at the driver's input and at mid
xrsi n_in sti vss rppd w=4u l=0.5u           ; 50 ohm
xlsi sti vss ind_q15 l=0.5n
xrs rf_out st vss rppd w=3.3u l=0.5u         ; 60 ohm
xls st vss ind_q15 l=0.5n

* WIRE LOADS
xwin rf_in vss cparasitic c=10f
xwout rf_out vss cparasitic c=4f
.ends gemq_pre

* The two-stage amplifier's RF path and bias, with vbp brought out
.subckt gemq_branch rf_in rf_out vcc_drv vcc_out iref code4 code3 code2 code1 code0 cmp bias_on vbp vdd vss
xfront rf_in mid vcc_drv bias_drv vss gemq_front
xback mid rf_out vcc_s bias_out vss gemq_back
xbias iref code4 code3 code2 code1 code0 vcc_out vcc_s bias_drv bias_out cmp bias_on vbp vdd vss gemq_bias
.ends gemq_branch

* Used reversed, common as the input, it is the splitter.
.subckt gemq_combiner common a b vss
xcell common a b vss combiner2
xla a common ind_q15 l=0.2n                  ; j50 ohm at 40 GHz, the even mode's 100-to-50 ohm L-section of Q 1
xlb b common ind_q15 l=0.2n
.ends gemq_combiner
