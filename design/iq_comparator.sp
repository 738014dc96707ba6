.subckt iq_comparator vcc_out vcc_s ref tail cmp on vdd vss

* SENSE RESISTOR
* 112 units of about 405 ohm in parallel give Rs = 3.6 ohm. The units are 2 um wide to keep the
* 19 mA worst case at 0.09 mA per um of poly.
xr_sense0 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense1 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense2 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense3 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense4 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense5 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense6 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense7 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense8 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense9 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense10 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense11 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense12 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense13 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense14 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense15 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense16 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense17 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense18 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense19 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense20 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense21 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense22 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense23 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense24 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense25 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense26 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense27 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense28 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense29 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense30 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense31 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense32 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense33 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense34 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense35 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense36 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense37 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense38 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense39 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense40 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense41 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense42 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense43 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense44 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense45 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense46 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense47 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense48 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense49 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense50 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense51 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense52 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense53 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense54 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense55 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense56 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense57 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense58 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense59 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense60 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense61 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense62 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense63 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense64 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense65 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense66 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense67 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense68 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense69 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense70 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense71 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense72 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense73 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense74 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense75 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense76 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense77 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense78 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense79 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense80 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense81 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense82 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense83 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense84 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense85 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense86 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense87 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense88 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense89 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense90 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense91 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense92 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense93 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense94 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense95 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense96 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense97 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense98 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense99 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense100 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense101 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense102 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense103 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense104 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense105 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense106 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense107 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense108 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense109 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense110 vcc_out vcc_s vss rppd w=2u l=2.86u b=0
xr_sense111 vcc_out vcc_s vss rppd w=2u l=2.86u b=0

* REFERENCE RESISTOR
* Nine sections of four units in parallel give Rr = 2.25 units = 252 x Rs, which puts the
* trip 0.8% above the target of 250 x iref.
xr_ref0_0 vcc_out ref_tap1 vss rppd w=2u l=2.86u b=0
xr_ref0_1 vcc_out ref_tap1 vss rppd w=2u l=2.86u b=0
xr_ref0_2 vcc_out ref_tap1 vss rppd w=2u l=2.86u b=0
xr_ref0_3 vcc_out ref_tap1 vss rppd w=2u l=2.86u b=0
xr_ref1_0 ref_tap1 ref_tap2 vss rppd w=2u l=2.86u b=0
xr_ref1_1 ref_tap1 ref_tap2 vss rppd w=2u l=2.86u b=0
xr_ref1_2 ref_tap1 ref_tap2 vss rppd w=2u l=2.86u b=0
xr_ref1_3 ref_tap1 ref_tap2 vss rppd w=2u l=2.86u b=0
xr_ref2_0 ref_tap2 ref_tap3 vss rppd w=2u l=2.86u b=0
xr_ref2_1 ref_tap2 ref_tap3 vss rppd w=2u l=2.86u b=0
xr_ref2_2 ref_tap2 ref_tap3 vss rppd w=2u l=2.86u b=0
xr_ref2_3 ref_tap2 ref_tap3 vss rppd w=2u l=2.86u b=0
xr_ref3_0 ref_tap3 ref_tap4 vss rppd w=2u l=2.86u b=0
xr_ref3_1 ref_tap3 ref_tap4 vss rppd w=2u l=2.86u b=0
xr_ref3_2 ref_tap3 ref_tap4 vss rppd w=2u l=2.86u b=0
xr_ref3_3 ref_tap3 ref_tap4 vss rppd w=2u l=2.86u b=0
xr_ref4_0 ref_tap4 ref_tap5 vss rppd w=2u l=2.86u b=0
xr_ref4_1 ref_tap4 ref_tap5 vss rppd w=2u l=2.86u b=0
xr_ref4_2 ref_tap4 ref_tap5 vss rppd w=2u l=2.86u b=0
xr_ref4_3 ref_tap4 ref_tap5 vss rppd w=2u l=2.86u b=0
xr_ref5_0 ref_tap5 ref_tap6 vss rppd w=2u l=2.86u b=0
xr_ref5_1 ref_tap5 ref_tap6 vss rppd w=2u l=2.86u b=0
xr_ref5_2 ref_tap5 ref_tap6 vss rppd w=2u l=2.86u b=0
xr_ref5_3 ref_tap5 ref_tap6 vss rppd w=2u l=2.86u b=0
xr_ref6_0 ref_tap6 ref_tap7 vss rppd w=2u l=2.86u b=0
xr_ref6_1 ref_tap6 ref_tap7 vss rppd w=2u l=2.86u b=0
xr_ref6_2 ref_tap6 ref_tap7 vss rppd w=2u l=2.86u b=0
xr_ref6_3 ref_tap6 ref_tap7 vss rppd w=2u l=2.86u b=0
xr_ref7_0 ref_tap7 ref_tap8 vss rppd w=2u l=2.86u b=0
xr_ref7_1 ref_tap7 ref_tap8 vss rppd w=2u l=2.86u b=0
xr_ref7_2 ref_tap7 ref_tap8 vss rppd w=2u l=2.86u b=0
xr_ref7_3 ref_tap7 ref_tap8 vss rppd w=2u l=2.86u b=0
xr_ref8_0 ref_tap8 ref vss rppd w=2u l=2.86u b=0
xr_ref8_1 ref_tap8 ref vss rppd w=2u l=2.86u b=0
xr_ref8_2 ref_tap8 ref vss rppd w=2u l=2.86u b=0
xr_ref8_3 ref_tap8 ref vss rppd w=2u l=2.86u b=0

