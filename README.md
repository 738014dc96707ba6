# gemqbandamp

gemqbandamp is a two-stage 40 GHz power amplifier for the transmit chain of a Q-band satellite radio,
on IHP SG13G2 npn13G2 HBTs. Each stage is a common-emitter array inside a nested reactive feedback
(NeRF) network, after "A Nested Reactive Feedback Power Amplifier for Q-band Operation" (Kalantari,
Asbeck and Buckwalter), sections III and IV. The output stage's quiescent current is calibrated at
every power-up: a SAR controller trims a 5-bit current DAC until a comparator finds the array's own
collector current, sensed across Rs in the vcc_out feed, at 250 times the reference current. Once
calibrated, tx_en turns the bias of both stages off and on for burst operation, in about 40 ns at
worst and with under 4 uA drawn in standby, while the code holds.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, operating conditions, rules of
use, electrical characteristics over the corners and the main curves.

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
| bias_ref | design/bias_ref.sp | iref diode, PMOS feeds for both mirrors, cascoded reference leg, comparator bias, standby switches, drawn |
| cal_dac | design/cal_dac.sp | 5-bit binary-weighted gate-switched PMOS DAC into the output mirror, drawn |
| iq_comparator | design/iq_comparator.sp | Rs (3.6 ohm) and Rr from one rppd unit, two-stage comparator, output inverter, standby header, drawn |
| ind_q15 | design/ind_q15.sp | lumped inductor, Q of 15 at 40 GHz |
| gemq_pa | design/gemq_pa.sp | top: blocks, inductors, DC blocks, stabilisers, choke dampers, supply bypass |
| cal_sar | rtl/cal_sar.sv | SAR search after reset, then hold; passes tx_en to the bias as bias_on once done; d_cosim under Icarus in the benches |
| nerf_stage | model/nerf_stage.va | Verilog-A model of one stage for OpenVAF, fitted at each corner by the bench model |

## Layout

Five of the six analog blocks are drawn; only the lumped inductor stays a model. Each drawn block has
a configuration of its own in signoff/, where DRC and LVS run and one row holds the block alone at
tt, slow_hot and fast_cold. Every row of the project's configuration simulates the drawn blocks from
their capacitance-only extraction.

The two stages are drawn by layout/pa_core.py with the kit's npn13G2, cap_cmim and rppd PCells.
Each array sits in one row with its mirror and the mirror's base ballast in the middle, Ci under the
rf_in bus and the collectors on the col bus, both on TopMetal2, and Co with the rf_out pad above the
middle of the row. The 2 pF bypass of the mirror node is at the left end. Inductors, the stabilisers,
the choke dampers and the DC blocks stay outside the drawn core.

bias_ref is drawn by layout/bias_ref.py as a stack of device rows with their wiring on Metal2 and
vertical Metal3 trunks at the left. The input copies (xn_in, xn_ref and xn_unit) are 13 fingers of
7 by 7 um in one common-centroid row with a dummy at each end, and their cascodes follow the same
order in two rows below. The two feeds, the four vbp diodes and the comparator's tail source are 64
units of the same PMOS in a point-symmetric array of four rows of sixteen. The vbp filter, the
start-up and the standby devices sit beside the arrays.

cal_dac is drawn by layout/cal_dac.py. Its 31 current units sit in a common-centroid array of four
rows of eight, where the one spare place holds a dummy, inside a ring of dummy units with gate,
source and drain on vdd. The gate switches and inverters sit in one row for each bit, left of the
array, and out leaves it on 2.4 um Metal2 bars and a 2 um Metal3 trunk.

iq_comparator is drawn by layout/iq_comparator.py. Rs and Rr are one array of 148 rppd units
(2 x 2.86 um) in four rows of 37, inside a ring of 86 dummies whose ends are tied to vcc_out. The
nine Rr sections are whole columns spread symmetrically among the 28 Rs columns, so both resistors
share one centroid. A TopMetal2 comb over the array takes vcc_out to the top bar and vcc_s to the
bottom bar. Below the array, seven rows hold the top sources in pieces of 100 um (ABBA, BAAB, BAAB,
ABBA), the folded cascode, the input pair (two pieces a side, ABBA), the bias, the mirror and the
output and standby devices.

