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

The IP is delivered as SPICE netlists (design/), the layout script of both stages (layout/), the
controller's RTL (rtl/cal_sar.sv), a Verilog-A model of one stage (model/nerf_stage.va) and, from
`make sweeps`, Touchstone files of the amplifier at each corner.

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
  within 1% of its final value at most 0.39 us after a 10 ns ramp (fast_hot).
- RF drive must be off from the release of rst_n until cal_done rises. The controller trims the DC
  current that it sees, and drive lifts that current. An available drive of -24.9 dBm (tt and
  slow_cold, the lowest) raises it by 1%.
- The search takes 52 clocks (1.04 us at 50 MHz) and the code then holds until the next reset. The
  tx_en reaches the bias without a register, so bias_on does not wait for a clock edge. Every
  bench kept the clock running after cal_done.
- iref must keep flowing while tx_en is low. A restart after iref was removed was not simulated.

## Electrical characteristics

Over the five corners of the specification: tt (1.2 V, 27 C), slow_cold and slow_hot (ss MOS,
worst-case resistors, capacitors and HBTs, 1.14 V, -40 C and 85 C), fast_cold and fast_hot (ff,
best case, 1.26 V). Typ is tt. Figures marked "extracted" simulate both NeRF stages from their
capacitance-only extraction and the rest of the circuit from its schematic, with the controller
running in d_cosim. Unless noted, they come from `signoff run signoff/gemqbandamp.toml`, run by
.ci/run on a clean clone of commit c72c656, which ended in SIGNOFF PASS.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|
| Gain S21 | 40 GHz, after calibration | 11.1 | 12.1 | 12.8 | dB | at least 8 | extracted |
| Input match S11 | 40 GHz | -13.7 | -13.4 | -11.2 | dB | at most -6 | extracted |
| Least mu-factor | 1 to 100 GHz | 1.09 | 1.10 | 1.12 | | above 1 | extracted |
| Gain compression | 6 dBm output, 40 GHz | 0.21 | 0.40 | 0.88 | dB | at most 1 | extracted |
| PAE | 6 dBm output, all supplies | 10.4 | 11.5 | 12.7 | % | at least 10 | extracted |
| OP1dB | 40 GHz | 5.97 | 8.35 | 10.13 | dBm | at least 8, stretch | model |
| PAE at OP1dB | 40 GHz | 12.2 | 19.2 | 25.8 | % | at least 15, stretch | model |
| Saturated output power | 40 GHz, +16 dBm available | 9.24 | 11.08 | 12.73 | dBm | | model, `make sweeps` |
| OP1dB across the band | 37 to 47 GHz | 3.88 | 6.05 to 8.97 | 10.49 | dBm | | model, `make sweeps` |
| Output collector peak | +2 dBm available | 1.63 | 1.81 | 1.98 | V | reported | extracted |
| Quiescent DC power | all supplies, after calibration | | 27.0 | | mW | at most 48 | extracted, tt only |
| Quiescent current error after calibration | 10 mismatch samples a corner | 0.06 | | 5.3 | % | within 8 | extracted |
| Quiescent current error before calibration | the same samples | 0.02 | | 31.3 | % | reported | extracted |
| Bias settling | after a 10 ns or 100 us supply ramp | 0 | 0.31 | 0.39 | us | at most 1 | extracted |
| Gain after power-up and self-calibration | 40 GHz, -15 dBm available | 11.1 | 12.1 | 12.7 | dB | at least 8 | extracted |
| Drive that lifts the quiescent current 1% | during the search | -24.9 | -24.9 | -22.8 | dBm | reported | extracted |
| Model against transistors | S21 at 40 GHz | 0.08 | 0.08 | 0.28 | dB | at most 1 | model |