* BIAS
* The tail pin takes 15.6 uA sourced by bias_ref. Every bias current below is a copy of it.
xn_tail_in tail tail vss vss sg13_lv_nmos w=10u l=4u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xn_top_bias vbtop tail vss vss sg13_lv_nmos w=10u l=4u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xp_top_bias vbtop vbtop vdd vdd sg13_lv_pmos w=320u l=2u ng=32 ad=92.8p as=92.8p pd=640.6u ps=640.6u
* The pair's tail is copied from vbtop rather than from the tail pin, so it cannot come up
* before the top sources and empty the source node at power-up.
xp_tail_bias tail_copy vbtop vdd vdd sg13_lv_pmos w=320u l=2u ng=32 ad=92.8p as=92.8p pd=640.6u ps=640.6u ; 15.6 uA
xn_tail_copy tail_copy tail_copy vss vss sg13_lv_nmos w=5u l=4u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xn_tail source tail_copy vss vss sg13_lv_nmos w=20u l=4u ng=4 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; 62.5 uA
* vbtop carries about 22 pF of gate and only 15.6 uA to pull it down, which took 1 us after
* power-up. While the top sources are off, kick_n is held low and xp_kick drags vbtop down.
* The sense device (1/80 of a top source) then overpowers the 0.4 uA pull-down and xp_kick
* is cut off with its gate at vdd.
xp_kick_sense kick_n vbtop vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xn_kick_pull kick_n tail vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; weak pull-down
xp_kick vss kick_n vbtop vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* The folding nodes sit 0.165 V (7.8 uA x 21.2 kohm) below vdd. Any higher and the top
* sources leave saturation at fast_hot, any lower and the input pair does with wcs rppd and ff MOS.
xn_fold_bias vbcp tail vss vss sg13_lv_nmos w=5u l=4u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; 7.8 uA
xp_fold_bias vbcp vbcp fold_rep vdd sg13_lv_pmos w=20u l=2u ng=2 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; cascode density
xr_fold_bias vdd fold_rep vss rppd w=0.5u l=41u b=0

* INPUT PAIR
* Strong inversion (w/l = 4) keeps the sources low enough, 0.6 V to 0.77 V, for the folding
* nodes to fit above them. The 400 um2 gates hold the pair's offset to 0.28 mV sigma.
xn_in_sense fold_a sense_gate source vss sg13_lv_nmos w=40u l=10u ng=4 ad=11.6p as=11.6p pd=80.58u ps=80.58u
xn_in_ref fold_b ref_gate source vss sg13_lv_nmos w=40u l=10u ng=4 ad=11.6p as=11.6p pd=80.58u ps=80.58u
* Each gate is fed through 5 kohm. Otherwise its 3 pF would bypass Rs at RF and undo the
* damping that Rs gives the collector choke. No DC flows in these resistors.
xr_gate_sense vcc_s sense_gate vss rppd w=0.5u l=9.46u b=0
xr_gate_ref ref ref_gate vss rppd w=0.5u l=9.46u b=0
* After power-up only the 15.6 uA that the top sources deliver beyond the tail charges the
* pair's 6 pF source node. While source is below about 0.4 V, source_low stays high and
* xn_source_lift charges the node directly.
xp_source_sense source_low on_n vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xn_source_sense source_low source vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xn_source_lift vdd source_low source vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* The top sources run 39 uA in weak inversion at 0.185 V. Their mismatch reaches the input
* almost unattenuated, so they carry the largest gates in the block (1600 um2 each).
xp_top_a fold_a vbtop vdd vdd sg13_lv_pmos w=800u l=2u ng=80 ad=232p as=232p pd=1601u ps=1601u
xp_top_b fold_b vbtop vdd vdd sg13_lv_pmos w=800u l=2u ng=80 ad=232p as=232p pd=1601u ps=1601u

* FOLDED CASCODE
xp_cas_a out_a vbcp fold_a vdd sg13_lv_pmos w=20u l=2u ng=2 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; 7.8 uA
xp_cas_b out_b vbcp fold_b vdd sg13_lv_pmos w=20u l=2u ng=2 ad=5.8p as=5.8p pd=40.58u ps=40.58u
* Full cascode mirror, so both bottom devices sit at one vds whatever out_a does. A wide-swing
* mirror left the diode-side cascode in triode at fast_hot, which cost 0.45 mV of offset.
xn_cas_a out_a out_b low_a vss sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xn_cas_b out_b out_b low_b vss sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xn_bot_a low_a low_b vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xn_bot_b low_b low_b vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u

* OUTPUT
* out_a is loaded by 120 kohm to the trip voltage of a self-biased replica of the first
* inverter. The first stage keeps a gain of about 30 and out_a stays off the rails, so a
* decision after a large opposite input takes 100 ns instead of 600 ns. No current flows
* in the load at the trip. Both inverters have the replica's sizes, so every stage trips
* at the same level.
xr_load out_a trip_ref vss rppd w=0.5u l=233u b=0
xn_replica trip_ref trip_ref vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 4 uA to 13 uA
xp_replica trip_ref trip_ref vdd_chain vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn_inv cmp_n out_a vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_inv cmp_n out_a vdd_chain vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn_out cmp cmp_n vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_out cmp cmp_n vdd_chain vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* TRANSMIT ENABLE
* The replica and both inverters sit at their trip point and draw up to 40 uA, so they run
* from a header that opens in standby, and cmp is held low. Without its tail current the
* start-up kick would still drag vbtop down and leave the top sources leaking, so vbtop and
* kick_n are held at vdd. xp_source_sense takes on_n as its gate for the same reason.
xn_on_inv on_n on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_on_inv on_n on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp_chain vdd_chain on_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn_cmp_off cmp on_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_vbtop_off vbtop on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp_kick_off kick_n on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

.ends
