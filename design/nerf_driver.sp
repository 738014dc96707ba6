.subckt nerf_driver rf_in rf_out col bias vss

* UNIT 0
xci0 rf_in b0 cap_cmim w=4.47u l=4.47u   ; Ci/4 = 30 fF, Ci = 120 fF sets Ci/Cmu = 3.8 with Cmu = 31.6 fF
xcf0 b0 col cap_cmim w=1.68u l=1.68u     ; Cf/4 = 4.25 fF, plus 3.65 fF of Cbc a unit
xrb0 bias b0 vss rppd w=0.5u l=1.6u      ; 960 ohm ballast, high enough to keep the base drive at 40 GHz
xrs0 b0 bs0 vss rppd w=4.6u l=0.5u       ; 43 ohm base stopper, holds each stage's own mu above 1 up to 100 GHz
xq0 col bs0 vss vss npn13G2 Nx=2         ; 1.5 mA a unit, 0.75 mA an emitter, below ikf

* UNIT 1
xci1 rf_in b1 cap_cmim w=4.47u l=4.47u
xcf1 b1 col cap_cmim w=1.68u l=1.68u
xrb1 bias b1 vss rppd w=0.5u l=1.6u
xrs1 b1 bs1 vss rppd w=4.6u l=0.5u
xq1 col bs1 vss vss npn13G2 Nx=2

* UNIT 2
xci2 rf_in b2 cap_cmim w=4.47u l=4.47u
xcf2 b2 col cap_cmim w=1.68u l=1.68u
xrb2 bias b2 vss rppd w=0.5u l=1.6u
xrs2 b2 bs2 vss rppd w=4.6u l=0.5u
xq2 col bs2 vss vss npn13G2 Nx=2

* UNIT 3
xci3 rf_in b3 cap_cmim w=4.47u l=4.47u
xcf3 b3 col cap_cmim w=1.68u l=1.68u
xrb3 bias b3 vss rppd w=0.5u l=1.6u
xrs3 b3 bs3 vss rppd w=4.6u l=0.5u
xq3 col bs3 vss vss npn13G2 Nx=2

* OUTPUT
xco col rf_out cap_cmim w=8.94u l=8.94u  ; Co = 120 fF, equal to Ci as in the symmetric NeRF cell

* MIRROR
xqm bias bias vss vss npn13G2 Nx=1       ; 1/8 of the array's emitters, so 0.75 mA of feed gives 6.1 mA
xcb bias vss cap_cmim w=36.5u l=36.5u    ; 2 pF, holds the mirror node at RF
.ends nerf_driver
