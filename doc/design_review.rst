Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only.
Each finding is listed with the run or test that covers it in this project.
A finding whose cover is not built yet says so, and its part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR1
     - Loss cancellation by cross-coupled devices in integrator 1 leaves a residual of a few percent of gm in either sign, so samples miss 30 dB or latch, and a gain in dB hides the sign.
     - fatal
     - Integrator 1 integrates on cascoded high-impedance nodes and has no positive feedback. Its gain is gm of the transconductor times the node resistance.
     - ``integrator`` bench: signed DC gain and hysteresis from DC sweeps both ways, with every load of the nodes, on 10 mismatch samples (``integrator_gain`` row).
   * - DR2
     - A trim of the input offset had too little range and did not hold over temperature.
     - fatal
     - No trim. The input mirrors of integrator 1 are chopped, and every DC source of integrator 1 sits ahead of the output chopper.
     - ``dc`` bench at every corner and 10 samples (``stream_mean_pos``, ``stream_mean_neg``).
   * - DR3
     - A 10 MOhm reference source lost 4 to 6% of iref at the pin and moved the stream mean to 0.52.
     - fatal
     - The reference is a cascoded source of at least 1 GOhm, a kit pfet_01v8 cascode in every bench. The pin stays under 0.6 V. DAC cells are biased straight from the iref diode.
     - ``dc`` bench (stream mean rows). ``startup`` bench prints the pin voltage.
   * - DR4
     - The SR latch drove the DACs, so each DAC edge moved with the comparator's resolution time.
     - serious
     - The decision is retimed at the falling edge of clk_cmp. The Ts/2 loop delay enters the synthesis through the direct path k0 (DAC0).
     - ``sine`` bench (``transistor_sndr``), synthesis tests of both known answers, ``comparator`` bench at 10 nA, 0.1 uA and 1 uA, and the drawn flip-flop's own ``cell_delay`` row (``retime_cell`` deck, ``signoff/curwake_retime.toml``).
   * - DR5
     - In power-down the reference kept flowing into the bias clamps, and an open pin with an ideal source rose far above the supply.
     - serious
     - The bias opens the iref path while pd is high. The bench reference has real compliance, and its current counts in the supply.
     - ``pdown`` bench (``powerdown_current``).
   * - DR6
     - Input wells parked at VSS see 0.6 to 0.87 V of source-to-well forward bias as vdd_sw rises.
     - serious
     - The input wells are held at vdd_sw while rst_int is high, which covers power-down and the reset after it.
     - ``wake`` bench prints the peak well forward bias (``well_forward_mv``) at every corner.
   * - DR7
     - After an input beyond full scale the loop sits at +1 for 25 to 47 cycles while valid stays high.
     - serious
     - The sequencer drops valid after 64 equal bits, pulses rst_int and raises valid after the release count.
     - ``seqbench`` checks the trip at 64 equal bits and none at 63, both polarities, a run broken at 63, a held overload and the recovery against a reference model of the wake-up table, and the planted fault ``seq_overload_one_short`` must fail it. The ``overload`` loop bench (1.5 FS for 200 cycles, then 0.5 FS) holds the own rows ``overload_detect`` and ``overload_recovery`` at tt, which stand in ``benches/curwake_records.toml`` and run in ``make records`` outside CI, and ``make overload`` runs it at ss_cold and ff_hot. After an overload, valid waits past its settling decisions for a change of bit, which the first decisions after the release give, so a loop held saturated by a lasting overload is flagged valid between trips (design note "Overload recovery").
   * - DR8
     - The noise budget carried too little quantization and flicker noise.
     - serious
     - Chopping removes the input mirrors' flicker noise, and the budget carries 0.18 nA of quantization noise.
     - ``model`` bench at every corner (``sndr``, with the noise of integrator 1 and DAC1 from ``.noise`` as an estimate), ``make model-records``.
   * - DR9
     - A 2048-cycle sine at -6 dBFS leaves too little margin against 60 dB.
     - serious
     - The sine bench runs 4096 cycles at -3 dBFS.
     - ``sine`` bench (``transistor_sndr``).
   * - DR10
     - At 0.35 V of forward bias and 70 C the well junctions load the input nodes with about 2.8 nA each.
     - serious
     - A replica gate bias holds the forward bias near 0.2 V, and every device carries junction areas.
     - ``wake`` bench (``well_forward_mv``) and ``integrator`` bench at ff_hot.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R2.1
     - Chopping at fs/16 samples the DAC waveform into the band at each chopper edge, because the mirror wells recharge by 2(u - v) tau. With tau at 2% of a period this limits SNDR to about 50 dB.
     - serious
     - The chopper toggles at every DAC update (fs/2), so each DAC period has exactly one edge at a fixed phase. The lost charge is then a fixed fraction of u - v, a small gain error on input and feedback alike.
     - ``sine`` bench (``transistor_sndr``) runs with this chopper. A one-off schematic ``sine`` run at tt with the chopper at fs/16 (CHOP_HALF = 8) read 47.4 dB against 65.1 dB at fs/2 on the same stimulus, so the case held. The edge error is not in the model yet (``sndr`` row pending).
   * - R2.2
     - The ports did not say whether full scale is the current at each pin or the difference, which differ by a factor of two for a floating source.
     - serious
     - Full scale is the differential current i(inp) - i(inn) = ±1 uA, so a floating source delivers ±0.5 uA at each pin at full scale. DAC1 steers 1 uA.
     - Ports table of the README. Every loop bench drives a floating source of half the differential current.
   * - R2.3
     - Written as y = x2 + g2 k0 v, the direct path is positive feedback and the linear loop has poles at abs(z) = 1.01.
     - serious
     - y = x2 - g2 k0 v. DAC0 has the polarity of DAC2 (both sink from the positive node when q is high).
     - ``tests/test_synthesis.py``: the known answers, and a flipped DAC0 sign that leaves the loop unstable. Netlist ``curwake``.
   * - R2.4
     - A start-up bench that compares the bias with itself 40 us later passes a bias that never started.
     - serious
     - The start-up bench compares each replica current with its intended ratio to the measured iref, and a dead reference reads 100%.
     - ``startup`` bench (``bias_startup``).
   * - R2.5
     - Valid fell and pd rose only at a clock edge, so a user who stops clk with en leaves the macro powered.
     - serious
     - en low forces pd high, valid low and every state to power-down asynchronously. The synchroniser is used for power-up only.
     - ``seqbench`` (disable with the clock stopped), ``pdown`` bench (clock stopped as en falls).

