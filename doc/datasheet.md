# gemqbandamp: 40 GHz NeRF power amplifier with self-calibrated bias

gemqbandamp is a two-stage 40 GHz power amplifier for the transmit chain of a Q-band satellite
radio, on IHP SG13G2 npn13G2 HBTs. Each stage is a common-emitter array inside a nested reactive
feedback (NeRF) network, after "A Nested Reactive Feedback Power Amplifier for Q-band Operation"
(Kalantari, Asbeck and Buckwalter), sections III and IV. At every power-up a SAR controller trims a
5-bit current DAC until the output stage's own collector current, sensed across Rs in its feed,
stands at 250 times the reference current.

```
                 Lf1 (Q=15)                   Lf2 (Q=15)
          +-------/\/\/\--------+      +-------/\/\/\--------+
          |                     |      |                     |
rf_in -||-+--[ nerf_driver ]----+-mid--+--[ nerf_output ]----+-||- rf_out
               |    | Lc1       |R-L          |    | Lc2
               |    vcc_drv   (stab.)         |    vcc_s --[Rs]-- vcc_out
          bias_drv                       bias_out             |
               +--- bias_ref <-- iref        +--- cal_dac      +-- iq_comparator --cmp--> cal_sar
                       | ref_leg ---------------------------------^         code[4:0] |
                                               cal_dac <-------------------------------+
```

The IP is delivered as SPICE netlists (design/), the layout scripts of its five drawn blocks
(layout/), the controller's RTL (rtl/cal_sar.sv), a Verilog-A model of one stage
(model/nerf_stage.va) and, from `make sweeps`, Touchstone files of the amplifier at each corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in, rf_out | inout | 50 ohm RF ports, DC blocked by 2 pF |
| vcc_drv | supply | driver collector feed |
| vcc_out | supply | output collector feed through Rs (3.6 ohm) |
| vdd | supply | bias, DAC, comparator and controller |
| vss | ground | substrate and emitters |
| iref | in | 50 uA sourced into the pin |
| clk | in | 50 MHz calibration clock |
| rst_n | in | reset, active low; the search starts on its release |
| cal_done | out | high once the code is found and held |
| tx_en | in | bias of both stages on when high, standby when low; ignored until cal_done rises |
| code4 to code0, cmp | internal | DAC code from cal_sar, and the comparator's decision (high above target) |
| bias_on | internal | tx_en or not cal_done, from cal_sar to the bias blocks |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vcc_drv, vcc_out, vdd (one level) | 1.14 | 1.2 | 1.26 | V |
| Junction temperature range of the corners | -40 | 27 | 85 | C |
| iref | | 50 | | uA |
| clk | | 50 | | MHz |
| Source and load impedance | | 50 | | ohm |

## Rules of use

- iref must be a current of 50 uA into the pin. The output stage's quiescent current is 250 times the
  current that enters iref, 12.5 mA, and the driver's scales with it.
- rst_n must be held low for at least 1 us after vcc_drv, vcc_out and vdd have reached their final
  levels and iref its 50 uA. Nothing in the IP ties the reset to the supplies, and a search that
  starts before the bias has settled holds a wrong code until the next reset. Every bias current is
  within 1% of its final value at most 0.51 us after a 10 ns ramp (slow_cold). Every bench that
  calibrates follows this rule: the supplies and iref ramp over 100 ns and rst_n rises at 1.1 us.
- RF drive must be off from the release of rst_n until cal_done rises. The controller trims the DC
  current that it sees, and drive lifts that current. An available drive of -24.9 dBm (tt and
  slow_cold, the lowest) raises it by 1%.
- A later reset, with the supplies and iref settled, can be a low pulse on rst_n of at least 20 ns,
  with tx_en high or low. With tx_en low after cal_done the bias and the comparator are off, and
  they wake as rst_n falls.
- The search takes 84 clocks (1.68 us at 50 MHz) from the release of rst_n: two for the reset
  synchroniser, a wait of 32 while the bias and the comparator wake, then ten for each bit. The code
  then holds until the next reset. The search trims the current at the supply and temperature where
  it runs, and the held code does not follow them: a later change of temperature or supply within
  the operating range can take the output stage's current beyond 8% of its target, so a reset must
  follow such a change where that window is needed. The tx_en reaches the bias without a register,
  so bias_on does not wait for a clock edge. Every bench kept the clock running after cal_done.
