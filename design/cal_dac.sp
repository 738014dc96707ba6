.subckt cal_dac d4 d3 d2 d1 d0 vbp out vdd vss

* GATE SWITCHES
* A high bit connects its gate line to vbp through a transmission gate, a low bit ties it to
* vdd. vbp sits only 0.3 V to 0.5 V below vdd, where the NMOS half barely conducts, so the
* 10 um PMOS half carries the line's charge. A 2 um PMOS left the MSB 0.2 LSB short after
* 160 ns at slow_cold.
xn_inv4 d4_n d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_inv4 d4_n d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp_pass4 gate4 d4_n vbp vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xn_pass4 gate4 d4 vbp vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xp_off4 gate4 d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

xn_inv3 d3_n d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_inv3 d3_n d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp_pass3 gate3 d3_n vbp vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xn_pass3 gate3 d3 vbp vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xp_off3 gate3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

xn_inv2 d2_n d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_inv2 d2_n d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp_pass2 gate2 d2_n vbp vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xn_pass2 gate2 d2 vbp vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xp_off2 gate2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

xn_inv1 d1_n d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_inv1 d1_n d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp_pass1 gate1 d1_n vbp vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xn_pass1 gate1 d1 vbp vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xp_off1 gate1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

xn_inv0 d0_n d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xp_inv0 d0_n d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp_pass0 gate0 d0_n vbp vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xn_pass0 gate0 d0 vbp vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xp_off0 gate0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* CURRENT UNITS
* Same unit as the bias_ref feeds, one instance a unit so that each draws its own mismatch
xp_unit4_0 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_1 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_2 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_3 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_4 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_5 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_6 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_7 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_8 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_9 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_10 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_11 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_12 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_13 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_14 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit4_15 out gate4 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u

xp_unit3_0 out gate3 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit3_1 out gate3 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit3_2 out gate3 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit3_3 out gate3 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit3_4 out gate3 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit3_5 out gate3 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit3_6 out gate3 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit3_7 out gate3 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u

xp_unit2_0 out gate2 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit2_1 out gate2 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit2_2 out gate2 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit2_3 out gate2 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u

xp_unit1_0 out gate1 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u
xp_unit1_1 out gate1 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u

xp_unit0_0 out gate0 vdd vdd sg13_lv_pmos w=30u l=0.3u ng=5 ad=8.7p as=8.7p pd=60.58u ps=60.58u

.ends
