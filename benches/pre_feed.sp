pre_feed: the pre-driver's feed current over the current of the vbp diode that sets it
.include $ROOT/design/pre_feed.sp

vdd vdd 0 {vdd}
von on 0 {vdd}

* VBP REFERENCE
* bias_ref's diode, four of the feed's units at the 62.5 uA of its NMOS copy
iref_diode vbp 0 62.5u
vref_sense vdd ref_top 0
xp_diode1 vbp vbp ref_top ref_top sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_diode2 vbp vbp ref_top ref_top sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_diode3 vbp vbp ref_top ref_top sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_diode4 vbp vbp ref_top ref_top sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u

* FEED into a stand-in for the pre-driver's mirror, sensed
xdut vbp on feed vdd 0 pre_feed
vfeed_sense feed mirror 0
xmirror mirror mirror 0 0 npn13G2 Nx=1

.option method=gear reltol=1e-5
.control
save i(vref_sense) i(vfeed_sense) v(feed)
op
let ref_ua = i(vref_sense)*1e6
let feed_ua = i(vfeed_sense)*1e6
let feed_ratio = feed_ua/ref_ua
let feed_v = v(feed)
echo "ref_ua = $&ref_ua"
echo "feed_ua = $&feed_ua"
echo "feed_ratio = $&feed_ratio"
echo "feed_v = $&feed_v"
.endc
.end