Third review
------------

The third review read the first build (netlists, benches and the logs of its whole run) and ran a few of its benches again at other corners and input frequencies.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R3.1
     - The integrator bench parked the chopper. Running at fs/2, the output chopper swaps the capacitance of yp and yn onto the other plate of C1 at every edge, about 0.2 to 0.26% of the state per cycle, so the gain in operation is near 30 dB at tt and lower at ss_cold. The complementary output chopper also shorted zp to zn through yp and yn at each edge.
     - serious
     - The common-mode sense gates moved onto the plates (zp, zn), the output chopper switches are minimum size and driven by break-before-make phases, and grounded plate capacitors set the common-mode loop's pole. The gain is now measured in operation, with the chopper toggling and DAC1 switching, as the signed ratio of output to net input current between two levels held by a slow bench servo.
     - ``integrator`` bench on the extracted block (``integrator_gain`` on 10 samples, ``integrator_gain_corners``), ``tests/test_gain.py`` (known gains, inverted sign, either order of levels, unsettled and garbled records). On the schematic without wire loads two samples read a negative gain (design note "Integrator 1, gain in operation").
   * - R3.2
     - The input wells reached 0.39 V (tt) and 0.50 V (ff_hot) of source-to-well forward bias at the pd edge, as vdd_sw stepped up through the header while the well hold dragged the 2 pF pins. The wake bench started from a powered macro.
     - serious
     - The header gate falls slowly through a long-channel stack into a MIM capacitor, so vdd_sw rises over 0.3 to 0.9 us, and a small switch discharges vdd_sw in power-down. The wake bench ramps VDDA from 0 with rst_n low, so every wake-up starts from a discharged macro. The forward-bias limit of 350 mV comes from the junction and vertical pnp currents at ff_hot (design note "Input well forward bias").
     - ``wake`` bench, own rows ``well_forward_wake`` and ``well_forward_run`` at every corner, ``junction`` bench (make target).
   * - R3.3
     - The start-up bench forced vdd_sw from its own ramp, without the header or the sequencer.
     - serious
     - VDDA ramps through the header with the sequencer co-simulated and rst_n held low until VDDA is in range. The header's drop is a row of its own.
     - ``startup`` bench (``bias_startup``), own row ``header_drop`` from the ``wake`` bench at every corner.
   * - R3.4
     - The stability bench opened both common-mode loops at a saturated point, with one sense device nearly off.
     - serious
     - DC-only servos null both integrators' differential state. The bench checks that both sense gates of each loop sit together and above 0.35 V, opens one loop at a time and measures both chopper states. At the nulled point integrator 1's loop had only 30 to 34 deg, which the grounded plate capacitors of R3.1 raised.
     - ``stability`` bench (``cmfb_margin_int1``, ``cmfb_margin_int2``), planted fault ``int2_cmfb_wrong_side``.
   * - R3.5
     - The transistor spectrum lost about five of its nine decibels of margin at ss_cold and ff_hot.
     - serious
     - The extracted loss came from the chopper phase lines' coupling into the plates, the cascode bias and the correction mirror, shown by runs with groups of extracted capacitors removed. The layout now keeps the phase lines from every signal trunk and track, and the extracted loop reads about 63 dB at tt (design note "Transistor spectrum"). The schematic's own 4 dB below the first build is not explained.
     - ``make sines`` (recorded in the README), ``sine`` bench at tt (``transistor_sndr``).
   * - R3.6
     - The comparator bench was fed by bench current sources with 100 MOhm and 0.2 pF instead of integrator 2's output.
     - moderate
     - The comparator's inputs carry integrator 2 (held in reset, so its transconductor splits its tail evenly) and a parked DAC0 as their real source impedance, and the bench's current steps ride on them.
     - ``comparator`` bench (``comparator_delay``).
   * - R3.7
     - Integrator 2 came out at g2 of about 1.2, so the direct path through DAC0 was about 20% weaker than the synthesis asks.
     - moderate
     - The floating part of C2 grew from 8 by 8 um to 9 by 9 um.
     - ``g2`` bench, own row ``integrator2_scale`` at tt.
   * - R3.8
     - The bias generator's vbp branch drew 1 uA that no block used, benches/dac.sp ran nowhere, and two netlists included their wire files by another path.
     - minor
     - The vbp branch is removed and its port held at vdd_sw, the DAC bench is a make target, and every netlist includes by the project-root path.
     - ``make dac``, ``tests/test_netlists.py``.
   * - R3.9
     - wrdata prints ten significant digits, so near 1 ms two solver points print as one time and the stream reader refused a valid record.
     - serious
     - Points that share a printed time are read as one point, and only a time that goes back is refused.
     - ``tests/test_stream.py``, with a case cut from a sine record that has four equal print times (``tests/cases/sine_equal_times.txt``).

