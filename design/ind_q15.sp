.subckt ind_q15 a b l=0.5n
* A drawn spiral of TopMetal2, 10 um wide and 1.2 mm long a nH (120 squares), at 20 mohm a square,
* above the kit's 15 mohm worst-case sheet for the heat at 85 C. Its DC resistance is the metal's;
* the skin and substrate loss rises above 1 GHz through the R-L section, sized for a Q of exactly
* 15 at 40 GHz with the full L there.
.param rdc={2.4e9*l}
.param r40={2*3.14159265*40e9*l/15}
.param rskin={(r40-rdc)*17/16}
.param lskin={rskin/(2*3.14159265*10e9)}
.param lseries={l-rskin*4/17/(2*3.14159265*40e9)}
r_metal a n1 {rdc}
l1 n1 mid {lseries}
l_skin mid b {lskin}
r_skin mid b {rskin}
.ends ind_q15