Magic extracts every MOS finger as a device of its own, and leaves a net on every rppd body that only
wiring capacitance holds. With that netlist one comparator run took 110 s instead of 3 s and one
calibration run 11 minutes instead of 40 s. `make extract` therefore hands every configuration
Magic's netlist of each calibration block reduced by gemq/extraction.py: parallel fingers that share
all four nets and the length become one device named after its schematic device, and each floating
net is removed by the star-mesh transform, which is exact for capacitors. signoff checks that the
reduced netlist matches the schematic and holds at least half of Magic's capacitance; it holds
99% (bias_ref), 100% (cal_dac) and 92% (iq_comparator). The metal resistance of the Rs buses is not
simulated, since extraction is capacitance only.

| Cell | Size | Area |
|---|---|---|
| nerf_driver | 141 x 49 um | 6920 um2 |
| nerf_output | 159 x 52 um | 8170 um2 |
| bias_ref | 169 x 164 um | 27770 um2 |
| cal_dac | 87 x 57 um | 4930 um2 |
| iq_comparator | 198 x 251 um | 49530 um2 |

![nerf_driver](doc/nerf_driver.png)

![nerf_output](doc/nerf_output.png)

![bias_ref](doc/bias_ref.png)

![cal_dac](doc/cal_dac.png)

![iq_comparator](doc/iq_comparator.png)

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
| slack_slow_ns | worst setup, recovery, hold or removal slack at the slow corner | at least 0 | 0.350 ns |
| slack_fast_ns | the same at the fast corner | at least 0 | 0.117 ns |

The values come from the clean-clone sign-off run of the Results below, where the flow took 160 s on
two threads from an empty build folder, beside the other benches. Both corners are timed with the flow's one nominal RC
extraction, not with a maximum-RC and a minimum-RC one.

| Port | Constraint |
|---|---|
| clk | 20 ns period, uncertainty 0.25 ns for setup and 0.05 ns for hold |
| cmp, rst_n | 0 to 4 ns after the mean clock arrival at the registers, asynchronous, each into a two-stage synchroniser |
| code, cal_done | 0 to 4 ns before the mean clock arrival, 10 fF load |
| tx_en, bias_on | the same budgets; the path between them is one gate with no register |

## Results

Figures from `signoff run signoff/gemqbandamp.toml`, run by .ci/run on a clean clone of commit
30995ab, at the five corners of the specification. The two NeRF stages, bias_ref, cal_dac and
iq_comparator are simulated from their capacitance-only extraction; the inductor model and the top
are simulated from their netlists, and the controller runs in d_cosim. The calibration rows hold
for 10 mismatch samples at each corner. All six configurations ended in SIGNOFF PASS: gemqbandamp
with every row met and its three planted faults caught, and the five drawn blocks' own
configurations with DRC clean, LVS matched, their rows met and the planted faults of cal_dac,
iq_comparator and the stages caught. The whole of .ci/run took 29 minutes 47 seconds. Only the rows
marked "model" come from the Verilog-A model.

