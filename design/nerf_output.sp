.subckt nerf_output rf_in rf_out col bias vss

* UNIT 0
xci0 rf_in b0 cap_cmim w=3.45u l=3.45u   ; Ci/10 = 18.4 fF, Ci/Cmu = 2.9 with Cmu = 10 x (2.7 fF + 3.6 fF of Cbc)
xcf0 b0 col cap_cmim w=1.29u l=1.29u     ; Cf/10 = 2.7 fF
xrb0 bias b0 vss rppd w=0.5u l=1.6u      ; 960 ohm ballast, as in the driver
xrs0 b0 bs0 vss rppd w=4.6u l=0.5u       ; 43 ohm base stopper, as in the driver
xq0 col bs0 vss vss npn13G2 Nx=2         ; 1.26 mA a unit at target, 1.6 mA at 6 dBm output

* UNIT 1
xci1 rf_in b1 cap_cmim w=3.45u l=3.45u
xcf1 b1 col cap_cmim w=1.29u l=1.29u
xrb1 bias b1 vss rppd w=0.5u l=1.6u
xrs1 b1 bs1 vss rppd w=4.6u l=0.5u
xq1 col bs1 vss vss npn13G2 Nx=2

* UNIT 2
xci2 rf_in b2 cap_cmim w=3.45u l=3.45u
xcf2 b2 col cap_cmim w=1.29u l=1.29u
xrb2 bias b2 vss rppd w=0.5u l=1.6u
xrs2 b2 bs2 vss rppd w=4.6u l=0.5u
xq2 col bs2 vss vss npn13G2 Nx=2

* UNIT 3
xci3 rf_in b3 cap_cmim w=3.45u l=3.45u
xcf3 b3 col cap_cmim w=1.29u l=1.29u
xrb3 bias b3 vss rppd w=0.5u l=1.6u
xrs3 b3 bs3 vss rppd w=4.6u l=0.5u
xq3 col bs3 vss vss npn13G2 Nx=2

* UNIT 4
xci4 rf_in b4 cap_cmim w=3.45u l=3.45u
xcf4 b4 col cap_cmim w=1.29u l=1.29u
xrb4 bias b4 vss rppd w=0.5u l=1.6u
xrs4 b4 bs4 vss rppd w=4.6u l=0.5u
xq4 col bs4 vss vss npn13G2 Nx=2

* UNIT 5
xci5 rf_in b5 cap_cmim w=3.45u l=3.45u
xcf5 b5 col cap_cmim w=1.29u l=1.29u
xrb5 bias b5 vss rppd w=0.5u l=1.6u
xrs5 b5 bs5 vss rppd w=4.6u l=0.5u
xq5 col bs5 vss vss npn13G2 Nx=2

* UNIT 6
xci6 rf_in b6 cap_cmim w=3.45u l=3.45u
xcf6 b6 col cap_cmim w=1.29u l=1.29u
xrb6 bias b6 vss rppd w=0.5u l=1.6u
xrs6 b6 bs6 vss rppd w=4.6u l=0.5u
xq6 col bs6 vss vss npn13G2 Nx=2

* UNIT 7
xci7 rf_in b7 cap_cmim w=3.45u l=3.45u
xcf7 b7 col cap_cmim w=1.29u l=1.29u
xrb7 bias b7 vss rppd w=0.5u l=1.6u
xrs7 b7 bs7 vss rppd w=4.6u l=0.5u
xq7 col bs7 vss vss npn13G2 Nx=2

* UNIT 8
xci8 rf_in b8 cap_cmim w=3.45u l=3.45u
xcf8 b8 col cap_cmim w=1.29u l=1.29u
xrb8 bias b8 vss rppd w=0.5u l=1.6u
xrs8 b8 bs8 vss rppd w=4.6u l=0.5u
xq8 col bs8 vss vss npn13G2 Nx=2

* UNIT 9
xci9 rf_in b9 cap_cmim w=3.45u l=3.45u
xcf9 b9 col cap_cmim w=1.29u l=1.29u
xrb9 bias b9 vss rppd w=0.5u l=1.6u
xrs9 b9 bs9 vss rppd w=4.6u l=0.5u
xq9 col bs9 vss vss npn13G2 Nx=2

* OUTPUT
xco col rf_out cap_cmim w=16.73u l=16.73u ; Co = 420 fF, detunes the small-signal peak so Cpi's rise under drive tunes it in

* MIRROR
* Two ballast units in the mirror's base give it the drop that each unit's ballast gives
* its base at half the current, so the ratio of 20 holds whatever the base current is.
xrm0 bias bm1 vss rppd w=0.5u l=1.6u
xrm1 bm1 bm2 vss rppd w=0.5u l=1.6u
xqm bias bm2 vss vss npn13G2 Nx=1
xcb bias vss cap_cmim w=36.5u l=36.5u    ; 2 pF, holds the mirror node at RF
.ends nerf_output
