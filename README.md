# gemqbandamp

gemqbandamp is a two-stage 40 GHz power amplifier for the transmit chain of a Q-band satellite radio,
on IHP SG13G2 npn13G2 HBTs. Each stage is a common-emitter array inside a nested reactive feedback
(NeRF) network, after "A Nested Reactive Feedback Power Amplifier for Q-band Operation" (Kalantari,
Asbeck and Buckwalter), sections III and IV. The output stage's quiescent current is calibrated at
every power-up: a SAR controller trims a 5-bit current DAC until a comparator finds the array's own
collector current, sensed across Rs in the vcc_out feed, at 250 times the reference current. Once
calibrated, tx_en turns the bias of both stages off and on for burst operation, in about 40 ns at
worst and with under 4 uA drawn in standby, while the code holds.

A second top, the high-power variant gemq_pa_hp, puts a pre-driver before two such amplifiers and
joins them in an on-chip two-way combiner, with one calibration search for each branch. Its rows are
aims of the project's own; the specification's limits bind the two-stage amplifier.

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
| ind_q15 | design/ind_q15.sp | lumped inductor, Q of 15 at 40 GHz, DC resistance of its metal |
| gemq_pa | design/gemq_pa.sp | top: blocks, inductors, DC blocks, stabilisers, choke dampers, supply bypass |
| cal_sar | rtl/cal_sar.sv | SAR search after reset, then hold; passes tx_en to the bias as bias_on once done; d_cosim under Icarus in the benches |
| nerf_stage | model/nerf_stage.va | Verilog-A model of one stage for OpenVAF, fitted at each corner by the bench model |

## Results

Figures from `signoff run signoff/gemqbandamp.toml`, run by .ci/run on a clean clone of commit
1370a5d, at the five corners of the specification. signoff's own table marks every row as run on
the configured netlists: the two NeRF stages, bias_ref, cal_dac and iq_comparator from their
capacitance-only extraction, the inductor model as a model file, the top from its netlist, and the
kit's sg13g2_buf_1, which the benches put between the controller and the analog pins, from the
capacitance-only extraction of the kit's own layout; the controller runs in d_cosim. The calibration
rows hold for 10 mismatch samples at each corner, and the drive rows for 5 samples at the corner
that binds each. The configuration ended in SIGNOFF OPEN: every locked row is met and every planted
fault caught, and the one row open is the project's own aim of 11% PAE at fast_hot (see Large-signal
margin). Only the rows marked "model" come from the Verilog-A model.

| Figure | Limit | tt | Worst, corner | Status |
|---|---|---|---|---|
| S21 at 40 GHz | at least 8 dB | 12.9 dB | 11.3 dB, slow_hot | met, extracted |
| S11 at 40 GHz | at most -6 dB | -13.1 dB | -8.8 dB, slow_hot | met, extracted |
| least mu, 1 to 100 GHz | above 1 | 1.021 | 1.018, fast_cold | met, extracted |
| least mu of the driver side of mid | above 1 | 1.040 | 1.040, fast_cold | met, extracted |
| least mu of the output side of mid | above 1 | 1.008 | 1.007, fast_cold | met, extracted |
| frequency of the largest S21 | 39 to 42 GHz, tt | 41.7 GHz | | met, extracted |
| least S21 from 37 to 43 GHz | at least 9 dB | 11.0 dB | 9.95 dB, slow_hot | met, extracted |
| gain compression at 6 dBm output | at most 1 dB | 0.43 dB | 0.82 dB, slow_hot | met, extracted |
| the same, 5 mismatch samples | at most 1 dB | | 0.86 dB, slow_hot sample 1 | met, extracted |
| the same, aim with margin | at most 0.85 dB | 0.43 dB | 0.82 dB, slow_hot | met, extracted |
| PAE at 6 dBm output | at least 10% | 11.6% | 10.5%, fast_hot | met, extracted |
| the same, 5 mismatch samples | at least 10% | | 10.03%, fast_hot sample 3 | met, extracted |
| the same, aim with margin | at least 11% | 11.6% | 10.5%, fast_hot | open, extracted |
| output collector peak at the largest drive | reported | 1.97 V | 2.20 V, fast_cold | reported |
| least output unit base current at the largest drive | positive | 15.0 uA | 4.4 uA, fast_cold | met, extracted |
| DC search's code against the controller's | within 1 code | 0 | 1, slow_cold and fast_hot | met, extracted |
| bias settling after a 10 ns or 100 us supply ramp | at most 1 us | 0.38 us | 0.51 us, slow_cold, 10 ns | met, extracted |
| quiescent current after calibration, read at the corner of the search | within 8% | | 4.11%, tt sample 8 | met on 50 samples, extracted |
| quiescent current before calibration, settled | reported | | 34.5%, fast_hot sample 3 | reported on 50 samples |
| drift of that current over its 100 ns window | at most 0.5% | | 0.025%, fast_hot sample 6 | met on 50 samples, extracted |
| quiescent current after a 100 us ramp, rst_n 1 us after it | within 8% | 0.40% | | met, tt only, extracted |
| quiescent current after a 20 ns reset from standby | within 8% | | 2.52%, fast_hot | met at slow_cold and fast_hot, extracted |
| quiescent current after a 20 ns reset with tx_en high | within 8% | | 2.51%, fast_hot | met at slow_cold and fast_hot, extracted |
| quiescent DC power | at most 48 mW | 27.1 mW | | met, extracted |
| whole circuit, 40 GHz gain after self-calibration | at least 8 dB | 12.8 dB | 11.2 dB, slow_hot | met, extracted |
| driver y21 magnitude over its critical transconductance | at least 1 | 2.89 | 2.43, slow_hot | met, extracted |
| output stage y21 magnitude over its critical transconductance | at least 1 | 4.39 | 3.50, slow_hot | met, extracted |
| comparator trip above 250 times iref | -2.7 to 4.3% | | -1.24 to 2.91%, 50 samples | met, extracted |
| standby current with tx_en low | at most 10 uA | 0.67 uA | 3.56 uA, fast_hot | met, extracted |
| turn-on time to 1 dB of the final gain | at most 100 ns | 30.8 ns | 40.8 ns, slow_cold | met, extracted |
| turn-off time to 20 dB below the on gain | at most 20 ns | 2.8 ns | 4.8 ns, slow_hot | met, extracted |
| gain after ten tx_en toggles | within 0.1 dB | 0.0004 dB | 0.008 dB, fast_hot | met, extracted |
| held code over the toggles | unchanged | 0 | 0 | met, extracted |
| S21 at 40 GHz, model against transistors | within 1 dB | 0.08 dB | 0.29 dB, slow_hot | met, model |
| PAE at OP1dB, model against transistors | within 1 point | 0.13 | 0.77, fast_hot | met, model |
| OP1dB at 40 GHz | at least 8 dBm, stretch | 8.63 dBm | 6.30 dBm, slow_hot | missed at the slow corners, model |
| PAE at OP1dB | at least 15%, stretch | 18.2% | 12.0%, slow_hot | missed at slow_hot, model |
| failed checks of the controller's testbench | 0 | 0 | | met, RTL |
| unknown outputs after reset | 0 | 0 | | met, RTL |
| violations of the routed controller | 0 | 0 | | met, routed |
| worst slack, slow and fast Liberty corners | at least 0 | | 0.354 ns, 0.118 ns | met, routed |

