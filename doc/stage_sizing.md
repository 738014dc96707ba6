# NeRF stage sizing

Both stages follow the cell of "A Nested Reactive Feedback Power Amplifier for Q-band Operation",
section III: Ci from the input to each unit's base, Cf from each base to the collector, Co from the
collector to the output, and Lf from the input to the output. Cmu is Cf plus the array's
base-collector capacitance. The capacitances and |y21| below are those that the stage_gm bench prints
at tt on the extracted stages (`signoff sim signoff/gemqbandamp.toml stage_gm --corner tt`, with the
layout keys in place); the rest was worked by hand from the paper's equations.

| | nerf_driver | nerf_output |
|---|---|---|
| Units, current at tt | 8 x npn13G2 Nx=2, 8.8 mA | 10 x npn13G2 Nx=2, 12.5 mA |
| Ci, Co (drawn) | 205 fF, 302 fF | 184 fF, 422 fF |
| Ci, extracted | 210 fF | 188 fF |
| Cmu (Cf + Cbc), extracted | 66 fF | 64 fF |
| Ci/Cmu, the open-output voltage gain | 3.2 | 2.95 |
| Ceff = Ci ∥ Co ∥ Cmu | 43 fF | 43 fF |
| Lf for 40 GHz from Ceff | 0.37 nH | 0.37 nH |
| Lf used | 0.36 nH | 0.24 nH |
| critical gm, (Ci/Cmu)/50 ohm (eq. 6) | 0.064 S | 0.059 S |
| array y21 magnitude at 40 GHz | 0.185 S (0.155 S at slow_hot) | 0.259 S (0.206 S at slow_hot) |
| gm margin | 2.9 (2.4 at slow_hot) | 4.4 (3.5 at slow_hot) |

The two stages are stagger-tuned. Lf1 sits near the equations' value, and each side of mid alone
between 50 ohm ports peaks near 38 GHz (driver) and 45.5 GHz (output stage) at tt, so the amplifier
peaks at 41.7 GHz and S21 stays within 2.3 dB from 37 to 43 GHz. The output stage is tuned above the
band on purpose: Cpi grows with drive, and the divider Ci/(Ci+Cpi) of section III.F then pulls the
stage down onto 40 GHz, which holds the gain up near 6 dBm output. Co of the output stage is more than
twice its Ci for the same reason and to keep the collector's load line low. An Lf2 of 0.20 nH puts
it further above the band, but the output side's own mu then falls to 0.97 near 40 GHz.

The centre of the band is a trade against compression at slow_hot. The amplifier's peak sits about
2 GHz lower at slow_hot than at tt, and the compression at 6 dBm output there grows as that peak falls
below 40 GHz, because the rise of Cpi then detunes the amplifier away from 40 GHz instead of onto it.
The decks of the sparam and compression benches, run on the extracted stages with the code that
calibration finds at each corner held (14 at tt, 16 at slow_hot), gave:

| Lf1 | Lf2 | Stabilisers, input and mid | Peak at tt | Peak at slow_hot | Compression at slow_hot |
|---|---|---|---|---|---|
| 0.27 nH | 0.26 nH | 74 ohm, 74 ohm | 43.2 GHz | 41.0 GHz | 0.88 dB |
| 0.36 nH | 0.24 nH | 50 ohm, 60 ohm | 41.7 GHz | 39.7 GHz | 0.94 dB |
| 0.37 nH | 0.24 nH | 74 ohm, 74 ohm | 41.3 GHz | 39.4 GHz | 0.99 dB |
| 0.31 nH | 0.28 nH | 74 ohm, 74 ohm | 41.2 GHz | 39.2 GHz | 1.06 dB |

The typical peak is therefore held near 41.7 GHz rather than on 40 GHz. The stabilisers of 50 and
60 ohm load the amplifier less at 40 GHz than 74 ohm, which lifts S21 at slow_hot by about 0.3 dB and
takes 0.02 dB off the compression there. Lf, Co and the collector chokes were first set by
S-parameter and 40 GHz transient runs of the whole amplifier at slow_hot, fast_cold and fast_hot,
with the layout's capacitances estimated in the stage netlists. Lf1, Lf2 and the stabilisers were
then retuned on the extracted stages.

The driver has twice the units of the first cut at about 1.5 times its current. Its gm margin at
slow_hot went from 1.04 to 2.4 on the extracted stage, and its own compression at 6 dBm output from
0.57 dB to 0.34 dB.

Each array is checked against its critical transconductance at every corner by the rows
driver_gm_margin and output_gm_margin. The bench reads the base current across unit 0's stopper and
the collector current at the col port, so the wiring capacitance from each base node to col (about
0.45 fF a unit) is counted as array current rather than as Cmu, which puts the margin about 6% low on
the extracted stages.
