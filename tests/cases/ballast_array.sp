* three-unit array with unequal ballasts, a stopper per unit and a mirror
.subckt tri_array rf_in col bias vss
xci0 rf_in b0 cap_cmim w=3.45u l=3.45u
xrb0 bias b0 vss rppd w=0.5u l=1.6u      ; ballast
xrs0 b0 bs0 vss rppd w=4.6u l=0.5u       ; stopper
xq0 col bs0 vss vss npn13G2 Nx=2

xrb1 b1 bias vss rppd
+ w=0.5u l=3.2u
xrs1 b1 bs1 vss rppd w=4.6u l=0.5u
xq1 col bs1 vss vss npn13G2 Nx=2

XRB2 BIAS B2 VSS rppd w = 0.5u l = 1.6u
xrs2 b2 bs2 vss rppd w=4.6u l=0.5u
xq2 col bs2 vss vss npn13G2 Nx=2

* MIRROR
xrm bias bm vss rppd w=0.5u l=1.6u
xqm bias bias vss vss npn13G2 Nx=1
.ends tri_array

.subckt other_array col bias vss
xrb9 bias b9 vss rppd w=0.5u l=1.6u
.ends other_array

.subckt tri_wrap rf_in col feed vss
xarr rf_in col feed vss tri_array
xcb feed vss cap_cmim w=36.5u l=36.5u
.ends tri_wrap

.subckt tri_top in col vss
xwrap in col bias_w vss tri_wrap
.ends tri_top
