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
The first landing gave 1.35 dB at slow_hot and 1.002 dB at slow_cold against 1 dB (tt 0.61 dB), with
the driver at 0.57 dB and the output stage at 0.86 dB of their own at slow_hot. The attempts below ran
the compression sweep at slow_hot with the calibrated code held, on the schematic unless said.

- **Attempt 1, the feed's DC drops.** An inductor model with the DC resistance of its metal (TopMetal2
  at 11 mohm a square, 1.1 ohm a nH) and the rest of its 40 GHz loss in a parallel resistor, Q of
  exactly 15 at 40 GHz, gave 0.94 dB with a six-unit driver. Each side of mid then had mu of 0.55 near
  7.5 GHz, because the chokes and Lf lost the low-frequency loss that the fixed series model gives
  them, so the model was dropped. Raising vcc_out alone by 120 mV, as a probe, left the output stage
  at 0.67 dB of its own. The knee is one cause, not the main one.
- **Attempt 2, more current.** 16% more output current gave 1.23 dB, and 22% more driver current
  1.23 dB. The first gain compression sets in near 0 dBm output, long before the collector reaches
  its knee, and follows the rise of Cpi with drive in both stages.
- **Attempt 3, larger stages and a network tuned for drive.** The driver has eight units at about
  9 mA and the output stage ten units at 250 times iref (12.5 mA), so the current density and the
  Cpi share of each unit fall. Co of the output stage (420 fF) and Lf2 (0.26 nH) put the small-signal
  peak just off 40 GHz, so that the rise of Cpi under drive tunes the stage in. With the choke dampers
  below, the extracted stages give 0.88 dB at slow_hot, 0.61 dB at slow_cold and at most 0.40 dB at the
  other corners. PAE at fast_hot fell from 13.0% to 10.4%, which is the price.

## The driver's current followed the HBT corner the wrong way
The driver is mirror-fed and not calibrated. Its current was 5.3 mA at slow_cold and 6.5 mA at
fast_hot, lowest where compression needs it most. Two causes: the PMOS feed at 0.2 V of Vsd carries
10% less at slow_cold, and each unit's base current drops across its 960 ohm ballast while the mirror's
does not, which takes 13% off the array at wcs. The mirror's base now has its own ballast chain. Two
units would track the array exactly; the driver has eight, so its current rises a little where the
base current is high.

## Stages without wire loads had mu below 1 near 7 GHz
Once the estimated wire loads moved into the layout, the schematic alone showed mu of 0.94 near 7 GHz
on the output side at fast_cold and 0.997 on the driver side, while the extracted stages stayed above
1.03. Each choke with Cmu gives a negative input conductance below the collector's resonance, and Rs,
now 3.6 ohm, damped Lc2 less than before. A 5 ohm rppd at the cold end of Lc1 and a 2 ohm one at the
cold end of Lc2 lift both sides to at least 1.03 without the layout's capacitance. Cutting the
stabilisers' 40 GHz loss instead (0.8 nH with 50 ohm) moved the dip into the band, near 35 GHz.