- iref must keep flowing while tx_en is low. A restart after iref was removed was not simulated.

## Electrical characteristics

Over the five corners of the specification: tt (1.2 V, 27 C), slow_cold and slow_hot (ss MOS,
worst-case resistors, capacitors and HBTs, 1.14 V, -40 C and 85 C), fast_cold and fast_hot (ff,
best case, 1.26 V). Typ is tt. Figures marked "extracted" simulate every drawn block from its
capacitance-only extraction (the two NeRF stages, bias_ref, cal_dac and iq_comparator), the
inductor model and the top from their netlists, and the benches' kit buffer cells from the
capacitance-only extraction of the kit's own layout, with the controller running in d_cosim; signoff's own
table marks these rows as run on the configured netlists. Unless noted, they come from `signoff run
signoff/gemqbandamp.toml`, run by .ci/run on a clean clone of commit 1370a5d, which ended in SIGNOFF
OPEN with only the project's PAE aim at fast_hot open.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|
| Gain S21 | 40 GHz, after calibration | 11.3 | 12.9 | 13.8 | dB | at least 8 | extracted |
| Least gain S21 over the band | 37 to 43 GHz | 9.95 | 11.0 | 11.8 | dB | at least 9, the project's | extracted |
| Frequency of the largest S21 | | | 41.7 | | GHz | 39 to 42 at tt, the project's | extracted |
| Input match S11 | 40 GHz | -23.3 | -13.1 | -8.8 | dB | at most -6 | extracted |
| Least mu-factor | 1 to 100 GHz | 1.018 | 1.021 | 1.024 | | above 1 | extracted |
| Gain compression | 6 dBm output, 40 GHz | 0.23 | 0.43 | 0.82 | dB | at most 1; at most 0.85, the project's aim | extracted |
| Gain compression | the same, 5 mismatch samples at slow_hot | 0.80 | | 0.86 | dB | at most 1 | extracted |
| PAE | 6 dBm output, all supplies | 10.5 | 11.6 | 12.7 | % | at least 10; at least 11, the project's aim, open at fast_hot | extracted |
| PAE | the same, 5 mismatch samples at fast_hot | 10.03 | | 10.73 | % | at least 10 | extracted |
| OP1dB | 40 GHz | 6.30 | 8.63 | 10.55 | dBm | at least 8, stretch | model |
| PAE at OP1dB | 40 GHz | 12.0 | 18.2 | 23.5 | % | at least 15, stretch | model |
| Saturated output power | 40 GHz, +16 dBm available | 9.93 | 11.62 | 13.48 | dBm | | model, `make sweeps` |
| OP1dB across the band | 37 to 47 GHz | 4.64 | 6.62 to 9.44 | 11.04 | dBm | | model, `make sweeps` |
| Output collector peak | +2 dBm available | 1.75 | 1.97 | 2.20 | V | reported | extracted |
| Quiescent DC power | all supplies, after calibration | | 27.1 | | mW | at most 48 | extracted, tt only |
| Quiescent current error after calibration | 10 mismatch samples a corner, read at the corner of the search | 0.01 | | 4.11 | % | within 8 | extracted |
| Quiescent current error before calibration | the same samples, settled, the 100 ns before rst_n rises | 0.57 | | 34.5 | % | reported | extracted |
| Drift of that current over its window | the same samples | 0.001 | | 0.025 | % | at most 0.5, the project's | extracted |
| Bias settling | after a 10 ns or 100 us supply ramp | 0 | 0.38 | 0.51 | us | at most 1 | extracted |
| Gain after power-up and self-calibration | 40 GHz, -15 dBm available | 11.2 | 12.8 | 13.7 | dB | at least 8 | extracted |
| Drive that lifts the quiescent current 1% | during the search | -25.3 | -25.3 | -23.8 | dBm | reported | extracted |
| Standby current | tx_en low, vcc_drv, vcc_out and vdd | 0.55 | 0.67 | 3.56 | uA | at most 10 | extracted |
| Turn-on time | tx_en to gain within 1 dB of its final value | 20.8 | 30.8 | 40.8 | ns | at most 100 | extracted |
| Turn-off time | tx_en to gain 20 dB below its on value | 1.8 | 2.8 | 4.8 | ns | at most 20 | extracted |
| Gain change after ten tx_en toggles | 40 GHz, -15 dBm available | 0.0004 | 0.0004 | 0.008 | dB | at most 0.1 | extracted |
| Model against transistors | S21 at 40 GHz | 0.08 | 0.08 | 0.29 | dB | at most 1 | model |
| Model against transistors | PAE at the model's OP1dB | 0.13 | 0.13 | 0.77 | points | at most 1 | model |

