.subckt bias_ref iref feed_drv feed_out ref_leg tail vbp on vdd vss

* INPUT DIODE
* The pin drives the gate of xn_in and its drain through xn_in_casc, so xn_in and xn_ref
* sit at one vds set by vcasc_low. Strong inversion (0.25 V overdrive) and 196 um2 keep the
* ref_leg copy within 0.4 % (one sigma) over mismatch. At 100 um2 one sample in forty missed
* 1.5 % at fast_cold.
xn_in in_src iref vss vss sg13_lv_nmos w=28u l=7u ng=4 ad=8.12p as=8.12p pd=56.58u ps=56.58u
xn_in_casc iref vcasc_low in_src vss sg13_lv_nmos w=80u l=2u ng=16 ad=23.2p as=23.2p pd=160.6u ps=160.6u ; wide, for 0.11 V to 0.16 V of vdsat

* REFERENCE LEG
* xn_ref_top holds the drain of xn_ref_casc at the pin voltage, so the two cascodes see the
* same vds and their drain-induced shift cancels.
xn_ref ref_src iref vss vss sg13_lv_nmos w=28u l=7u ng=4 ad=8.12p as=8.12p pd=56.58u ps=56.58u
xn_ref_casc ref_mid vcasc_low ref_src vss sg13_lv_nmos w=80u l=2u ng=16 ad=23.2p as=23.2p pd=160.6u ps=160.6u
xn_ref_top ref_leg vcasc ref_mid vss sg13_lv_nmos w=40u l=4u ng=8 ad=11.6p as=11.6p pd=80.58u ps=80.58u

* CASCODE BIAS
* The two cascode references take their PMOS gate from a 30 ns low-pass copy of vbp. Fed
* from vbp itself, every DAC bit edge cut their current for a few ns and the cascode gates
* dragged the units and the reference leg for 80 ns.
xr_vbp_filter vbp vbp_quiet vss rppd w=0.5u l=58u b=0 ; 30 kohm
xc_vbp_filter vbp_quiet vdd cap_cmim w=25.8u l=25.8u ; 1 pF
* vcasc_low = 12.5 uA x 23.6 kohm + vgs(cascode) gives xn_in and its copies about 0.29 V of
* vds. At fast_hot the pin voltage is too low for xn_in and xn_in_casc both to saturate, and
* both sit at the edge. The copy error stays below 0.03 % because the legs remain identical.
xp_casc_low vcasc_low vbp_quiet vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4 ad=6.96p as=6.96p pd=48.58u ps=48.58u ; 4 of 5 unit fingers
xn_casc_low vcasc_low vcasc_low low_rep vss sg13_lv_nmos w=20u l=2u ng=4 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; cascode density
xr_casc_low low_rep vss vss rppd w=0.5u l=45.6u b=0
* vcasc = vgs(xn_in) + vgs(cascode), from one finger of each at the input's density
xp_casc vcasc vbp_quiet vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4 ad=6.96p as=6.96p pd=48.58u ps=48.58u
xn_casc_top vcasc vcasc casc_mid vss sg13_lv_nmos w=10u l=4u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xn_casc_bot casc_mid casc_mid vss vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* UNIT GATE VOLTAGE
* Four units in the diode at 62.5 uA keep vbp stiff against the DAC's gate switching charge.
xn_unit unit_src iref vss vss sg13_lv_nmos w=35u l=7u ng=5 ad=10.15p as=10.15p pd=70.58u ps=70.58u ; 5 input fingers
xn_unit_casc vbp vcasc_low unit_src vss sg13_lv_nmos w=100u l=2u ng=20 ad=29p as=29p pd=200.6u ps=200.6u
xp_diode1 vbp vbp vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_diode2 vbp vbp vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_diode3 vbp vbp vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_diode4 vbp vbp vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u

* START-UP
* vcasc_low and vbp feed each other, so both can rest at zero current. While the units are
* off, start_n is pulled low and xp_start drives vcasc_low up. Once vbp is alive, the sense
* device (one fifth of a unit) overpowers the 0.3 uA pull-down and xp_start turns off.
xp_sense start_n vbp vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xn_sense start_n iref vss vss sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; weak pull-down
xp_start vcasc_low start_n start_src vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; vcasc_low carries 4 pF of cascode gates
* The same signal drags vbp down through xp_kick, so that the 13 pF of unit gates on vbp need
* not wait for the 62.5 uA diode current after a transmit enable.
xp_kick kick_drain start_n vbp vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* FEEDS
* The unit runs in moderate inversion (w/l = 100) to stay saturated with 0.19 V across it
* at slow_cold. Its short length keeps the gate area, and so the DAC's settling, small.
xp_feed_drv feed_drv vbp vdd vdd sg13_lv_pmos w=960u l=0.3u ng=160 ad=278.4p as=278.4p pd=1938.56u ps=1938.56u ; 32 units
xp_feed_out feed_out vbp vdd vdd sg13_lv_pmos w=810u l=0.3u ng=135 ad=234.9p as=234.9p pd=1635.66u ps=1635.66u ; 27 units

* COMPARATOR TAIL
xp_tail tail vbp vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u ; 15.6 uA sourced into the comparator

* TRANSMIT ENABLE
* With on low every leg on vdd and vcc_out stops and both mirror feeds are grounded, so the
* feeds' leakage cannot reach the arrays through the mirrors' gain. The host's iref keeps
* flowing in xn_in, closed on itself by xn_in_short, so the NMOS gate line stays at its level
* and the restart only has to bring vbp and the cascode gates back.
xn_on_inv on_n on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_on_inv on_n on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xn_in_short iref on_n in_src vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xn_casc_off vcasc_low on_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp_vbp_off vbp on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xp_start_on start_src on_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn_kick_on kick_drain on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xn_drv_off feed_drv on_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xn_out_off feed_out on_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

.ends