## Extraction cost 1.5 dB of gain
The first drawn stages lost 1.2 dB of S21 at tt and 1.5 dB at slow_hot against their schematics.
Each base node carries about 3 fF to ground (Ci's bottom plate and its via stack), each transistor
base 1.4 fF, and the collector bus about 4 fF a unit. The new sizes were tuned with these loads
estimated in the stage netlists, and Lc2 resonates the collector with its wiring.

## The comparator's input pair left saturation at a crossing
With ff MOS and wcs resistors at 85 C and 1.26 V the comparator's offset reached 0.209 mV against
0.2 mV. The wcs rppd in the folding bias pulled the folding nodes 38 mV lower, which took the input
pair out of saturation. The folding bias resistor is 10% shorter, and the worst offset over the five
corners and the crossings is 0.151 mV.

## The planted circuit fault stopped moving a row
The planted fault gave unit 0 of the driver the size of Co for its Ci. Once the driver is simulated
from its layout, a patch to its schematic changes nothing that a row sees. The planted circuit fault
now adds a tenth section to the comparator's reference resistor, which stays schematic, and
comparator_trip catches it (12% against at most 4.3%).

## stage_gm lost its current probes
stage_gm read base and collector currents across the stages' estimated wire resistors, which went
with the drawing. It now reads the base current across unit 0's stopper, with the stopper's
admittance taken from a lone copy in the same run, and the collector current from the col port less
the currents of Co and Cf. The extracted unit-0 nets keep their names through two labels in the layout.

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

## The stage model with the drawn Ci missed S21 by half a dB
The first fit held Ci, Cf and Co at their drawn values and fitted the device around them. Each stage's
Y then missed by 2 to 3% at 40 GHz in y11 and y13, and the two models in the top's network gave S21
0.4 to 0.55 dB above the transistors at tt, whatever band the fit used. With Ci fitted too (Co still
lands within 1% of its drawn value) the error is 0.08 dB at tt and at most 0.28 dB over the corners.
Ci comes out near 1.5 times its drawn value. It stands for the input network as a whole, with the
stoppers, the ballasts and the array's distributed base, and the bench prints both values.

## The model amplifier was as slow as the transistors
The first model top kept the bias network, whose MOS devices set the step cost, so each 40 GHz
transient of the model took as long as the transistors' (15 s). The model top replaces the bias
network with the sense resistance taken from the quiescent run and adds the bias network's own draw
to the DC power. A model transient now takes under half a second, which the sweeps need.

## A smaller Cf slip stays inside the S21 margin
As a candidate for the planted model fault, the output stage's Cf was drawn at 1.92 um instead of
1.29 um (transposed digits). S21 fell to 9.6 dB at slow_hot, still above the specification's 8 dB,
and the model's OP1dB at tt moved from 8.3 to 7.8 dBm. Only those two runs were made with it. The
planted fault draws Cf at the size of Ci instead, which s21_40ghz catches (6.9 dB at fast_hot).

## Standby current kept flowing in the comparator
The first standby cut stopped the bias block's legs, grounded both feeds and ran the comparator's
replica and inverters from a header. The supply current 1 us after tx_en fell was still 5.5 uA at
tt and falling. With its tail current gone, the comparator's start-up kick dragged vbtop down, so
the top sources and the input pair leaked into the pair's tail, and the always-on source sense
drew 1.7 uA by itself. In standby vbtop and kick_n are now held at vdd and the source sense takes
on_n as its gate. The standby current is 0.5 to 0.6 uA at tt and the cold corners and 3.5 uA at
fast_hot, against the 10 uA aim.

## Drawn calibration blocks made every bench several times slower
Magic extracts every MOS finger as a device of its own and keeps the shorted dummies. bias_ref went
from 39 devices to 439 and cal_dac from 56 to 330, and the calibration bench took 3 to 4 times as
long with either one drawn, which would have put the calibration rows alone past the CI budget.
The comparator was worse, 10 to 40 times slower, because Magic also leaves a net on every rppd body
that only wiring capacitance holds. gemq/extraction.py merges the fingers that share all four nets
and the length into one device named after its schematic device, and removes each floating net by
the star-mesh transform. Every configuration simulates that netlist, and signoff checks it against
the schematic and Magic's capacitance. Merged devices draw their mismatch over their whole area, as
the schematic's do. A calibration run with all three blocks drawn now takes 56 s against 39 s with
their schematics.

## The reference copy missed its budget on one mismatch sample
With xn_in and xn_ref at 100 um2 each, the drawn bias_ref copied the pin current into the reference
leg within 1.37% at tt and 1.09% at slow_hot over ten samples, but one fast_cold sample read 1.77%
against the 1.5% calibration budget. The pair's threshold difference in that sample was 3.6 sigma.
The copies now use 7 um by 7 um fingers (196 um2 for xn_in and xn_ref, same W/L), and the thirty
samples of the block's own row stay within 0.55%.

## The model's DC current turned negative at high drive
The first fit of the model's DC rise used the mean of v^2 and its square. Its square term came out
negative for the driver, whose DC current rises more slowly than v^2 at high drive, and past the
drives it was fitted to the driver drew a negative supply current from +7 dBm on. The fit now uses
the amplitude and its square, with neither coefficient below zero.

## A turn-on tone of 350 ns took over 20 minutes
The first burst bench ran the 40 GHz tone through the whole of the on period at steps of a
picosecond, and one corner had not finished after 22 minutes. The bench now reads the gain in
0.8 ns tone bursts at set delays after each tx_en edge. Its wrdata also printed time with 7 digits,
which left equal time stamps at 2 us; it now prints 12.

## Icarus stopped on a time reversal during the supply ramp
With the three calibration blocks extracted, two of the fifty calibration runs (tt, samples 8 and
10) logged a time reversal in Icarus 50 ns into the supply ramp. The clock ran from time 0, so its
buffer cell's output sat at the bridge's 0.6 V threshold while vdd itself passed 0.6 V. A time step
that ngspice rejected after a clock edge there sent the controller back in time, which Icarus can't
do. The clock now starts at 100 ns, once the supplies are up and 150 ns before the uncalibrated
current is read. The ten tt samples then ran without it.

## A schematic fault in a drawn block stopped reaching the rows
The planted comparator fault added a tenth Rr section to design/iq_comparator.sp and was caught by
comparator_trip. Once the comparator is simulated from its layout, the patched schematic no longer
matches the extraction, and signoff reported an error on every run instead of a failed row. A
schematic slip in a drawn block first shows as a mismatch with its layout, so the same patch now
sits in the comparator's own configuration and LVS catches it. The project configuration's second
circuit fault is in the top netlist, which stays a schematic: the input stabiliser tied to rf_in,
outside the DC block, which port_dc_in catches.

## The comparator model answered an old code in the pair bench
The first cal_pair bench found code 10000 instead of 00000 on some branches, always right after that
branch's comparator delay had dropped from 150 ns to 100 ns. The answer for the previous search's last
code was still settling under the old delay, and it landed after the new answer for the reset code. A
retarget of the model now cancels the answers still settling. cal_sar's bench only ever lengthened the
delay, so its counts are unchanged, 135 failures under the planted fault among them.

## The band sat above 40 GHz
S-parameters of the extracted amplifier peaked at 43.2 GHz at tt and at 45.0 to 45.5 GHz at the fast
corners, so S21 from 37 to 43 GHz fell to 8.8 dB at fast_hot, against the 9 dB of s21_band_min.
Lf1 and Lf2 move the band, and the chokes and the DC blocks barely do. Every attempt
below ran the sparam decks and the compression sweep with each corner's calibrated code held, on the
extracted stages.

- **Attempt 1, both stages moved down together.** Lf1 0.31 nH with Lf2 0.28 nH put the peak at
  41.2 GHz at tt, but at 39.2 GHz at slow_hot, and the compression at 6 dBm output there reached
  1.06 dB (Lf1 0.33 nH with Lf2 0.26 nH gave 1.00 dB). Below 40 GHz the rise of Cpi with drive tunes
  the amplifier further away instead of onto 40 GHz.
- **Attempt 2, the output stage further above the band.** With Lf1 at 0.35 nH, Lf2 of 0.20 nH left the
  output side's own mu at 0.967 at 40.5 GHz at tt and 0.930 at 44 GHz at fast_hot, and 0.22 nH left it
  at 1.004 at fast_hot.
- **Attempt 3, the driver alone moved down.** Lf1 0.39 nH with Lf2 0.24 nH put the peak at 41.0 GHz
  at tt, but S21 at 43 GHz at slow_hot fell to 8.98 dB, and Lf1 0.37 nH gave 0.99 dB of compression at
  slow_hot.

The stages are now staggered (Lf1 0.36 nH, Lf2 0.24 nH), and the stabilisers are 50 ohm at the input
and 60 ohm at mid, which lifts S21 by about 0.3 dB at slow_hot. The peak is at 41.7 GHz at tt, S21
from 37 to 43 GHz is at least 9.8 dB at every corner, and the compression at slow_hot is 0.94 dB.
A stabiliser of 50 ohm at mid as well left the output side's mu at 1.02 near 39 GHz at fast_hot.

## The extracted kit buffer made Icarus step back in time
With the controller's input and output cells taken from the kit buffer's drawn layout instead of its
schematic, the calibration bench at slow_hot reported a time reversal in Icarus in 8 of 10 runs, and
such a report voids the run. d_cosim runs the controller at each input event before ngspice has
accepted the step, and ngspice then rejected that step: at the clock's first edge, which met the end
of the supply ramp at 100 ns, and at the last decision. More Newton iterations (itl4) and 5 fF on
the bridge inputs did not help. Three changes made all 50 calibration runs of the two-stage amplifier
and all 10 of the variant run clean:

- the input bridge passes each input 200 ps after its crossing, once the buffer's edge is over,
- tx_en rises 20 ns after the supplies settle instead of ramping with them (the variant's run at
  fast_cold stepped back at its crossing at 51 ns),
- the clock starts 300 ns before the release, after the bias has started (with the clock from 150 ns
  every tt run stepped back at its first edge, inside the start-up transient).

## The settled wait before the reset release
Following the datasheet's reset rule adds 0.8 us to every calibration transient. At ngspice's
default step limit (0.2 ns, the print step) that cost 34 s a run at tt. A 1 ns limit gives the same
figures to five digits, because every clock and code edge is a breakpoint, and the run takes no
longer than the early release did.

## The variant's S21 at slow_hot with a half-fed pre-driver
The first pre-driver was a gemq_front on 16 feed units, half the driver's current, to save 5 mW
at 10.5 dBm output. Its gm margin left the variant at 12.6 dB at slow_hot against the 15 dB aim
(16.1 dB at tt). With 24 units the PAE at 10.5 dBm output was 13.4% and with 32 units 13.1%, and
S21 at slow_hot rose to 14.9 dB with 32. The pre-driver now runs on 32 units.

## The pre-driver compressed when tuned like the driver
With the driver's own network (Lf 0.36 nH, peak near 38 GHz) the pre-driver compressed by 0.33 to
0.37 dB of its own at 10.5 dBm output, and the variant by 1.03 to 1.07 dB. The rise of Cpi under
drive pulls a stage tuned below 40 GHz further away; in the two-stage amplifier the output stage,
tuned high, makes up for its driver. The pre-driver has its own network around the same drawn
cell, with Lf of 0.3 nH.

## The variant's compression at 8 dBm output at slow_hot
At slow_hot the variant compresses by 1.19 dB at 8 dBm output against the 1 dB aim. Each branch
gives 0.85 dB of its own there, since the two-stage amplifier already reads 0.94 dB at 6 dBm
output at that corner, and the pre-driver adds about 0.5 dB while it delivers about 0 dBm. Each
attempt below ran the drive sweep at slow_hot with the calibrated codes.

- **Attempt 1, the pre-driver on the driver's network.** Lf 0.36 nH with 32 feed units: the
  pre-driver compressed 0.33 dB of its own at 10.5 dBm output at tt, and the variant 1.03 dB there.
- **Attempt 2, the pre-driver tuned above 40 GHz.** Lf 0.3 nH: 1.19 dB at slow_hot, with the
  pre-driver at 0.55 dB of its own; 0.97 dB at 10.5 dBm output at tt.
- **Attempt 3, tuned further up.** Lf 0.27 nH gave 1.17 dB and 0.24 nH 1.14 dB at slow_hot, with the
  pre-driver still near 0.5 dB, and 0.24 nH left S11 at -8.1 dB at fast_cold against the -10 dB aim.

The tuning moved the pre-driver's own compression little. More current than its 32 feed units was
not tried, because the PAE at 10.5 dBm output at tt is 13.1% with them against the 13% aim. The row
stays open in signoff/pending with the design of attempt 2.

## The variant's bias rang after tx_en rose
A first turn-on row of the variant read the collector currents of the pre-driver and both output
stages after tx_en rose again and asked for them within 2% of their final values. At fast_hot they
overshot by 4 to 7% about 100 ns after the edge, and branch b's by 20% after 20 ns, and they still
moved by 0.7% 300 ns after it, so the row could not read a final value. A band on the collector
currents also says little about the gain, which the two-stage amplifier's turn-on row reads in tone
bursts. The row was dropped, and a tone-burst turn-on row for the variant stands in signoff/pending.

## CI time of the two configurations side by side
The clean-clone .ci/run of 83eeba5 took 50 min 6 s against the 30-minute aim. The load average,
sampled every 30 s and counted up to eight, adds up to about 22,300 core-seconds, 46 minutes of all
eight cores, and the cores stayed busy until the last six minutes, when the long single runs of the
two-stage amplifier (a drive sweep or a model fit at one corner, 14 to 19 minutes under that load)
ended. Sixteen copies of one calibration run at once took 2.7
times as long each as eight, so a second try held the variant to three cores and each short
configuration to one or two, and moved the project's longest rows first. That run took 57 min
29 s, and the controller's flow, slowed by the runs beside it, passed its 6-minute time-out. The
cores are shared as before, the rows keep their order, and the flow's time-out is 15 minutes. So set
up, the clean-clone run of 6ec57aa took 57 min 44 s with the same figures, on a machine that was
slower that hour (25,800 core-seconds), and the flow took 351 s in it. Cutting the time further
needs fewer runs than the specification's rows ask for, or cheaper ones. Cheaper ones came later:
the drive benches hold the code of a DC search and run only the drives that their figures read, for
1 ns, and the clean-clone run of 1370a5d took 23 min 51 s on a quiet machine with the mismatch and
recalibration rows added.

## A short reset decided before the comparator woke
A recalibration bench on the extracted cells calibrated at power-up, took tx_en low, gave a 20 ns
rst_n pulse 1 us later and raised tx_en after the search. At fast_hot the second search ended at
10000 instead of 01010, and the output stage ran 15.4% above target. With tx_en high, and at
slow_cold, the code repeated. With tx_en low after cal_done the
bias and the comparator are off, and the pulse wakes them only as rst_n falls. cal_sar took its
first decision 230 ns after the release, while cmp was still held low and the output stage still
starting, so bit 4 was kept. From standby cmp settled within 525 ns for inputs more than 0.4 LSB from
the trip. Both controllers now hold 10000 for 32 clocks after the reset synchroniser before the
trial of bit 4, so the first sample comes about 830 ns after the release. The same bench then
found the power-up code again at slow_cold and fast_hot, within 0.53%, for both tops.

## The drive rows on mismatch samples held another sample's code
Run on four mismatch samples at slow_hot, the compression bench gave 0.85 to 1.10 dB at 6 dBm output,
and the output stage's current at that drive spanned 14.2 to 19.9 mA. The code came from the
calibration deck, whose instances stand in another order than in the drive decks, and the kit draws
each instance's mismatch in the order of its deck. Each drive therefore held a code found for another
sample: slow_hot sample 1 idled at 16.3 mA with code 24 and sample 2 at 9.7 mA with code 12, where
the search in the drive decks' own order finds 11 and 23 and both idle within 1% of 12.5 mA. The
drive benches now find the code by cal_sar's search replayed at DC (gemq/sar.py) in the drive decks'
order. On their own samples compression at slow_hot spans 0.92 to 0.98 dB and the current at 6 dBm
15.9 to 16.1 mA (extracted stages, before the inductor model below). What still moves from sample to
sample is the driver's current, 9.6 to 11.9 mA at 6 dBm, which follows its own one-instance mirror.

## Each side of mid sat near mu of 1 at 1 GHz with the metal inductor model
With the chokes and Lf at their metal's DC resistance, the output side's own mu at 1 GHz fell from
1.04 to 1.007 at fast_cold, and the cascade's from 1.10 to 1.018. At 1 GHz both sides are passive
(S21 equals S12 within 0.1%), so mu stays above 1 and falls toward it as the Lf path loses its loss.
An R-C snubber of 5 ohm and 10 pF at the output choke's cold end, meant to add that loss back, gave
the choke a bypass and left the output side at mu of 0.81 near 7 GHz, so the cold ends keep no bypass.
A 50 ohm stabiliser at mid and an R-L shunt at n_out (100 ohm with 2 nH) moved mu at 1 GHz by less
than 0.001. Neither was kept.

## PAE at 6 dBm output at fast_hot
The margin aim of 11% misses at fast_hot, where the IP runs from 1.26 V with about the current that
it draws at tt. Each attempt ran the drive bench on the extracted stages with the code of the DC
search.

- **Attempt 1, headroom from the inductors' metal.** ind_q15 with a DC resistance of 2.4 ohm a nH
  and Q 15 at 40 GHz: compression at slow_hot fell from 0.93 to 0.82 dB, but PAE at fast_hot moved
  from 10.57% to 10.52%, since the headroom buys no current there. This is the design.
- **Attempt 2, less driver current.** Four and two units in the driver mirror's base chain instead of
  eight took 0.3 and 0.45 mA off the driver at fast_hot and 0.7 and 1.1 mA at slow_hot, where the
  base current is higher. PAE at fast_hot rose to 10.63% and 10.67%, while compression at slow_hot
  rose to 0.84 and 0.85 dB.
- **Attempt 3, a shallower class-AB bias.** With the code held 5 and 10 steps below the calibrated one
  at fast_hot (quiescent 10.9 and 9.2 mA), PAE rose to 10.91% and 11.24% with compression still at
  0.24 dB. Held 5 steps lower at slow_hot (11.1 mA), the compression there rose to 0.89 dB. A lower
  calibration target for every corner therefore trades the compression aim for the PAE aim.

The output array runs near cut-off at 6 dBm (its current falls to 0.6 mA at slow_hot and 1.4 mA at
fast_hot in each cycle, make load-lines), so its DC current at that drive is set by the current swing
that 6 dBm needs on its load line. The row stays open in signoff/pending with 10.52% at fast_hot.

## The variant's compression at 8 dBm output with the metal inductor model
A fourth attempt on this row: with the chokes at their metal's DC resistance the variant compresses
by 1.05 dB at slow_hot (1.19 dB before) with combiner2 and pre_feed as schematics, and by 1.03 dB
with them drawn (clean-clone sign-off run), each branch by 0.72 to 0.74 dB and the pre-driver by
0.48 dB of its own. A 2 ohm choke damper in the pre-driver instead of 5 ohm gave 1.13 dB. The row
stays open.
## The combiner's schematic fault stopped reaching the variant's rows
The planted fault isolation_no_cap takes the isolation MIM out of combiner2's schematic, and the
variant's combiner_isolation row caught it. Once combiner2 was drawn, its wire loads left the
schematic, so the patch no longer applied, and the variant's rows simulate the drawn cell, which a
schematic slip never reaches. The patch now follows the new schematic and is caught by LVS in
combiner2's own configuration. The variant's configuration takes the layout fault
isolation_cap_half instead, which its combiner_return_branch row catches at every corner.

## A test of an inductance in henries passed a wrong answer
A first known-answer test of the loop's inductance compared 35.2 pH against a figure 2% off, and
passed, because pytest.approx also accepts any difference under 1e-12 whatever the value. The
loop's tests compare picohenries instead.
