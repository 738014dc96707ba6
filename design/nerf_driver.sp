.subckt nerf_driver rf_in rf_out col bias vss

* UNIT 0
xci0 rf_in b0 cap_cmim w=4.08u l=4.08u   ; Ci/8 = 25.6 fF, Ci/Cmu = 3.1 with Cmu = 8 x (4.5 fF + 3.7 fF of Cbc)
xcf0 b0 col cap_cmim w=1.68u l=1.68u     ; Cf/8 = 4.5 fF
xrb0 bias b0 vss rppd w=0.5u l=1.6u      ; 960 ohm ballast, high enough to keep the base drive at 40 GHz
xrs0 b0 bs0 vss rppd w=4.6u l=0.5u       ; 43 ohm base stopper, holds each stage's own mu above 1 up to 100 GHz
xq0 col bs0 vss vss npn13G2 Nx=2         ; 1.1 mA a unit, twice the units of the plan, for compression at slow_hot

* UNIT 1
xci1 rf_in b1 cap_cmim w=4.08u l=4.08u
xcf1 b1 col cap_cmim w=1.68u l=1.68u
xrb1 bias b1 vss rppd w=0.5u l=1.6u
xrs1 b1 bs1 vss rppd w=4.6u l=0.5u
xq1 col bs1 vss vss npn13G2 Nx=2

* UNIT 2
xci2 rf_in b2 cap_cmim w=4.08u l=4.08u
xcf2 b2 col cap_cmim w=1.68u l=1.68u
xrb2 bias b2 vss rppd w=0.5u l=1.6u
xrs2 b2 bs2 vss rppd w=4.6u l=0.5u
xq2 col bs2 vss vss npn13G2 Nx=2

* UNIT 3
xci3 rf_in b3 cap_cmim w=4.08u l=4.08u
xcf3 b3 col cap_cmim w=1.68u l=1.68u
xrb3 bias b3 vss rppd w=0.5u l=1.6u
xrs3 b3 bs3 vss rppd w=4.6u l=0.5u
xq3 col bs3 vss vss npn13G2 Nx=2

* UNIT 4
xci4 rf_in b4 cap_cmim w=4.08u l=4.08u
xcf4 b4 col cap_cmim w=1.68u l=1.68u
xrb4 bias b4 vss rppd w=0.5u l=1.6u
xrs4 b4 bs4 vss rppd w=4.6u l=0.5u
xq4 col bs4 vss vss npn13G2 Nx=2

* UNIT 5
xci5 rf_in b5 cap_cmim w=4.08u l=4.08u
xcf5 b5 col cap_cmim w=1.68u l=1.68u
xrb5 bias b5 vss rppd w=0.5u l=1.6u
xrs5 b5 bs5 vss rppd w=4.6u l=0.5u
xq5 col bs5 vss vss npn13G2 Nx=2

* UNIT 6
xci6 rf_in b6 cap_cmim w=4.08u l=4.08u
xcf6 b6 col cap_cmim w=1.68u l=1.68u
xrb6 bias b6 vss rppd w=0.5u l=1.6u
xrs6 b6 bs6 vss rppd w=4.6u l=0.5u
xq6 col bs6 vss vss npn13G2 Nx=2

* UNIT 7
xci7 rf_in b7 cap_cmim w=4.08u l=4.08u
xcf7 b7 col cap_cmim w=1.68u l=1.68u
xrb7 bias b7 vss rppd w=0.5u l=1.6u
xrs7 b7 bs7 vss rppd w=4.6u l=0.5u
xq7 col bs7 vss vss npn13G2 Nx=2

* OUTPUT
xco col rf_out cap_cmim w=14.14u l=14.14u ; Co = 300 fF, with Lf1 puts the driver's own gain peak near 38 GHz

* MIRROR
* 1/16 of the array's emitters, 0.5 mA of feed gives 8.8 mA at tt. The mirror's base is fed
* through eight ballast units, four times the two that would track the array exactly. The extra
* drop follows the base current, so the driver runs 15% above its emitter ratio at slow_hot,
* where its compression needs the current, and 10% to 12% above it elsewhere.
xrm0 bias bm1 vss rppd w=0.5u l=1.6u
xrm1 bm1 bm2 vss rppd w=0.5u l=1.6u
xrm2 bm2 bm3 vss rppd w=0.5u l=1.6u
xrm3 bm3 bm4 vss rppd w=0.5u l=1.6u
xrm4 bm4 bm5 vss rppd w=0.5u l=1.6u
xrm5 bm5 bm6 vss rppd w=0.5u l=1.6u
xrm6 bm6 bm7 vss rppd w=0.5u l=1.6u
xrm7 bm7 bm8 vss rppd w=0.5u l=1.6u
xqm bias bm8 vss vss npn13G2 Nx=1
xcb bias vss cap_cmim w=36.5u l=36.5u    ; 2 pF, holds the mirror node at RF
.ends nerf_driver
