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

.subckt gemq_pre rf_in rf_out vcc_drv vbp bias_on vdd vss
xfront rf_in rf_out vcc_drv bias vss gemq_front
xfeed vbp bias_on feed vdd vss pre_feed
rwf feed bias 2                              ; estimated feed wire
* The splitter's input sees the pre-driver as mid sees the driver, so mid's stabiliser sits here too.
xrs rf_out st vss rppd w=2.7u l=0.5u         ; 74 ohm
xls st vss ind_q15 l=0.5n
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
