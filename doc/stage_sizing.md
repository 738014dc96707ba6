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

## Load lines at 6 dBm output

`make load-lines` drives the amplifier to 6 dBm output at slow_hot and fast_hot on the extracted
stages, with the code of the DC search, and plots each array's collector current (the sum of its
devices' own collector currents, so Cbc's current is in it) against the collector voltage over the
last cycle. The figures below are from that target on commit d99d578 (doc/load_lines.png).

| | Driver, slow_hot | Driver, fast_hot | Output, slow_hot | Output, fast_hot |
|---|---|---|---|---|
| Collector voltage, trough to peak | 0.72 to 1.41 V | 0.95 to 1.43 V | 0.50 to 1.54 V | 0.63 to 1.66 V |
| Collector DC voltage | 1.07 V | 1.20 V | 1.03 V | 1.17 V |
| Collector current, least to most | 2.6 to 18.3 mA | 2.8 to 19.5 mA | 0.6 to 33.7 mA | 1.4 to 34.0 mA |
| DC current | 10.0 mA | 10.5 mA | 15.9 mA | 16.2 mA |

![Load lines](load_lines.png)

The output stage reaches cut-off first at both corners: once a cycle its current falls to 4% (slow_hot)
and 9% (fast_hot) of its DC value, while its trough stays 0.1 V (slow_hot) and 0.23 V (fast_hot) above
the 0.4 V knee. Before the inductor model took its DC resistance from the metal, the trough at
slow_hot was 0.44 V, 40 mV from the knee, with the collector at 0.97 V DC. The driver clips neither:
its current keeps 2.5 mA and its trough 0.3 V above the knee, so its own compression (0.29 dB at
slow_hot) comes from the drive, through the rise of Cpi that detunes its network. At 6 dBm the
output stage's DC current is therefore what its current swing on the load line needs, which is why
current bought compression cheaply at slow_hot and why PAE at fast_hot does not follow the headroom.