The stretch goal on OP1dB is missed at both slow corners, where the model gives 6.69 dBm
(slow_cold) and 5.97 dBm (slow_hot), and the one on PAE at slow_hot, with 12.2%. Stretch rows gate
nothing. The
saturated output power is the largest output of the model's sweep to +16 dBm available. It and the
OP1dB across the band come from `make sweeps` on the same clean clone after its CI run, advanced to
commit 8fe96c6, which changes only a plot's axis. OP1dB falls with frequency at every corner, from
37 GHz to 47 GHz.

The controller's figures come from the same run: its cocotb testbench and reset tests found no
failure and no unknown output, and the routed block has no violation, with a worst slack of
0.349 ns at the slow Liberty corner (1.08 V, 125 C) and 0.116 ns at the fast one (1.32 V, -40 C),
both with a 5% derate and the flow's OpenRCX extraction.

## Calibration

The output array's own collector current is sensed by Rs (3.6 ohm, 112 rppd units) in the vcc_out
feed and compared with a reference leg that carries the current of iref through Rr, cut from the
same rppd unit. The fixed feed gives 67.5% of the target and the DAC adds 0 to 31 steps of 2.5%, a
trim range of 67.5% to 145%.

Before calibration the output-stage current spreads up to 31.3% from its target (fast_hot, sample
8), since the mirror and the array carry independent area draws. After calibration every one of the
50 samples lies within 5.3% (fast_hot, sample 3), against the specification's 8%. After a 100 us
supply ramp with rst_n released 1 us after the ramp's end, the error is 1.0% at tt.

![Quiescent current before and after calibration](datasheet/calibration.png)

## Stability

The least mu-factor between 1 and 100 GHz is 1.09 (fast_cold) for the amplifier, 1.07 for the
driver's side of mid alone and 1.04 for the output stage's side, each between 50 ohm ports. The
product of the two sides' reflections at mid stays at or below 0.45 where its phase is zero, with no
encirclement of the critical point. R-L stabilisers at the input and at mid, base stoppers and the
dampers at the cold ends of the chokes hold mu above 1 below 15 GHz.

The inductors are modelled with their 40 GHz series loss at every frequency. With the metal's DC
resistance instead, each side of mid fell to a mu of 0.55 near 7.5 GHz. An inductor whose Q rises
below 10 GHz therefore needs the low-frequency stability checked again.

## Start-up

Every bias current settles within 1% of its final value at most 0.39 us (fast_hot) after a 10 ns
supply ramp, and is there at the end of a 100 us ramp. The reset rule above keeps a margin of 2.6 over
that figure. A release of rst_n while the supplies are still rising was not simulated.

## Ruggedness

`make ruggedness` drives the calibrated amplifier at +2 dBm available into loads on the 2:1 and 3:1
VSWR circles at eight phases, at tt, fast_cold and fast_hot, on the extracted stages. The least mean
base current of any output unit stays positive in every case, down to 1.28 uA at fast_cold (3:1,
135 deg). The collector peaks reach 2.48 V (fast_cold, 3:1, 0 deg), beyond the npn13G2 model's valid
Vce range, which ends at 2.0 V, so those figures are extrapolations. The slow corners and mismatch were not run.
The full record is doc/ruggedness.md.

## Stage model

model/nerf_stage.va describes one stage by its network and a device: Ci, Cmu (Cf with the
base-collector capacitance) and Co around a base resistance, Cpi and a collector current
i0 + gm1 v + gm2 v^2 + gm3 v^3 of the base-emitter voltage v behind a transconductance delay, with
the series Lf and its 40 GHz loss (Q of 15) between the ports. Seen from the stage input through the
Ci-Cpi divider, each coefficient is scaled by (Ci/(Ci+Cpi))^k, as in equation (11) of section III.F
of the NeRF paper. Past the cubic's peak v is held, so the output saturates. It has no events and
builds with OpenVAF (`make model`).

