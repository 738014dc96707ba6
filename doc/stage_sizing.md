# NeRF stage sizing

Both stages follow the cell of "A Nested Reactive Feedback Power Amplifier for Q-band Operation",
section III: Ci from the input to each unit's base, Cf from each base to the collector, Co from the
collector to the output, and Lf from the input to the output. Cmu is Cf plus the array's
base-collector capacitance. The numbers below were worked by hand from the paper's equations with
the capacitances and |y21| that the stage_gm bench prints at tt on the schematic.

| | nerf_driver | nerf_output |
|---|---|---|
| Units, current | 4 x npn13G2 Nx=2, 6 mA | 8 x npn13G2 Nx=2, 10 mA |
| Ci, Co | 120 fF, 120 fF | 143 fF, 200 fF |
| Cmu (Cf + Cbc) | 32 fF | 50 fF |
| Cpi of the array | about 50 fF | about 90 fF |
| Ci/Cmu, the open-output voltage gain | 3.8 | 2.9 |
| Ceff = Ci ∥ Co ∥ Cmu | 21.0 fF | 31.3 fF |
| Lf for 40 GHz, from Ceff (with Cpi, eq. 10) | 0.75 nH (0.72 nH) | 0.51 nH (0.46 nH) |
| Lf used | 0.50 nH | 0.52 nH |
| critical gm, (Ci/Cmu)/50 ohm (eq. 6) | 0.074 S | 0.057 S |
| array y21 magnitude at 40 GHz | 0.108 S | 0.203 S |
| S21 magnitude at resonance, eq. 8a, before the Cpi divider | 13.6 dB | 10.9 dB |
| Cpi divider Ci/(Ci+Cpi) | -3.0 dB | -4.2 dB |
| 1 dB compression voltage raised by 1 + Cpi/Ci (eq. 11) | 1.42 | 1.63 |

The output stage's Lf lands where the equations put it. The driver's Lf1 is shorter than the
equations' value, because the 0.6 nH choke on its collector and the 0.5 nH stabiliser on its input
node, which the paper's cell does not have, carry part of the tuning. Its value, and Co of the output
stage, were set by S-parameter and 40 GHz transient runs of the whole amplifier at tt, slow_hot and
fast_cold.

The output stage's Co is larger than its Ci to bring the collector load line to about 40 ohm, so that
the collector swing at 6 dBm output stays above the 0.4 V knee at 1.2 V.

Each array is checked against its critical transconductance at every corner by the rows
driver_gm_margin and output_gm_margin. The exact form of eq. 6, Ci/(Ceff Zo), gives 0.114 S for the
driver, above its |y21|; the specification's criterion is (Ci/Cmu)/Zo, which the row uses.
