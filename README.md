# gemqbandamp

gemqbandamp is a two-stage 40 GHz power amplifier for the transmit chain of a Q-band satellite radio,
on IHP SG13G2 npn13G2 HBTs. Each stage is a common-emitter array inside a nested reactive feedback
(NeRF) network, after "A Nested Reactive Feedback Power Amplifier for Q-band Operation" (Kalantari,
Asbeck and Buckwalter), sections III and IV. The output stage's quiescent current is calibrated at
every power-up: a SAR controller trims a 5-bit current DAC until a comparator finds the array's own
collector current, sensed across Rs in the vcc_out feed, at 200 times the reference current.

## Block diagram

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

| Block | File | Function |
|---|---|---|
| nerf_driver | design/nerf_driver.sp | 4 x npn13G2 Nx=2 with Ci, Cf, Co, ballast, base stoppers and an Nx=1 mirror |
| nerf_output | design/nerf_output.sp | 8 x npn13G2 Nx=2, the same cell, mirror ratio 16 |
| bias_ref | design/bias_ref.sp | iref diode, PMOS feeds for both mirrors, cascoded reference leg, comparator bias |
| cal_dac | design/cal_dac.sp | 5-bit binary-weighted gate-switched PMOS DAC into the output mirror |
| iq_comparator | design/iq_comparator.sp | Rs and Rr from one rppd unit, two-stage comparator, output inverter |
| ind_q15 | design/ind_q15.sp | lumped inductor, Q of 15 at 40 GHz |
| gemq_pa | design/gemq_pa.sp | top: blocks, inductors, DC blocks, stabilisers, supply bypass |
| cal_sar | rtl/cal_sar.sv | SAR search after reset, then hold; d_cosim under Icarus in the benches |

## Results

Figures from `signoff run signoff/gemqbandamp.toml`, run by .ci/run on a clean clone, on the schematic
(no layout is drawn yet), at the five corners of the specification. The calibration rows hold for 10 mismatch samples at each
corner. The model, the controller's bench and flow, and the layout are not built yet, so no figure
here comes from the model or an extracted layout.

| Figure | Limit | tt | Worst, corner | Status |
|---|---|---|---|---|
| S21 at 40 GHz | at least 8 dB | 12.3 dB | 10.2 dB, slow_hot | met |
| S11 at 40 GHz | at most -6 dB | -11.7 dB | -11.0 dB, slow_hot | met |
| least mu, 1 to 100 GHz | above 1 | 1.20 | 1.17, fast_cold | met |
| gain compression at 6 dBm output | at most 1 dB | 0.61 dB | 1.35 dB, slow_hot | met at tt, missed at slow_hot and slow_cold (1.002 dB), listed in signoff/pending |
| PAE at 6 dBm output | at least 10% | 13.9% | 13.0%, fast_hot | met |
| output collector peak at the largest drive | reported | 1.88 V | 2.12 V, fast_cold | reported |
| quiescent current after calibration | within 8% | 2.4% | 3.2%, fast_hot sample 7 | met on 50 samples |
| quiescent current before calibration | reported | 15.4% | 26.5% | reported |
| quiescent DC power | at most 48 mW | 21.2 mW | | met |
| whole circuit, 40 GHz gain after self-calibration | at least 8 dB | 12.2 dB | 10.1 dB, slow_hot | met |

The start-up and slow-ramp rows came after that run. Their figures are from `signoff sim` of the
startup and calibration_ramp benches, on the schematic.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| bias settling after a 10 ns supply ramp | at most 1 us | 0.31 us | 0.38 us | 0.32 us | 0.31 us | 0.38 us | met |
| bias settling after a 100 us supply ramp | at most 1 us | 0 | 0 | 0 | 0 | 0 | met |
| quiescent current after calibration, 100 us ramp, rst_n released 1 us after it | within 8% | 1.2% | | | | | met, tt only |

The slow-ramp calibration found code 01111, the same code and error as the calibration bench's own
nominal run at tt.

## Ports

| Port | Dir | Description |
|---|---|---|
| rf_in, rf_out | inout | 50 ohm RF ports, DC blocked by 2 pF |
| vcc_drv | supply | driver collector feed |
| vcc_out | supply | output collector feed through Rs |
| vdd | supply | bias, DAC, comparator and controller, same voltage as the collectors |
| vss | ground | substrate and emitters |
| iref | in | 50 uA sourced into the pin |
| code4 to code0 | in | DAC code from cal_sar |
| cmp | out | high when the output stage runs above its threshold |
| clk, rst_n, cal_done | logic | 50 MHz clock, reset (the search starts on release), search finished |

rst_n must be held low for at least 1 us after vcc_drv, vcc_out and vdd have reached their final
levels within 1.14 to 1.26 V and iref its 50 uA. Nothing in the IP ties the reset to the supplies,
and a search that starts before the bias currents have settled holds a wrong code until the next reset. The startup bench finds every bias current within 1% of its final value at most
0.38 us after a 10 ns ramp (slow_cold) and already at the end of a 100 us ramp, so the rule keeps a
margin of 2.6 over that figure. A release while the supplies are still rising was not simulated.

RF drive must stay off from the release of rst_n until cal_done rises, and cal_done serves as the
transmit enable. The controller trims the DC current that it sees, so drive during the search sets the
quiescent current low by the DC rise that the drive causes. The compression bench prints the drive
that raises it by 1% (cal_drive_limit_dbm): -25.0 dBm available at fast_cold and -23.9 dBm at tt, on
the schematic in the same run as the results above.

## Tools

The project needs `signoff`, the project's sign-off command, with ngspice 45, Icarus Verilog, Yosys
and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is a
sign-off; SIGNOFF OPEN means that every failure is on the list in signoff/pending. Python packages
are in requirements.txt.

## Commands

Set up and run the main job, the whole-circuit bench at the typical corner:

    make main

Build everything, run `signoff run` on each configuration in signoff/, and run the tests:

    make check
