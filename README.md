# gemqbandamp

gemqbandamp is a two-stage 40 GHz power amplifier for the transmit chain of a Q-band satellite radio,
on IHP SG13G2 npn13G2 HBTs. Each stage is a common-emitter array inside a nested reactive feedback
(NeRF) network, after "A Nested Reactive Feedback Power Amplifier for Q-band Operation" (Kalantari,
Asbeck and Buckwalter), sections III and IV. The output stage's quiescent current is calibrated at
every power-up: a SAR controller trims a 5-bit current DAC until a comparator finds the array's own
collector current, sensed across Rs in the vcc_out feed, at 250 times the reference current.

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
| nerf_driver | design/nerf_driver.sp | 8 x npn13G2 Nx=2 with Ci, Cf, Co, ballast, base stoppers and an Nx=1 mirror, drawn |
| nerf_output | design/nerf_output.sp | 10 x npn13G2 Nx=2, the same cell, mirror ratio 20, drawn |
| bias_ref | design/bias_ref.sp | iref diode, PMOS feeds for both mirrors, cascoded reference leg, comparator bias |
| cal_dac | design/cal_dac.sp | 5-bit binary-weighted gate-switched PMOS DAC into the output mirror |
| iq_comparator | design/iq_comparator.sp | Rs (3.6 ohm) and Rr from one rppd unit, two-stage comparator, output inverter |
| ind_q15 | design/ind_q15.sp | lumped inductor, Q of 15 at 40 GHz |
| gemq_pa | design/gemq_pa.sp | top: blocks, inductors, DC blocks, stabilisers, choke dampers, supply bypass |
| cal_sar | rtl/cal_sar.sv | SAR search after reset, then hold; d_cosim under Icarus in the benches |

## Layout

The two stages are drawn by layout/pa_core.py with the kit's npn13G2, cap_cmim and rppd PCells.
Each array sits in one row with its mirror and the mirror's base ballast in the middle, Ci under the
rf_in bus and the collectors on the col bus, both on TopMetal2, and Co with the rf_out pad above the
middle of the row. The 2 pF bypass of the mirror node is at the left end. Inductors, the stabilisers,
the choke dampers, the DC blocks, Rs and the bias blocks stay outside the drawn core. Every row of the
sign-off simulates the stages from their capacitance-only extraction, and each stage also has a
configuration of its own (signoff/nerf_driver.toml, signoff/nerf_output.toml) where DRC and LVS run.

| Cell | Size | Area |
|---|---|---|
| nerf_driver | 141 x 49 um | 6920 um2 |
| nerf_output | 159 x 52 um | 8170 um2 |

![nerf_driver](doc/nerf_driver.png)

![nerf_output](doc/nerf_output.png)

## Controller layout

cal_sar is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2) from flow/config.mk and the constraints in flow/cal_sar.sdc. The flow repairs against
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together. flow/run.sh starts from
an empty build/flow every time, and then times the routed block once for each corner, with only
that corner's Liberty loaded, the 5% early and late derate, and the flow's own OpenRCX extraction
(6_final.spef). The bench `flow` prints the figures.

| Figure | Counts | Limit | Value |
|---|---|---|---|
| route_violations | the detailed router's last DRC count and the nets that check_antennas flags on the routed wires | 0 | 0 |
| slack_slow_ns | worst setup, recovery, hold or removal slack at the slow corner | at least 0 | 0.349 ns |
| slack_fast_ns | the same at the fast corner | at least 0 | 0.116 ns |

The values come from `signoff sim signoff/gemqbandamp.toml flow --corner tt` on an empty build
folder, which took about 70 s on two threads. They have not yet been part of a whole `signoff run`.
Both corners are timed with the flow's one nominal RC extraction, not with a maximum-RC and a
minimum-RC one.

| Port | Constraint |
|---|---|
| clk | 20 ns period, uncertainty 0.25 ns for setup and 0.05 ns for hold |
| cmp, rst_n | 0 to 4 ns after the mean clock arrival at the registers, asynchronous, each into a two-stage synchroniser |
| code, cal_done | 0 to 4 ns before the mean clock arrival, 10 fF load |

## Results

Figures from `signoff run signoff/gemqbandamp.toml`, run by .ci/run on a clean clone of commit
7178e25, at the five corners of the specification. The two NeRF stages are simulated from their
capacitance-only extraction; bias_ref, cal_dac, iq_comparator, the inductor model and the top are
simulated from their schematics, and the controller runs in d_cosim. The calibration rows hold for
10 mismatch samples at each corner. In the same run signoff/nerf_driver.toml and
signoff/nerf_output.toml ended in SIGNOFF PASS (DRC clean, LVS matched, bias-ratio rows met, planted
layout fault caught), and gemqbandamp in SIGNOFF OPEN, with only the model, the controller's bench
and its flow on the pending list. No figure here comes from the model.