Fourth review
-------------

The fourth review read the landed design with integrator 1, the comparator and the retiming flip-flop drawn, ran the whole CI in a fresh clone and a few benches again, and a reading of the plan that followed added R4.1a to R4.1e.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R4.1
     - The loop started with ones from the first decision after release at +0.5 FS in one machine's run of the ``overload`` bench, so the overload rows had no value and the verdict depended on numerical noise.
     - fatal
     - The start was not reproduced here with q, d and the trips forced (design note "Starts after release"). The comparator is now clocked for the last two cycles of every reset, so no held decision reaches the DACs after release, and valid rises at a fixed count after power-up.
     - ``starts`` bench at every corner (``clean_starts``, ``make records``) and at tt with reltol 1e-4 (design note), ``sequencer_bench``.
   * - R4.1a
     - Bursts that all power up from a discharged macro never reach a re-release after an overload trip, and q powers up one way only once runs repeat.
     - serious
     - The ``starts`` bench has four bursts through an overload trip of each sign and five power-up bursts with q and d forced each way. On the netlists of 69f3449 it counted bursts for their valid timing only, and none started stuck.
     - ``starts`` bench, ``tests/test_starts.py``.
   * - R4.1b
     - A run threshold at the ideal loop's longest run flags healthy starts near full scale.
     - serious
     - The threshold is the loop model's longest run with the corner's block figures at the input moved 0.03 FS toward full scale.
     - ``starts`` bench, ``tests/test_starts.py``.
   * - R4.1c
     - A linear loop model that starts at zero state cannot show a stuck start, so a grid over its states passes by construction.
     - serious
     - The model does not reproduce the stuck start and is not used as evidence for it (design note "Starts after release").
     - ``starts`` bench.
   * - R4.1d
     - The new rows add about 180 CPU minutes to the 177 of the last whole run.
     - serious
     - The runs were costed before they were added, and the longest run stands first in the lock (design note "Run time").
     - CPU table in doc/design_notes.rst.
   * - R4.1e
     - Once integrator 2 is drawn, the two circuit faults that patch only its schematic reach no simulation.
     - serious
     - Each fault is a paired patch of ``netlist/curwake_integrator2.spice`` and ``layout/curwake_integrator2.py`` rebuilt with ``make layout``, so LVS still matches and the extraction carries the slip. With the patch applied to a copy, the grounded halves of C2 tied across the plates read 6.4 deg of common-mode margin at tt (``stability``, against 45 deg), and the swapped transconductor gates read -100 dB, the stuck-stream figure, on the ``model`` bench at tt (``signoff sim`` runs of the branch that drew the block). The fault check of the whole signoff run applies both.
     - faults ``int2_cmfb_wrong_side`` and ``int2_transconductor_swapped`` of ``signoff/curwake.toml``.
   * - R4.2
     - The spectrum depended on the source's capacitance, 46.7 dB with 0.2 pF per pin against the bench's 2 pF.
     - serious
     - A 1 pF MIM capacitor between the pins (``curwake_input_cap``) holds the input node's differential state against the wells at each input chopper edge, and the source range is 0.1 to 2 pF per pin at 100 MOhm or more (design note "Source capacitance").
     - ``sine`` bench at tt with 2 pF (``transistor_sndr``) and ``starts`` bench with 2 pF at every corner (``clean_starts``); with 0.1 pF at tt, the rows ``transistor_sndr_low_source`` and ``clean_starts_low_source``. ``transistor_sndr`` runs in CI, and the ``starts`` rows and the 0.1 pF sine stand in ``benches/curwake_records.toml``, which ``make records`` runs outside CI.
   * - R4.3
     - ``comparator_delay`` kept 0.15 ns of margin at ss_cold, and no document reported the untrimmed offset.
     - serious
     - The latch's input pair is at w = 5 and l = 1 (the same gate area), which gives 13.5 ns at ss_cold. Own rows report the offset's mean and sigma and the delay 0.1 uA beyond each sample's own offset, on 10 samples at tt and ss_cold.
     - ``comparator`` bench (``comparator_delay``, ``comparator_offset_mean``, ``comparator_offset_sigma``, ``comparator_delay_offset``).
   * - R4.4
     - Three rows hold with mismatch at the worst corner: integrator 1's gain at ss_cold and the stream means at ss_cold and ff_hot.
     - serious
     - The lock's rows are copied and run.
     - ``integrator_gain_worst_mismatch``, ``stream_mean_pos_extremes``, ``stream_mean_neg_extremes``.
   * - R4.5
     - Enable to valid read 32.52 cycles at ss_cold against the 32-cycle goal.
     - moderate
     - With the priming, valid rises 5.5 cycles after release, and enable to valid is 30.5 cycles at every corner.
     - ``wake`` bench (``wake_cycles_stretch``, ``wake_bias``).
   * - R4.6
     - The readable part of a failed CI log showed only the configurations after the failing one.
     - moderate
     - .ci/run ends by printing each configuration's verdict line and the items that did not pass, from its report.
     - .ci/run.
   * - R4.7
     - The README gave no table of the specification's rows.
     - minor
     - doc/datasheet.py writes a table of the specification's rows into the README from the same run as the datasheet.
     - README, doc/datasheet.py.