The stretch goal on OP1dB is missed at both slow corners, where the model gives 7.15 dBm
(slow_cold) and 6.30 dBm (slow_hot), and the one on PAE at slow_hot, with 12.0%. Stretch rows gate nothing. The saturated output power is the largest output of the model's
sweep to +16 dBm available. It and the OP1dB across the band come from `make sweeps` on the same
clean clone after its CI run. OP1dB falls with frequency at every corner, from 37 GHz to 47 GHz.

At the crossings that the specification's ranges allow (doc/crossings.md, outside CI), each
block's shortest bench was run, and every row that those benches read holds but one of the
project's own: with slow HBTs and MOS against
fast resistors and capacitors at 1.14 V and 85 C, S21 from 37 to 43 GHz falls to 8.2 dB against 9 dB,
while S21 at 40 GHz is 10.0 dB.

Before calibration the current is read from 1.0 to 1.1 us, the last 100 ns before rst_n rises,
where the bias has settled. The bench prints the change of that current between the two halves of
the window as iq_uncal_drift.

The controller's figures come from the same run: its cocotb testbench and reset tests, with the
tests of the wait after the reset release, found no failure and no unknown output, and the routed
block has no violation, with a worst slack of 0.354 ns at the slow Liberty corner (1.08 V, 125 C)
and 0.118 ns at the fast one (1.32 V, -40 C), both with a 5% derate and the flow's OpenRCX
extraction.

The drive figures hold the code of the controller's search replayed at DC in the drive decks' own
instance order (gemq/sar.py), since the kit draws each instance's mismatch in the order of its
deck. At each corner that code is within one step of the code that the controller finds in d_cosim
(row trim_code_difference). On the 5 mismatch samples the output stage's current at 6 dBm stays
within 15.9 to 16.3 mA, and the spread of PAE follows the driver's own mirror (9.6 to 11.9 mA).

## Calibration

The output array's own collector current is sensed by Rs (3.6 ohm, 112 rppd units) in the vcc_out
feed and compared with a reference leg that carries the current of iref through Rr, cut from the
same rppd unit. The fixed feed gives 67.5% of the target and the DAC adds 0 to 31 steps of 2.5%, a
trim range of 67.5% to 145%.

Before calibration the output-stage current, read settled in the 100 ns before rst_n rises,
spreads up to 34.5% from its target (fast_hot, sample 3), since the mirror and the array carry
independent area draws; it moves by at most 0.025% between the two halves of that window. After
calibration every one of the 50 samples lies within 4.11% (tt, sample 8) at the corner where it
was calibrated, against the specification's 8%. After a 100 us supply ramp with rst_n released
1 us after the ramp's end, the error is 0.40% at tt.

![Quiescent current before and after calibration](datasheet/calibration.png)

### Recalibration

A reset after power-up runs the search again. With tx_en low after cal_done, the bias and the
comparator are off until rst_n falls. In runs outside the benches, with a code held on the DAC and
bias_on raised from standby, cmp settled within 525 ns of
bias_on rising for every input more than 0.4 LSB from the trip, and the output stage's current came
within 0.5% of its final value within 250 ns, at all five corners without mismatch. Nearer the trip
cmp took up to 670 ns, where a wrong decision costs at most one LSB. cal_sar therefore holds code
10000 for 32 clocks after the reset synchroniser before it starts the trial of bit 4, and the first
sample comes about 830 ns after the release.

The recalibration bench calibrates at power-up by the reset rule, takes tx_en low and gives a 20 ns
rst_n pulse 1 us later. tx_en rises again after the second search, and a second 20 ns pulse with
tx_en high starts a third search. The current is read 400 ns after tx_en rises and 130 ns after the
third cal_done. The first two rows come from the clean-clone sign-off run of 1370a5d, extracted,
one run a corner. The last comes from `signoff sim signoff/gemqbandamp.toml recalibration` on a
copy of commit f440d4a, whose inductor model still held its 40 GHz loss at DC.