| Figure | Limit | tt | Worst, corner | Status |
|---|---|---|---|---|
| S21 at 40 GHz | at least 8 dB | 12.1 dB | 11.1 dB, fast_hot | met, extracted stages |
| S11 at 40 GHz | at most -6 dB | -13.4 dB | -11.2 dB, fast_cold | met, extracted stages |
| least mu, 1 to 100 GHz | above 1 | 1.10 | 1.09, fast_cold | met, extracted stages |
| least mu of the driver side of mid | above 1 | 1.08 | 1.07, fast_cold | met, extracted stages |
| least mu of the output side of mid | above 1 | 1.05 | 1.04, fast_cold | met, extracted stages |
| gain compression at 6 dBm output | at most 1 dB | 0.40 dB | 0.88 dB, slow_hot | met, extracted stages |
| PAE at 6 dBm output | at least 10% | 11.5% | 10.4%, fast_hot | met, extracted stages |
| output collector peak at the largest drive | reported | 1.81 V | 1.98 V, fast_cold | reported |
| least output unit base current at the largest drive | positive | 16.9 uA | 5.5 uA, fast_cold | met, extracted stages |
| bias settling after a 10 ns or 100 us supply ramp | at most 1 us | 0.31 us | 0.39 us, fast_hot, 10 ns | met |
| quiescent current after calibration | within 8% | | 5.3%, fast_hot sample 3 | met on 50 samples |
| quiescent current before calibration | reported | | 31.3% | reported |
| quiescent current after a 100 us ramp, rst_n 1 us after it | within 8% | 1.0% | | met, tt only |
| quiescent DC power | at most 48 mW | 27.0 mW | | met |
| whole circuit, 40 GHz gain after self-calibration | at least 8 dB | 12.1 dB | 11.1 dB, fast_hot | met, extracted stages |
| driver y21 magnitude over its critical transconductance | at least 1 | 2.89 | 2.43, slow_hot | met, extracted stages |
| output stage y21 magnitude over its critical transconductance | at least 1 | 4.39 | 3.50, slow_hot | met, extracted stages |

The calibration target is 250 times the current that enters iref, 12.5 mA, since the output stage
grew to ten units for compression at the slow corners. The driver and output stage compress by
0.34 dB and 0.66 dB of their own at slow_hot. The load-mismatch sweep (doc/ruggedness.md, extracted
stages) and the crossings of the specification's ranges (doc/crossings.md) are recorded outside CI.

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
and a search that starts before the bias currents have settled holds a wrong code until the next
reset. The startup bench finds every bias current within 1% of its final value at most 0.39 us
after a 10 ns ramp (fast_hot) and already at the end of a 100 us ramp, so the rule keeps a margin of
2.6 over that figure. A release while the supplies are still rising was not simulated.

RF drive must stay off from the release of rst_n until cal_done rises, and cal_done serves as the
transmit enable. The controller trims the DC current that it sees, so drive during the search sets the
quiescent current low by the DC rise that the drive causes. The compression bench prints the drive
that raises it by 1% (cal_drive_limit_dbm): -24.9 dBm available at tt and slow_cold, the lowest, in
the same run as the results above.

## Controller testbench

The cocotb testbench in benches/logic runs rtl/cal_sar.sv in Icarus with a 50 MHz clock, around a
model of the analog loop. In the model, cmp is high when the code is at or above a threshold code,
and it follows every code change after a settling delay. Every test counts its failed checks and
goes on after a failure. The two reset tests each start from power-up in a simulation of their own.

| Test | Checks |
|---|---|
| search_codes | the found code (the threshold less one, within 0 to 31) and the order of trial codes, for thresholds 0 to 32, with the comparator answering 100 ns and 150 ns after each code change |
| search_time | cal_done exactly 52 clocks after rst_n rises (two synchroniser clocks, then ten for each bit), and within 1.1 us |
| hold_after_done | code and cal_done unchanged over 2000 clocks while cmp takes 0, 1, X or Z at seeded random times |
| reset_mid_search | 24 resets at seeded random times during and after the search: code 10000 and cal_done low while rst_n is low, then a correct search |
| cmp_near_edge | one answer landing 50, 20 or 5 ps before or after its sampling edge, or on it: no unknown code, and the decision taken on the sampling edge, SETTLE clocks after the code change |
| reset_from_unknown_inputs | clk, rst_n and cmp unknown at power-up: no X or Z on code or cal_done at any sampled clock from the assertion of rst_n, through the search and 40 clocks after it |
| reset_with_running_clock | the same with the clock running and rst_n and cmp unknown before the reset |

The specification gives about 1 us for the search, and we hold it to 1.1 us. The command bench
logic prints failures (failed checks of the first five tests, row logic_bench) and
unknown_after_reset (unknown output bits in the reset tests, row logic_reset). It exits non-zero
when the RTL does not compile, a simulation fails, or a results file is missing, garbled or holds
other tests than expected. A test that stops on an error outside its own checks counts as garbled.

The planted fault tests/faults/early_decision.patch decides each bit one clock early, on cmp
sampled 140 ns after the code change. With the 100 ns comparator it still finds every code, so the
150 ns comparator, the clock count and the sampling-edge checks are what catch it. In
`signoff run --only faults` it gave failures = 135 (search_codes 60, search_time 6,
reset_mid_search 24, cmp_near_edge 45) against 0 on the clean copy. The bench takes about 3 s.

## Tools

The project needs `signoff`, the project's sign-off command, with ngspice 45, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. Only a
last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failure is
on the list in signoff/pending. Python packages are in requirements.txt.

## Commands

Set up and run the main job, the whole-circuit bench at the typical corner:

    make main

Build everything, run `signoff run` on each configuration in signoff/, and run the tests:

    make check

Run the controller's cocotb testbench and reset tests alone, into build/logic:

    make logic

Place and route the controller into build/flow and time it at both corners:

    make flow

Draw both stages into build/layout, and render their pictures into doc/:

    make layout
    make layout-png

Two longer runs stay outside CI and write their own records: each block's shortest bench at the
crossings of the specification's ranges (doc/crossings.md), and the load-mismatch sweep at full
drive (doc/ruggedness.md):

    make crossings
    make ruggedness
