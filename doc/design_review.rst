Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. A second review of the
plan added C1 to C4. The first landing, a whole amplifier on transistors, was reviewed in turn, which
added R11 to R20. The stage model, the controller's testbench and its flow were reviewed as they
landed, which added R21 to R25. The transmit enable, the drawn calibration blocks and the model's
DC rise added R26 to R34. A review of the drawn amplifier and of the high-power variant's plan added
R35 to R40, and a review of the margin plan and of the variant's drawn blocks added R41 to R46. Each finding keeps its failing case, its severity, the fix taken and the test or run that
covers it. Rows of the project's own configurations are named as in ``signoff/gemqbandamp.toml`` and,
for the variant, ``signoff/gemqbandamp_hp.toml``; "pending" means the covering part is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Every npn13G2 instance draws its own 10% area, so a one-unit replica leaves the array 10.6%
       (one sigma) off target after calibration.
     - blocks iq_calibrated
     - The output array's own collector current is sensed by Rs in the vcc_out feed; no replica.
     - calibration bench, rows iq_calibrated (10 samples, five corners) and iq_uncalibrated.
   * - R2
     - One resistor-loaded NMOS pair 40 to 60 mV below the supply can't reach an inverter's trip
       point, so cmp never toggles and the search runs to 11111.
     - blocks iq_calibrated
     - Two-stage continuous-time comparator: NMOS pair into a level-shifting second stage, then an
       inverter.
     - comparator bench, rows comparator_trip (10 samples a corner), comparator_offset, comparator_high
       and comparator_low.
   * - R3
     - The uncascoded reference copy into Rr carried 5 to 9% too much, and the bench's 1 Mohm across
       iref leaked 1%.
     - blocks iq_calibrated
     - Cascoded copy in strong inversion; target is a fixed multiple of the pin current (250 times
       since the output stage grew to ten units); 100 Mohm in benches.
     - calibration bench prints ipin_ua beside iq_error_pct; comparator bench holds the trip point.
   * - R4
     - A 3-unit driver at 5 mA sat below its critical transconductance at slow_hot.
     - blocks s21_40ghz, s11_40ghz
     - Four units at 6 mA, Ci/Cmu of 3.8; since R12 eight units at about 9 mA, Ci/Cmu of 3.2.
     - stage_gm bench, rows driver_gm_margin and output_gm_margin at five corners, on the extracted
       stages.
   * - R5
     - A driver biased at 5 mA compresses before the output stage needs 2 dBm.
     - blocks compression_6dbm
     - Driver at 6 mA quiescent, rising under drive.
     - compression bench prints driver_comp_db and output_comp_db at every corner.
   * - R6
     - Diode mirrors at their arrays' density drew more bias than budgeted, and PAE fell below 10%.
     - PAE margin
     - Nx=1 mirrors, now at one sixteenth and one twentieth of the arrays' emitters.
     - compression bench prints each supply's current at 6 dBm output; row pae_6dbm.
   * - R7
     - The Lf1-Lf2 path is a lossless series path at low frequency, so mu sits at exactly 1 near
       1 GHz.
     - may block mu_1_100ghz
     - DC blocks at both ports and R-L stabilisers at the driver's input node and at mid.
     - sparam bench prints mu_1g and mu_min_ghz; row mu_1_100ghz.
   * - R8
     - A models configuration runs no extraction, so rows that need extracted transistors would run
       on schematics.
     - blocks five rows on their extracted basis
     - Both stages are drawn by layout/pa_core.py; each has a layout key in
       ``signoff/gemqbandamp.toml`` and a kind analog configuration of its own.
     - The layout keys: every row of ``signoff/gemqbandamp.toml`` simulates the extracted stages, and
       ``signoff/nerf_driver.toml`` and ``signoff/nerf_output.toml`` run DRC, LVS and a bias-ratio row.
   * - R9
     - At slow_cold the feeds into Qm2 at code 31 had 2 mV of headroom.
     - trim range margin
     - PMOS feeds and a gate-switched DAC in moderate inversion.
     - headroom bench at code 11111, rows feed_drv_headroom, feed_out_headroom, dac_headroom.
   * - R10
     - The plan named fast_hot as the avalanche corner.
     - documentation
     - Settled by the ruggedness sweep (R13): fast_cold, with the least unit base current (1.28 uA, 3:1 at 135 deg) and the highest collector peak (2.48 V, 3:1 at 0 deg).
     - compression bench reports vce_peak_v at every corner (row vce_peak); ``make ruggedness``
       (doc/ruggedness.md).
   * - C1
     - Lf1 and Lf2 joined rf_in, mid and rf_out at DC, so a DC-coupled neighbour drove current through
       both ports and the stabiliser.
     - interface fault
     - 2 pF MIM DC blocks at rf_in and rf_out, ahead of the Lf path; every inner RF node sits at 0 V.
     - port_dc bench, rows port_dc_in and port_dc_out: a neighbour's collector at the supply on
       rf_in and a load returned to the supply on rf_out.
   * - C2
     - RF drive during the search makes the driven mean, not the quiescent current, equal the target.
     - calibration accuracy
     - The drive must stay off from reset release until cal_done, which is the transmit enable.
     - compression bench prints cal_drive_limit_dbm, the drive that raises the output stage's DC
       current by 1% (row cal_drive_limit, reported): -24.9 dBm at tt and slow_cold, the lowest.
   * - C3
     - The DAC step grows with the array-to-mirror ratio, so at a 30% low Qm2 an LSB is 4.3% of
       target and the error can reach 8.4%.
     - blocks iq_calibrated
     - LSB of 2.5% and a fixed feed of 67.5%, a range of 67.5% to 145%.
     - calibration bench, row iq_calibrated over 10 samples at five corners.
   * - C4
     - The cascade's mu can't show that each feedback stage is stable; mid can oscillate while
       the outer mu passes.
     - stability
     - Each side of mid is analysed between its own ports.
     - sparam bench, rows stability_driver_side, stability_output_side, mid_loop_gain, mid_loop_encirclements.
   * - R11
     - Gain compression at 6 dBm output was 1.35 dB at slow_hot and 1.002 dB at slow_cold.
     - blocks compression_6dbm
     - Eight driver units at about 9 mA, ten output units at 250 times iref (12.5 mA), Rs of 3.6 ohm,
       mirror base ballast, and an output network tuned so that Cpi's rise under drive tunes it in.
       Three attempts are in doc/failures.md. PAE at fast_hot fell from 13.0% to 10.4%.
     - row compression_6dbm at five corners on the extracted stages: 0.88 dB at slow_hot, the worst.
   * - R12
     - The driver's ``|y21|`` was 1.04 times its critical transconductance at slow_hot, with nothing left
       for the layout's capacitance.
     - may block s21_40ghz extracted
     - Twice the units at 1.5 times the current; Ci/Cmu of 3.2.
     - row driver_gm_margin on the extracted driver: 2.4 at slow_hot.
   * - R13
     - About 1 kohm of base feed lets avalanche current reverse a unit's base current; a reviewers'
       run found -1.5 uA at fast_cold with +2 dBm available.
     - ruggedness, documentation
     - No change to the base feed. With the larger output stage the least unit base current at
       +2 dBm into 50 ohm is positive at every corner (5.5 uA at fast_cold, the least). Into mismatched loads it
       stays positive as well, at least 1.28 uA at fast_cold on the 3:1 circle, while the collector
       peaks at up to 2.48 V, beyond the npn13G2 model's valid range of 2.0 V.
     - compression bench prints base_current_min_ua (row output_base_current, at least 0);
       ``make ruggedness`` at tt, fast_cold and fast_hot (doc/ruggedness.md).
   * - R14
     - bias_ref's start-up and the comparator's kick had no row showing that they start.
     - blocks startup
     - The startup bench ramps the supplies in 10 ns and 100 us with reset held and no clock.
     - row startup at five corners and both ramps: at most 0.38 us.
   * - R15
     - Only the five corners had been run.
     - closes the corners
     - ``make crossings`` runs each block's shortest bench at slow_cold with 1.26 V, fast_hot with
       1.14 V, and slow transistors against fast passives and the reverse. The comparator's folding
       bias was shortened after an offset of 0.209 mV at ff MOS with wcs resistors, 85 C.
     - doc/crossings.md, every row met. The comparator's failing case stays as a corner of
       crossings/gemqbandamp.toml, run by ``make crossings`` outside CI, because a corner added to the
       sign-off configuration would run every row there.
   * - R16
     - Drawing removes the wire resistors that stage_gm and the base-current figure probed, and the
       planted circuit fault patched the driver, which then moves no row.
     - blocks two rows and the fault check
     - stage_gm reads port currents and the drop across unit 0's stopper with the stopper's
       admittance from a lone copy; the base current reads the drop across each ballast. Every
       base node is labelled in the layout. The planted circuit fault adds a section to the
       comparator's reference resistor.
     - rows driver_gm_margin, output_gm_margin and output_base_current on the extracted stages;
       the fault, caught by comparator_trip.
   * - R17
     - A settle time counted from the end of a 100 us ramp is negative for a circuit that works, and
       a running controller disturbs vbp after the ramp.
     - blocks startup
     - The figure is the larger of 0 and the last exit from the 1% band after the ramp; the startup
       bench holds reset with no clock.
     - row startup; tests/test_startup.py.
   * - R18
     - Nothing tied rst_n to the supplies, so a slow ramp would calibrate near 0.6 V.
     - iq_calibrated in use
     - The README's port notes: rst_n low for at least 1 us after the supplies and iref are within
       range.
     - row iq_after_slow_ramp: one calibration after a 100 us ramp at tt.
   * - R19
     - A lower base impedance has little gain to spend, about 0.9 dB a mS.
     - margin on s21_40ghz and mu
     - The ballast stays at 960 ohm; R13's rows show the base current positive without a change.
     - rows output_base_current and s21_40ghz.
   * - R20
     - The base stoppers and stabiliser resistors were shorter than rppd's 0.5 um minimum and would be
       drawn 15% high, unseen by LVS.
     - margin, LVS blind spot
     - Stoppers w=4.6u l=0.5u and stabilisers w=2.7u l=0.5u, at the same resistance; the layout
       script stops when a PCell changes a parameter or draws a body of another size.
     - tests/test_layout.py compares every drawn resistor and capacitor body with the schematic.
   * - R21
     - Ci, Cf and Co held at their drawn values left each stage's fitted Y 2 to 3% off at 40 GHz, and
       the cascaded models 0.4 to 0.55 dB above the transistors' S21 at tt.
     - margin on model_s21
     - Ci is fitted with the device; Co lands within 1% of its drawn value. The bench prints the
       drawn and fitted capacitors side by side.
     - row model_s21 at five corners; tests/test_stagemodel.py.
   * - R22
     - A model top that keeps the bias network costs as much per 40 GHz transient as the
       transistors, so the sweeps over power and frequency would take hours a corner.
     - sweeps unusable
     - The model top has the sense resistance from the quiescent run in place of the bias network,
       whose own draw is added to the DC power as a constant.
     - model bench; make sweeps.
   * - R23
     - A planted stage fault in a schematic moves nothing, since every row simulates the stages
       from their layout.
     - fault not caught
     - The planted model fault patches the layout script, and the fault entry rebuilds the layout
       before the row runs.
     - fault tests/faults/output_cf_size.patch, caught by s21_40ghz.
   * - R24
     - A comparator model that answers 100 ns after each code change lets a decision taken one clock
       early (140 ns) still find every code.
     - logic fault not caught
     - The testbench also runs a 150 ns comparator, counts the clocks to cal_done exactly and moves
       the answer across the sampling edge.
     - row logic_bench; fault tests/faults/early_decision.patch.
   * - R25
     - With both Liberty corners loaded in one session a clock's latency mixes them, so the flow's
       own slack is not the slack of either corner.
     - flow_slack rows misread
     - flow/run.sh times the routed block once a corner with only that corner's Liberty, on the
       flow's OpenRCX extraction.
     - rows flow_slack_slow and flow_slack_fast.
   * - R26
     - With tx_en low the comparator loses its tail current, but its start-up kick still drags
       vbtop down and its source sense is always on, so 5.5 uA flowed at tt and kept falling.
     - standby aim missed
     - vbtop and kick_n are held at vdd in standby, the source sense takes on_n as its gate, and
       the replica and inverters run from a header.
     - row standby_current at five corners.
   * - R27
     - The PMOS feeds leak with their gates at vdd, and each stage's mirror multiplies that leakage
       by 12 to 20 in its array.
     - standby aim missed at fast_hot
     - Both feeds are grounded in standby by xn_drv_off and xn_out_off.
     - row standby_current at fast_hot.
   * - R28
     - After standby vbp must come down from vdd through 13 pF of unit gates on the diode's
       62.5 uA (about 90 ns), after the NMOS gate line has recharged on iref (60 ns).
     - turn-on aim missed
     - In standby xn_in_short closes the input diode on itself, so the host's iref keeps the NMOS
       gate line at its level. At turn-on the start-up signal also drags vbp down through xp_kick
       until the sense device sees current.
     - row turn_on_time at five corners.
   * - R29
     - A two-flop synchroniser on tx_en adds up to three clocks (60 ns) to the turn-on, and the
       clock would have to run during transmission.
     - turn-on aim missed
     - bias_on is tx_en or not cal_done, with no register. cal_done is static after the search, so
       the gate cannot glitch, and the bias stays on through the search whatever tx_en does.
     - row logic_bench (test bias_enable), logic_reset; flow constraints on tx_en and bias_on.
   * - R30
     - Magic extracts every finger as a device and leaves a net on every rppd body that only
       capacitance holds, which made each bench with a drawn calibration block 3 to 40 times
       slower and the calibration rows alone longer than the CI budget.
     - CI budget
     - Every configuration simulates the extracted netlist with parallel fingers merged and named
       after the schematic and floating nets folded by the star-mesh transform
       (gemq/extraction.py, make extract).
     - tests/test_extraction.py; signoff's pex and lvs checks on the reduced netlists.
   * - R31
     - At 100 um2 a 3.6 sigma threshold difference between xn_in and xn_ref gave a reference copy
       1.77% off at fast_cold, above the 1.5% calibration budget.
     - budget missed on one sample
     - xn_in, xn_ref and xn_unit use 7 um by 7 um fingers (196 um2 for the pair).
     - row reference_copy of the bias_ref configuration (10 samples, three corners).
   * - R32
     - The stage model holds v at the cubic's peak, so its gm2 v^2 term stops raising the DC current
       there, and the model's PAE near OP1dB read 1 to 2.5 points above the transistors.
     - stretch rows misread
     - An envelope node carries the mean of v^2 before the clamp, and a DC term on its amplitude,
       fitted to the side drives with both coefficients at least zero, supplies the rest.
     - row pae_model_error at five corners; tests/test_stagemodel.py.
   * - R33
     - The clock ran from time 0, so its buffer cell sat at the bridge threshold while vdd passed
       0.6 V, and a time step rejected after an edge there stopped Icarus with a time reversal
       (2 of 50 calibration runs).
     - calibration rows unmeasured
     - The clock starts at 100 ns, once the supplies are up.
     - rows iq_calibrated and iq_uncalibrated (10 samples, five corners).
   * - R34
     - A planted slip in a drawn block's schematic no longer reaches any row, because every row
       simulates the block's extraction, which no longer matches.
     - fault not caught
     - The comparator's schematic fault is caught by LVS in its own configuration, and the project
       configuration's circuit fault sits in the top netlist, which stays a schematic.
     - faults reference_extra_section (lvs) and stabiliser_dc_path (port_dc_in).
   * - R35
     - The calibration bench read the uncalibrated current 150 to 200 ns after the supply ramp and
       released rst_n at 300 ns, against the datasheet's rule of 1 us. At slow_hot sample 3 it read
       59.6% inside the start-up transient, and the search started inside it.
     - reported spread misread
     - Every bench that calibrates (calibration, whole, standby, toggles, burst and the trim benches)
       releases rst_n 1 us after the supplies settle. The uncalibrated current is read over the last
       100 ns before the release, and the change between the window's halves is printed.
     - rows iq_uncalibrated and iq_uncal_drift (10 samples, five corners), iq_calibrated; the
       variant's rows of the same names.
   * - R36
     - The extracted amplifier peaked at 43.2 GHz at tt and near 45 GHz at the fast corners, so S21
       from 37 to 43 GHz fell to 8.8 dB at fast_hot.
     - band off centre
     - Lf1 0.36 nH and Lf2 0.24 nH stagger the stages, and the stabilisers are 50 and 60 ohm. The tt
       peak is held near 41.7 GHz, because a lower one pushes the compression at slow_hot past 1 dB
       (doc/stage_sizing.md, doc/failures.md).
     - rows s21_peak_frequency (tt) and s21_band_min (five corners); every locked row.
   * - R37
     - In the lumped two-way combiner a plain isolation resistor leaves each branch port near
       25 + j23 ohm in the odd mode: -13.6 dB return loss and 12.9 dB isolation at 40 GHz.
     - combiner aims missed
     - combiner2 joins the branch ports by 53 ohm of rppd in series with 74 fF of cap_cmim, which
       resonates each 0.2 nH arm in the odd mode.
     - combiner bench, rows combiner_loss, combiner_isolation, combiner_return_common and
       combiner_return_branch at five corners; rows odd_loop_gain and odd_loop_encirclements on the
       real splitter and combiner; fault isolation_no_cap, caught by LVS of combiner2 since the cell
       is drawn.
   * - R38
     - With a full gemq_front as pre-driver the variant's PAE at 10.5 dBm output is about 13.1%.
     - PAE aim at risk
     - A half-fed pre-driver left S21 at 12.6 dB at slow_hot, so the pre-driver is the driver's drawn
       cell on the full feed (32 units of pre_feed) with a network of its own tuned above 40 GHz. PAE
       at 10.5 dBm output is 13.2% at tt; compression at 8 dBm at slow_hot is 1.03 dB with the
       inductors' metal DC resistance, pending (doc/failures.md).
     - rows pae_10p5dbm (tt) and compression_10p5dbm (tt), compression_8dbm (tt, slow_hot, fast_hot).
   * - R39
     - Separate enables for the branches leave the pre-driver unbiased with branch a off, or burn
       branch b's 27 mW with no drive.
     - mode fault
     - One bias_on from cal_pair serves both branches and the pre-driver, whose feed hangs on branch
       a's vbp. One branch alone is a later mode.
     - row standby_current of the variant; pair_logic_bench (test pair_bias_enable); the variant's
       turn-on row is pending.
   * - R40
     - Every transistor run of the variant carries two calibration chains and a third stage, and the
       two-stage amplifier's rows repeated on it would take CI to about an hour.
     - CI budget
     - S-parameter and combiner rows at five corners; drive rows at tt, slow_hot and fast_hot;
       calibration on three samples at tt, slow_hot and fast_cold; whole at tt and fast_hot; KLU for
       the variant's runs; coarser step-limit corners in the burst, toggles and slow-ramp benches.
       CI took 50 to 58 minutes on a busy machine (clean-clone runs of 83eeba5 and 6ec57aa). With
       the drive benches' DC search and fewer, shorter drives, the clean-clone run of 1370a5d took
       23 min 51 s and 156 CPU-minutes on a quiet one, with the mismatch and recalibration rows in.
     - the clean-clone .ci/run and the time of each bench, in the README.
   * - R41
     - A driver feed that follows the calibrated code carries the output mirror's mismatch, about
       4.4 steps one sigma, and would move the driver's current by several mA from sample to sample.
     - lever dropped
     - No driver current from the code. The driver keeps its own mirror, and the drive rows run on
       mismatch samples at the corners that bind them.
     - rows compression_6dbm_samples (slow_hot) and pae_6dbm_samples (fast_hot), 5 samples each.
   * - R42
     - PAE at 6 dBm output sits near 11.5% at tt and slow_hot as well as 10.6% at fast_hot, so
       current can't buy compression, and the output stage's collector feed dropped 165 mV of the
       1.14 V supply at slow_hot.
     - margin thin
     - ind_q15 takes its DC resistance from the metal of a drawn spiral (2.4 ohm a nH) and keeps Q 15
       at 40 GHz, which gives the output collector 60 mV and the driver's 90 mV. Compression at
       slow_hot fell from 0.93 to 0.82 dB. PAE at fast_hot stays near 10.5% after three attempts
       (doc/failures.md).
     - rows compression_6dbm_margin and pae_6dbm_margin (five corners; pae_6dbm_margin pending at
       fast_hot); the stability rows with the new model; make load-lines and make inductor-q.
   * - R43
     - After cal_done with tx_en low the bias and the comparator are off. A short rst_n pulse wakes
       them, and cal_sar sampled cmp for bit 4 about 190 ns after the release, before cmp was
       valid: at fast_hot a 20 ns pulse left the code at 10000 instead of 01010, 15.4% high.
     - recalibration out of limit
     - cal_sar and cal_pair hold 10000 for 32 clocks (WAKE) after the reset synchroniser before the
       trial of bit 4. From standby cmp settled within 525 ns of wake-up for inputs more than
       0.4 LSB from the trip, at every corner. The datasheet's reset rule gives 20 ns as the least
       pulse after power-up.
     - recalibration benches of both tops, rows recal_from_standby and recal_active (slow_cold and
       fast_hot); logic_bench (tests wake_wait and late_comparator) and pair_logic_bench (test
       pair_wake_wait); fault no_wake_wait.
   * - R44
     - signoff extracts capacitance only, so the combiner's rows cannot see the series inductance of
       the isolation loop, which detunes the odd mode: 80 pH gives about 21 dB of isolation and
       branch return loss, about 160 pH the 15 dB aims.
     - serious
     - combiner2 is drawn with a straight loop on TopMetal1. A layout test holds the drawn loop
       under 80 um, whose inductance after Grover's formula for a straight bar is 63.7 pH (37.8 pH
       for the drawn 52.9 um), and a bench puts 63.7 pH in series with the isolation element of the
       extracted cell. The planted layout fault draws the isolation MIM at half its area.
     - test_combiner_loop_under_its_limit in tests/test_layout.py; rows combiner_loop_isolation
       (at least 19.5 dB) and combiner_loop_return_branch of signoff/combiner2.toml; fault
       isolation_cap_half (LVS, and combiner_return_branch in combiner2 and in the variant).
   * - R45
     - pre_feed takes branch a's vbp, a gate voltage referred to vdd, into a separate block, and
       each mV of vdd between the two moves the pre-driver's current by about 1.5%, which no
       bench with one vdd source sees.
     - minor
     - pre_feed is placed beside branch a's bias_ref on the same vdd strap.
     - the floorplan note in the README's section on the variant and in layout/pre_feed.py; row
       feed_ratio of signoff/pre_feed.toml holds the feed to its vbp diode; the variant's drive
       rows.
   * - R46
     - The compression bench on four mismatch samples gave 0.85 to 1.10 dB at slow_hot and 9.50% PAE
       at fast_hot, with the output current at 6 dBm from 14.2 to 19.9 mA. The code came from the
       calibration deck and was held in the drive decks, and the kit draws each instance's mismatch
       in the order of its deck, so each drive ran another sample's mirror with that code. Its
       quiescent current was 16.3 mA with code 24 at slow_hot sample 1, 9.7 mA with code 12 at sample 2.
     - finding from a bench fault
     - The drive benches find the code by the controller's search replayed at DC in a deck whose
       instances stand in the drive decks' order. On their own samples the output current at 6 dBm
       spans 15.9 to 16.1 mA at slow_hot; what is left follows the driver's own mirror.
     - rows compression_6dbm_samples and pae_6dbm_samples; row trim_code_difference (five corners)
       holds the DC search within one code of the controller's.
   * - R47
     - A code held while supply or temperature moves within the operating range takes the output
       stage's current beyond 8% of target.
     - datasheet only
     - Datasheet: reset after such a change.
     - Not run: benches search and read at one corner.