| Corner | Error after the pulse from standby | Error after the pulse with tx_en high | Limit |
|---|---|---|---|
| slow_cold | 1.77% | 1.77% | within 8% |
| fast_hot | 2.52% | 2.51% | within 8% |
| fast_hot, no wait (f440d4a) | 15.4%, code 10000 | 0.52% | |

In every run the search after each pulse found the power-up code again. The last row is the same
bench with the wait set to zero: the first decision then came 230 ns after
the release instead of 870 ns, before cmp had risen, so bit 4 was kept. The other corners and
mismatch samples were not run on this bench.

## Stability

The least mu-factor between 1 and 100 GHz is 1.018 (fast_cold) for the amplifier, 1.040 for the
driver's side of mid alone and 1.007 for the output stage's side, each between 50 ohm ports, all at
fast_cold and all at 1 GHz, where both sides are passive (S21 equals S12 within 0.1%). The product of
the two sides' reflections at mid stays at or below 0.42 (slow_cold) where its phase is zero, with no
encirclement of the critical point. R-L stabilisers at the input and at mid, base stoppers and the
dampers at the cold ends of the chokes hold mu above 1 below 15 GHz.

Each inductor is modelled with Q of exactly 15 at 40 GHz and the DC resistance of the metal that
would draw it, 2.4 ohm a nH (TopMetal2, 10 um wide, 1.2 mm a nH, at 20 mohm a square); the rest of
its loss rises above a few GHz. Q is 3 at 1 GHz and 7 at 7.5 GHz.

![Q of the inductor model](inductor_q.png)

## Start-up

Every bias current settles within 1% of its final value at most 0.51 us (slow_cold) after a 10 ns
supply ramp, and is there at the end of a 100 us ramp. The reset rule above keeps a margin of 2 over
that figure. A release of rst_n while the supplies are still rising was not simulated.

## Transmit enable

Once cal_done is high, tx_en switches the bias of both stages off and on for burst operation, and
the code found at power-up is held through every toggle. cal_sar passes tx_en to the bias blocks as
bias_on (tx_en or not cal_done) without a register, so the bias stays on through the search whatever
tx_en does. With bias_on low:

- both mirror feeds are grounded and every leg of bias_ref on vdd and vcc_out stops,
- the DAC's units lose their gate voltage with vbp,
- the comparator's replica and inverters lose their header and cmp is held low.

The host's iref keeps flowing through bias_ref's input diode, which is closed on itself, so the NMOS
gate line keeps its level. At turn-on the start-up path drags vbp down until the unit current
appears, and the stages reach their gain within 1 dB 21 to 41 ns after tx_en rises. The gain is read
in 0.8 ns tone bursts at -15 dBm available, 20, 30, 40, 50, 60, 80, 100, 120, 200 and 300 ns after
the edge, the last two giving the final gain, so the figures are the end of the first burst from
which the gain stays in its band. Switched off, the amplifier's gain falls to -21.2 dB (tt) within
2 to 5 ns.

| Figure | tt | Worst, corner | Limit |
|---|---|---|---|
| Standby current of vcc_drv, vcc_out and vdd, 1 us after tx_en falls | 0.67 uA | 3.56 uA, fast_hot | at most 10 uA |
| Turn-on time | 30.8 ns | 40.8 ns, slow_cold | at most 100 ns |
| Turn-off time | 2.8 ns | 4.8 ns, slow_hot | at most 20 ns |
| Gain after ten toggles against the gain before them | 0.0008 dB | 0.012 dB, fast_hot | at most 0.1 dB |
| Change of the held code over the toggles | 0 | 0 | 0 |

The standby figure leaves out iref, which stays the host's. The toggles are 100 ns low and 100 ns
high. Each figure holds at every corner without mismatch; none was run on mismatch samples.

## Ruggedness

`make ruggedness` drives the calibrated amplifier at +2 dBm available into loads on the 2:1 and 3:1
VSWR circles at eight phases, at tt, fast_cold and fast_hot, and the high-power variant at -2 dBm
available at fast_cold and fast_hot, on the extracted stages (commits ca04566 and c235222). The
least mean base current of any output unit stays positive in every case, down to 1.30 uA in the
two-stage amplifier (fast_cold, 2:1, 135 deg) and 1.40 uA in the variant (fast_cold, 3:1, 180 deg,
branch a). The collector peaks reach 2.70 V and 2.76 V at fast_cold, beyond the npn13G2 model's valid
Vce range, which ends at 2.0 V, so those figures are extrapolations. With the inductors' metal DC
resistance the collectors sit about 65 mV higher than before, and the peaks rose from 2.48 V. The slow
corners and mismatch were not run. The full record is doc/ruggedness.md.