The band rows are the project's own: the largest S21 of the cascade, sampled every 0.5 GHz and
interpolated, lies at 41.7 GHz at tt, and S21 stays at or above 9.95 dB from 37 to 43 GHz at every
corner (slow_hot). The uncalibrated current is read over the 100 ns before rst_n rises, 1 us after
the supplies settle as the datasheet's reset rule asks, so its spread is that of the mirror and the
array alone. The least mu falls at 1 GHz, the edge of the band, where both sides of mid are passive
(S21 equals S12 within 0.1%): with the inductors' metal DC resistance the Lf path loses the loss that
held mu at 1.10 there before.

The drawn blocks' own rows, from the same run, each configuration with DRC and LVS clean and
ending in SIGNOFF PASS:

| Configuration | Row | Limit | Range over its corners |
|---|---|---|---|
| bias_ref | reference leg over pin current | within 1.5% | -0.46 to 0.29%, 30 samples |
| cal_dac | worst differential nonlinearity | at most 0.5 LSB | 0.05 to 0.12 LSB, 30 samples |
| iq_comparator | trip above 250 times iref | -2.7 to 4.3% | -1.04 to 3.08%, 30 samples |
| nerf_driver | array over mirror current | 17.0 to 19.4 | 17.65 to 18.44 |
| nerf_output | array over mirror current | a band at each corner | 20.40 (tt), 19.15 (slow_hot), 21.43 (fast_cold) |
| combiner2 | loss, isolation, return loss of the common and branch ports | 0.4 dB, 15 dB, -15 dB, -15 dB | 0.29 to 0.30 dB, 27.1 to 30.4 dB, -32.4 to -25.5 dB, -33.4 to -21.0 dB |
| combiner2 | isolation and branch return loss with 63.7 pH in the isolation loop | 15 dB, -15 dB | 19.5 to 19.8 dB, -34.3 to -20.9 dB |
| pre_feed | feed current over a four-unit vbp diode's | 7.72 to 8.06 | 7.84 (slow_hot) to 7.94 (fast_cold) |

The calibration target is 250 times the current that enters iref, 12.5 mA. The recalibration rows
come from benches/recalibration.sp: after the power-up search, tx_en falls and a 20 ns rst_n pulse
starts a second search from standby, then tx_en rises and a second pulse starts a third with the
bias on. Both find the power-up code again at slow_cold and fast_hot, because the controller waits
32 clocks after the release before its first trial (see Calibration sequence); without the wait the
search from standby ends at 10000 at fast_hot, 15.4% above target (signoff sim of f440d4a).

### Large-signal margin

The drive benches (compression, model, ruggedness, load lines) hold the code that the controller's
search finds, replayed at DC: each trial code is held on the code cells, the operating point
settles, and the bit is cleared where the buffered cmp reads high (gemq/sar.py). The search runs in
a deck whose instances stand in the drive decks' order, because the kit draws each instance's
mismatch in the order of its deck, and a code found in the calibration deck belongs to another
sample. That mistake had made the output stage's current at 6 dBm look as if it followed the code
(14.2 to 19.9 mA on four samples at slow_hot, design review R46). On the samples' own codes it spans
15.9 to 16.1 mA, and what still moves from sample to sample is the driver's current (9.6 to 11.9 mA
at fast_hot), which follows the driver's one-instance mirror. The sparam bench runs both searches at
each corner, and the row trim_code_difference holds them within one code. Each drive runs only
the grid levels that a figure reads (the small-signal pair, the largest, and the neighbours of each
crossing) for 1 ns. On the design of e5e14e9 the new bench gave the old one's figures within
0.008 dB and 0.01 points at slow_hot and fast_hot (signoff sim of both benches), in a fifth of its
time.

