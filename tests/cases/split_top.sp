.subckt chain in out vdd vss
xfirst in mid vdd vss stage gain=2
xsecond mid out vdd vss stage
xload out vss cap_cmim w=5u l=5u
.ends chain

.subckt pair in out vss
xleft in p q vss half
xright p q out vss half
.ends pair

.subckt wired in out vss
r1 in out 50
xleft in out vss half
.ends wired