| Figure | Limit | tt | Worst, corner | Status |
|---|---|---|---|---|
| S21 at 40 GHz | at least 8 dB | 12.2 dB | 11.1 dB, fast_hot | met, extracted |
| S11 at 40 GHz | at most -6 dB | -13.5 dB | -11.2 dB, fast_cold | met, extracted |
| least mu, 1 to 100 GHz | above 1 | 1.10 | 1.09, fast_cold | met, extracted |
| least mu of the driver side of mid | above 1 | 1.08 | 1.07, fast_cold | met, extracted |
| least mu of the output side of mid | above 1 | 1.05 | 1.04, fast_cold | met, extracted |
| gain compression at 6 dBm output | at most 1 dB | 0.39 dB | 0.88 dB, slow_hot | met, extracted |
| PAE at 6 dBm output | at least 10% | 11.5% | 10.4%, fast_hot | met, extracted |
| output collector peak at the largest drive | reported | 1.81 V | 1.98 V, fast_cold | reported |
| least output unit base current at the largest drive | positive | 17.0 uA | 5.6 uA, fast_cold | met, extracted |
| bias settling after a 10 ns or 100 us supply ramp | at most 1 us | 0.38 us | 0.51 us, slow_cold, 10 ns | met |
| quiescent current after calibration | within 8% | | 3.85%, slow_hot sample 4 | met on 50 samples |
| quiescent current before calibration | reported | | 59.6%, slow_hot sample 3 | reported, read in a transient |
| quiescent current after a 100 us ramp, rst_n 1 us after it | within 8% | 1.4% | | met, tt only |
| quiescent DC power | at most 48 mW | 27.3 mW | | met |
| whole circuit, 40 GHz gain after self-calibration | at least 8 dB | 12.1 dB | 11.1 dB, fast_hot | met, extracted |
| driver y21 magnitude over its critical transconductance | at least 1 | 2.89 | 2.43, slow_hot | met, extracted |
| output stage y21 magnitude over its critical transconductance | at least 1 | 4.39 | 3.50, slow_hot | met, extracted |
| comparator trip above 250 times iref | -2.7 to 4.3% | | -1.24 to 2.91%, 50 samples | met, extracted |
| standby current with tx_en low | at most 10 uA | 0.66 uA | 3.55 uA, fast_hot | met, extracted |
| turn-on time to 1 dB of the final gain | at most 100 ns | 30.8 ns | 40.8 ns, slow_cold | met, extracted |
| turn-off time to 20 dB below the on gain | at most 20 ns | 2.8 ns | 4.8 ns, slow_hot | met, extracted |
| gain after ten tx_en toggles | within 0.1 dB | 0.0004 dB | 0.0099 dB, fast_hot | met, extracted |
| held code over the toggles | unchanged | 0 | 0 | met, extracted |
| S21 at 40 GHz, model against transistors | within 1 dB | 0.08 dB | 0.27 dB, slow_hot | met, model |
| PAE at OP1dB, model against transistors | within 1 point | 0.01 | 0.58, slow_cold | met, model |
| OP1dB at 40 GHz | at least 8 dBm, stretch | 8.36 dBm | 5.97 dBm, slow_hot | missed at the slow corners, model |
| PAE at OP1dB | at least 15%, stretch | 17.3% | 11.5%, slow_hot | missed at the slow corners, model |
| failed checks of the controller's testbench | 0 | 0 | | met, RTL |
| unknown outputs after reset | 0 | 0 | | met, RTL |
| violations of the routed controller | 0 | 0 | | met, routed |
| worst slack, slow and fast Liberty corners | at least 0 | | 0.350 ns, 0.117 ns | met, routed |

The five drawn blocks' own rows, from the same run:

| Configuration | Row | Limit | Range over its corners |
|---|---|---|---|
| bias_ref | reference leg over pin current | within 1.5% | -0.46 to 0.29%, 30 samples |
| cal_dac | worst differential nonlinearity | at most 0.5 LSB | 0.05 to 0.12 LSB, 30 samples |
| iq_comparator | trip above 250 times iref | -2.7 to 4.3% | -1.04 to 3.08%, 30 samples |
| nerf_driver | array over mirror current | 17.0 to 19.4 | 17.65 to 18.44 |
| nerf_output | array over mirror current | a band at each corner | 20.40 (tt), 19.15 (slow_hot), 21.43 (fast_cold) |

The calibration target is 250 times the current that enters iref, 12.5 mA, since the output stage
grew to ten units for compression at the slow corners. The driver and output stage compress by
0.34 dB and 0.66 dB of their own at slow_hot. The load-mismatch sweep (doc/ruggedness.md, extracted
stages) and the crossings of the specification's ranges (doc/crossings.md) are recorded outside CI,
from earlier commits that each record names, and were not rerun with the calibration blocks drawn or
the transmit enable in place.

Planted faults, each a patch applied to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/output_cf_size.patch | output stage's Cf drawn at the size of Ci | s21_40ghz, every corner |
| tests/faults/stabiliser_dc_path.patch | input stabiliser tied to rf_in, outside the DC block | port_dc_in, every corner |
| tests/faults/early_decision.patch | each bit decided one clock early | logic_bench |
| tests/faults/collector_via.patch | no Via1 under the collector stacks, every collector open | LVS of nerf_driver and nerf_output |
| tests/faults/dac_unit_gate.patch | one unit of bit 3 on bit 2's gate line | LVS of cal_dac |
| tests/faults/reference_extra_section.patch | a tenth Rr section in the comparator's schematic | LVS of iq_comparator |

## Stage model

