.. =============================================================================
.. crossings.rst  Block benches at the supply and temperature crossings
.. =============================================================================

=====================
Dapra crossings runs
=====================

1. Crossings
============

The five corners of ``signoff/dapra.limits.toml`` tie the fast process to the
high supply and the slow process to the low supply. The specification's ranges
also allow the crossings below, which ``design/crossings.toml`` adds to the
configuration of ``signoff/dapra.toml`` as corners of their own. They are run
by hand and outside CI, with ``make crossings``, which runs each block's
shortest bench at each crossing without mismatch samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_lowv
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ss_cold_highv
     - ss
     - 1.89 V
     - -40 C
     - high
   * - ss_cold_rclow
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_hot_rchigh
     - ff
     - 1.89 V
     - 125 C
     - high

2. Results
==========

Each figure below was printed by
``signoff sim design/crossings.toml BENCH --corner CROSSING --samples 0`` on
the revision that drew the gain stage, except the loop rows, which are from
that command on cf4570f. The gain stage is the extracted layout in the track,
gainstage, thresholds and loop benches, and the loop bench cuts the loops at
the OTA's gates inside a copy of it. The other blocks are schematics with
junction areas and estimated wire loads. A figure that lies on a project row is judged against that row's limit, and the
worst value over the row's ``at`` settings is given. The table lists the
results in the order ff_hot_lowv, ss_cold_highv, ss_cold_rclow, ff_hot_rchigh.

.. list-table::
   :header-rows: 1
   :widths: 10 10 18 26 10 26

   * - Block
     - Bench
     - Figure
     - Crossings, in order
     - Limit
     - Verdict
   * - ota_fc
     - ota
     - ota_a0 (dB)
     - 72.8, 89.1, 86.6, 82.2
     - at least 76
     - missed at ff_hot_lowv, in ``signoff/pending``
   * - bias
     - startup
     - bias_startup, ramps of 10 and 1000 us (us)
     - 0, 0, 0, 0
     - at most 10
     - met
   * - gain stage
     - loop
     - ota_pm_gain1, both speeds (deg)
     - 61.55, 68.50, 51.35, 70.14
     - at least 55
     - missed at ss_cold_rclow, in ``signoff/pending``
   * - gain stage
     - loop
     - cmfb_pm, both speeds (deg)
     - 60.03, 62.65, 58.14, 65.29
     - at least 55
     - met
   * - gain stage
     - loop
     - loop_cm_offset (mV)
     - 2.80, 6.94, 7.43, 2.66
     - at most 20
     - met
   * - gain stage
     - loop
     - loop_saturation (mV)
     - 59.6, 39.9, 49.9, 48.2
     - at least 0
     - met
   * - gain stage
     - track
     - track_lag, 500 kS/s (ns)
     - 3.17, 5.00, 3.19, 5.52
     - at most 5
     - missed at ff_hot_rchigh, in ``signoff/pending``
   * - gain stage
     - track
     - track_lag_monitor, 100 kS/s (ns)
     - 12.2, 22.1, 12.2, 21.7
     - at most 25
     - met
   * - gain stage
     - track
     - reset_cm_offset (mV)
     - 0.49, 6.94, 7.43, 1.00
     - at most 20
     - met
   * - gain stage
     - gainstage
     - gain_ratio_error (%)
     - 0.144, 0.094, 0.120, 0.104
     - at most 0.5
     - met
   * - clkgen
     - clkgen
     - clkgen_ph2_after_sars (ns)
     - 1.06, 1.61, 1.82, 1.10
     - at least 0.5
     - met
   * - clkgen
     - clkgen
     - clkgen_ph1_after_ph2 (ns)
     - 4.05, 5.49, 6.24, 4.24
     - at least 2
     - met
   * - clkgen
     - clkgen
     - clkgen_fclk_skew (ns)
     - 0.036, 0.053, 0.060, 0.028
     - at most 0.3
     - met
   * - flash
     - thresholds
     - flash_threshold_error, both speeds (mV)
     - 1.31, 1.13, 1.31, 1.44
     - at most 2
     - met
   * - flash_comp
     - flashcomp
     - offset_mv, nominal draw (mV)
     - -0.44, 0.36, 0.28, -0.14
     - none at a crossing
     - recorded
   * - flash_comp
     - flashcomp
     - cm_shift_mv (mV)
     - 12.6, 17.7, 18.5, 11.9
     - none
     - recorded
   * - sar_comp
     - sarcomp
     - sar_comp_offset (mV)
     - 0.002, 0.002, 0.002, 0.002
     - at most 1
     - met
   * - sar_comp
     - sarcomp
     - resolve_ns (ns)
     - 14.2, 12.7, 13.4, 13.7
     - none
     - recorded

The clkgen and thresholds rows above are from the revision before FCLK was
moved one driver ahead of PH1E (doc/failures.md, entry 28), and they have not
been run again at the crossings since. At the five corners that change took
clkgen_fclk_skew from at most 0.063 ns (CI run of 57f1089, schematic) to 0.15
to 0.24 ns (CI run of 5e6eb9b, schematic), and flash_threshold_error from at
most 2.44 mV to at most 0.31 mV (thresholds bench in the same two runs,
extracted gain stage).

The cdac has no bench of its own and is exercised only in the path and
monitor runs, which were not run at the crossings. The track bench at
ff_hot_lowv printed reset_cm_offset before the configuration listed that
figure as printed in mV, so signoff reported the row as not measured, and the
value is read from the same run's output.

3. Misses
=========

Three rows miss at a crossing and stand in ``signoff/pending``. ota_a0 falls
to 72.8 dB at ff_hot_lowv, the hot corner at the low supply. Its cause has not
been analysed yet. track_lag reads 5.52 ns at ff_hot_rchigh, where the
capacitors are at their high corner. Most of the lag is the array capacitance
over the input pair's transconductance, and a pair 1.5 times wider gave
4.66 ns at ss_cold in a trial run on the schematic, which was not adopted.
ota_a0 holds at the five corners of the limits file. track_lag also misses at
ss_cold and ss_hot in the CI run with the gain stage extracted (5.56 and
5.37 ns), and stands in the pending list under its own row. ota_pm_gain1
reads 51.35 deg in the track state at ss_cold_rclow, at 500 kS/s, where the
slow devices meet the low capacitors. The bench of the schematics with four
bench loads read 56.0 deg there, and the stage drawn before cf4570f reads
51.41 deg on the extracted bench, so the move of the replica does not set the
miss (doc/failures.md, entry 40). Which part of what the former bench lacked
(the drawn stage's wiring, the flash and SAR comparator loads, the reference
decoupling) sets it has not been analysed. The row holds at the five corners
of the limits file.
