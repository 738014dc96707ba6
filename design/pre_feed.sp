.subckt pre_feed vbp on feed vdd vss

* FEED
* The bias_ref unit (6 um by 0.3 um a finger, five fingers) on a branch's vbp, 32 of them as in
* the driver's feed. Half the feed saves 5 mW but leaves the pre-driver near its critical
* transconductance at slow_hot, where the variant's S21 fell to 12.6 dB.
xp_feed feed vbp vdd vdd sg13_lv_pmos w=960u l=0.3u ng=160 ad=278.4p as=278.4p pd=1938.56u ps=1938.56u ; 32 units

* TRANSMIT ENABLE
* vbp rises to vdd in standby, which stops xp_feed; the feed is grounded as well, so that its
* leakage cannot reach the array through the mirror's gain of 16.
xn_on_inv on_n on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_on_inv on_n on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xn_feed_off feed on_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

.ends
