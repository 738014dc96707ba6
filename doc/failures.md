# Design failures

Short notes on what failed while the design was built, why, and what was changed.

## Each stage alone had mu below 1 near 9 GHz
Each NeRF stage alone, with its Lf, chokes and 50 ohm ports, showed mu of 0.34 (driver) and 0.52
(output stage) near 9 GHz at tt, and the cascade 0.32. Below resonance the collector choke makes the
load inductive, and Cmu then turns it into a negative input conductance, while the Lf path is nearly
lossless. The plan's stabiliser at mid alone lifted the cascade to 0.63. We put DC blocks at both
ports and an R-L shunt (74 ohm rppd and 0.5 nH) at the driver's input node and at mid, which gives
mu of 1.2 at 1 GHz and at least 1.17 at fast_cold for the cascade, at 2 dB of gain.

## Each side of mid had mu below 1 above 82 GHz
With the cascade stable, each side of mid between its own ports still had mu of 0.975 and 0.984 near
90 to 100 GHz, where the arrays still have gain. A 43 ohm rppd base stopper in every unit lifts both
sides to 1.07 at fast_cold for 1.3 dB of gain at 40 GHz.

## A 200 ohm ballast cost 3.8 dB of gain
The plan's 200 ohm ballast from each base to the bypassed mirror node is a shunt of 50 ohm (driver) and
25 ohm (output stage) on the bases at 40 GHz, against about 130 ohm of Ci reactance a unit. Gain fell
from 14.7 to 11.0 dB and mu at fast_cold to 0.89. The ballast is 960 ohm (rppd 0.5 by 1.6 um). The
npn13G2's beta of about 680 keeps its DC drop under 2 mV, and the electrothermal loop gain stays
near 0.4 because the 14 ohm emitter resistance of each unit dominates the ballasting.

## Driver near its critical transconductance
A search over the passives picked Ci1 = 154 fF, Ci1/Cmu1 = 5.2, which put the driver's |y21| at only
1.05 times (Ci/Cmu)/50 ohm at tt. The driver now has Ci1 = 120 fF and Cf1 = 17 fF (Ci/Cmu of 3.8 with
the array's Cbc), 1.3 times its critical transconductance at tt.

## The calibration transient ran seven times slower at reltol 1e-4
With reltol=1e-4 the 1.5 us calibration run rejected 30,000 of 72,000 time points. At the default
reltol it took 11,000 points and the same code. The decks keep ngspice's default tolerances.

## The controller counted every clock edge twice
An adc_bridge with in_low below in_high outputs X while an edge crosses the gap, and Icarus takes both
0 to X and X to 1 as rising edges. The search ran at double speed and still found the right code,
which hid it. Both thresholds are now vdd/2.

## The whole-circuit deck simulated twice
A .control block with run in a batch deck that also holds .tran makes ngspice run the analysis again
after the block, and the co-simulated controller can't restart, so the second run failed. The block
now ends with quit.

## Wide PMOS fingers shifted their threshold
PMOS fingers wider than 10 um showed a higher threshold than narrow ones in the kit's model, which
appears binned up to that width. Every PMOS finger in the bias blocks is 10 um or less.

## The reference leg was 0.3% off with a replica cascode
A cascoded copy whose cascode gate followed a replica still carried 0.26 to 0.37% too much, from the
replica's own Vsd shift and the cascode's drain-induced shift. Both the input diode and the copy are
now cascoded from one vcasc_low, and a third device holds the copy cascode's drain at the pin voltage.
The error is at most 0.03% over corners.

## bias_ref could rest at zero current
vcasc_low and vbp feed each other, and a 0.3 uA leaker did not start them at slow_cold. A sense device
on vbp and a start switch now drive vcasc_low until the units conduct.

## The DAC's MSB settled late
At slow_cold the MSB was 0.2 to 0.37 LSB short of its value 160 ns after the step, through a weak 2 um
pass switch near vbp. A 10 um pass switch and 0.3 um unit length fixed that, and a 30 kohm, 1 pF
low-pass keeps the vbp kick of each bit edge off the cascode references.

## Comparator offset and recovery
A wide-swing bottom mirror put its diode-side cascode in triode at fast_hot and gave 0.45 mV of
offset; a full cascode mirror replaced it. A high-impedance output that slammed into a rail took 0.6
to 1.1 us to recover after a large opposite input; 120 kohm to a self-biased replica of the inverter's
trip point now holds it near mid-rail, and the decision at half an LSB takes 88 to 118 ns.

## The comparator was not valid at reset release
The first comparator needed about 1 us after power-up, so the search picked 11100, 30% above target.
A kick on its bias, a tail copied from that bias and a larger start device make it valid 204 to 388 ns
after the supply ramp starts, ahead of the first sample at about 520 ns.

## The comparator's gain sweep lost its operating point
A second, finer DC sweep for the comparator's gain failed on 5 of 10 slow_hot mismatch samples. The
gain is now read off the first sweep.

## Gain compression at the slow corners
At slow_hot the compression at 6 dBm output is 1.35 dB and at slow_cold 1.002 dB (tt 0.61 dB). The
output collector runs into its 0.4 V knee: at 1.14 V the DC drops of Rs (4.5 ohm) and Lc2 (5 ohm) leave
about 1.0 V on the collector at 14 mA, and the base stoppers cost the driver some of its own headroom
(0.57 dB at slow_hot). The row is listed as open; no change has been tried yet.

## The start-up run stopped at slow_hot
With a 10 ns supply ramp at slow_hot, ngspice stopped 78 ns into the run with a too small timestep in
a driver HBT, while the feeds were coming up. The startup deck uses gear integration and reltol=1e-4.
Without a clock that costs little, and both ramps run in about 30 s a corner.

## The feed currents stepped across their wires
The 2 ohm feed wires drop only about 1 mV. Read across them, the driver's feed stepped by 0.3% some
microseconds after the ramp, where the timestep grew, while the feed device's own ids stayed within
0.01%. The startup deck reads every current from its device's ids.

## The controller gave no reset code without a clock
With rst_n held low and no clock, d_cosim never gets an input event, and the controller's outputs stay
at 00000 rather than the reset code 10000. The startup deck holds the code cells at 10000 from the
supply through 50 ohm, as the held-code benches do. The slow-ramp calibration starts its clock 3 us
ahead of the release, which brings up 10000 in time.