## Stage model

model/nerf_stage.va describes one stage by its network and a device: Ci, Cmu (Cf with the
base-collector capacitance) and Co around a base resistance, Cpi and a collector current
i0 + gm1 v + gm2 v^2 + gm3 v^3 of the base-emitter voltage v behind a transconductance delay, with
the series Lf between the ports, with its loss at 40 GHz (Q of 15). Seen from the stage input through the
Ci-Cpi divider, each coefficient is scaled by (Ci/(Ci+Cpi))^k, as in equation (11) of section III.F
of the NeRF paper. Past the cubic's peak v is held, so the output saturates. An envelope node holds
the mean of v^2 before the clamp, over a 100 ps time constant, and a DC collector current
dc1 A + dc2 A^2 on its amplitude A supplies the rise of the supply current that the held cubic
leaves out. It has no events and builds with OpenVAF (`make model`).

The bench `model` fits every parameter at each corner from the stages' own runs in the same run: the
3-port Y of each drawn stage from 10 to 70 GHz with its terminals held at their resting voltages,
and a 40 GHz drive of each stage's side of the amplifier from 50 ohm into 50 ohm. The linear fit
weights frequencies near 40 GHz most. gm3 follows from the device current at the fundamental, left
at the collector once the fitted network's currents are taken out, gm2 from the rise of the DC
collector current, and dc1 and dc2 (neither below zero) from what is left of that rise once gm2 v^2
is clamped as in the model. The model amplifier is the top's own netlist with each stage and its Lf replaced
by the model and the bias network by the sense resistance of the same run. Its DC power adds the bias
network's own draw (1.7 mW at tt).

| Corner | S21, transistors (dB) | S21, model (dB) | Error (dB) | OP1dB (dBm) | PAE at OP1dB, model (%) | PAE there, transistors (%) |
|---|---|---|---|---|---|---|
| tt | 12.89 | 12.81 | 0.08 | 8.63 | 18.2 | 18.4 |
| slow_cold | 12.95 | 12.68 | 0.26 | 7.15 | 15.0 | 15.6 |
| slow_hot | 11.25 | 10.97 | 0.29 | 6.30 | 12.0 | 12.3 |
| fast_cold | 13.79 | 13.96 | 0.17 | 10.55 | 23.5 | 23.3 |
| fast_hot | 12.27 | 12.40 | 0.12 | 10.55 | 23.1 | 22.3 |

The transistors' PAE comes from three 40 GHz drives of the transistor amplifier in the same run,
1.5 dB either side of the model's drive for its OP1dB and at it, interpolated to the model's OP1dB
output power.

Fitted parameters at tt, with the drawn capacitors measured on lone copies in the same run:

| Parameter | Driver | Output stage | Unit |
|---|---|---|---|
| Ci, fitted (drawn) | 306 (205) | 289 (184) | fF |
| Cmu, fitted (Cf drawn) | 55.0 (36.0) | 49.4 (27.0) | fF |
| Co, fitted (drawn) | 304 (302) | 426 (423) | fF |
| Cpi | 126 | 145 | fF |
| Base resistance | 3.9 | 2.6 | ohm |
| Transconductance delay | 0.61 | 0.61 | ps |
| gm1 | 149 | 181 | mS |
| gm2 | 268 | 103 | mA/V^2 |
| gm3 | -403 | -474 | mA/V^3 |
| gm1 and gm3 seen from the input | 105, -143 | 120, -139 | mS, mA/V^3 |
| dc1, dc2 | 0.84, 0 | 11.1, 0 | mA/V, mA/V^2 |
| i0 | 8.68 | 12.67 | mA |
| Largest error of the Y fit at 40 GHz | 1.5 | 1.2 | % |

Ci comes out 1.5 to 1.9 times its drawn value. It stands for the whole input network, with the
stoppers, the ballasts and the array's distributed base. Co lands within 1% of its drawn value.
Without the DC term the model's PAE near OP1dB read 1 to 2.5 points above the transistors, because
its DC current stopped rising once v was held at the cubic's peak. With it the two agree within
0.77 points at every corner (fast_hot).

## Layout