The inductor model ind_q15 keeps a Q of exactly 15 at 40 GHz and takes its DC resistance from
the metal of a drawn spiral: TopMetal2 10 um wide and 1.2 mm long a nH at 20 mohm a square, which
covers the kit's 15 mohm worst-case sheet heated to 85 C, 2.4 ohm a nH. The rest of the 40 GHz loss
sits in an R-L section that sets in above a few GHz, so Q is 3 at 1 GHz and 7 at 7.5 GHz, against
0.4 and 2.8 with the 40 GHz loss at every frequency (doc/inductor_q.png, `make inductor-q`). The
chokes now drop 0.7 and 1.4 ohm instead of 4.7 and 10 ohm, which lifts the output collector by about
65 mV and the driver's by 90 mV at slow_hot. Compression at 6 dBm output there fell from 0.93 dB
to 0.82 dB, and every stability row still holds (mu at least 1.018, each side 1.007, at fast_cold).

`make load-lines` plots each array's collector current against its voltage over one cycle at 6 dBm
output (doc/stage_sizing.md). The output array reaches cut-off first at slow_hot and fast_hot, with
its trough 0.10 V and 0.23 V above the knee. The driver reaches neither limit. So the output
stage's DC current at 6 dBm is the one that its current swing needs, and PAE at fast_hot, where the
IP draws its tt current from 1.26 V, stays near 10.5%. Three attempts on it are recorded in
doc/failures.md, and the 11% aim stays open at that corner.

The driver and output stage compress by 0.29 dB and 0.57 dB of their own at slow_hot.

The load-mismatch sweep (doc/ruggedness.md) and the crossings of the specification's ranges
(doc/crossings.md) were rerun on both tops with this design outside CI, and each record names its
runs. Into 2:1 and 3:1 loads the least output unit base current stays positive, 1.30 uA in the
two-stage amplifier and 1.40 uA in the variant, both at fast_cold, while the collector peaks reach
2.70 and 2.76 V, beyond the model's 2.0 V. At the crossings every row that the shortest benches
read holds, the rows held at tt only aside, but two of the project's own, both with slow transistors and fast passives at 1.14 V and
85 C: the two-stage amplifier's least S21 from 37 to 43 GHz (8.2 dB against 9 dB) and the
variant's S21 at 40 GHz (13.6 dB against 15 dB). Both stand in signoff/pending.

Planted faults, each a patch applied to a copy, from the same run:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/output_cf_size.patch | output stage's Cf drawn at the size of Ci | s21_40ghz at four corners (2.81 dB at slow_hot); fast_cold reads 8.53 dB |
| tests/faults/stabiliser_dc_path.patch | input stabiliser tied to rf_in, outside the DC block | port_dc_in, every corner |
| tests/faults/early_decision.patch | each bit decided one clock early | logic_bench (209 failed checks) |
| tests/faults/no_wake_wait.patch | no wait after the reset release | logic_bench (190 failed checks) |
| tests/faults/isolation_no_cap.patch | the combiner's isolation rppd without its series MIM, in the schematic | LVS of combiner2 |
| tests/faults/isolation_cap_half.patch | combiner2's isolation MIM drawn at half its area | LVS of combiner2, and combiner_return_branch of the variant |
| tests/faults/collector_via.patch | no Via1 under the collector stacks, every collector open | LVS of nerf_driver and nerf_output |
| tests/faults/dac_unit_gate.patch | one unit of bit 3 on bit 2's gate line | LVS of cal_dac |
| tests/faults/reference_extra_section.patch | a tenth Rr section in the comparator's schematic | LVS of iq_comparator |

## Commands

Set up and run the main job, the whole-circuit bench at the typical corner:

    make main

Build everything, run `signoff run` on each configuration in signoff/, and run the tests:

    make check

Run the high-power variant's whole-circuit bench at the typical corner:

    make main-hp

.ci/run on a clean clone of commit 1370a5d, with an empty HOME, took 23 min 51 s on this machine's
eight cores with nothing else running, and 156 CPU-minutes (9279 s user and 114 s system, from
`/usr/bin/time` on .ci/run). signoff's spec check took 1281 s for gemqbandamp, with the planted
faults 115 s after it, while the other configurations ran beside it. The drive benches got cheaper
before the new rows came in: a compression run at tt took 42 s alone instead of 130 s with the
former bench. The new rows' own cost, from runs of each alone: the 10 compression runs on mismatch samples about
760 CPU-seconds, the recalibration benches about 230 (two-stage) and 380 (variant), combiner2's and
pre_feed's configurations 20 and 14, and the DC search that sparam holds against the controller's
a few seconds a corner. Each bench of the run, with all configurations side by side; a bench's runs
share the cores, so their seconds are wall time under that load:

| Configuration | Bench | Runs | First start to last end | Longest run | Sum of its runs |
|---|---|---|---|---|---|
| gemqbandamp | calibration | 51 | 519 s | 85 s (slow_hot sample 7) | 3434 s |
| gemqbandamp_hp | calibration | 10 | 281 s | 146 s (fast_cold sample 1) | 1364 s |
| gemqbandamp | compression | 15 | 845 s | 227 s (fast_hot) | 1189 s |
| gemqbandamp_hp | sparam | 5 | 268 s | 268 s (fast_hot) | 1184 s |
| gemqbandamp_hp | compression | 3 | 323 s | 323 s (fast_hot) | 907 s |
| gemqbandamp | burst | 5 | 335 s | 327 s (slow_hot) | 874 s |
| gemqbandamp | model | 5 | 321 s | 232 s (fast_hot) | 722 s |
| gemqbandamp_hp | recalibration | 2 | 380 s | 358 s (fast_hot) | 703 s |
| gemqbandamp | sparam | 5 | 132 s | 132 s (slow_hot) | 616 s |
| gemqbandamp | toggles | 5 | 205 s | 131 s (slow_hot) | 527 s |
| iq_comparator | comparator | 30 | 68 s | 31 s (tt sample 8) | 518 s |
| cal_dac | dac | 30 | 67 s | 37 s (tt sample 8) | 509 s |
| gemqbandamp | whole | 5 | 111 s | 105 s (fast_cold) | 496 s |
| gemqbandamp_hp | whole | 2 | 242 s | 219 s (fast_hot) | 432 s |
| gemqbandamp | startup | 10 | 135 s | 56 s (fast_hot_ramp_us_100) | 305 s |
| gemqbandamp | standby | 5 | 98 s | 54 s (fast_hot) | 245 s |
| gemqbandamp | recalibration | 2 | 140 s | 114 s (fast_hot) | 224 s |
| gemqbandamp | comparator | 55 | 63 s | 5 s (fast_cold sample 5) | 214 s |
| gemqbandamp | flow | 1 | 58 s | 58 s (tt) | 58 s |
| gemqbandamp | calibration_ramp | 1 | 57 s | 57 s (tt) | 57 s |
| bias_ref | bias_ref | 30 | 7 s | 3 s (fast_cold sample 3) | 46 s |
| gemqbandamp_hp | logic | 1 | 12 s | 12 s (tt) | 12 s |
| gemqbandamp | logic | 1 | 6 s | 6 s (tt) | 6 s |
| combiner2 | combiner_loop | 3 | 2 s | 2 s (fast_cold) | 5 s |
| gemqbandamp | port_dc | 5 | 3 s | 1 s (slow_hot) | 5 s |
| gemqbandamp | stage_gm | 5 | 3 s | 1 s (fast_hot) | 4 s |
| nerf_driver | driver_bias | 3 | 1 s | 1 s (slow_hot) | 3 s |
| nerf_output | output_bias | 3 | 1 s | 1 s (slow_hot) | 3 s |
| combiner2 | combiner | 3 | 1 s | 1 s (slow_hot) | 2 s |
| pre_feed | pre_feed | 3 | 1 s | 1 s (slow_hot) | 2 s |
| gemqbandamp | headroom | 5 | 1 s | 1 s (fast_hot) | 2 s |
| gemqbandamp_hp | combiner | 5 | 2 s | 0 s (fast_hot) | 2 s |

## High-power variant

gemq_pa_hp (design/gemq_pa_hp.sp) is a second top for more output power at the same supply. A
pre-driver feeds a two-way splitter, each way drives one branch, and a two-way combiner joins the
branches at rf_out. Each branch is the two-stage amplifier's RF path and bias, gemq_front then
gemq_back with its own gemq_bias, unchanged, so each branch keeps its own reference pin,
comparator and DAC and is calibrated to 250 times its own iref. cal_pair (rtl/cal_pair.sv) runs one
cal_sar for each branch on one clock and reset, raises cal_done when both are done and drives one
bias_on, tx_en or not both done, for both branches and the pre-driver.

```
                                   +--[ gemq_front ]--[ gemq_back ]--+  branch a
rf_in --[ pre-driver ]--< splitter |   gemq_bias a (iref_a, cmp_a)   | combiner >-- rf_out
         nerf_driver               +--[ gemq_front ]--[ gemq_back ]--+  branch b
         pre_feed on vbp of a          gemq_bias b (iref_b, cmp_b)
```