The bench `model` fits every parameter at each corner from the stages' own runs in the same run: the
3-port Y of each drawn stage from 10 to 70 GHz with its terminals held at their resting voltages,
and a 40 GHz drive of each stage's side of the amplifier from 50 ohm into 50 ohm. The linear fit
weights frequencies near 40 GHz most. gm3 follows from the device current at the fundamental, left
at the collector once the fitted network's currents are taken out, and gm2 from the rise of the DC
collector current. The model amplifier is the top's own netlist with each stage and its Lf replaced
by the model and the bias network by the sense resistance of the same run. Its DC power adds the bias
network's own draw (1.7 mW at tt).

| Corner | S21, transistors (dB) | S21, model (dB) | Error (dB) | OP1dB (dBm) | PAE at OP1dB (%) |
|---|---|---|---|---|---|
| tt | 12.14 | 12.06 | 0.08 | 8.35 | 19.2 |
| slow_cold | 12.78 | 12.53 | 0.25 | 6.69 | 15.2 |
| slow_hot | 11.29 | 11.01 | 0.28 | 5.97 | 12.2 |
| fast_cold | 12.51 | 12.63 | 0.12 | 10.13 | 25.8 |
| fast_hot | 11.13 | 11.21 | 0.08 | 9.66 | 21.9 |

Fitted parameters at tt, with the drawn capacitors measured on lone copies in the same run:

| Parameter | Driver | Output stage | Unit |
|---|---|---|---|
| Ci, fitted (drawn) | 307 (205) | 290 (184) | fF |
| Cmu, fitted (Cf drawn) | 55.0 (36.0) | 49.4 (27.0) | fF |
| Co, fitted (drawn) | 304 (302) | 426 (423) | fF |
| Cpi | 126 | 145 | fF |
| Base resistance | 3.9 | 2.6 | ohm |
| Transconductance delay | 0.61 | 0.61 | ps |
| gm1 | 148 | 180 | mS |
| gm2 | 261 | 87 | mA/V^2 |
| gm3 | -498 | -518 | mA/V^3 |
| gm1 and gm3 seen from the input | 105, -177 | 120, -153 | mS, mA/V^3 |
| i0 | 8.68 | 12.37 | mA |
| Largest error of the Y fit at 40 GHz | 1.5 | 1.2 | % |

Ci comes out 1.5 to 1.9 times its drawn value. It stands for the whole input network, with the
stoppers, the ballasts and the array's distributed base. Co lands within 1% of its drawn value.
Against the transistors at tt, the model's output power stays within 0.35 dB over the transistors'
sweep (to +6 dBm available), and its OP1dB is 8.35 dBm against about 8.6 dBm interpolated from the
transistors' drive sweep of `make sweeps`. Its DC power rises less with drive, so its PAE near OP1dB
reads 1 to 2.5 points high (19.2% against about 17.8%).

## Layout

Both stages are drawn by layout/pa_core.py with the kit's npn13G2, cap_cmim and rppd PCells, and pass
the kit's DRC and LVS in their own sign-off configurations. Inductors, stabilisers, choke dampers,
DC blocks, Rs and the bias blocks lie outside the drawn core.

| Cell | Size | Area |
|---|---|---|
| nerf_driver | 141 x 49 um | 6920 um2 |
| nerf_output | 159 x 52 um | 8170 um2 |

![nerf_driver](nerf_driver.png)

![nerf_output](nerf_output.png)

## Curves

The curves come from `make datasheet` on the same clean clone after its CI run, at commit 8fe96c6.
It ran `make sweeps`
(the model's sweeps, and the transistors' S-parameters and drive sweep at every corner) and drew the
calibration spread from the CI run's values. The Touchstone files of the transistor amplifier from 1
to 100 GHz, written by scikit-rf, and the sweeps' CSV stay under build/sweeps.

S21 and S11 of the amplifier at the five corners, extracted stages, with the model at tt dashed:

![S-parameters](datasheet/sparameters.png)

Output power, gain and PAE at 40 GHz against available input power, transistors (dots) and model
(dashes):

![Power sweep](datasheet/power.png)

OP1dB from the model across the band:

![OP1dB across the band](datasheet/op1db_band.png)