Seven blocks are drawn with the kit's PCells and pass the kit's DRC and LVS in their own sign-off
configurations, each with one row on the block alone at tt, slow_hot and fast_cold: the two stages
(layout/pa_core.py), bias_ref, cal_dac and iq_comparator (layout/bias_ref.py, layout/cal_dac.py,
layout/iq_comparator.py), and the variant's pre_feed and combiner2 (layout/pre_feed.py,
layout/combiner2.py). The inductors, stabilisers, choke dampers and DC blocks lie outside the
drawn core. The matched devices of the calibration blocks are placed in common centroid with
dummies: the iref copies and their cascodes in bias_ref, the DAC's 31 units from one unit cell,
Rs and Rr as one interdigitated rppd array, and the comparator's input pair, top sources and mirror.

| Cell | Size | Area | Row of its own configuration | Worst over 10 samples at three corners |
|---|---|---|---|---|
| nerf_driver | 141 x 49 um | 6920 um2 | array over mirror current, 17.65 to 18.44 | no mismatch run |
| nerf_output | 159 x 52 um | 8170 um2 | array over mirror current, within its band at each corner | no mismatch run |
| bias_ref | 169 x 164 um | 27770 um2 | reference leg over pin current, within 1.5% | -0.46% |
| cal_dac | 87 x 57 um | 4930 um2 | differential nonlinearity, at most 0.5 LSB | 0.12 LSB |
| iq_comparator | 198 x 251 um | 49530 um2 | trip point above 250 times iref, -2.7 to 4.3% | 3.08% |
| pre_feed | 159 x 25 um | 3930 um2 | feed current over a four-unit vbp diode's, 7.72 to 8.06 | no mismatch run |
| combiner2 | 28 x 19 um | 538 um2 | combiner loss, isolation and return loss with its arms | no mismatch run |

![nerf_driver](nerf_driver.png)

![nerf_output](nerf_output.png)

![bias_ref](bias_ref.png)

![cal_dac](cal_dac.png)

![iq_comparator](iq_comparator.png)

![pre_feed](pre_feed.png)

![combiner2](combiner2.png)

## Curves

The curves come from `make datasheet` on the same clean clone of commit 1370a5d after its CI run, with
benches/sweeps.py as of commit b7b1c7c (its code from the DC search). It
ran `make sweeps` (the model's sweeps, and the transistors' S-parameters and drive sweep at every
corner, 17 minutes with five runs at a time) and drew the calibration spread from the CI run's
values. The Touchstone files of the transistor amplifier from 1
to 100 GHz, written by scikit-rf, and the sweeps' CSV stay under build/sweeps.

S21 and S11 of the amplifier at the five corners, extracted blocks, with the model at tt dashed:

![S-parameters](datasheet/sparameters.png)

Output power, gain and PAE at 40 GHz against available input power, transistors (dots) and model
(dashes):

![Power sweep](datasheet/power.png)

OP1dB from the model across the band:

![OP1dB across the band](datasheet/op1db_band.png)

## High-power variant

gemq_pa_hp puts a pre-driver, a two-way splitter, two branches and a two-way combiner between rf_in
and rf_out. Each branch is the two-stage amplifier's RF path with its own bias, DAC and comparator,
calibrated at power-up to 250 times its own reference current by one of the two searches in
cal_pair. The combiner joins the branches through a 0.2 nH arm each into a MIM shunt at rf_out, and
an rppd in series with a MIM between the branch ports absorbs the odd mode. The splitter is the same
network reversed. The pre-driver is the drawn driver cell with a network of its own, fed from
branch a's bias.

```
                                   +--[ gemq_front ]--[ gemq_back ]--+  branch a
rf_in --[ pre-driver ]--< splitter |   gemq_bias a (iref_a, cmp_a)   | combiner >-- rf_out
         nerf_driver               +--[ gemq_front ]--[ gemq_back ]--+  branch b
         pre_feed on vbp of a          gemq_bias b (iref_b, cmp_b)
```

### Ports

| Port | Direction | Description |
|---|---|---|
| rf_in, rf_out | inout | 50 ohm RF ports, DC blocked by 2 pF |
| vcc_drv | supply | collector feed of the pre-driver and both drivers |
| vcc_out | supply | collector feed of both output stages, each through its own Rs (3.6 ohm) |
| vdd | supply | bias, DACs, comparators and controller |
| vss | ground | substrate and emitters |
| iref_a, iref_b | in | 50 uA sourced into each pin, one for each branch |
| clk, rst_n, tx_en, cal_done | logic | as for gemq_pa; cal_done rises when both searches are done |
| code_a, code_b, cmp_a, cmp_b, bias_on | internal | each branch's DAC code and comparator decision, and one bias enable from cal_pair |