| Block | File | Function |
|---|---|---|
| gemq_pa_hp | design/gemq_pa_hp.sp | top: pre-driver, splitter, two gemq_branch macros, combiner, supply bypass |
| gemq_pre | design/gemq_pa_hp.sp | the drawn nerf_driver with a network of its own (Lf 0.3 nH, a 0.05 nH input inductor, the driver's stabilisers), fed by pre_feed |
| pre_feed | design/pre_feed.sp | 32 PMOS feed units on branch a's vbp, grounded in standby, drawn |
| combiner2 | design/combiner2.sp | the combiner's shunt MIM at the common node and its isolation element (53 ohm rppd in series with 74 fF), drawn |
| gemq_combiner | design/gemq_pa_hp.sp | combiner2 with a 0.2 nH arm from each branch to the common node; reversed, the splitter |
| cal_pair | rtl/cal_pair.sv | two cal_sar searches, one cal_done and one bias_on |

The ports are those of gemq_pa but for iref_a and iref_b (50 uA each), code_a and code_b, cmp_a
and cmp_b. vcc_drv feeds all three drivers and vcc_out both output stages, each through its own Rs.
One enable serves the whole variant, since the pre-driver's feed hangs on branch a's vbp; running
one branch alone is a mode that is not built.

The arms of the combiner are Q 15 inductors outside combiner2, as Lf sits outside the drawn
stages. In the even mode each arm and half the common shunt form a 100-to-50 ohm L-section; in the
odd mode the common node is a virtual ground, and the isolation element's capacitor resonates each
arm so that each branch port sees about 50 ohm. The pre-driver uses the driver's drawn cell with all
32 feed units: on half the feed the variant's S21 fell to 12.6 dB at slow_hot. Its own Lf puts its
peak above 40 GHz, where the rise of Cpi under drive tunes it in.

The variant's rows are the project's own, in signoff/gemqbandamp_hp.toml, and the specification's
locked rows still bind gemq_pa alone. Each transistor run of the variant carries two calibration
chains and a third stage, so its S-parameter and combiner rows run at the five corners, its drive
rows at tt, slow_hot and fast_hot, its calibration on three mismatch samples at tt, slow_hot and
fast_cold, and its whole-circuit bench at tt and fast_hot. Its runs use ngspice's KLU solver,
which halves them.

Figures from `signoff run signoff/gemqbandamp_hp.toml` in the same clean-clone run of commit
1370a5d. Every block but the inductor model is simulated from its capacitance-only extraction,
pre_feed and combiner2 included, so signoff marks every row as run on the configured netlists.
Both branches are calibrated by cal_pair in d_cosim before each small-signal figure is read, and the
drive bench holds the codes of the DC search. The configuration ended in SIGNOFF OPEN: every row is
met but compression at 8 dBm at slow_hot, which stands in signoff/pending.

| Figure | Aim | tt | Worst, corner | Status |
|---|---|---|---|---|
| S21 at 40 GHz | at least 15 dB | 18.0 dB | 15.2 dB, slow_hot | met, extracted |
| S11 at 40 GHz | at most -10 dB | -13.2 dB | -12.2 dB, fast_cold | met, extracted |
| least mu, 1 to 100 GHz | above 1 | 1.057 | 1.045, slow_hot | met, extracted |
| odd-mode loop gain at phase zero, splitter and combiner branch nodes | below 1, no encirclement | 0.75 | 0.77, slow_cold | met, extracted |
| loop gain between the pre-driver and the splitter | below 1, no encirclement | 0.47 | 0.49, slow_cold | met, extracted |
| gain compression at 8 dBm output | at most 1 dB, tt, slow_hot, fast_hot | 0.45 dB | 1.03 dB, slow_hot | pending, extracted |
| gain compression at 10.5 dBm output | at most 1 dB, tt | 0.85 dB | | met, extracted |
| PAE at 10.5 dBm output | at least 13%, tt | 13.2% | | met, extracted |
| output collector peak at the largest drive | reported | 2.03 V | 2.17 V, fast_hot | reported |
| least output unit base current at the largest drive | positive | 8.6 uA | 5.5 uA, fast_hot | met, extracted |
| each branch's quiescent current after calibration, read at the corner of the search | within 8% | | 2.86%, slow_hot sample 3 | met on 9 samples, extracted |
| each branch's quiescent current before calibration, settled | reported | | 20.9%, fast_cold sample 3 | reported on 9 samples |
| drift of that current over its 100 ns window | at most 0.5% | | 0.018%, slow_hot sample 1 | met on 9 samples, extracted |
| each branch's quiescent current after a 20 ns reset from standby | within 8% | | 2.52%, fast_hot | met at slow_cold and fast_hot, extracted |
| each branch's quiescent current after a 20 ns reset with tx_en high | within 8% | | 2.51%, fast_hot | met at slow_cold and fast_hot, extracted |
| quiescent DC power | at most 75 mW, tt | 65.4 mW | | met, extracted |
| whole variant, 40 GHz gain after power-up and calibration of both branches | at least 15 dB, tt | 17.7 dB | | met, extracted |
| standby current with tx_en low | at most 20 uA | 0.90 uA | 7.0 uA, fast_hot | met, extracted |
| combiner2 alone: loss at 40 GHz | at most 0.4 dB | 0.29 dB | 0.30 dB, slow_hot | met, extracted |
| combiner2 alone: odd-mode rejection | at least 15 dB | 28.3 dB | 26.3 dB, slow_cold | met, extracted |
| combiner2 alone: return loss of the common port | at most -15 dB | -32.4 dB | -25.5 dB, slow_hot | met, extracted |
| combiner2 alone: worse return loss of the branch ports | at most -15 dB | -27.5 dB | -20.8 dB, fast_hot | met, extracted |
| failed checks of cal_pair's testbench | 0 | 0 | | met, RTL |
| unknown outputs of cal_pair after reset | 0 | 0 | | met, RTL |

At slow_hot each branch compresses by 0.72 to 0.74 dB and the pre-driver by 0.48 dB of its own at
8 dBm output. Four recorded attempts (doc/failures.md) brought the variant's compression there from
1.19 dB to 1.03 dB, against the 1 dB aim. The odd-mode loop gain rose from at most 0.60 (the
schematic combiner, inductors with their 40 GHz loss at DC) to at most 0.77 with the drawn cell and
the metal inductor model, with no encirclement. The planted fault isolation_cap_half fails
combiner_return_branch of the variant at every corner (-10.9 to -15.0 dB). The variant's turn-on
time read in tone bursts and cal_pair's routed flow are not built yet and stand in signoff/pending.
The combiner rows simulate combiner2 with its arms, each port in 50 ohm, with the kit's MIM and rppd
corners; the combiner has no supply, so vdd plays no part in them.

### Drawn combiner and feed

pre_feed and combiner2 are drawn, and signoff/gemqbandamp_hp.toml gives each its layout key, so
every row of the variant simulates them from their capacitance-only extraction, pre_feed reduced
by gemq/extraction.py like the other MOS blocks. Only the inductor model, which the configuration
takes as a model file, is not drawn, and signoff no longer calls the variant's rows "on the
schematic" on account of these two cells. combiner2's schematic lost its estimated wire loads
(4 fF on common, a and b), since the extraction now gives them.

pre_feed's units take branch a's vbp, a gate voltage referred to vdd. pre_feed must therefore be
placed beside branch a's bias_ref on the same vdd strap, because each mV of vdd between the two
blocks moves the pre-driver's current by about 1.5% (design review R45). No bench sees this, since
every bench feeds vdd from one source.

In the odd mode the series inductance of the isolation loop (branch port a, the rppd, the isolation
MIM, branch port b) detunes the resonance with the arms, and the capacitance-only extraction cannot
see it (R44): 80 pH brings isolation and branch return loss to about 21 dB, and 160 pH to the
15 dB aims. The loop is drawn straight, on 3 um TopMetal1 straps between branch port labels 25 um
apart. We bound its length with a layout test instead of putting its inductance into the simulated view.
That inductance sits inside the cell, between a branch port and the isolation element, where the
extracted view has no element to carry it. A netlist of our own with an inductor there would no
longer match the schematic and would reach only the benches that read it, while a bound on the
drawn length holds for every bench of the variant at once.

- tests/test_layout.py measures the loop in the GDS with gemq/loop.py and fails above 80 um. The
  length counts, for each of the nets a, iso and b, the half-perimeter of the bounding box of its
  own wiring on Metal1 to TopMetal1, and the half-perimeters of the rppd body and of the isolation
  MIM. A route that never doubles back is no longer than that sum. The drawn loop measures 52.9 um.
- The inductance is the partial self-inductance of a straight TopMetal1 bar of the strap's width
  (w = 3 um, t = 2 um), after Grover: L = 0.2 nH/mm x l x (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l).
  It gives 1.30 nH for 1 mm, 37.8 pH for the drawn 52.9 um and 63.7 pH at the 80 um limit. It
  leaves out the return current under the loop, which lowers the inductance, so it errs high.
- The command bench combiner_loop (benches/combiner_loop.py) puts 63.7 pH in series with the rppd
  of the extracted cell and runs the combiner bench. The rows combiner_loop_isolation and
  combiner_loop_return_branch of signoff/combiner2.toml hold it to the 15 dB aims.

The two blocks' own configurations ran in the same clean-clone run (see Results), and the same
figures came from `signoff run` of each on commit 722f16e. The feed band holds the three corners and
leaves out a feed one unit short or over (7.69 at fast_cold, 8.09 at slow_hot). The rows run at
nominal only. In combiner2's configuration LVS catches both combiner faults, and the half-area MIM
also fails combiner_return_branch at every corner (-12.8 dB at tt, -14.9 dB at slow_hot, -11.0 dB at
fast_cold).

## Layout

Five of the two-stage amplifier's six analog blocks are drawn, and so are the high-power variant's
two new leaves, pre_feed and combiner2; only the lumped inductor stays a model. Each
drawn block has a configuration of its own in signoff/, where DRC and LVS run and one row holds the
block alone at tt, slow_hot and fast_cold. Every row of the project's configurations simulates the
drawn blocks from their capacitance-only extraction.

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

pre_feed is drawn by layout/pre_feed.py with bias_ref's row builder, which now lives in
layout/drawing.py. Its 32 feed units, bias_ref's PMOS unit of five 6 by 0.3 um fingers, sit in one
row with a one-finger dummy at each end, and the standby inverter and the feed's grounding switch
sit at the left end, beside the Metal3 trunks. A comment in the script repeats the floorplan note
of the High-power variant section.

combiner2 is drawn by layout/combiner2.py with the kit's cap_cmim and rppd PCells. The common shunt
sits on the cell's axis, its top plate the common port, with a substrate tap below it that ties the
rppd's body to vss. Below it the isolation loop runs straight along one line: branch port a's
TopMetal1 tab, the rppd, the isolation MIM, and the MIM's bottom plate out to branch port b's tab.
The two tabs are mirror images about the axis, and the rppd and the MIM lie between them, centred on
the axis with their via landings. The arms stay outside the cell, as Lf does outside the stages.

Magic extracts every MOS finger as a device of its own, and leaves a net on every rppd body that only
wiring capacitance holds. With that netlist one comparator run took 110 s instead of 3 s and one
calibration run 11 minutes instead of 40 s. `make extract` therefore hands every configuration
Magic's netlist of each MOS block reduced by gemq/extraction.py: parallel fingers that share
all four nets and the length become one device named after its schematic device, and each floating
net is removed by the star-mesh transform, which is exact for capacitors. signoff checks that the
reduced netlist matches the schematic and holds at least half of Magic's capacitance; it holds
99% (bias_ref), 100% (cal_dac), 92% (iq_comparator) and 100% (pre_feed, 165 fingers into five
devices). The metal resistance of the Rs buses is not
simulated, since extraction is capacitance only.

| Cell | Size | Area |
|---|---|---|
| nerf_driver | 141 x 49 um | 6920 um2 |
| nerf_output | 159 x 52 um | 8170 um2 |
| bias_ref | 169 x 164 um | 27770 um2 |
| cal_dac | 87 x 57 um | 4930 um2 |
| iq_comparator | 198 x 251 um | 49530 um2 |
| pre_feed | 159 x 25 um | 3930 um2 |
| combiner2 | 28 x 19 um | 538 um2 |

![nerf_driver](doc/nerf_driver.png)

![nerf_output](doc/nerf_output.png)

![bias_ref](doc/bias_ref.png)

![cal_dac](doc/cal_dac.png)

![iq_comparator](doc/iq_comparator.png)

![pre_feed](doc/pre_feed.png)

![combiner2](doc/combiner2.png)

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

The values come from the clean-clone sign-off run of the Results above, where the flow took 310 s on
two threads from an empty build folder, beside the other benches. Both corners are timed with the flow's one nominal RC
extraction, not with a maximum-RC and a minimum-RC one.

| Port | Constraint |
|---|---|
| clk | 20 ns period, uncertainty 0.25 ns for setup and 0.05 ns for hold |
| cmp, rst_n | 0 to 4 ns after the mean clock arrival at the registers, asynchronous, each into a two-stage synchroniser |
| code, cal_done | 0 to 4 ns before the mean clock arrival, 10 fF load |
| tx_en, bias_on | the same budgets; the path between them is one gate with no register |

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
Ci. The fault entry rebuilds the layout, and s21_40ghz catches it at four corners (down to 2.72 dB
at slow_hot against at least 8); at fast_cold, since the band was moved down to 40 GHz, it reads
8.50 dB. In a trial run at tt the same patch moved the model's OP1dB from 8.35 to
3.75 dBm, while the model still followed the transistors' S21 within 0.2 dB.

## Calibration sequence

Reset holds code 10000 and clears cal_done, so bias_on is high whatever tx_en does. After rst_n
rises, cal_sar passes two clocks of its reset synchroniser and waits 32 clocks (WAKE, 640 ns) with
the code still at 10000. It then tests bits 4 down to 0: for each bit it waits SETTLE clocks (8,
160 ns), samples cmp through two flip-flops and clears the bit when cmp is high. cal_done rises 84
clocks (1.68 us) after the release, and the code holds until the next reset. cal_pair runs two such
searches in step.

The wait is there for a reset after power-up. With tx_en low after cal_done, the bias and the
comparator are off, and a reset wakes them only as rst_n falls. Without the wait, a 20 ns pulse left
the first decision 230 ns after the release, before cmp had risen at fast_hot, and the search kept
bit 4 (doc/failures.md). Runs of a deck outside the benches, with a code held on the DAC (0, 31
and those around each corner's trip) and bias_on raised after 1 us of standby, gave cmp settled
within 525 ns of bias_on rising for every input more than 0.4 LSB from the trip, at all five
corners without mismatch, and the output stage's current within 0.5% after 250 ns. With the wait,
the first sample comes about 830 ns after the release. The datasheet's reset rule asks for 1 us of reset after the supplies settle at power-up,
and for a pulse of at least 20 ns later on.

The recalibration benches (benches/recalibration.sp and benches/recalibration_hp.sp) calibrate at
power-up, take tx_en low, give a 20 ns rst_n pulse 1 us later, raise tx_en after that search, and
give a second 20 ns pulse with tx_en high. Each prints the output-stage current's error against 250
times the pin current after each recalibration (the worse branch for the variant) and the codes
found. From `signoff sim CONFIG recalibration --corner CORNER -j 1` on commit f440d4a, one run a
corner:

| Top | Corner | Codes (power-up, from standby, tx_en high) | Error from standby | Error with tx_en high | CPU time | Netlists |
|---|---|---|---|---|---|---|
| gemq_pa | slow_cold | 10010, 10010, 10010 | 0.24% | 0.25% | 111 s | extracted |
| gemq_pa | fast_hot | 01010, 01010, 01010 | 0.53% | 0.52% | 115 s | extracted |
| gemq_pa_hp | slow_cold | 10010, 10010, 10010 in each branch | 0.24% | 0.25% | 186 s | schematic |
| gemq_pa_hp | fast_hot | 01010, 01010, 01010 in each branch | 0.53% | 0.52% | 198 s | schematic |
| gemq_pa, wait at zero | fast_hot | 01010, 10000, 01010 | 15.4% | 0.52% | 113 s | extracted |
| gemq_pa_hp, wait at zero | fast_hot | 01010, 10000, 01010 in each branch | 15.4% | 0.52% | 181 s | schematic |

These runs had the inductors' 40 GHz loss at DC. With the metal's DC resistance the clean-clone
run of 1370a5d gives 1.77% (slow_cold) and 2.52% (fast_hot) for both tops, with the power-up code
found again after each pulse.

The last two rows ran on a copy of the same commit with the wait set to zero in both controllers.
Each run took about 2 min (gemq_pa) and 3 min (gemq_pa_hp) of wall time with one other run beside
it. The other corners and mismatch samples were not run on these benches.

## Controller testbench

The cocotb testbench in benches/logic runs rtl/cal_sar.sv in Icarus with a 50 MHz clock, around a
model of the analog loop. In the model, cmp is high when the code is at or above a threshold code,
and it follows every code change after a settling delay. Every test counts its failed checks and
goes on after a failure. The two reset tests each start from power-up in a simulation of their own.

| Test | Checks |
|---|---|
| search_codes | the found code (the threshold less one, within 0 to 31) and the order of trial codes, for thresholds 0 to 32, with the comparator answering 100 ns and 150 ns after each code change |
| search_time | cal_done exactly 84 clocks after rst_n rises (two synchroniser clocks, 32 of the wait, then ten for each bit), and within 1.85 us |
| hold_after_done | code and cal_done unchanged over 2000 clocks while cmp takes 0, 1, X or Z at seeded random times |
| reset_mid_search | 24 resets at seeded random times during and after the search: code 10000 and cal_done low while rst_n is low, then a correct search |
| cmp_near_edge | one answer landing 50, 20 or 5 ps before or after its sampling edge, or on it: no unknown code, and the decision taken on the sampling edge, SETTLE clocks after the code change |
| wake_wait | searches started from standby (tx_en low after cal_done) for nine thresholds: code 10000, settle count 0 and bias_on high through the 2 + WAKE clocks after the release, the first code change exactly at the first decision (2 + WAKE + SETTLE + 2 clocks), then the right code |
| late_comparator | cmp wrong for code 10000 from the release until a seeded random time inside the wait, the wait's end or 50 ps before the first sampling edge: the right code; until 50 ps after that edge: the code of a search that took the wrong answer for bit 4 |
| reset_from_unknown_inputs | clk, rst_n, cmp and tx_en unknown at power-up: no X or Z on code, cal_done or bias_on at any sampled clock from the assertion of rst_n, through the search and 40 clocks after it, with tx_en driven high from the release |
| reset_with_running_clock | the same with the clock running and rst_n, cmp and tx_en unknown before the reset |
| bias_enable | bias_on high through reset and the search while tx_en moves at seeded random times (and the search still finds its code), then equal to tx_en within the time step of each of 200 toggles with the code and cal_done held, low with tx_en low, and high again once rst_n falls |

The same bench runs rtl/cal_pair.sv, the high-power variant's controller, with one loop model for
each branch, each with its own threshold and settling delay:

| Test | Checks |
|---|---|
| pair_search_codes | both found codes and both orders of trial codes, for every ordered pair of the thresholds 0, 1, 8, 15, 16, 17, 24, 31 and 32 and every threshold with its complement to 32, with the 100 ns comparator on one branch and the 150 ns one on the other, both ways round |
| pair_search_time | cal_done exactly 84 clocks after rst_n rises and within 1.85 us, with both branches' own cal_done high, for seven pairs of thresholds |
| pair_done_waits_for_both | one branch's search held back inside its instance by 1, 5 or SETTLE clocks: the other branch done after 84 clocks, cal_done only with the later one, and bias_on high until then |
| pair_wake_wait | each branch's cmp wrong for code 10000 from the release until a time of its own, inside the wait or up to 50 ps before the first sampling edge, for four pairs of thresholds: both right codes, each branch's first code change exactly at the first decision, cal_done after 84 clocks |
| pair_bias_enable | bias_on high through reset and both searches while tx_en moves at seeded random times, then equal to tx_en within the time step of each of 200 toggles with both codes and cal_done held, low with tx_en low, and high again once rst_n falls |
| pair_reset_from_unknown_inputs | clk, rst_n, cmp_a, cmp_b and tx_en unknown at power-up: no X or Z on either code, cal_done or bias_on from the assertion of rst_n, through the search and after it |

The search takes 84 clocks, 1.68 us, and we hold it to 1.85 us. The command bench
logic prints failures (failed checks of the eight testbench tests, row logic_bench) and
unknown_after_reset (unknown output bits in the reset tests, row logic_reset), and for the pair
pair_failures and pair_unknown_after_reset (rows pair_logic_bench and pair_logic_reset of the
variant's configuration). It exits non-zero
when the RTL does not compile, a simulation fails, or a results file is missing, garbled or holds
other tests than expected. A test that stops on an error outside its own checks counts as garbled.

The planted fault tests/faults/early_decision.patch decides each bit one clock early, on cmp
sampled 140 ns after the code change. With the 100 ns comparator it still finds every code, so the
150 ns comparator, the clock count and the sampling-edge checks are what catch it. In
`signoff run --only faults` it gave failures = 135 (search_codes 60, search_time 6,
reset_mid_search 24, cmp_near_edge 45) against 0 on the clean copy. With the wait in place, run.py
on a copy of commit f440d4a with the patch applied gave failures = 209 (the same four tests, with
wake_wait 18 and late_comparator 56).

The planted fault tests/faults/no_wake_wait.patch leaves cal_sar's wait at zero clocks. The found
codes stay right with a comparator that is valid from the release, so search_codes passes, and the
clock counts, the sampling edge and the late comparator catch it. run.py on a patched copy of
f440d4a gave failures = 190 (search_time 6, reset_mid_search 24, cmp_near_edge 77, wake_wait 27,
late_comparator 56). cal_pair sets its own wait, so the pair's figures stay at 0. The bench, with the pair's
tests, took 9 s in the two-stage configuration's run of the Results and 25 s in the variant's,
each beside the other benches.

## Tools

The project needs `signoff`, the project's sign-off command, with ngspice 45, OpenVAF, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the IHP SG13G2 kit under
$PDK_ROOT. Only a
last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failure is
on the list in signoff/pending. Python packages, cocotb and matplotlib among them, are in
requirements.txt.

## More commands

Run the controller's cocotb testbench and reset tests alone, into build/logic:

    make logic

Place and route the controller into build/flow and time it at both corners:

    make flow

Draw the seven blocks into build/layout, reduce the extracted netlists of the four MOS blocks into
build/extracted, and render the pictures into doc/:

    make layout
    make extract
    make layout-png

Two longer runs stay outside CI and write their own records, each covering the two-stage
amplifier and the high-power variant: each block's shortest bench at the crossings of the
specification's ranges (doc/crossings.md), and the load-mismatch sweep at full drive
(doc/ruggedness.md). Each figure there names the commit and command of its run:

    make crossings
    make ruggedness

Two shorter ones draw the load lines at 6 dBm output at slow_hot and fast_hot into
doc/load_lines.png, and the inductor model's Q from 1 to 100 GHz into doc/inductor_q.png:

    make load-lines
    make inductor-q

The model's sweeps at every corner (gain, output power and PAE against drive into saturation at
40 GHz, S21 and S11 from 1 to 100 GHz, OP1dB from 37 to 47 GHz), with the transistors' drive sweep
and S-parameters, go to build/sweeps as CSV, and the amplifier's S-parameters at each corner as a
Touchstone file in build/sweeps/touchstone. A corner whose run fails is listed in
build/sweeps/status.txt, and the target fails. It takes about 15 minutes with five runs at a time:

    make sweeps

The datasheet's plots in doc/datasheet are drawn from build/sweeps and the sign-off run's values,
each made first where it is missing:

    make datasheet
