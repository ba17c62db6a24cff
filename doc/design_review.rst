.. =============================================================================
.. design_review.rst  Findings of the plan reviews and their cover
.. =============================================================================

=====================
Dapra design review
=====================

1. Method
=========

The plan was reviewed twice before design work, each time by reading the
specification and the plan without simulating. Every finding below gives the
failing case, its severity, the fix that the plan took (or the reason for none)
and the test or run that covers it. A run named here is a bench of
``signoff/dapra.toml``; a part that is not built yet is named, and its row or
item stands in ``signoff/pending`` until it is.

2. First review
===============

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With top-plate sampling a 2% top-plate parasitic shrinks the DAC steps but
       not the held sample, and 10 uA of ladder current through 100 Ohm pins
       shrinks the span by 0.3%. At 245 mV the converter reads M = 102 against
       an ideal 100, and so at 120 mV and 57.5 mV.
     - serious
     - Bottom-plate sampling in the CDAC, reference pins through 10 Ohm with
       on-chip decoupling, systematic analog error held to 0.75 LSB.
     - path bench: path_tt_error at tt, path_error at every corner.
   * - 2
     - In the gain-1 amplify state the feedback is capacitive only, so the AC
       operating point of the loop bench is set by leakage and gmin and the
       phase margin belongs to a railed circuit.
     - serious
     - The loop bench settles by transient, holds the summing nodes and CMC
       through bench-only inductors, and checks its own operating point.
     - loop bench: ota_pm_gain1, cmfb_pm, and the project rows loop_cm_offset
       and loop_saturation at both speeds and every corner.
   * - 3
     - AMP and SAMP fall on one clock edge through separate paths. If SARS falls
       after PH2 at ff_cold the CDAC takes the reset output of the gain stage.
     - serious
     - clkgen derives the fall of PH2 from the fall of SARS, raises PH1E and PH1
       at least 2 ns later, and starts SCLK only after SARS has fallen.
     - clkgen bench: project rows clkgen_ph2_after_sars, clkgen_ph1_after_ph2,
       clkgen_sclk_after_sars and clkgen_fclk_skew at every corner.
   * - 4
     - With every phase low in reset, PH1E never falls in the first frame, so
       the exponent latch loads stale flash states and DRDY marks a word that
       was never sampled. A reset late in a frame ends the same way.
     - serious
     - Reset into tracking with the counter at the last cycle, and DRDY held
       low until a whole frame has run after a reset or a SPEED change.
     - path and monitor benches (reset release, discarded frame, and the
       count and spacing of DRDY pulses checked by the measurement code). The
       Icarus benches logic_bench and logic_reset come with the logic's own
       verification and are pending.
   * - 5
     - Swapping U0 with a U3 cell keeps LVS clean, and capacitance-only
       extraction moves the ratio by under 0.1%, so the planned layout fault
       escaped every check.
     - serious
     - The layout fault is the bottom-plate route of U0 drawn across SUMP
       without its shield (about 5 fF, G8/G4 near -0.6%).
     - Comes with the drawn gain stage core: the layout [[fault]] against
       gain_ratio_error. Pending.
   * - 6
     - Path left no room for the bias to settle, and monitor is about twice
       as long as path.
     - serious
     - Start-up, a discarded frame and the DRDY hold are counted in both runs,
       a 2 us slice was timed before they were written, and their CPU time is
       bounded.
     - CPU times of path and monitor, recorded in the README.
   * - 7
     - The ratio-error budget was summed wrongly and took A0 at typical only.
       At 125 C the finite gain alone gives 0.25%.
     - serious at hot corners
     - A0 at least 76 dB at every corner over +/-0.31 V per side, a coupling
       line, sum 0.37%. The 2.8% um MIM coefficient of one reviewer does not
       hold (the kit gives 0.47% um).
     - gainstage bench: gain_ratio_error at every corner,
       gain_ratio_error_mismatch, and the project row ota_a0.
   * - 8
     - Four sigma of a 2.2 mV flash offset is already 70 mV at the SAR input at
       G = 8 before ladder error, kickback and aperture.
     - minor
     - Flash offset sigma at most 1.8 mV, ladder units at least 1 um wide, taps
       decoupled by 2 pF, FCLK within 0.3 ns of PH1E, autozeroed OTA.
     - flashcomp bench: flash_comp_offset_sigma under 20 samples; clkgen bench:
       clkgen_fclk_skew.
   * - 9
     - SAR comparator noise of 0.5 mV was referred to the input wrongly and the
       kT/C line left out the summing node, so the dynamic range falls just
       short of 65 dB.
     - minor (stretch row)
     - sar_comp noise at most 0.3 mV rms, noise budget recomputed to 86 uV.
     - model_dr and model_dr_stretch, which come with the model. Pending.

3. Second review
================

The table below lists the cases of the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - In track the OTA carries the charging current of 3.2 pF, so the stored
       sample lags VIN by C/gm while the flash sees VIN directly. A full-scale
       250 kHz sine picks G = 8 at 62.4 mV while the stored sample is about
       74 mV, which clips the code.
     - serious
     - The OTA's track bandwidth (GBW 76 MHz at tt, ota bench, schematic) and input switches of 1.9 kOhm
       per unit hold the lag of the stored sample behind the input pins, which
       the flash compares, under 6 ns at 500 kS/s and 30 ns at 100 kS/s. The
       1 kOhm source delays the pins for the flash and the sample alike.
     - track bench: project rows track_lag (500 kS/s) and track_lag_monitor
       (100 kS/s) at every corner. The lag in the model and a moving-input run
       come with the model (pending).
   * - 11
     - sar_comp had no random offset budget, and an offset at the SAR input
       decodes as V/G, so it distorts a ranging sine (42.7 dB at 3 sigma of
       2 mV against 45 dB) while the model would report 48 dB.
     - serious
     - sar_comp offset sigma at most 0.8 mV at the SAR input. The model draws
       fixed-seed SAR comparator offsets when it is built.
     - sarcomp bench: project row sar_comp_offset_sigma under 20 samples;
       model_sndr once the model exists (pending).
   * - 12
     - Reset holds PH1 and PH2 static, so a switched-capacitor CMFB is never
       refreshed and leakage walks the output common mode to a rail in a long
       reset, while one refresh per frame afterwards halves the error only.
     - serious
     - gs_core adds a continuous common-mode loop that is active while PH1 is
       high: a small pair compares the mean of the outputs with VCM and drives
       CMC through a diode. The common mode is therefore held through a reset
       of any length, and DRDY stays low for one whole frame after it.
     - track bench: project row reset_cm_offset, the output common mode 5 us
       after a held track that starts with CMC at the upper rail, at both
       speeds and every corner.