The rules of use of gemq_pa apply, with both reference currents present before rst_n is released.
tx_en switches both branches and the pre-driver together.

### Characteristics

Aims of the project's own, from `signoff run signoff/gemqbandamp_hp.toml` in the same clean-clone
run of commit 1370a5d, which ended in SIGNOFF OPEN with one aim pending. Every block but the
inductor model is simulated from its capacitance-only extraction, pre_feed and combiner2 included.
Both branches are calibrated by cal_pair in d_cosim before each small-signal figure is read, and the
drive rows hold the codes of the DC search. Each transistor run of the variant costs about three of
the two-stage amplifier's, so the rows run where the conditions say.

| Parameter | Conditions | Min | Typ | Max | Unit | Aim |
|---|---|---|---|---|---|---|
| Gain S21 | 40 GHz, five corners | 15.2 | 18.0 | 18.9 | dB | at least 15 |
| Input match S11 | 40 GHz, five corners | -13.9 | -13.2 | -12.2 | dB | at most -10 |
| Least mu-factor | 1 to 100 GHz | 1.045 | 1.057 | 1.072 | | above 1 |
| Odd-mode loop gain at phase zero | branch nodes of splitter and combiner, 1 to 100 GHz | 0.75 | 0.75 | 0.77 | | below 1, no encirclement |
| Loop gain, pre-driver to splitter | 1 to 100 GHz | 0.44 | 0.47 | 0.49 | | below 1, no encirclement |
| Gain compression | 8 dBm output; tt, slow_hot, fast_hot | 0.24 | 0.45 | 1.03 | dB | at most 1, pending at slow_hot |
| Gain compression | 10.5 dBm output, tt | | 0.85 | | dB | at most 1 |
| PAE | 10.5 dBm output, all supplies, tt | | 13.2 | | % | at least 13 |
| Output collector peak | largest drive; tt, slow_hot, fast_hot | 1.70 | 2.03 | 2.17 | V | reported |
| Least output unit base current | largest drive; tt, slow_hot, fast_hot | 5.5 | 8.6 | 8.7 | uA | positive |
| Quiescent current error after calibration | each branch, 3 samples at tt, slow_hot and fast_cold, read at the corner of the search | 0.71 | | 2.86 | % | within 8 |
| Quiescent current error after a 20 ns reset | from standby and with tx_en high, slow_cold and fast_hot | 1.77 | | 2.52 | % | within 8 |
| Quiescent DC power | all supplies, after calibration, tt | | 65.4 | | mW | at most 75 |
| Gain after power-up and calibration of both branches | 40 GHz, tt | | 17.7 | | dB | at least 15 |
| Standby current | tx_en low, tt and fast_hot | | 0.90 | 7.0 | uA | at most 20 |
| combiner2: loss | 40 GHz, equal in-phase drive, five corners | 0.29 | 0.29 | 0.30 | dB | at most 0.4 |
| combiner2: odd-mode rejection | 40 GHz, five corners | 26.3 | 28.3 | 31.5 | dB | at least 15 |
| combiner2: return loss, common port | 40 GHz, five corners | -32.4 | -32.4 | -25.5 | dB | at most -15 |
| combiner2: return loss, worse branch port | 40 GHz, five corners | -33.4 | -27.5 | -20.8 | dB | at most -15 |

At slow_hot the variant compresses by 1.03 dB at 8 dBm output: each branch gives 0.72 to 0.74 dB
of its own there and the pre-driver 0.48 dB. The aim stays open. Its turn-on time read in tone
bursts and cal_pair's routed flow are not built yet. cal_pair's cocotb bench and reset test found no
failure and no unknown output in the same run.

A 20 ns rst_n pulse after calibration, from standby or with tx_en high, found the power-up codes
again in both branches (table above). With the inductors' 40 GHz loss at DC the same bench gave
0.25% and 0.53% (`signoff sim signoff/gemqbandamp_hp.toml recalibration` on commit f440d4a, on the
schematic, one run a corner). With the wait set to zero,
both branches settled at 10000 at fast_hot after the pulse from standby, 15.4% above target.