model/nerf_stage.va describes one NeRF stage by Ci, Cmu, Co and the series Lf with its 40 GHz loss,
around a device with a base resistance, Cpi and a collector current i0 + gm1 v + gm2 v^2 + gm3 v^3
behind a transconductance delay. The divider of Ci and Cpi scales each coefficient by
(Ci/(Ci+Cpi))^k as seen from the stage input, as in section III.F of the NeRF paper. The command
bench `model` fits every parameter at each corner from the stages' own runs (their 3-port Y from 10
to 70 GHz and a 40 GHz drive of each side of the amplifier), places both models in the top's own
network and compares S21 at 40 GHz with the transistor amplifier of the same run. An envelope node
holds the mean of v^2 before the cubic is clamped, and a DC collector current on its amplitude, fitted
with both coefficients at least zero, carries the rise of the supply current with drive. The bench
also drives the transistor amplifier 1.5 dB either side of the model's drive for its OP1dB, and
compares the PAE there. It prints s21_error_db, op1db_dbm, pae_op1db_pct and pae_error_pts with the
fitted parameters. The model amplifier's
transient takes under half a second, so `make sweeps` runs the long sweeps on it. The fit and the
model netlist are in gemq/stagemodel.py, with tests in tests/test_stagemodel.py. The datasheet lists
the fitted parameters and the agreement at each corner.

The planted fault tests/faults/output_cf_size.patch draws the output stage's Cf at the size of its
Ci. The fault entry rebuilds the layout, and s21_40ghz catches it at every corner (3.8 to 7.97 dB
against at least 8). In a trial run at tt the same patch moved the model's OP1dB from 8.35 to
3.75 dBm, while the model still followed the transistors' S21 within 0.2 dB.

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
| reset_from_unknown_inputs | clk, rst_n, cmp and tx_en unknown at power-up: no X or Z on code, cal_done or bias_on at any sampled clock from the assertion of rst_n, through the search and 40 clocks after it, with tx_en driven high from the release |
| reset_with_running_clock | the same with the clock running and rst_n, cmp and tx_en unknown before the reset |
| bias_enable | bias_on high through reset and the search while tx_en moves at seeded random times (and the search still finds its code), then equal to tx_en within the time step of each of 200 toggles with the code and cal_done held, and high again once rst_n falls |

The specification gives about 1 us for the search, and we hold it to 1.1 us. The command bench
logic prints failures (failed checks of the six testbench tests, row logic_bench) and
unknown_after_reset (unknown output bits in the reset tests, row logic_reset). It exits non-zero
when the RTL does not compile, a simulation fails, or a results file is missing, garbled or holds
other tests than expected. A test that stops on an error outside its own checks counts as garbled.

The planted fault tests/faults/early_decision.patch decides each bit one clock early, on cmp
sampled 140 ns after the code change. With the 100 ns comparator it still finds every code, so the
150 ns comparator, the clock count and the sampling-edge checks are what catch it. In
`signoff run --only faults` it gave failures = 135 (search_codes 60, search_time 6,
reset_mid_search 24, cmp_near_edge 45) against 0 on the clean copy. The bench takes about 3 s.

## Tools

The project needs `signoff`, the project's sign-off command, with ngspice 45, OpenVAF, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the IHP SG13G2 kit under
$PDK_ROOT. Only a
last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failure is
on the list in signoff/pending. Python packages, cocotb and matplotlib among them, are in
requirements.txt.

## Commands

Set up and run the main job, the whole-circuit bench at the typical corner:

    make main

Build everything, run `signoff run` on each configuration in signoff/, and run the tests:

    make check

Run the controller's cocotb testbench and reset tests alone, into build/logic:

    make logic

Place and route the controller into build/flow and time it at both corners:

    make flow

Draw the five blocks into build/layout, reduce the extracted netlists of the three calibration
blocks into build/extracted, and render the pictures into doc/:

    make layout
    make extract
    make layout-png

Two longer runs stay outside CI and write their own records: each block's shortest bench at the
crossings of the specification's ranges (doc/crossings.md), and the load-mismatch sweep at full
drive (doc/ruggedness.md):

    make crossings
    make ruggedness

The model's sweeps at every corner (gain, output power and PAE against drive into saturation at
40 GHz, S21 and S11 from 1 to 100 GHz, OP1dB from 37 to 47 GHz), with the transistors' drive sweep
and S-parameters, go to build/sweeps as CSV, and the amplifier's S-parameters at each corner as a
Touchstone file in build/sweeps/touchstone. A corner whose run fails is listed in
build/sweeps/status.txt, and the target fails. It takes about 15 minutes with five runs at a time:

    make sweeps

The datasheet's plots in doc/datasheet are drawn from build/sweeps and the sign-off run's values,
each made first where it is missing:

    make datasheet