Fifth review
------------

The fifth review ran the sine bench of the landed design (every block drawn and extracted) at each corner, at two amplitudes and at three source capacitances, split the harmonics from the rest of the in-band error, and compared the model with the transistors on the same record.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R5.1
     - The SNDR row is met by the model alone, and .noise sees the choppers parked, so no transistor run carries the circuit's own noise. Added in power, the model's noise and the extracted loop's error gave about 59.8 dB at tt.
     - serious
     - Seeded sources sized from .noise at the same corner inject each large contributor of integrator 1 where it sits, white alone between the choppers and white and flicker outside them, and a chopped transient of integrator 1 checks their density (design note "Noise of the transistor loop").
     - ``sine_noise`` bench at tt on seed 1 (``transistor_sndr_noise``, 62.48 dB on bc41a35, ``make records``), ``int1_chopped`` bench (``injected_noise_density``, ``make records``), ``tests/test_noisebench.py``. ``make noise-records`` (three seeds at tt, the extreme corners) was not run to its end.
   * - R5.2
     - The third harmonic sets the extracted loop's SNDR, the layout raised it by about 5 dB, and its cause was not known.
     - serious
     - Runs with one mechanism removed at a time rank the causes: no drawn block or wire moves the harmonic beyond the record's scatter, the transconductor's compression and the input chopper's edges are each worth a few dB, and the quantizer itself gives -72 dBc at -3 dBFS (design note "In-band error at -3 dBFS").
     - ``sine_short`` bench runs of the design note, ``model/stream.py`` harmonic figures (``tests/test_stream.py``).
   * - R5.3
     - The noiseless extracted loop reads under 64 dB at tt and ss_cold, short of 66 dB at tt and 64 dB at the extreme corners with HD3 at or under -72 dBc.
     - serious
     - DAC1 behind the mirrors was tried with ideal sources and raised the harmonic by 13 dB. Four tail units in integrator 1's transconductor brought k1 to the synthesis' value and raised every figure by 2 to 5 dB, but lengthened the runs near full scale at ss_cold beyond ``clean_starts``; they were taken back and are drawn again for the in-band error (R6.4), and five units with eight C1 units read no better (design note "Integrator 1 transconductor"). The targets are listed in ``signoff/pending``.
     - ``sine`` bench at tt with 2 pF (``transistor_sndr``) and with 0.1 pF (``transistor_sndr_low_source``, ``make records``), ``sine_short`` and ``sine`` runs of the design note.
   * - R5.4
     - Integrator 1's thermal noise of 2.4 pA/sqrt(Hz) limits the loop near 64 dB.
     - moderate
     - A table by device from .noise (``make noise-table``) and three recorded attempts at the correction sinks and the mirror ratio, the best at 1.83 pA/sqrt(Hz) with its common-mode margin missed (design note "Thermal noise of integrator 1"). The 1.5 pA/sqrt(Hz) target is listed in ``signoff/pending``.
     - ``int1_noise`` bench, ``make noise-table``.
   * - R5.5
     - The model's input node is linear, so the model does not track the transistors' harmonic.
     - moderate
     - The wells' DC curve and integrator 1's transconductor compression were built into the model from sweeps of the ``model`` bench and compared on the sine bench's window. With them the model tracked at tt with 2 pF only, and they were taken back after the failed whole run (design note "Loop model against the transistors"). The target is listed in ``signoff/pending``.
     - not covered: the model is as in d90a772.
   * - R5.6
     - The README's extreme-corner figures came from older commits, and the spectrum plot's title was cut off.
     - minor
     - ``make sine-levels`` and ``make sines`` were started on the four-unit design and stopped when it was taken back, so no record of the final design was made. The plot's title takes two lines from the next ``make plots``.
     - not covered: the README's extreme-corner figures are still the older ones.
   * - R5.7
     - The whole run took 410 CPU minutes on 8 cores, and on 2 cores no run of that size fits CI's 120 minutes.
     - moderate
     - The noisy sine was costed before it was added, and the dc bench was judged at reltol 2e-3 on a finer figure, the stream mean corrected by the charge on the pins and integrator 1's plates at the window's ends. The whole run still takes about 450 CPU minutes, listed in ``signoff/pending`` (design note "Run time with the noisy sine").
     - CPU table in doc/design_notes.rst, ``mean_fine_pos`` and ``mean_fine_neg`` of the ``dc`` bench.

