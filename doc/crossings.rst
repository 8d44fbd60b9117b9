Crossings of the ranges
=======================

The specification's ranges cross in corners that the three sign-off corners do not visit.
Each block's shortest bench was run once at six crossings with ``make crossings``, which reads ``benches/crossings.toml``.
The run was made on 2026-12-23 at commit a734bf8, with integrator 1 extracted and the other blocks as schematics, on nominal devices.

.. list-table:: Crossing corners
   :header-rows: 1

   * - name
     - process
     - VDDA
     - temperature
     - R and C
     - VDDL
     - what it stresses
   * - ss_cold
     - ss
     - 0.9 V
     - 0 C
     - high
     - 1.6 V
     - headroom (the sign-off corner, run again with the others)
   * - ff_hot_low
     - ff
     - 0.9 V
     - 70 C
     - low
     - 1.6 V
     - leakage and junctions at low supply
   * - ss_cold_low_rc
     - ss
     - 0.9 V
     - 0 C
     - low
     - 1.6 V
     - slow transistors against small capacitors
   * - ff_hot_high_rc
     - ff
     - 1.1 V
     - 70 C
     - high
     - 1.95 V
     - fast transistors against large capacitors
   * - sf_low
     - sf
     - 0.9 V
     - 0 C
     - typical
     - 1.95 V
     - level shifter with a weak nmos pull-down and a strong logic supply
   * - fs_high
     - fs
     - 1.1 V
     - 70 C
     - typical
     - 1.6 V
     - level shifter with a weak pmos and a low logic supply

The benches were ``startup``, ``pdown``, ``integrator``, ``stability``, ``comparator`` and ``wake``.
Every row that they carry was met at every crossing.

.. list-table:: Results
   :header-rows: 1

   * - row or figure
     - limit
     - ss_cold
     - ff_hot_low
     - ss_cold_low_rc
     - ff_hot_high_rc
     - sf_low
     - fs_high
   * - ``wake_cycles`` (cycles)
     - at most 64
     - 31.5
     - 31.5
     - 31.5
     - 31.5
     - 31.5
     - 31.5
   * - ``wake_bias`` (%)
     - at most 2
     - 1.10
     - 0.90
     - 1.14
     - 0.88
     - 1.15
     - 0.63
   * - ``powerdown_current`` (nA)
     - at most 100
     - 0.011
     - 0.038
     - 0.011
     - 0.048
     - 0.016
     - 0.033
   * - ``comparator_delay`` (ns)
     - at most 20
     - 10.4
     - 7.9
     - 10.4
     - 7.9
     - 9.6
     - 8.7
   * - ``integrator_gain_corners`` (dB)
     - at least 30
     - 34.5
     - 37.5
     - 34.6
     - 41.4
     - 35.7
     - 40.5
   * - ``cmfb_margin_int1`` (deg)
     - at least 45
     - 75.2
     - 71.4
     - 72.4
     - 74.1
     - 73.8
     - 72.6
   * - ``cmfb_margin_int2`` (deg)
     - at least 45
     - 77.4
     - 72.6
     - 74.3
     - 75.8
     - 75.5
     - 74.4
   * - ``bias_startup`` (%)
     - at most 2
     - 0.82
     - 0.32
     - 0.86
     - 0.37
     - 1.00
     - 0.28
   * - ``header_drop`` (mV)
     - at most 30
     - 5.4
     - 1.0
     - 5.4
     - 0.6
     - 8.2
     - 0.6
   * - ``well_forward_run`` (mV)
     - at most 350
     - 296
     - 320
     - 296
     - 321
     - 279
     - 329
   * - ``well_forward_wake`` (mV)
     - at most 350
     - 296
     - 320
     - 299
     - 321
     - 279
     - 342
   * - level shifter delay, q to bit (ns)
     - none
     - 4.9
     - 3.3
     - 4.9
     - 2.3
     - 3.1
     - 3.6
   * - retiming delay, clk_cmp to q (ns)
     - none
     - 3.0
     - 1.6
     - 3.0
     - 1.1
     - 2.4
     - 1.3

The forward bias of the input wells comes closest to its limit, at fs_high over the wake-up (342 mV against 350 mV).
The loop benches (``dc``, ``sine``) were not run at the crossings, because each takes several CPU minutes and the blocks that they hold were each run here.
