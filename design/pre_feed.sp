.subckt pre_feed vbp on feed vdd vss

* FEED
* The bias_ref unit (6 um by 0.3 um a finger, five fingers) on a branch's vbp. Sixteen units,
* half the driver's feed, give the pre-driver about 4.4 mA: it only has to deliver about 0 dBm
* into the splitter, and a full feed costs a point of PAE at 10.5 dBm.
xp_feed feed vbp vdd vdd sg13_lv_pmos w=480u l=0.3u ng=80 ad=139.2p as=139.2p pd=969.28u ps=969.28u ; 16 units

* TRANSMIT ENABLE
* vbp rises to vdd in standby, which stops xp_feed; the feed is grounded as well, so that its
* leakage cannot reach the array through the mirror's gain of 16.
xn_on_inv on_n on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_on_inv on_n on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xn_feed_off feed on_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

.ends