Sixth review
------------

The sixth review ran .noise of the extracted integrator 1 at each corner and a loop model with the blocks as measured, and compared both with the noisy transistor record at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R6.1
     - The ``model`` bench took the white term of a fit from 10 Hz to 300 kHz as its input noise (2.4 pA/sqrt(Hz) at tt) and dropped what rises in band, while the in-band density of the same .noise is 2.89 pA/sqrt(Hz) at tt.
     - serious
     - The model takes the mean from 1.25 to 20 kHz of integrator 1's input-referred density by device, every device's white noise and the flicker of the devices outside the choppers, less DAC1's tails, whose flicker the model steers with the bit (design note "Loop model against the noisy transistor loop").
     - ``model`` bench (``thermal_pa_rthz``), ``tests/test_noisebench.py``, ``tests/test_compression.py``.
   * - R6.2
     - The model's x1 is linear, so it carries none of the third harmonic that limits the extracted loop, and read 66.3 dB at tt without noise against 61.75 dB for the transistors.
     - serious
     - Integrator 1's output transconductor is a tanh in the model, fitted to a DC sweep of its own deck with the capacitor's voltage forced across the plates at the same corner. The input chopper's edges are still not in the model.
     - ``transconductor`` deck in every bench that measures the blocks, ``tests/test_compression.py``.
   * - R6.3
     - ``model_agreement`` compares only a DC stream mean, which neither error moves, and the noiseless ``transistor_sndr`` runs at tt only, so no row compared the model's SNDR with the transistors'.
     - serious
     - The ``sine_noise`` bench also runs the model on its own window (release, input phase, record and bins) with block figures and noise from its own block simulations, and ``model_tracks_noisy_sine`` holds the difference to 1 dB.
     - ``sine_noise`` bench (``model_tracks_noisy_sine``, ``make records``).
   * - R6.4
     - The loop with its own noise reads under 60 dB (59.4 dB at tt), because of integrator 1's thermal noise, 62% of it from the common-mode correction sinks, and its third harmonic.
     - serious
     - Four transconductor tail units again, for k1 and less compression, and the correction sinks degenerated by poly resistors, which bring the input noise from 2.82 to 1.98 pA/sqrt(Hz) at tt (design notes "Integrator 1 transconductor" and "Degenerated correction sinks"). On bc41a35 the model reads 60.74 to 61.43 dB over the corners, the noisy sine 62.48 dB at tt and the model on its window 0.68 dB less. The four units lengthen the runs near full scale at ss_cold beyond ``clean_starts``, and the degenerated sinks miss ``injected_noise_density`` at 1.96 dB, both in ``signoff/pending``.
     - ``sine_noise`` (``transistor_sndr_noise``, ``model_tracks_noisy_sine``, ``make records``), ``model`` (``sndr``) and ``int1_noise`` benches.
