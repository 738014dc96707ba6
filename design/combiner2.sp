.subckt combiner2 common a b vss

* The two arms, 0.2 nH each from a and b to common, are lumped inductors outside the cell, in
* gemq_combiner, as Lf sits outside the stages.

* COMMON SHUNT
xcc common vss cap_cmim w=6.95u l=6.95u    ; 74 fF, with the wire 78 fF, -j51 ohm at 40 GHz

* ISOLATION
* In the odd mode common is a virtual ground, so each arm is its inductor to ground. The series
* capacitor resonates that out, where a plain resistor leaves the branches near 25 + j23 ohm.
xri a iso vss rppd w=3.75u l=0.5u          ; 53 ohm, each branch sees about 50 ohm in the odd mode
xci iso b cap_cmim w=6.95u l=6.95u         ; 74 fF, with the rppd the best odd-mode match at 40 GHz

.ends combiner2
