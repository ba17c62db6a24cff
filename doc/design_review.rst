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
item stands in ``signoff/pending`` until it is. Since the gain stage was drawn,
every bench that instantiates gain_stage (path, monitor, gainstage, track,
thresholds and loop) simulates its extracted layout, and so do the rows that
they print. The loop bench cuts the loops at the OTA's gates inside a copy of
the extracted netlist. The ota bench runs the schematic of ota_fc.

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
     - ``signoff/gainstage.toml``: the [[fault]] u0_route_unshielded against
       gain_ratio_error on the extracted gain stage. The route adds 7.6 fF
       to SUMP, since 5 fF on one side moved the ratio by only about 0.3%, and
       the row reads 0.534% at tt and up to 0.608% at ff_hot with it.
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

4. Review of the first whole-converter runs
===========================================

The landed converter was run again with its inner nodes saved, and the plan was
read once more against the cells, the logic and the benches. The table below
lists the cases of that review. A bench named here is one of
``signoff/dapra.toml`` unless another configuration is given.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - When FCLK rises the six flash comparators pull the 1 kOhm-driven input
       pins down by 110 to 170 mV in common mode, and the differential input
       shrinks by up to 30% for a few ns. Every input 5 mV above a boundary
       took the higher gain, and the monitor run clipped three of four inputs.
     - serious
     - Each flash comparator samples its four inputs onto its own 0.4 pF
       capacitors through low-VT transmission gates and fires two inverter
       delays after they open, so its kickback lands on the held nodes and
       never on the pins or taps. FCLK rises one driver delay before PH1E
       falls, so the flash has sampled before the autozero switches' charge
       moves the pins (doc/failures.md, entry 28).
     - thresholds bench: project row flash_threshold_error at every corner
       and both speeds; monitor bench: monitor_tt_error.
   * - 14
     - The flashcomp bench drives one comparator from a stiff source, so its
       0.2 mV offset was taken for the converter's.
     - serious
     - The thresholds bench runs the flash with the ladder, the tracking gain
       stage, clkgen, bias and the 1 kOhm source and finds each threshold to
       0.25 mV.
     - thresholds bench: flash_threshold_error. The model takes its
       thresholds by the same method when it is built (pending).
   * - 15
     - The OTA has no feedback in the hold cycle between the fall of PH1E and
       the rise of PH2, and its output ramps by about 450 mV before amplify.
     - minor
     - The gainstage bench runs the hold cycle before amplify. The model takes
       its settling from such a transient.
     - gainstage bench: gain_ratio_error at every corner; model_agreement
       (pending, comes with the model).
   * - 16
     - ota_a0 read 51.4 dB at ss_hot and 59.6 dB at ff_hot at +/-0.31 V per
       side, so the stage is not linear to 125% of its range at hot corners.
     - serious
     - Cascode gates from replica stacks, top sources near weak inversion,
       longer cascodes, so A0 holds 76 dB over the whole swing at every corner.
     - ota bench: project row ota_a0 at every corner. The model's gain against
       output level comes with the model (pending).
   * - 17
     - The track-state common-mode loop left 22 to 32 mV of output common-mode
       offset at ss_cold, ss_hot and ff_cold, which voided the loop bench's
       phase margins there.
     - serious
     - The track-state loop drives CMC from a one-eighth replica of the fold
       node, so it balances at VCM at every corner and speed.
     - loop bench: loop_cm_offset, ota_pm_gain1 and cmfb_pm at both speeds and
       every corner, with the margins measured under a void operating point
       printed apart; track bench: reset_cm_offset, track_lag and
       track_lag_monitor.
   * - 18
     - One CI run took 58 minutes and 316 CPU minutes, with the extracted runs,
       the model and the flow still to come.
     - serious for the schedule
     - The monitor bench runs as two runs of two inputs (deck parameter
       group). Sparser step guards cut the CPU time of a path slice; device
       bypass, which cut it further, was taken out again because it flipped a
       SAR flip-flop at ss_cold (doc/failures.md, entry 30). In the CI run
       of 05ef4ba a path run took 22 to 27 minutes and a monitor run 20, one
       core each, with the two configurations side by side on six and two
       cores, so that no run shares one. On the present machine, about 1.6
       times slower, a path run took 38.5 to 43.0 minutes and a monitor run
       33.8 (signoff sim runs of dacb4a6's tree), and the configurations run
       on seven and one cores, so that the seven whole-converter runs start
       together.
     - CPU times recorded in the README; pending rows path_cpu_time and
       monitor_cpu_time while the goals are missed.
   * - 19
     - The regular-VT input and autozero switches lose most of their overdrive
       at 0.9 V at ss_cold and 1.71 V (about 47 kOhm in all), which adds
       about 17 ns of track lag and a pole inside the track loop.
     - serious
     - Every switch that passes a level near mid-supply is low-VT, sized from
       a switch table swept at ss, -40 C and 1.71 V.
     - track bench: track_lag and track_lag_monitor at every corner; loop
       bench: ota_pm_gain1; the crossings runs (doc/crossings.rst).
   * - 20
     - A two-pair comparator moves its threshold outward by 0.2 to 0.8 times
       the common-mode difference between pins and taps, so even a 20 mV kick
       gives 4 to 17 mV.
     - serious
     - See case 13. The flashcomp bench steps the pins' common mode by
       +/-20 mV against the taps and prints the threshold's move.
     - flashcomp bench: figure cm_shift_mv; thresholds bench.
   * - 21
     - A model fed the stiff-source offsets would pass model_sndr while the
       circuit fails (38.3 dB at -1 dBFS with thresholds 35% outward).
     - serious
     - The model takes the six in-situ thresholds at the same corner and speed.
     - model bench (``dapra/model_bench.py``), which runs the thresholds
       bench's own bisection at both speeds through the corner's netlist;
       ``tests/test_model_bench.py``, in which an ideal converter with the six
       thresholds 35% outward reads 38.2 dB and fails model_sndr, and with exact
       thresholds reads 48.6 dB.
   * - 22
     - At tt the gain-step error is about 0.1% or less, so a model with no
       finite gain at all would agree within 0.1 pp.
     - serious
     - The agreement is also taken with the amplify window cut from the
       hold-cycle drift, and the worse of the two is reported. The extracted
       stage settles faster than the plan assumed (0.02% left at 0.3 us at
       tt), so the cut window is 150 ns, where G8/G4 is about 1.8% short.
     - model bench: model_agreement at tt. ``tests/test_model_bench.py``: the
       bandwidth off by a factor of two fails it at the figures of the tt run.
       A0 off by a factor of two fails it where the finite gain carries 0.4 pp
       (A0 of 60 dB); at tt's 85.7 dB the finite gain carries 0.02 pp of the
       step, so a factor of two in A0 cannot move the agreement past 0.1 pp
       there.
   * - 23
     - SPEED loads the counter, IBSEL and the valid flag directly, so a change
       inside the setup window can mark a word that was never converted.
     - serious
     - A two-flop synchroniser, and only its output read at the frame boundary.
     - logic bench (``rtl/tb/dapra_ctrl_tb.sv``, RTL and synthesised netlist
       against a reference model): logic_bench with SPEED changes at every
       cycle of a frame; the path and monitor runs; ``make edges``, a SPEED
       change in each direction in the whole converter.
   * - 24
     - The overrange budget left out the track lag, 4.7 mV at the input for
       6 ns at the full-scale slope.
     - minor
     - A track-lag line of 5 ns, and the project's lag rows tightened to 5 ns
       at 500 kS/s and 25 ns at 100 kS/s.
     - track bench: track_lag and track_lag_monitor at every corner.
       track_lag misses at ss_cold and ss_hot with the drawn stage and stands
       in signoff/pending after three recorded attempts (doc/failures.md,
       entry 29).
   * - 25
     - The noise budget left out the OTA noise sampled when autozero opens,
       about 69 uV at the input at 125 C, so the 65 dB stretch row misses.
     - minor (stretch row)
     - The model includes it. The stretch row needs that noise cut.
     - model bench: the OTA noise in track from ``.noise`` shaped by the
       closed loop, with kT/C, the amplify-phase OTA noise and the SAR
       comparator's noise, in model_dr and model_dr_stretch.

5. Review of the model, the logic and the drawn gain stage
==========================================================

The landed model, logic benches, flow and drawn gain stage were read again
side by side, and a draft of the whole-converter plan with the logic
co-simulated was read against them. The table below lists the cases of that
review that the present design covers. The others (28 to 34) are covered
as their parts are built, and the rows that they guard stand in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The whole-converter words were partly the solver's: the step guards
       bounded the steps only at the clock pin's edges, ending 0.2 ns after
       the falling edge, and nothing bounded the steps through the SAR
       comparator's regeneration. At ff_cold one 0.8 ns step across a 1.4 mV
       decision set BP2's flip-flop with its clock idle, and +245 mV read
       M = 108 for 100 (doc/failures.md, entry 33).
     - serious
     - Clock-edge guards every 0.2 ns from 0.2 to 1.6 ns after both edges of
       the pin (``benches/harness.inc``); guards every 0.5 ns from 0.5 to
       25 ns after the falling edge of each SAR cycle in path and path_cosim
       (``benches/sar_guards.inc``, from ``benches/sar_guards.py``); the logic
       co-simulated in Icarus at the corners (path_cosim), with the kit
       buffers and the cells that receive FLASH and CMP kept as transistors;
       ``make repro`` reruns both benches with the SAR guards at 0.25 ns
       (doc/failures.md, entries 37 and 38).
     - path_error and path_monotonic on path_cosim at every corner,
       path_tt_error and path_tt_monotonic on path at tt, and the
       reproduction run recorded in doc/failures.md (entry 38).
   * - 27
     - path_error and path_monotonic, met at every corner in the CI run of
       05ef4ba, were put in ``signoff/pending`` when they missed at ff_cold.
     - serious
     - The rows are met again through case 26 and are no longer in
       ``signoff/pending``; a miss of either fails CI.
     - path_error and path_monotonic on path_cosim at every corner in each
       ``.ci/run``.
   * - 37
     - On the edge that ends the SAR, the output register in Icarus takes BP
       while the transistor flip-flops clear it, so with equal bridge delays
       the word is right only by 0.2 to 0.5 ns.
     - moderate
     - With the buffer partition of case 35, every flip-flop of dapra_ctrl
       runs in Icarus (the cells kept as transistors are the output buffers
       and 13 gates that receive FLASH and CMP), so the SAR register and the
       output register take the same clock event there, ordered by the
       flip-flops' 1 ps tick. The logic clock enters Icarus from the clock
       buffer's output (CLKL) through a 10 ps bridge, and every output of the
       logic leaves d_cosim 0.3 ns after its event in Icarus
       (doc/failures.md, entry 38).
     - capture_margin on path_cosim at every corner (least time from a CMP or
       FLASH decision to the CLKL edge that takes it), sdc_input_delay_margin
       (the arrivals against flow/constraint.sdc), and the words of
       path_error and path_monotonic.
   * - 35
     - The draft kept the kit cells that drive the analog nets as
       transistors, and the SAR register's own flip-flops drove BP and BN.
       The flip-flop behind BP2 took a state of the solver's making at
       ss_cold and ff_cold (doc/failures.md, entries 30 and 33), so the
       co-simulation would have kept the case it was meant to remove.
     - serious
     - Every output of dapra_ctrl that drives an analog net (TRACK, AMP,
       SAMP, FB, BP, BN, IBSEL) leaves through a kit buffer instantiated in
       the RTL with ``keep``, which ``flow/dont_touch.tcl`` marks
       dont_touch in the flow. No flip-flop drives an analog net.
     - The netlist's cell list (README, Section 2), the logic and reset
       benches on the buffered RTL and netlist, the flow rows, and path at
       tt with the buffered netlist (0 LSB, every word ideal, extracted
       gain stage, in the ``.ci/run`` of 7b9b2b2). path_error and
       path_monotonic on path_cosim at every corner once it is built
       (``signoff/pending``).
   * - 36
     - With about 650 logic transistors kept and the decision guards added,
       path_cosim would take 30 to 34 CPU minutes a corner, and the model
       bench (13.7 minutes, rerun at five corners by the CDAC fault) was
       far over its goal. d_cosim also makes ngspice cut trtol to 1.
     - serious for the schedule
     - The buffer partition of case 35, so that only the buffers and the
       cells that receive FLASH and CMP stay as transistors in path_cosim.
       The CDAC fault reruns the short mantissa bench in place of the model
       (doc/failures.md, entry 35).
     - Each bench's CPU minutes in the README (Section 5), from the ``.ci/run`` of
       7b9b2b2.
       path_cpu_time and model_cpu_time stand in ``signoff/pending`` while
       path_cosim is not built and the model bench misses its goal.
   * - 38
     - A fresh clone of 9a2fc6e ran ``.ci/run`` on eight cores for 130
       minutes (746 CPU minutes), past the 120 minutes within which a
       submission lands. Seven whole-converter runs took 40 to 53 minutes
       each, and the CDAC fault reran the model bench for 39 minutes at the
       end.
     - serious for the schedule
     - model_dnl reads the mantissa bench (about 9 CPU seconds a corner),
       path runs at tt alone while path_error and path_monotonic wait for
       path_cosim, and each gainstage run was cut to about 1.5 minutes
       (doc/failures.md, entries 35 and 36).
     - The wall time of the ``.ci/run`` of 7b9b2b2 (38.9 minutes on
       eight cores), recorded in the README (Section 5).

6. Findings of later runs
=========================

The table below lists a fault that a later run of the drawn stage found.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The loop bench ran schematics and missed the replica's wiring:
       cmfb_pm read 54.36 deg extracted at ff_cold, 500 kS/s (665c6e5).
     - moderate
     - Loops cut at the OTA's gates in the extracted stage; shorter RF and
       CMX routes (doc/failures.md, entry 40).
     - cmfb_pm, ota_pm_gain1.
