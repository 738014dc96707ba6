Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. A second review of the
plan added C1 to C4. Each finding keeps its failing case, its severity, the fix taken and the test or
run that covers it. Rows of the project's own configuration are named as in
``signoff/gemqbandamp.toml``; "pending" means the covering part is listed in ``signoff/pending``.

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
     - Cascoded copy in strong inversion; target is 200 times the pin current; 100 Mohm in benches.
     - calibration bench prints ipin_ua beside iq_error_pct; comparator bench holds the trip point.
   * - R4
     - A 3-unit driver at 5 mA sat below its critical transconductance at slow_hot.
     - blocks s21_40ghz, s11_40ghz
     - Four units at 6 mA, Ci/Cmu of 3.8.
     - stage_gm bench, rows driver_gm_margin and output_gm_margin at five corners.
   * - R5
     - A driver biased at 5 mA compresses before the output stage needs 2 dBm.
     - blocks compression_6dbm
     - Driver at 6 mA quiescent, rising under drive.
     - compression bench prints driver_comp_db and output_comp_db at every corner.
   * - R6
     - Diode mirrors at their arrays' density drew more bias than budgeted, and PAE fell below 10%.
     - PAE margin
     - Nx=1 mirrors at one eighth and one sixteenth of the arrays' emitters, 1.4 mA in all.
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
     - Each stage gets a layout key and a kind analog configuration once drawn.
     - pending (layout).
   * - R9
     - At slow_cold the feeds into Qm2 at code 31 had 2 mV of headroom.
     - trim range margin
     - PMOS feeds and a gate-switched DAC in moderate inversion.
     - headroom bench at code 11111, rows feed_drv_headroom, feed_out_headroom, dac_headroom.
   * - R10
     - The avalanche corner was named as fast_cold; it is fast_hot.
     - documentation
     - Corrected.
     - compression bench reports vce_peak_v at every corner (row vce_peak).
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
       current by 1% (row cal_drive_limit, reported): -25.0 dBm at fast_cold, the lowest.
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
