.subckt ind_q15 a b l=0.5n
* series loss fixed at its 40 GHz value, so the DC drop is the same R
l1 a mid {l}
r1 mid b {2*3.14159265*40e9*l/15}
.ends ind_q15
